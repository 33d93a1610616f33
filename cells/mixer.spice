* Micromixer: CG/CS transconductor and double-balanced NMOS quad
.subckt mixer rf gp gn outp outn taila tailb vcg vss

* common-gate input
* W from gm/ID = 15 at 333 uA, gm about 5 mS
xm1 taila vcg rf vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=9.24 as=9.24 pd=58.64 ps=58.64

* mirror diode, W as M1 so both share 333 uA
xm3 rf rf vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=9.24 as=9.24 pd=58.64 ps=58.64

* mirror output, twice M3 for Gm near 15 mS
xm2 tailb rf vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=16 ad=18.48 as=18.48 pd=117.28 ps=117.28

* switching quad, each tail's pair interleaved ABBA in its own p-well
* Body at the tail in an isolated p-well (deep n-well), because with the body at vss
* the switch threshold puts the gate bias above the supply. W = 20 um keeps each gate near 16 fF.
xs1 outp gp taila taila sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=3.3 pd=21.32 ps=21.32
xs2 outn gn taila taila sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=3.3 pd=21.32 ps=21.32
xs3 outp gn tailb tailb sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=3.3 pd=21.32 ps=21.32
xs4 outn gp tailb tailb sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=3.3 pd=21.32 ps=21.32

.ends mixer
