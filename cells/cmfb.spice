* IF common-mode feedback, degenerated pair steering the load-mirror diode
.subckt cmfb cm vcm vctl ib vdd vss

* bias diode, 25 uA, gm/ID near 10
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* pair tails, 50 uA each
xtails sense_source ib vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8
xtailr reference_source ib vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8

* fixed sink under the load-mirror diode, about 165 uA
* Set slightly above 100 + 50 uA to centre the IF common mode with the LO running.
xsink vctl ib vss vss sky130_fd_pr__nfet_01v8 w=16.4 l=0.5 nf=2 ad=4.76 as=4.76 pd=33.4 ps=33.4

* input pair, W from gm/ID = 10 at 50 uA
xsense steer cm sense_source vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=11.6 ps=11.6
xreference return vcm reference_source vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=11.6 ps=11.6

* degeneration 4 kohm, crossover near 30 MHz on the IF pins
xdegenerate sense_source reference_source vss sky130_fd_pr__res_high_po w=0.35 l=3.05

* steering mirror
* L = 0.18 um keeps VSG near 1 V so the pair drains stay out of triode
xsteer steer steer vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.18 nf=1 ad=2.76 as=2.76 pd=19.6 ps=19.6
xsteerout vctl steer vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.18 nf=1 ad=2.76 as=2.76 pd=19.6 ps=19.6
xreturn return return vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.18 nf=1 ad=2.76 as=2.76 pd=19.6 ps=19.6

* load-mirror diode, one fifth of each PMOS load
* It carries the sink current less the steered current, about 110 uA.
xdiode vctl vctl vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=1 nf=4 ad=8.35 as=12.53 pd=58.76 ps=88.14

.ends cmfb
