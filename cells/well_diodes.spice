* Isolated p-well to deep n-well junctions of one mixer's switch pairs
.subckt well_diodes well_a well_b vdd

* Each well holds one pair's two switches and two dummies in a row (10 gates at 0.46 um pitch,
* 4.9 um of diffusion) with 2 um on every side for the p-tap ring and the n-well ring.
* pair A, 3.5 um fingers: 8.9 by 7.5 um
xpw2dn_a well_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=66.8 perim=32.8
* pair B, 6.5 um fingers: 8.9 by 10.5 um
xpw2dn_b well_b vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=93.5 perim=38.8

.ends well_diodes
