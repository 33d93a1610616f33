* Mixer bias: CG gate, switch gate and IF common-mode replicas of the mixer stack
.subckt mixer_bias ib vcg vg vcm vdd vss

* CG gate bias, replica of M1 over M3 at 25 uA
* W = 56 um / 13.3 for the same current density
xm1r ib ib replica_rf vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xm3r replica_rf replica_rf vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* RC filter on the CG gate line
xrcg ib vcg vss sky130_fd_pr__res_high_po w=0.35 l=2
xcib vcg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* 25 uA into the stack replica
xmn pmirror replica_rf vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* PMOS at gm/ID near 18 for a small drop below vdd
xmpd pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmps vg pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* stack replica at crossover, where M1 has its least VDS
* The switch replica carries 25 uA at the density of one switch with both gates at vg
* (W = 20 um * 25 / 167). Its drain sits 8 kohm * 25 uA = 0.2 V below its gate, which gives vcm.
xrd vg vcm vss sky130_fd_pr__res_high_po w=0.35 l=7.06
xsr vcm vg replica_tail replica_tail sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* M1 keeps about 0.17 V of VDS, 6.8 kohm * 25 uA
xrt replica_tail replica_rf2 vss sky130_fd_pr__res_high_po w=0.35 l=5.86
xm3s replica_rf2 replica_rf2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* gate bias decoupling
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends mixer_bias
