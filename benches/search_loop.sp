Trim search loop: detector on transistors and the SAR through d_cosim, IF tones set by the codes
* The IF tones stand in for the downconverter: their imbalance is the untrimmed one plus the
* trims' mean steps at tt (gain 0.075 and 0.064 dB, phase 0.562 and 0.458 degree per code), with
* 0.4 degree of I lag per dB of gain code. Run by make search-transistors, outside CI.

.include kit.spice
.include ../../cells/detector.spice

.param supply = 1.8
.param gain_untrimmed = 0.9
.param phase_untrimmed = 6.2
.param if_freq = 10e6
.param if_amplitude = 0.02
.param if_cm = 1.15

vsup vdd 0 {supply}

* clock, reset, enable and start, with 1 ns edges
vclock clock_a 0 pulse(0 {supply} 0 1n 1n 49n 100n)
vreset reset_a 0 pwl(0 {supply} 0.55u {supply} 0.551u 0)
venable enable_a 0 pwl(0 0 2.05u 0 2.051u {supply})
vstart start_a 0 pwl(0 0 5.05u 0 5.051u {supply} 5.25u {supply} 5.251u 0)
* chop at CLK/64 from the enable on, a stand-in until the logic drives it
vchop chop_a 0 pulse(0 {supply} 5.25u 1n 1n 3.199u 6.4u)

* decisions and controls into the logic
abridge_in [clock_a reset_a enable_a start_a i_above_q phase_above_90]
+ [clock_d reset_d enable_d start_d gain_decision_d phase_decision_d] to_logic
.model to_logic adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1e-10 fall_delay=1e-10)

asearch [clock_d reset_d enable_d start_d gain_decision_d phase_decision_d]
+ [done_d gs_d g4_d g3_d g2_d g1_d g0_d ps_d p4_d p3_d p2_d p1_d p0_d] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["search_cosim.vvp"]

abridge_out [done_d gs_d g4_d g3_d g2_d g1_d g0_d ps_d p4_d p3_d p2_d p1_d p0_d]
+ [done gs g4 g3 g2 g1 g0 ps p4 p3 p2 p1 p0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={supply} out_undef=0 t_rise=1n t_fall=1n)

* codes as signed values, then the trims
bgain_value gain_value 0 v = (2*u(v(gs) - 0.9) - 1)*(16*u(v(g4) - 0.9) + 8*u(v(g3) - 0.9)
+ + 4*u(v(g2) - 0.9) + 2*u(v(g1) - 0.9) + u(v(g0) - 0.9))
bphase_value phase_value 0 v = (2*u(v(ps) - 0.9) - 1)*(16*u(v(p4) - 0.9) + 8*u(v(p3) - 0.9)
+ + 4*u(v(p2) - 0.9) + 2*u(v(p1) - 0.9) + u(v(p0) - 0.9))
bgain_db gain_db 0 v = {gain_untrimmed} + (v(gain_value) >= 0 ? 0.0752 : 0.0637)*v(gain_value)
bphase_deg phase_deg 0 v = {phase_untrimmed} + (v(phase_value) >= 0 ? 0.562 : 0.458)*v(phase_value)
+ - 0.4*(v(gain_db) - {gain_untrimmed})

* IF tones: phi_I - phi_Q = 90 degrees plus the phase error
bip ifi_p_source 0 v = {if_cm} + 0.5*{if_amplitude}*pow(10, v(gain_db)/40)*cos(2*pi*{if_freq}*time)
bin ifi_n_source 0 v = {if_cm} - 0.5*{if_amplitude}*pow(10, v(gain_db)/40)*cos(2*pi*{if_freq}*time)
bqp ifq_p_source 0 v = {if_cm} + 0.5*{if_amplitude}*pow(10, -v(gain_db)/40)*sin(2*pi*{if_freq}*time - pi/180*v(phase_deg))
bqn ifq_n_source 0 v = {if_cm} - 0.5*{if_amplitude}*pow(10, -v(gain_db)/40)*sin(2*pi*{if_freq}*time - pi/180*v(phase_deg))

* source impedance and the pins' own load
rip ifi_p_source ifi_p 375
rin ifi_n_source ifi_n 375
rqp ifq_p_source ifq_p 375
rqn ifq_n_source ifq_n 375
cip ifi_p 0 2p
cin ifi_n 0 2p
cqp ifq_p 0 2p
cqn ifq_n 0 2p

xdetector ifi_p ifi_n ifq_p ifq_n enable_a chop_a i_above_q phase_above_90 tone vdd 0 detector

.control
set num_threads=1
save v(done) v(gain_value) v(phase_value) v(gain_db) v(phase_deg) v(i_above_q) v(phase_above_90)
tran 2n 495u 0 2n
meas tran done_at when v(done)=0.9 rise=1
meas tran gain_code find v(gain_value) at=494u
meas tran phase_code find v(phase_value) at=494u
meas tran gain_left_db find v(gain_db) at=494u
meas tran phase_left_deg find v(phase_deg) at=494u
let done_us = done_at*1e6
print done_us gain_code phase_code gain_left_db phase_left_deg
.endc
.end
