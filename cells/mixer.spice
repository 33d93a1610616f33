* Micromixer: CG/CS transconductor and double-balanced NMOS quad
.subckt mixer rf gp gn outp outn taila tailb vcg vss

* common-gate input
* W from gm/ID = 15 at 333 uA, gm about 5 mS
xm1 taila vcg rf vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=16.2 as=16.2 pd=112.6 ps=112.6

* mirror diode, W as M1 so both share 333 uA
xm3 rf rf vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=16.2 as=16.2 pd=112.6 ps=112.6

* mirror output, twice M3 for Gm near 15 mS
xm2 tailb rf vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=16 ad=32.5 as=32.5 pd=224.6 ps=224.6

* switching quad
* Body at the tail in an isolated p-well (deep n-well), because with the body at vss
* the switch threshold puts the gate bias above the supply. W = 20 um keeps each gate near 16 fF.
xs1 outp gp taila taila sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs2 outn gn taila taila sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs3 outp gn tailb tailb sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs4 outn gp tailb tailb sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire load estimates
xwgp gp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwgn gn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwta taila vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwtb tailb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends mixer
