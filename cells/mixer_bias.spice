* Mixer bias: mirror gate, CG gate, switch gate and IF common-mode replicas of the mixer stack
.subckt mixer_bias ib vcg vmir vg vcm vdd vss

* reference copies
* L = 1 um so that the copies hold 25 uA whatever their drain voltage
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xcopy pmirror ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
* PMOS in weak inversion for a small VDSAT under vcg and vg
xmpd pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmpm mirror_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmpc cg_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* 3.5 times the copy for 87.5 uA
xmpg vg pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=42 ad=60.9 as=63.8 pd=431.6 ps=452.2

* mirror gate, M3 at 25 uA
* W = 0.68 * 39 um / 13 / 1.35, because M3 runs at about 0.2 V of VDS against the diode's 0.8 V;
* the 1.35 sets M1 of the mixer at 470 uA at typical, so that each tail at ss_cold can still fall
* as fast as the LO crossings ask (C_tail A omega_LO against I_tail)
xm3r mirror_replica mirror_replica vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.18 nf=1 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
* RC filter on the mirror gate line
xrmir mirror_replica vmir vss sky130_fd_pr__res_high_po w=0.35 l=2
xcmir vmir vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CG gate, M1 at 25 uA over the RF node's 0.2 V
* W = 24 um / 13 / 1.35
xm1r cg_replica cg_replica rf_replica vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 nf=1 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
* 8 kohm
xrrf rf_replica vss vss sky130_fd_pr__res_high_po w=0.35 l=7.06
* RC filter on the CG gate line
xrcg cg_replica vcg vss sky130_fd_pr__res_high_po w=0.35 l=2
xccg vcg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switch gate and IF common mode, stack at the crossover
* The switch replica is one 3.5 um finger of a switch unit, narrowed by 1.35, at 87.5 uA, near the density of a
* switch at the crossover. The tail sits at 5.14 kohm * 87.5 uA = 0.45 V, which leaves M1 and M2
* 0.25 V over the RF node. The drain sits 2.29 kohm * 87.5 uA = 0.2 V below the gate, which gives vcm.
xrd vg vcm vss sky130_fd_pr__res_high_po w=0.35 l=1.33
xsr vcm vg replica_tail vss sky130_fd_pr__nfet_01v8 w=2.59 l=0.15 nf=1 ad=0.7511 as=0.7511 pd=5.76 ps=5.76
xrt replica_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=4.19

* gate bias decoupling
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends mixer_bias
