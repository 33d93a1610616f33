* Mixer bias: mirror gate, CG gate, switch gate and IF common-mode replicas of the mixer stack
.subckt mixer_bias ib vcg vmir vg vcm vdd vss

* mirror gate, M3 at 25 uA
* W = 0.75 * 39 um / 13, because M3 runs at about 0.25 V of VDS against the diode's 0.8 V
xm3r ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.18 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
* RC filter on the mirror gate line
xrmir ib vmir vss sky130_fd_pr__res_high_po w=0.35 l=2
xcmir vmir vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 25 uA copies for the two stacks
xmn pmirror ib vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.18 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
* PMOS in weak inversion for a small VSG and VDSAT
xmpd pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmpc cg_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmpg vg pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* CG gate, M1 at 25 uA over the RF node's 0.25 V
* W = 24 um / 13
xm1r cg_replica cg_replica rf_replica vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 nf=1 ad=0.54 as=0.54 pd=4.28 ps=4.28
* 10 kohm
xrrf rf_replica vss vss sky130_fd_pr__res_high_po w=0.35 l=9.07
* RC filter on the CG gate line
xrcg cg_replica vcg vss sky130_fd_pr__res_high_po w=0.35 l=2
xccg vcg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switch gate and IF common mode, stack at the crossover
* The switch replica carries 25 uA at the density of a pair B switch with both gates at vg
* (W = 14 um * 25 / 325). The tail sits at 20 kohm * 25 uA = 0.5 V, which leaves M1 and M2
* 0.25 V over the RF node. The drain sits 8 kohm * 25 uA = 0.2 V below the gate, which gives vcm.
xrd vg vcm vss sky130_fd_pr__res_high_po w=0.35 l=7.06
xsr vcm vg replica_tail replica_tail sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.74 ps=2.74
xrt replica_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* gate bias decoupling
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends mixer_bias
