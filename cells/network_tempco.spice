* Temperature compensation of the quadrature network: a PMOS varactor on each I gate node
* The I-node capacitance grows with temperature and offsets the rise of res_high_po: the varactor's
* threshold falls about 1.7 mV/K while the bias block raises its VSG (vtc_well - vtc_gate) by 2.5 mV/K.
* Each node carries about 57 fF at tt and 27 C, moving about -8.6 fF to -40 C and +9.9 fF to 85 C
* (single-device deck at 0.5 V of gate swing, scripts/size_tempco.py).
.subckt network_tempco ip in vtc_well vtc_gate vss

* I+ node
* 100 fF coupling against a varactor of about 130 fF, so the varactor sees about 0.4 of the gate's
* swing; the wide varactor's third-harmonic current at -40 C is 12 dB under that of a 30 um one
* behind the same MIM (-35 against -23 dBc of the node current)
xcsp ip gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 20 kohm gate bias return
xrbp gp vtc_gate vss sky130_fd_pr__res_high_po w=0.35 l=21.6
* W for a node capacitance swing of about 8.6 fF to -40 C and 9.9 fF to 85 C, what the uncompensated
* drift asks at about 0.115 degree per fF; a wider one only adds fixed load behind the 7 um MIM
xvp vtc_well gp vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48

* I- node
xcsn in gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrbn gn vtc_gate vss sky130_fd_pr__res_high_po w=0.35 l=21.6
xvn vtc_well gn vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48

* dummies, one 9 um finger at each end of each varactor, every terminal on the well node, so they
* load the well decoupling and not the gate nodes
xdp1 vtc_well vtc_well vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=18.58 ps=18.58
xdp2 vtc_well vtc_well vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=18.58 ps=18.58
xdn1 vtc_well vtc_well vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=18.58 ps=18.58
xdn2 vtc_well vtc_well vtc_well vtc_well sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=18.58 ps=18.58

* well and gate bias decoupling
* 1 pF against the varactors' second-harmonic current
xcdw vtc_well vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdg vtc_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends network_tempco
