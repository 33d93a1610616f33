* Trim search detector: I/Q amplitude and quadrature decisions and tone presence from the IF pins
* CHOP swaps the preamplifier inputs as the rotation (I, Q) -> (Q, -I), which inverts both decisions
* and leaves every offset up to the commutator with its sign. The gain stages ahead of the commutator
* are AC coupled, so what the commutator passes on is the signal, and the offsets it turns into a
* square wave at the chop rate are averaged by the filter behind it.

* transmission gate, NMOS gate first
.subckt detector_switch a b on on_bar vdd vss
* PMOS three times wider so both halves conduct at an IF common mode of 1.15 V at ss_cold
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a on_bar b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends detector_switch

* AC coupling into a gain stage
.subckt detector_coupling from_p from_n to_p to_n vcm vss
* 0.5 pF and 4 Mohm: 2 us, so a step at the enable settles within a chop period
xcapp from_p to_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcapn from_n to_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xreturnp vcm to_p vss sky130_fd_pr__res_high_po w=0.35 l=4300
xreturnn vcm to_n vss sky130_fd_pr__res_high_po w=0.35 l=4300
.ends detector_coupling

* resistor-loaded NMOS pair, gain about 15
.subckt detector_gain_stage in_p in_n out_p out_n nbias vdd vss
* tail at half the reference
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak inversion at 2 uA a side
xpairp out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1100 squares drop about 0.55 V at ss_cold, which keeps the next pair and its tail in saturation
xloadp vdd out_p vss sky130_fd_pr__res_high_po w=0.35 l=385
xloadn vdd out_n vss sky130_fd_pr__res_high_po w=0.35 l=385
* 150 fF across, a pole near 1.5 MHz against the ripple at twice the IF
xripple out_p out_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
.ends detector_gain_stage

* PMOS pair loaded to ground, gain about 5, whose output level suits the comparator
.subckt detector_low_stage in_p in_n out_p out_n pbias vdd vss
* tail at a fifth of the reference
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* wide, so the tail keeps 0.3 V at ss_cold
xpairp out_n in_p tail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpairn out_p in_n tail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 300 kohm drop 0.25 V at tt
xloadp out_p vss vss sky130_fd_pr__res_high_po w=0.35 l=320
xloadn out_n vss vss sky130_fd_pr__res_high_po w=0.35 l=320
.ends detector_low_stage

* commutator that undoes the chop
.subckt detector_commutator in_p in_n out_p out_n p0 p0_bar p1 p1_bar vdd vss
xstraightp in_p out_p p0 p0_bar vdd vss detector_switch
xstraightn in_n out_n p0 p0_bar vdd vss detector_switch
xcrossp in_p out_n p1 p1_bar vdd vss detector_switch
xcrossn in_n out_p p1 p1_bar vdd vss detector_switch
.ends detector_commutator

* One decision: three AC-coupled gain stages, the commutator, the filter and a comparator.
* out is high when the chopped difference at in_p is positive in phase 0.
.subckt detector_decision in_p in_n out p0 p0_bar p1 p1_bar en_bar nbias pbias vcm vlow vdd vss
xcouple1 in_p in_n a_in_p a_in_n vcm vss detector_coupling
xstage1 a_in_p a_in_n a_out_p a_out_n nbias vdd vss detector_gain_stage
xcouple2 a_out_p a_out_n b_in_p b_in_n vcm vss detector_coupling
xstage2 b_in_p b_in_n b_out_p b_out_n nbias vdd vss detector_gain_stage
xcouple3 b_out_p b_out_n c_in_p c_in_n vlow vss detector_coupling
xstage3 c_in_p c_in_n c_out_p c_out_n pbias vdd vss detector_low_stage
xcommutate c_out_p c_out_n m_p m_n p0 p0_bar p1 p1_bar vdd vss detector_commutator

