* Trim search detector: I/Q amplitude and quadrature decisions from the IF pins
.subckt detector ifi_p ifi_n ifq_p ifq_n search_en i_above_q phase_above_90 vdd vss

* enable inverter
xenp en_bar search_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn en_bar search_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference, 8.2 uA at tt, NMOS diode because its VGS moves less than a PMOS VSG over corners
xrefswitch reference_top en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref reference_top nbias vss sky130_fd_pr__res_high_po w=0.35 l=140
xrefdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS bias for the squarers, one reference current into five squarer units, so each squarer
* device idles at a fifth of it (1.7 uA at tt)
xpbiassink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* both biases to their off rails while the search is off
xoffn nbias en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp pbias search_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier, I channel, gain 2.6 at tt
* W for gm/ID = 18.5 at 8.2 uA, which puts 20 fF on each IF pin
* 17 kohm loads drop 0.14 V, so the pair keeps its VDS at ss_cold
xtaili tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairip amp_i_n ifi_p tail_i vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairin amp_i_p ifi_n tail_i vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadip vdd amp_i_p vss sky130_fd_pr__res_high_po w=0.35 l=16
xloadin vdd amp_i_n vss sky130_fd_pr__res_high_po w=0.35 l=16

* preamplifier, Q channel, the same
xtailq tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairqp amp_q_n ifq_p tail_q vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairqn amp_q_p ifq_n tail_q vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadqp vdd amp_q_p vss sky130_fd_pr__res_high_po w=0.35 l=16
xloadqn vdd amp_q_n vss sky130_fd_pr__res_high_po w=0.35 l=16

* Every squarer gate takes two equal capacitors, so the four squarers see I, Q, I + Q and
* I - Q through identical networks. Each preamplifier output drives four capacitors.
* 150 fF each, 600 kohm returns: high-pass corner near 0.8 MHz
xcap1 amp_i_p gate_a_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap2 amp_i_p gate_a_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap3 amp_i_n gate_a_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap4 amp_i_n gate_a_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap5 amp_q_p gate_b_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap6 amp_q_p gate_b_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap7 amp_q_n gate_b_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap8 amp_q_n gate_b_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap9 amp_i_p gate_s_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap10 amp_q_p gate_s_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap11 amp_i_n gate_s_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap12 amp_q_n gate_s_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap13 amp_i_p gate_d_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap14 amp_q_n gate_d_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap15 amp_i_n gate_d_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcap16 amp_q_p gate_d_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* squarer gate returns
xreturn1 pbias gate_a_p vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn2 pbias gate_a_n vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn3 pbias gate_b_p vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn4 pbias gate_b_n vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn5 pbias gate_s_p vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn6 pbias gate_s_n vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn7 pbias gate_d_p vss sky130_fd_pr__res_high_po w=0.35 l=640
xreturn8 pbias gate_d_n vss sky130_fd_pr__res_high_po w=0.35 l=640

* squarers, near weak inversion so the drain current grows with the swing
xsquarea1 gain_diode gate_a_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquarea2 gain_diode gate_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquareb1 gain_out gate_b_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquareb2 gain_out gate_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquares1 phase_out gate_s_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquares2 phase_out gate_s_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquared1 phase_diode gate_d_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsquared2 phase_diode gate_d_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Three comparing stages follow. Each is a mirror whose diode takes the reference side and
* whose output takes the other side, with no tail, so that a PMOS VSG of about 1.1 V at
* ss_cold never stacks on an NMOS VGS. A balanced input leaves each output at its diode's
* voltage, where the next stage's reference side sits, so no stage adds a systematic offset.

* amplitude, first stage: the I squarer mirrored against the Q squarer
* The resistor between the mirror's two nodes sets the transimpedance and keeps
* the output off the rails, so a decision of the other sign follows quickly.
* 300 kohm span, 2 pF filters for the ripple at twice the IF
xmirrorgd gain_diode gain_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirrorgo gain_out gain_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspang gain_out gain_diode vss sky130_fd_pr__res_high_po w=0.35 l=320
xfiltergd gain_diode vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xfiltergo gain_out vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* amplitude, second stage, half the first stage's current
xcompareg2d g2_diode gain_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcompareg2o g2_out gain_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadg2d g2_diode g2_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadg2o g2_out g2_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfilterg2d g2_diode vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xfilterg2o g2_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* amplitude, third stage
xcompareg3d g3_diode g2_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcompareg3o g3_out g2_out vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadg3d g3_diode g3_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadg3o g3_out g3_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Held high while the search is off, where the output mirror is off too.
xoffg3 g3_out search_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quadrature, first stage: the I - Q squarer mirrored against the I + Q squarer
xmirrorpd phase_diode phase_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirrorpo phase_out phase_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspanp phase_out phase_diode vss sky130_fd_pr__res_high_po w=0.35 l=320
xfilterpd phase_diode vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xfilterpo phase_out vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* quadrature, second stage, half the first stage's current
xcomparep2d p2_diode phase_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomparep2o p2_out phase_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp2d p2_diode p2_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadp2o p2_out p2_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfilterp2d p2_diode vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xfilterp2o p2_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* quadrature, third stage
xcomparep3d p3_diode p2_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcomparep3o p3_out p2_out vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadp3d p3_diode p3_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp3o p3_out p3_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Held high while the search is off, where the output mirror is off too.
xoffp3 p3_out search_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, low when the search is off
xinvg1p gain_logic_a g3_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvg1n gain_logic_a g3_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvg2p gain_logic_b gain_logic_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvg2n gain_logic_b gain_logic_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvg3p i_above_q gain_logic_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvg3n i_above_q gain_logic_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1p phase_logic_a p3_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvp1n phase_logic_a p3_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2p phase_logic_b phase_logic_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvp2n phase_logic_b phase_logic_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3p phase_above_90 phase_logic_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvp3n phase_above_90 phase_logic_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends detector
