* Micromixer: CG/CS transconductor and double-balanced NMOS quad
.subckt mixer rf gp gn outp outn taila tailb vcg vmir vss

* common-gate input
* W from gm/ID = 12 at 325 uA, narrow to keep drain area off taila
xm1 taila vcg rf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* mirror diode and output, AC-coupled
* The mirror gate is held by vmir through Rb and tied to the RF node by Cc at RF only, so the
* RF node sits near 0.3 V instead of a VGS. A DC diode left the stack about 0.15 V over 1.62 V.
* W from gm/ID = 15 at 325 uA, L = 0.18 um for ro (M3 and M2 sit at different VDS)
xm3 rf mirror vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.18 nf=13 ad=6.09 as=6.09 pd=46.06 ps=46.06
* twice M3 for Gm near 15 mS
xm2 tailb mirror vss vss sky130_fd_pr__nfet_01v8 w=78 l=0.18 nf=26 ad=11.31 as=12.18 pd=85.54 ps=92.12
* Cc about 12 times the mirror gate load
xcc rf mirror sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* Rb 20 kohm, corner near 5 MHz
xrb vmir mirror vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* switching quad
* Bodies at the tails in isolated p-wells, so the tail diffusions are the outer fingers and the
* drains (junction to the tail) the inner ones. Pair B carries twice pair A, so its switches are
* wider by the same ratio and both tails sit at one voltage at the crossover.
* 21 um of switch gate on each gate node for about 23 fF, which leaves room for the trim and wiring
xs1 outp gp taila taila sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.02 as=2.03 pd=7.58 ps=15.16
xs2 outn gn taila taila sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.02 as=2.03 pd=7.58 ps=15.16
xs3 outp gn tailb tailb sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.05 pd=15.16 ps=22.74
xs4 outn gp tailb tailb sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.05 pd=15.16 ps=22.74

* wire load estimates
xwgp gp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwgn gn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwta taila vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwtb tailb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends mixer
