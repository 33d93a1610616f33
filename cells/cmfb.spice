* IF common-mode feedback, degenerated pair steering the load-mirror diode
.subckt cmfb cm vcm vctl ib vdd vss

* bias diode, 25 uA, gm/ID near 10
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Every device but the bias diode is 1.35 times its first cut, with the mixer and the IF loads.

* pair tails, 68 uA each
xtails sense_source ib vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.5 nf=1 ad=2.187 as=2.187 pd=15.93 ps=15.93
xtailr reference_source ib vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.5 nf=1 ad=2.187 as=2.187 pd=15.93 ps=15.93

* fixed sink under the load-mirror diode, about 220 uA
* Set slightly above 145 + 72 uA to centre the IF common mode with the LO running.
xsink vctl ib vss vss sky130_fd_pr__nfet_01v8 w=22.14 l=0.5 nf=2 ad=6.426 as=6.426 pd=45.09 ps=45.09

* input pair, W from gm/ID = 10 at 68 uA
xsense steer cm sense_source vss sky130_fd_pr__nfet_01v8 w=7.425 l=0.5 nf=1 ad=2.16 as=2.16 pd=15.66 ps=15.66
xreference return vcm reference_source vss sky130_fd_pr__nfet_01v8 w=7.425 l=0.5 nf=1 ad=2.16 as=2.16 pd=15.66 ps=15.66

* degeneration about 3.2 kohm, the first cut's length over 1.35; phase margin 53 to 59 degrees
* in the cmfb bench over the corners, crossover not measured again
xdegenerate sense_source reference_source vss sky130_fd_pr__res_high_po w=0.35 l=2.259

* steering mirror
* L = 0.18 um keeps VSG near 1 V so the pair drains stay out of triode
xsteer steer steer vdd vdd sky130_fd_pr__pfet_01v8 w=12.83 l=0.18 nf=1 ad=3.726 as=3.726 pd=26.46 ps=26.46
xsteerout vctl steer vdd vdd sky130_fd_pr__pfet_01v8 w=12.83 l=0.18 nf=1 ad=3.726 as=3.726 pd=26.46 ps=26.46
xreturn return return vdd vdd sky130_fd_pr__pfet_01v8 w=12.83 l=0.18 nf=1 ad=3.726 as=3.726 pd=26.46 ps=26.46

* load-mirror diode, one fifth of each PMOS load
* It carries the sink current less the steered current, about 145 uA.
xdiode vctl vctl vdd vdd sky130_fd_pr__pfet_01v8 w=77.76 l=1 nf=4 ad=11.27 as=16.92 pd=79.33 ps=119

.ends cmfb
