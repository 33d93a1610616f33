* Temperature compensation of the quadrature network: a PMOS varactor on each I gate node
* The I-node capacitance grows with temperature and offsets the rise of res_high_po: the varactor's
* threshold falls about 1.7 mV/K while the bias block raises its VSG (vtc_well - vtc_gate) by 2.5 mV/K.
* Each node carries 34 fF at tt and 27 C, moving about -7.7 fF to -40 C and +8.9 fF to 85 C.
.subckt network_tempco ip in vtc_well vtc_gate vss

* I+ node
* 100 fF coupling against the varactor's 50 fF or so, so the varactor sees 0.32 V of the gate's
* 0.49 V and its third-harmonic current falls about 15 dB from the 400 fF version
xcsp ip gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 20 kohm gate bias return
xrbp gp vtc_gate vss sky130_fd_pr__res_high_po w=0.35 l=21.6
* W for the same swing of node capacitance behind the smaller coupling (1.1 degree from 27 C to
* 85 C at 0.12 degree per fF)
xvp vtc_well gp vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* I- node
xcsn in gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrbn gn vtc_gate vss sky130_fd_pr__res_high_po w=0.35 l=21.6
xvn vtc_well gn vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* well and gate bias decoupling
* 1 pF against the varactors' second-harmonic current
xcdw vtc_well vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdg vtc_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends network_tempco
