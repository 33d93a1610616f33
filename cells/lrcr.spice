* LR-CR quadrature network, resistors and capacitors of both LO sides
.subckt lrcr lop lon ip in qp qn vg vss

* gate returns, 200 ohm each
* w = 5.73 um keeps the head resistance near 59 ohm, l = 2.25 um for 200 ohm
xri ip vg vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrin in vg vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrq qp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrqn qn vg vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* CR branch capacitors
* 1/(w0 R) = 326 fF less about 50 fF of gate and trim load on the Q node
* Top plate on the gate node, so the bottom plate's substrate capacitance loads the driven LO side
xcq qp lop sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
xcqn qn lon sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

.ends lrcr
