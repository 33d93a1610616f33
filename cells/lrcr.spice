* LR-CR quadrature network, resistors and capacitors of both LO sides
.subckt lrcr lop lon ip in qp qn vg vss

* gate returns, 200 ohm each
* w = 5.73 um keeps the head resistance near 59 ohm, l = 2.24 um for 200 ohm
xri ip vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrin in vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrq qp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrqn qn vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* CR branch capacitors, top plate on the gate node
* 1/(w0 R) = 326 fF less the 48 fF that the switch gates, wiring and trim units load each Q node with
xcq qp lop sky130_fd_pr__cap_mim_m3_1 w=11.65 l=11.65
xcqn qn lon sky130_fd_pr__cap_mim_m3_1 w=11.65 l=11.65

.ends lrcr
