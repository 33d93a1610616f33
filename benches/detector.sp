Trim search detector: decisions, their offsets and the off current, with ideal IF tones
* The gain imbalance ramps slowly through zero and back with the phase error held at +3 degrees,
* then the phase error does the same with the gain held at -0.3 dB. Each offset is the mean of
* the up and down crossings, which cancels most of the filters' lag.

.param if_freq = 10e6
.param if_amplitude = 0.02
.param if_cm = 1.15

vsup vdd 0 {vdd}

* search enable, on at 5 us
ven en_source 0 pwl(0 0 5u 0 5.001u {vdd})
ren en_source search_en 1k

* imbalance controls, gain in dB and phase error in degrees
vgain gain_db 0 pwl(0 -0.3 20u -0.3 22u -0.06 62u 0.06 64u 0.3 74u 0.3 76u 0.06 116u -0.06 118u -0.3 250u -0.3 280u -1.5 280.01u 0.04 330u 0.04 330.01u -0.04 380u -0.04)
vphase phase_deg 0 pwl(0 3 125u 3 127u 0.6 167u -0.6 169u -3 179u -3 181u -0.6 221u 0.6 223u 3 250u 3 280u -12 280.01u 0.4 330u 0.4 330.01u -0.4 380u -0.4)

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

xdetector ifi_p ifi_n ifq_p ifq_n search_en i_above_q phase_above_90 vdd 0 detector

* logic loads
cgain i_above_q 0 5f
cphase phase_above_90 0 5f

.control
set num_threads=1
save v(vdd) v(i_above_q) v(phase_above_90) v(gain_db) v(phase_deg) i(vsup)
tran 2n 380u 0 2n

meas tran supply_level find v(vdd) at=1u
let half = supply_level/2
let supply = -i(vsup)
meas tran off_current avg supply from=2u to=5u
meas tran on_current avg supply from=15u to=20u

* decisions at the holds
meas tran gain_low find v(i_above_q) at=19.5u
meas tran gain_high find v(i_above_q) at=73.5u
meas tran phase_hold_high find v(phase_above_90) at=73.5u
meas tran phase_low find v(phase_above_90) at=178.5u
meas tran phase_high find v(phase_above_90) at=249.5u

* crossings on the ramps
meas tran t_gain_up when v(i_above_q)=half rise=1 from=20u to=74u
meas tran t_gain_down when v(i_above_q)=half fall=1 from=74u to=125u
meas tran t_phase_down when v(phase_above_90)=half fall=1 from=125u to=179u
meas tran t_phase_up when v(phase_above_90)=half rise=1 from=179u to=250u
meas tran t_gain_rise when v(i_above_q)=half rise=last from=280u to=330u
meas tran t_gain_fall when v(i_above_q)=half fall=last from=330u to=380u
meas tran t_phase_rise when v(phase_above_90)=half rise=last from=280u to=330u
meas tran t_phase_fall when v(phase_above_90)=half fall=last from=330u to=380u
meas tran gain_up find v(gain_db) at=t_gain_up
meas tran gain_down find v(gain_db) at=t_gain_down
meas tran phase_down find v(phase_deg) at=t_phase_down
meas tran phase_up find v(phase_deg) at=t_phase_up

let off_current_na = off_current*1e9
let on_current_ua = on_current*1e6
let gain_offset_db = (gain_up + gain_down)/2
let gain_lag_db = (gain_up - gain_down)/2
let phase_offset_deg = (phase_up + phase_down)/2
let phase_lag_deg = (phase_up - phase_down)/2
let decision_time_us = 1e6*(t_gain_rise - 280u)
let delay_us = 1e6*(t_gain_fall - 330u)
if delay_us > decision_time_us
  let decision_time_us = delay_us
end
let delay_us = 1e6*(t_phase_rise - 280u)
if delay_us > decision_time_us
  let decision_time_us = delay_us
end
let delay_us = 1e6*(t_phase_fall - 330u)
if delay_us > decision_time_us
  let decision_time_us = delay_us
end
let gain_decision_low = gain_low gt half
let gain_decision_high = gain_high gt half
let phase_decision_held = phase_hold_high gt half
let phase_decision_low = phase_low gt half
let phase_decision_high = phase_high gt half
let wrong_decisions = gain_decision_low + (1 - gain_decision_high) + (1 - phase_decision_held) + phase_decision_low + (1 - phase_decision_high)
print off_current_na on_current_ua decision_time_us
print gain_offset_db gain_lag_db phase_offset_deg phase_lag_deg
print gain_decision_low gain_decision_high phase_decision_held phase_decision_low phase_decision_high wrong_decisions
.endc
.end
