* Phase trim, sign and 5 bits of switched MIM units on the four gate nodes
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

* I nodes
xbip ip ei4 ei3 ei2 ei1 ei0 vss phase_trim_bank_i
xbin in ei4 ei3 ei2 ei1 ei0 vss phase_trim_bank_i

* Q nodes
xbqp qp eq4 eq3 eq2 eq1 eq0 vss phase_trim_bank_q
xbqn qn eq4 eq3 eq2 eq1 eq0 vss phase_trim_bank_q
.ends phase_trim

* The off-state units load each I node with 15.6 fF and each Q node with 32 fF at code zero, and the
* network is centred with those loads in place, so no dummy is needed. The Q switch is twice the I
* switch (0.67 against 1.6 kohm on), because its loss on the Q node works against the trim.

* I-node unit, 5 fF
* Capacitance on the I node peaks with the LR branch and expands the phase, so its unit is the smaller.
.subckt phase_trim_unit_i node enable vss
xc node drain sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xs drain enable vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
.ends phase_trim_unit_i

* Q-node unit, 15 fF
* Capacitance on the Q node divides with the drawn C and compresses the phase.
.subckt phase_trim_unit_q node enable vss
xc node drain sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xs drain enable vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends phase_trim_unit_q

.subckt phase_trim_bank_i node e4 e3 e2 e1 e0 vss
* bit 4, 16 units
xu4_0 node e4 vss phase_trim_unit_i
xu4_1 node e4 vss phase_trim_unit_i
xu4_2 node e4 vss phase_trim_unit_i
xu4_3 node e4 vss phase_trim_unit_i
xu4_4 node e4 vss phase_trim_unit_i
xu4_5 node e4 vss phase_trim_unit_i
xu4_6 node e4 vss phase_trim_unit_i
xu4_7 node e4 vss phase_trim_unit_i
xu4_8 node e4 vss phase_trim_unit_i
xu4_9 node e4 vss phase_trim_unit_i
xu4_10 node e4 vss phase_trim_unit_i
xu4_11 node e4 vss phase_trim_unit_i
xu4_12 node e4 vss phase_trim_unit_i
xu4_13 node e4 vss phase_trim_unit_i
xu4_14 node e4 vss phase_trim_unit_i
xu4_15 node e4 vss phase_trim_unit_i
* bit 3, 8 units
xu3_0 node e3 vss phase_trim_unit_i
xu3_1 node e3 vss phase_trim_unit_i
xu3_2 node e3 vss phase_trim_unit_i
xu3_3 node e3 vss phase_trim_unit_i
xu3_4 node e3 vss phase_trim_unit_i
xu3_5 node e3 vss phase_trim_unit_i
xu3_6 node e3 vss phase_trim_unit_i
xu3_7 node e3 vss phase_trim_unit_i
* bit 2, 4 units
xu2_0 node e2 vss phase_trim_unit_i
xu2_1 node e2 vss phase_trim_unit_i
xu2_2 node e2 vss phase_trim_unit_i
xu2_3 node e2 vss phase_trim_unit_i
* bit 1, 2 units
xu1_0 node e1 vss phase_trim_unit_i
xu1_1 node e1 vss phase_trim_unit_i
* bit 0, 1 unit
xu0_0 node e0 vss phase_trim_unit_i
.ends phase_trim_bank_i

.subckt phase_trim_bank_q node e4 e3 e2 e1 e0 vss
* bit 4, 16 units
xu4_0 node e4 vss phase_trim_unit_q
xu4_1 node e4 vss phase_trim_unit_q
xu4_2 node e4 vss phase_trim_unit_q
xu4_3 node e4 vss phase_trim_unit_q
xu4_4 node e4 vss phase_trim_unit_q
xu4_5 node e4 vss phase_trim_unit_q
xu4_6 node e4 vss phase_trim_unit_q
xu4_7 node e4 vss phase_trim_unit_q
xu4_8 node e4 vss phase_trim_unit_q
xu4_9 node e4 vss phase_trim_unit_q
xu4_10 node e4 vss phase_trim_unit_q
xu4_11 node e4 vss phase_trim_unit_q
xu4_12 node e4 vss phase_trim_unit_q
xu4_13 node e4 vss phase_trim_unit_q
xu4_14 node e4 vss phase_trim_unit_q
xu4_15 node e4 vss phase_trim_unit_q
* bit 3, 8 units
xu3_0 node e3 vss phase_trim_unit_q
xu3_1 node e3 vss phase_trim_unit_q
xu3_2 node e3 vss phase_trim_unit_q
xu3_3 node e3 vss phase_trim_unit_q
xu3_4 node e3 vss phase_trim_unit_q
xu3_5 node e3 vss phase_trim_unit_q
xu3_6 node e3 vss phase_trim_unit_q
xu3_7 node e3 vss phase_trim_unit_q
* bit 2, 4 units
xu2_0 node e2 vss phase_trim_unit_q
xu2_1 node e2 vss phase_trim_unit_q
xu2_2 node e2 vss phase_trim_unit_q
xu2_3 node e2 vss phase_trim_unit_q
* bit 1, 2 units
xu1_0 node e1 vss phase_trim_unit_q
xu1_1 node e1 vss phase_trim_unit_q
* bit 0, 1 unit
xu0_0 node e0 vss phase_trim_unit_q
.ends phase_trim_bank_q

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