* filter, 1.2 Mohm a side with 1 pF across: 2.6 us for the difference
xfilterrp m_p f_p vss sky130_fd_pr__res_high_po w=0.35 l=1290
xfilterrn m_n f_n vss sky130_fd_pr__res_high_po w=0.35 l=1290
xfiltercd f_p f_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* common-mode part of the chop edges
xfiltercp f_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfiltercn f_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* comparator, PMOS pair on an NMOS mirror, whose input sits low enough for 1.62 V at ss_cold
xtail ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* wide and long for matching
xpairp mirror f_p ctail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairn out f_n ctail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmirrord mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirroro out mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Held low while the search is off, where the mirror is off too.
xoff out en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_decision

* minimum inverter
.subckt detector_inverter out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends detector_inverter

* two-input NAND
.subckt detector_nand out a b vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna out a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends detector_nand

.subckt detector ifi_p ifi_n ifq_p ifq_n search_en chop i_above_q phase_above_90 tone vdd vss

* enable inverter
xenable en_bar search_en vdd vss detector_inverter

* chop phases, phase 0 while the search is off
* The cross-coupled NANDs open one phase before the other closes, so the
* I and Q pins are never joined.
xchopnand chop_bar_en search_en chop vdd vss detector_nand
xchopinv chop_en chop_bar_en vdd vss detector_inverter
xphase0nand p0_bar chop_bar_en p1_bar vdd vss detector_nand
xphase1nand p1_bar chop_en p0_bar vdd vss detector_nand
xphase0inv p0 p0_bar vdd vss detector_inverter
xphase1inv p1 p1_bar vdd vss detector_inverter

* input coupling
* The I and Q pairs' common modes differ by their CM loops' mismatch (60 mV on one seed at tt), and a
* preamplifier's gain follows its input level, so the chop alone would keep that as a gain offset.
* 2 pF into 200 kohm: 400 kHz, 2.3 degrees of lead at 10 MHz on every pin alike; the 2 pF keeps
* the charge that a chop edge shares with the preamplifier's gate small
xcoupleip ifi_p in_i_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcouplein ifi_n in_i_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcoupleqp ifq_p in_q_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcoupleqn ifq_n in_q_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xinreturnip vin in_i_p vss sky130_fd_pr__res_high_po w=0.35 l=215
xinreturnin vin in_i_n vss sky130_fd_pr__res_high_po w=0.35 l=215
xinreturnqp vin in_q_p vss sky130_fd_pr__res_high_po w=0.35 l=215
xinreturnqn vin in_q_n vss sky130_fd_pr__res_high_po w=0.35 l=215

* input level, 0.70 of the supply, so the preamplifiers keep their gain at 1.62 V
xvintop reference_top vin vss sky130_fd_pr__res_high_po w=0.35 l=645
xvinbottom vin vss vss sky130_fd_pr__res_high_po w=0.35 l=1505
xvinhold vin vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* input chop: phase 0 passes (I, Q), phase 1 passes (Q, -I)
* Each input sees one closed and one open switch in either phase, so its load does not move with CHOP.
xchopip in_i_p pre_i_p p0 p0_bar vdd vss detector_switch
xchopin in_i_n pre_i_n p0 p0_bar vdd vss detector_switch
xchopqp in_q_p pre_q_p p0 p0_bar vdd vss detector_switch
xchopqn in_q_n pre_q_n p0 p0_bar vdd vss detector_switch
xswapip in_q_p pre_i_p p1 p1_bar vdd vss detector_switch
xswapin in_q_n pre_i_n p1 p1_bar vdd vss detector_switch
xswapqp in_i_n pre_q_p p1 p1_bar vdd vss detector_switch
xswapqn in_i_p pre_q_n p1 p1_bar vdd vss detector_switch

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

* gain stages' output level, the return of every coupling
* one load at a side's current
xvcmsink vcm nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvcmload vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=385
* holds it against the couplings' common-mode steps
xvcmhold vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* the PMOS stage's output level, the return of its couplings
xvlowsource vlow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvlowload vlow vss vss sky130_fd_pr__res_high_po w=0.35 l=320
xvlowhold vlow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* preamplifier, I channel, gain 2.6 at tt
* W for gm/ID = 18.5 at 8.2 uA
* 17 kohm loads drop 0.14 V, so the pair keeps its VDS at ss_cold
xtaili tail_i nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairip amp_i_n pre_i_p tail_i vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairin amp_i_p pre_i_n tail_i vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadip vdd amp_i_p vss sky130_fd_pr__res_high_po w=0.35 l=16
xloadin vdd amp_i_n vss sky130_fd_pr__res_high_po w=0.35 l=16

