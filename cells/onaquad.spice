* onaquad top level: core, LO buffer, IF loads, bias, lumped inductors and coupling
.include inductor.spice
.include core.spice

.subckt onaquad VDD VSS RF LO IFI_P IFI_N IFQ_P IFQ_N GAIN_S GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ PHASE_S PHASE4 PHASE3 PHASE2 PHASE1 PHASE0 SEARCH_EN CHOP I_ABOVE_Q PHASE_ABOVE_90 TONE

* input coupling
* 10 pF keeps the series reactance near 6.5 ohm at 2.45 GHz
xcrf RF rf_in sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclo LO lo_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LO buffer and its drain inductors
xbuffer lo_in drain_p drain_n lop lon ib_lo_cg ib_lo_cs VDD VSS lo_buffer
xldp drain_p VDD inductor l=5n
xldn drain_n VDD inductor l=5n

* LR branch inductors
* 15.3 nH puts the gates in quadrature with the extracted core's gate load (68 fF on I, 101 fF on Q), R_Q and the inductor's own loss
xlrp lop ip inductor l=15.3n
xlrn lon in inductor l=15.3n

xcore rf_in lop lon ip in IFI_P IFI_N IFQ_P IFQ_N vcg vmir vg
+ PHASE_S PHASE4 PHASE3 PHASE2 PHASE1 PHASE0 VDD VSS core

* mixer bias replicas, both driving the shared mirror gate, CG gate and switch gate bias so the two
* halves stay alike; a replica of its own for each mixer put the replicas' mismatch between I and Q
xbiasi ib_mixi vcg vmir vg vcmi VDD VSS mixer_bias
xbiasq ib_mixq vcg vmir vg vcmq VDD VSS mixer_bias

* IF loads, the Q trim tied to code zero
xloadi IFI_P IFI_N cmi vctli GAIN_S GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 VDD VSS ifload
xloadq IFQ_P IFQ_N cmq vctlq VSS VSS VSS VSS VSS VSS VDD VSS ifload
xcmfbi cmi vcmi vctli ib_cmfbi VDD VSS cmfb
xcmfbq cmq vcmq vctlq ib_cmfbq VDD VSS cmfb

xbias ib_lo_cg ib_lo_cs ib_mixi ib_mixq ib_cmfbi ib_cmfbq VDD VSS bias

* trim search detector on the IF pins, off and drawing leakage only while SEARCH_EN is low
xdetector IFI_P IFI_N IFQ_P IFQ_N SEARCH_EN CHOP I_ABOVE_Q PHASE_ABOVE_90 TONE VDD VSS detector

* supply decoupling, 20 pF
xcdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends onaquad
