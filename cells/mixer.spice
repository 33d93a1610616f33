* Micromixer: CG/CS transconductor and double-balanced NMOS quad
.subckt mixer rf gp gn outp outn taila tailb vcg vmir vss

* common-gate input
* W from gm/ID = 12 at 325 uA (the first cut's current; 470 uA now), narrow to keep drain area off taila
xm1 taila vcg rf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* mirror diode and output, AC-coupled
* The mirror gate is held by vmir through Rb and tied to the RF node by Cc at RF only, so the
* RF node sits near 0.2 V instead of a VGS. A DC diode needed a switch gate bias of 1.72 V at ss_cold.
* W from gm/ID = 15 at 325 uA (470 uA now), L = 0.18 um for ro (M3 and M2 sit at different VDS)
xm3 rf mirror vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.18 nf=13 ad=6.09 as=6.09 pd=46.06 ps=46.06
* 22 fingers against M3's 13, because at the tail's higher VDS each carries more; current and gm
* twice M3's, Gm near 13 mS
xm2 tailb mirror vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.18 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96
* Cc about 15 times the mirror gate load
xcc rf mirror sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* Rb 20 kohm, corner near 5 MHz
xrb vmir mirror vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* switching quad
* Bodies at vss. With the RF node near 0.2 V the tails sit near 0.45 V, so the body effect costs about
* 0.1 V of gate bias, which fits, and the tails carry no p-well junction (about 30 fF each).
* 21 um of switch gate on each gate node for about 23 fF, which leaves room for the trim and wiring
* pair A, one unit of 7 um: two 3.5 um fingers round the tail diffusion
xs1 outp gp taila vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=1.02 pd=15.16 ps=7.58
xs2 outn gn taila vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=1.02 pd=15.16 ps=7.58
* pair B, two units for twice the current of pair A
xs3a outp gn tailb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=1.02 pd=15.16 ps=7.58
xs3b outp gn tailb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=1.02 pd=15.16 ps=7.58
xs4a outn gp tailb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=1.02 pd=15.16 ps=7.58
xs4b outn gp tailb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=1.02 pd=15.16 ps=7.58

.ends mixer
