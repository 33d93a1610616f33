* LR-CR quadrature network, resistors and capacitors of both LO sides
.subckt lrcr lop lon ip in qp qn vg vss

* gate returns
* w = 5.73 um keeps the head resistance near 59 ohm, l = 2.07 um for 190 ohm on the I side
xri ip vg vss sky130_fd_pr__res_high_po w=5.73 l=2.07
xrin in vg vss sky130_fd_pr__res_high_po w=5.73 l=2.07
* 245 ohm on the Q side, where the gate load would otherwise leave the Q gates about 2 dB under the I gates
xrq qp vg vss sky130_fd_pr__res_high_po w=5.73 l=3.04
xrqn qn vg vss sky130_fd_pr__res_high_po w=5.73 l=3.04

* CR branch capacitors, top plate on the gate node
* 1/(w0 R_I) = 343 fF less the 64 fF that the switch gates, wiring and trim units load each Q node with
xcq qp lop sky130_fd_pr__cap_mim_m3_1 w=11.65 l=11.65
xcqn qn lon sky130_fd_pr__cap_mim_m3_1 w=11.65 l=11.65

.ends lrcr