* preamplifier, Q channel, the same
xtailq tail_q nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairqp amp_q_n pre_q_p tail_q vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairqn amp_q_p pre_q_n tail_q vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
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

* First stages: each squarer pair's difference as a voltage across a span resistor between
* a mirror's two nodes. The mirror carries the offsets too, and the chop removes them.
* 600 kohm span, 1 pF filters for the ripple at twice the IF
xmirrorgd gain_diode gain_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirrorgo gain_out gain_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspang gain_out gain_diode vss sky130_fd_pr__res_high_po w=0.35 l=640
xfiltergd gain_diode vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xfiltergo gain_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xmirrorpd phase_diode phase_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirrorpo phase_out phase_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspanp phase_out phase_diode vss sky130_fd_pr__res_high_po w=0.35 l=640
xfilterpd phase_diode vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xfilterpo phase_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* the decisions
xgain gain_diode gain_out gain_judged p0 p0_bar p1 p1_bar en_bar nbias pbias vcm vlow vdd vss detector_decision
xphase phase_diode phase_out phase_judged p0 p0_bar p1 p1_bar en_bar nbias pbias vcm vlow vdd vss detector_decision

* Tone: the I preamplifier, which carries I or Q, amplified at the IF and rectified by an
* NMOS pair in weak inversion whose mean current beats four times its idle current.
* Its couplings pass the IF but forget a step at a chop edge within a few hundred ns.
* 0.5 pF and 200 kohm, 100 ns
xtonecapp amp_i_p t_in_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xtonecapn amp_i_n t_in_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xtonereturnp vcm t_in_p vss sky130_fd_pr__res_high_po w=0.35 l=215
xtonereturnn vcm t_in_n vss sky130_fd_pr__res_high_po w=0.35 l=215
* 4 uA a side in weak inversion, 180 kohm loads, pole near 15 MHz
xtonetail t_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtonepairp t_out_n t_in_p t_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtonepairn t_out_p t_in_n t_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtoneloadp vdd t_out_p vss sky130_fd_pr__res_high_po w=0.35 l=192
xtoneloadn vdd t_out_n vss sky130_fd_pr__res_high_po w=0.35 l=192
* second stage, DC coupled, gain about 4 with 45 kohm loads
xtonetail2 t_tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtonepair2p t2_out_n t_out_p t_tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtonepair2n t2_out_p t_out_n t_tail2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtoneload2p vdd t2_out_p vss sky130_fd_pr__res_high_po w=0.35 l=48
xtoneload2n vdd t2_out_n vss sky130_fd_pr__res_high_po w=0.35 l=48
* rectifier bias, a diode in weak inversion at a tenth of the reference
xtonebiassource tone_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtonebiasdiode tone_bias tone_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 200 fF and 600 kohm to the rectifier bias, 120 ns
xrectcapp t2_out_p r_gate_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrectcapn t2_out_n r_gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrectreturnp tone_bias r_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=640
xrectreturnn tone_bias r_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=640
* rectifier, 80 nA each when idle, exponential in the swing
xrectp tone_node r_gate_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrectn tone_node r_gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* threshold, four times the pair's idle current, mirrored onto the rectifier
xtoneref tone_ref tone_bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xtonerefdiode tone_ref tone_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtonerefcopy tone_node tone_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* averages the rectified current over a few us
xtonefilter tone_node vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* Held high while the search is off, where the mirror is off too.
xtoneoff tone_node search_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, low when the search is off
xinvg1 gain_logic gain_judged vdd vss detector_inverter
xinvg2 i_above_q gain_logic vdd vss detector_inverter
xinvp1 phase_logic phase_judged vdd vss detector_inverter
xinvp2 phase_above_90 phase_logic vdd vss detector_inverter
xinvt1 tone_logic_a tone_node vdd vss detector_inverter
xinvt2 tone_logic_b tone_logic_a vdd vss detector_inverter
xinvt3 tone tone_logic_b vdd vss detector_inverter

.ends detector
