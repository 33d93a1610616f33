* LO buffer, shunt-terminated CG/CS active balun with tuned drains
.subckt lo_buffer lo dp dn outp outn ib_cg ib_cs vdd vss

* input termination
* 107 ohm, which carries the CG current and sets its source near 0.25 V.
* The large-signal match wants 138 ohm, and the lower value buys CG current for an S11 near -13 dB.
xshunt1 lo vss vss sky130_fd_pr__res_high_po w=5.73 l=2.70
xshunt2 lo vss vss sky130_fd_pr__res_high_po w=5.73 l=2.70

* common gate, in-phase side
* 95 fingers of 0.6 um at 25 uA each, gm/ID = 7.6, 2.4 mA at rest
xcg dp gate_cg lo vss sky130_fd_pr__nfet_01v8 w=57 l=0.15 nf=95 ad=16.53 as=16.53 pd=114.6 ps=114.6

* CG gate replica
* One finger over 95 times the shunt copies the CG's VGS and source voltage.
xreplica ib_cg ib_cg replica_source vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 10.2 kohm
xreplica_resistor replica_source vss vss sky130_fd_pr__res_high_po w=1.41 l=43
* 10 kohm and 2 pF hold the gate at LO ground
xgate_cg_resistor ib_cg gate_cg vss sky130_fd_pr__res_high_po w=0.69 l=20
xgate_cg_decoupling gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* common source, inverted side
* 82 fingers of 0.6 um at the CG's density, W sets the swing equal to the CG side
xcs dn gate_cs vss vss sky130_fd_pr__nfet_01v8 w=49.2 l=0.15 nf=82 ad=14.27 as=14.27 pd=98.98 ps=98.98

* CS gate bias and coupling
xdiode ib_cs ib_cs vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 19 kohm
xgate_cs_resistor ib_cs gate_cs vss sky130_fd_pr__res_high_po w=0.69 l=40
* 2 pF against about 50 fF of gate
xgate_cs_coupling lo gate_cs sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* drain tanks
* The 5 nH drain inductors resonate with these MIMs plus the device and the tap at 2.44 GHz.
* The MIMs return to vdd so that the tank current stays local, and they absorb the wire load of dp and dn.
* 0.48 pF
xtank_p dp vdd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 0.59 pF
xtank_n dn vdd sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* output taps, CG side
* 1 pF into 0.4 pF lifts the 200 ohm split node to about 390 ohm at the drain,
* which raises the loaded Q and filters the third harmonic.
xout_p dp outp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtap_p outp vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* output taps, CS side
* 1 pF into 0.2 pF, about 290 ohm at the drain.
* A smaller lift keeps the CS drain out of triode at LO +3 dBm and 1.62 V.
xout_n dn outn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtap_n outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends lo_buffer
