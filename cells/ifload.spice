* IF load: PMOS sources, split CM-sense resistor and gain trim legs
.subckt ifload outp outn cm vctl s b4 b3 b2 b1 b0 vdd vss

* PMOS current sources, 1.35 times the first cut's 550 uA each, with the mixer
* W from gm/ID = 8 at L = 1 um, five times the cmfb diode
* L = 1 um for about 28 kohm of ro each at the raised current (38 kohm at the first cut's), so that
* little stays across the pins at code +31
xloadp outp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=388.8 l=1 nf=16 ad=56.38 as=63.42 pd=395.1 ps=444.4
xloadn outn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=388.8 l=1 nf=16 ad=56.38 as=63.42 pd=395.1 ps=444.4

* split load, 80 kohm differential
xsensep outp cm vss sky130_fd_pr__res_high_po w=0.7 l=84.9
xsensen outn cm vss sky130_fd_pr__res_high_po w=0.7 l=84.9

* sign inverter
xsignp sign_bar s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsignn sign_bar s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Every leg is two unit halves of res_high_po with a PMOS switch between them, so the
* switch sits at the IF common mode. Bit k repeats the unit 2^k times and its switch has
* 2^k fingers, so the weights hold whatever the switch resistance does over corners.
* Raise legs are in at code zero and leave for positive codes. Lower legs join for negative codes.

* bit 4 decode
xup4pa raise_bar4 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup4pb raise_bar4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup4na raise_bar4 s raise_mid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup4nb raise_mid4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui4p raise_off4 raise_bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui4n raise_off4 raise_bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn4pa lower_on_bar4 sign_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn4pb lower_on_bar4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn4na lower_on_bar4 sign_bar lower_mid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn4nb lower_mid4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* raise leg, bit 4, 84 kohm / 16
xrr4p0 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p1 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p2 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p3 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p4 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p5 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p6 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p7 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p8 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p9 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p10 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p11 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p12 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p13 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p14 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4p15 outp raise_p4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n0 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n1 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n2 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n3 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n4 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n5 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n6 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n7 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n8 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n9 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n10 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n11 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n12 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n13 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n14 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr4n15 outn raise_n4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xsr4 raise_p4 raise_off4 raise_n4 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* lower leg, bit 4, 77 kohm / 16
xrl4p0 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p1 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p2 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p3 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p4 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p5 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p6 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p7 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p8 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p9 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p10 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p11 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p12 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p13 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p14 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4p15 outp lower_p4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n0 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n1 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n2 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n3 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n4 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n5 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n6 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n7 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n8 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n9 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n10 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n11 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n12 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n13 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n14 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl4n15 outn lower_n4 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xsl4 lower_p4 lower_on_bar4 lower_n4 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 3 decode
xup3pa raise_bar3 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup3pb raise_bar3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup3na raise_bar3 s raise_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup3nb raise_mid3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui3p raise_off3 raise_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui3n raise_off3 raise_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn3pa lower_on_bar3 sign_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn3pb lower_on_bar3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn3na lower_on_bar3 sign_bar lower_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn3nb lower_mid3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* raise leg, bit 3, 84 kohm / 8
xrr3p0 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p1 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p2 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p3 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p4 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p5 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p6 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3p7 outp raise_p3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n0 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n1 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n2 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n3 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n4 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n5 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n6 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr3n7 outn raise_n3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xsr3 raise_p3 raise_off3 raise_n3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* lower leg, bit 3, 77 kohm / 8
xrl3p0 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p1 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p2 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p3 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p4 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p5 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p6 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3p7 outp lower_p3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n0 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n1 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n2 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n3 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n4 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n5 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n6 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl3n7 outn lower_n3 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xsl3 lower_p3 lower_on_bar3 lower_n3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bit 2 decode
xup2pa raise_bar2 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup2pb raise_bar2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup2na raise_bar2 s raise_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup2nb raise_mid2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui2p raise_off2 raise_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui2n raise_off2 raise_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2pa lower_on_bar2 sign_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn2pb lower_on_bar2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn2na lower_on_bar2 sign_bar lower_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn2nb lower_mid2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* raise leg, bit 2, 84 kohm / 4
xrr2p0 outp raise_p2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2p1 outp raise_p2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2p2 outp raise_p2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2p3 outp raise_p2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2n0 outn raise_n2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2n1 outn raise_n2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2n2 outn raise_n2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr2n3 outn raise_n2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xsr2 raise_p2 raise_off2 raise_n2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lower leg, bit 2, 77 kohm / 4
xrl2p0 outp lower_p2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2p1 outp lower_p2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2p2 outp lower_p2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2p3 outp lower_p2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2n0 outn lower_n2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2n1 outn lower_n2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2n2 outn lower_n2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl2n3 outn lower_n2 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xsl2 lower_p2 lower_on_bar2 lower_n2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 1 decode
xup1pa raise_bar1 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup1pb raise_bar1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup1na raise_bar1 s raise_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup1nb raise_mid1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui1p raise_off1 raise_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui1n raise_off1 raise_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn1pa lower_on_bar1 sign_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1pb lower_on_bar1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1na lower_on_bar1 sign_bar lower_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1nb lower_mid1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* raise leg, bit 1, 84 kohm / 2
xrr1p0 outp raise_p1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr1p1 outp raise_p1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr1n0 outn raise_n1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr1n1 outn raise_n1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xsr1 raise_p1 raise_off1 raise_n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lower leg, bit 1, 77 kohm / 2
xrl1p0 outp lower_p1 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl1p1 outp lower_p1 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl1n0 outn lower_n1 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl1n1 outn lower_n1 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xsl1 lower_p1 lower_on_bar1 lower_n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 0 decode
xup0pa raise_bar0 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup0pb raise_bar0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup0na raise_bar0 s raise_mid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup0nb raise_mid0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui0p raise_off0 raise_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xui0n raise_off0 raise_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn0pa lower_on_bar0 sign_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn0pb lower_on_bar0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn0na lower_on_bar0 sign_bar lower_mid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn0nb lower_mid0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* raise leg, bit 0, 84 kohm / 1
xrr0p0 outp raise_p0 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xrr0n0 outn raise_n0 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
xsr0 raise_p0 raise_off0 raise_n0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lower leg, bit 0, 77 kohm / 1
xrl0p0 outp lower_p0 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xrl0n0 outn lower_n0 vss sky130_fd_pr__res_high_po w=0.35 l=37.7
xsl0 lower_p0 lower_on_bar0 lower_n0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ifload
