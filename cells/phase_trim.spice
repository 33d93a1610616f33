* Phase trim, sign and 5 bits of switched MIM on the four gate nodes
.subckt phase_trim ip in qp qn s b4 b3 b2 b1 b0 vdd vss

* sign decode
xsign sn s vdd vss phase_trim_inverter
xai4 ei4 s b4 vdd vss phase_trim_and
xai3 ei3 s b3 vdd vss phase_trim_and
xai2 ei2 s b2 vdd vss phase_trim_and
xai1 ei1 s b1 vdd vss phase_trim_and
xai0 ei0 s b0 vdd vss phase_trim_and
xaq4 eq4 sn b4 vdd vss phase_trim_and
xaq3 eq3 sn b3 vdd vss phase_trim_and
xaq2 eq2 sn b2 vdd vss phase_trim_and
xaq1 eq1 sn b1 vdd vss phase_trim_and
xaq0 eq0 sn b0 vdd vss phase_trim_and

* I nodes, 4.3 fF unit
* capacitance on the I node peaks with the shortened L and expands the phase
xbip ip ei4 ei3 ei2 ei1 ei0 vss phase_trim_bank_i
xbin in ei4 ei3 ei2 ei1 ei0 vss phase_trim_bank_i

* Q nodes, 13 fF unit
* capacitance on the Q node divides with the drawn C and compresses the phase
xbqp qp eq4 eq3 eq2 eq1 eq0 vss phase_trim_bank_q
xbqn qn eq4 eq3 eq2 eq1 eq0 vss phase_trim_bank_q

* off-state balance
* the larger Q switches leave more off-state capacitance on the Q nodes, so the I nodes get the difference
xdip ip vss sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xdin in vss sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
.ends phase_trim

* I-node bank, each binary leg built from repeated units
.subckt phase_trim_bank_i node e4 e3 e2 e1 e0 vss
* legs of 16, 8, 4, 2 and 1 units
xc4 node d4 phase_trim_units16_i
xc3 node d3 phase_trim_units8_i
xc2 node d2 phase_trim_units4_i
xc1 node d1 phase_trim_units2_i
xc0 node d0 phase_trim_unit_i

* switches at 0.05 um per fF of leg (0.42 um at least) keep Ron near a seventh of the
* reactance at 2.44 GHz while halving their off-state capacitance against wider ones
xs4 d4 e4 vss vss sky130_fd_pr__nfet_01v8 w=3.44 l=0.15 nf=2 ad=0.5676 as=1.1352 pd=4.1 ps=8.2
xs3 d3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 nf=2 ad=0.2838 as=0.5676 pd=2.38 ps=4.76
xs2 d2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 nf=2 ad=0.1419 as=0.2838 pd=1.52 ps=3.04
xs1 d1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1419 as=0.1419 pd=1.52 ps=1.52
xs0 d0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1386 as=0.1386 pd=1.5 ps=1.5
.ends phase_trim_bank_i

* Q-node bank, each binary leg built from repeated units
.subckt phase_trim_bank_q node e4 e3 e2 e1 e0 vss
* legs of 16, 8, 4, 2 and 1 units
xc4 node d4 phase_trim_units16_q
xc3 node d3 phase_trim_units8_q
xc2 node d2 phase_trim_units4_q
xc1 node d1 phase_trim_units2_q
xc0 node d0 phase_trim_unit_q

* switches as on the I nodes, 0.05 um per fF of leg
xs4 d4 e4 vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 nf=2 ad=1.716 as=3.432 pd=11.06 ps=22.12
xs3 d3 e3 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=2 ad=0.858 as=1.716 pd=5.86 ps=11.72
xs2 d2 e2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.429 as=0.858 pd=3.26 ps=6.52
xs1 d1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.2145 as=0.429 pd=1.96 ps=3.92
xs0 d0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.2145 as=0.2145 pd=1.96 ps=1.96
.ends phase_trim_bank_q

* units, squares of 4.3 and 13 fF at 2 fF/um^2
* I unit
.subckt phase_trim_unit_i top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=1.465 l=1.465
.ends phase_trim_unit_i

.subckt phase_trim_units2_i top bottom
xa top bottom phase_trim_unit_i
xb top bottom phase_trim_unit_i
.ends phase_trim_units2_i

.subckt phase_trim_units4_i top bottom
xa top bottom phase_trim_units2_i
xb top bottom phase_trim_units2_i
.ends phase_trim_units4_i

.subckt phase_trim_units8_i top bottom
xa top bottom phase_trim_units4_i
xb top bottom phase_trim_units4_i
.ends phase_trim_units8_i

.subckt phase_trim_units16_i top bottom
xa top bottom phase_trim_units8_i
xb top bottom phase_trim_units8_i
.ends phase_trim_units16_i

* Q unit
.subckt phase_trim_unit_q top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
.ends phase_trim_unit_q

.subckt phase_trim_units2_q top bottom
xa top bottom phase_trim_unit_q
xb top bottom phase_trim_unit_q
.ends phase_trim_units2_q

.subckt phase_trim_units4_q top bottom
xa top bottom phase_trim_units2_q
xb top bottom phase_trim_units2_q
.ends phase_trim_units4_q

.subckt phase_trim_units8_q top bottom
xa top bottom phase_trim_units4_q
xb top bottom phase_trim_units4_q
.ends phase_trim_units8_q

.subckt phase_trim_units16_q top bottom
xa top bottom phase_trim_units8_q
xb top bottom phase_trim_units8_q
.ends phase_trim_units16_q

* decode gates, minimum size
.subckt phase_trim_inverter y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_trim_inverter

.subckt phase_trim_and y a b vdd vss
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna x a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout y x vdd vss phase_trim_inverter
.ends phase_trim_and
