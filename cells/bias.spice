* Beta-multiplier bias with start-up and six mirrored 25 uA outputs
.subckt bias ib_lo_cg ib_lo_cs ib_mixi ib_mixq ib_cmfbi ib_cmfbq vdd vss

* core, K = 4
* W from gm/ID = 10 at 25 uA, L = 1 um so the resistor, not Vth, sets the current
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2 (1 - 1/sqrt K) / gm1 = 4.0 kohm by the tables, 32 squares of n+ diffusion (about 3.8 kohm)
* in simulation for 25 uA. N+ diffusion rather than high-resistance poly: its +1.4e-3/K and +-10 %
* corner partly cancel the fall of mobility with temperature in 1 / (mu Cox R^2), so the outputs
* span 0.77 to 1.06 of typical over the corners instead of 0.60 to 1.46 (the mixer tails need their
* current at ss_cold, the switches too little overdrive at ff_hot)
xrs rs vss vss sky130_fd_pr__res_generic_nd w=1 l=32
* W = 48 um puts the mirror at gm/ID = 15 (VSG about 1.03 V), so the
* outputs stay in saturation up to 1.5 V at 1.8 V
xm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62

* outputs
xo1 ib_lo_cg vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62
xo2 ib_lo_cs vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62
xo3 ib_mixi vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62
xo4 ib_mixq vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62
xo5 ib_cmfbi vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62
xo6 ib_cmfbq vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=12.5 as=13.9 pd=56 ps=62

* start-up
* while vn is low the long PMOS holds kick high and the kick device pulls vp down;
* once the core runs, xsense pulls kick to ground and the start-up draws only the pull-up's 1 uA
xpull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick vp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load on the mirror gate line
xcw vp vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends bias
