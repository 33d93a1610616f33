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
xbip ip ei4 ei3 ei2 ei1 ei0 vss phase_trim_bank unit=4.3
xbin in ei4 ei3 ei2 ei1 ei0 vss phase_trim_bank unit=4.3

* Q nodes, 13 fF unit
* capacitance on the Q node divides with the drawn C and compresses the phase
xbqp qp eq4 eq3 eq2 eq1 eq0 vss phase_trim_bank unit=13
xbqn qn eq4 eq3 eq2 eq1 eq0 vss phase_trim_bank unit=13

* off-state balance
* the larger Q switches leave more off-state capacitance on the Q nodes, so the I nodes get the difference
xdip ip vss sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xdin in vss sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
.ends phase_trim

* binary bank on one node, unit in fF
* switches at 0.05 um per fF keep Ron near a seventh of the reactance at 2.44 GHz
* while halving their off-state capacitance against wider ones
.subckt phase_trim_bank node e4 e3 e2 e1 e0 vss unit=5
xl4 node e4 vss phase_trim_leg cap={16*unit} width={max(0.42, 0.8*unit)}
xl3 node e3 vss phase_trim_leg cap={8*unit} width={max(0.42, 0.4*unit)}
xl2 node e2 vss phase_trim_leg cap={4*unit} width={max(0.42, 0.2*unit)}
xl1 node e1 vss phase_trim_leg cap={2*unit} width={max(0.42, 0.1*unit)}
xl0 node e0 vss phase_trim_leg cap={unit} width={max(0.42, 0.05*unit)}
.ends phase_trim_bank

* one switched capacitor, MIM at 2 fF/um^2 as a square
.subckt phase_trim_leg node enable vss cap=5 width=0.42
xc node drain sky130_fd_pr__cap_mim_m3_1 w={sqrt(cap/2)} l={sqrt(cap/2)}
xs drain enable vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends phase_trim_leg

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
