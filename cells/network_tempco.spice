* Temperature compensation of the quadrature network: a PMOS varactor on each I gate node
* The I-node capacitance grows with temperature and offsets the rise of res_high_po: the varactor's
* threshold falls about 1.7 mV/K while the bias block raises its VSG (vtc_well - vtc_gate) by 2 mV/K.
* Each node carries 32 fF at tt and 27 C, moving about -8.5 fF to -40 C and +9 fF to 85 C.
.subckt network_tempco ip in vtc_well vtc_gate vss

* I+ node
* 400 fF coupling, the varactor sees most of the gate swing
xcsp ip gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 20 kohm gate bias return
xrbp gp vtc_gate vss sky130_fd_pr__res_high_po w=0.35 l=21.6
* W for 1.1 degree from 27 C to 85 C at 0.12 degree per fF
xvp vtc_well gp vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* I- node
xcsn in gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrbn gn vtc_gate vss sky130_fd_pr__res_high_po w=0.35 l=21.6
xvn vtc_well gn vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* well and gate bias decoupling
* 1 pF against the varactors' second-harmonic current
xcdw vtc_well vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdg vtc_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends network_tempco
