Trim search detector: decisions, their offsets, tone presence and the off current, with ideal IF tones
* The gain imbalance ramps slowly through zero and back with the phase error held at +3 degrees,
* then the phase error does the same with the gain held at -0.3 dB. Each offset is the mean of
* the up and down crossings, which cancels most of the filters' lag.

.param if_freq = 10e6
.param if_amplitude = 0.02
* the two pairs' common modes 60 mV apart, as the CM loops' mismatch leaves them on one seed at tt
.param if_cm_i = 1.12
.param if_cm_q = 1.18
* CLK/64, so CHOP toggles every 32 clocks of 10 MHz
.param chop_period = 6.4u
* KLU took about three Newton iterations a step more than the sparse solver while CHOP was high
.option sparse

vsup vdd 0 {vdd}

* search enable, on at 5 us
ven en_source 0 pwl(0 0 5u 0 5.001u {vdd})
ren en_source search_en 1k

* chop from the search logic, a CMOS square wave with 1 ns edges from the enable on
vchop chop_source 0 pulse(0 {vdd} {5u + chop_period/2} 1n 1n {chop_period/2 - 1n} {chop_period})
rchop chop_source chop 1k
cchop chop 0 5f

* imbalance controls, gain in dB and phase error in degrees
vgain gain_db 0 pwl(0 -0.3 20u -0.3 22u -0.06 46u 0.06 48u 0.3 56u 0.3 58u 0.06 82u -0.06 84u -0.3 160u -0.3 160.01u -1.5 175u -1.5 175.01u 0.04 207u 0.04 207.01u -0.04 252u -0.04)
vphase phase_deg 0 pwl(0 3 84u 3 86u 0.6 110u -0.6 112u -3 122u -3 124u -0.6 148u 0.6 150u 3 160u 3 160.01u -12 175u -12 175.01u 0.4 207u 0.4 207.01u -0.4 252u -0.4)
* tone amplitude, relative, off for the last 13 us
vtone tone_level 0 pwl(0 1 239u 1 239.1u 0)

* IF tones: phi_I - phi_Q = 90 degrees plus the phase error
bip ifi_p_source 0 v = {if_cm_i} + 0.5*{if_amplitude}*v(tone_level)*pow(10, v(gain_db)/40)*cos(2*pi*{if_freq}*time)
bin ifi_n_source 0 v = {if_cm_i} - 0.5*{if_amplitude}*v(tone_level)*pow(10, v(gain_db)/40)*cos(2*pi*{if_freq}*time)
bqp ifq_p_source 0 v = {if_cm_q} + 0.5*{if_amplitude}*v(tone_level)*pow(10, -v(gain_db)/40)*sin(2*pi*{if_freq}*time - pi/180*v(phase_deg))
bqn ifq_n_source 0 v = {if_cm_q} - 0.5*{if_amplitude}*v(tone_level)*pow(10, -v(gain_db)/40)*sin(2*pi*{if_freq}*time - pi/180*v(phase_deg))

* source impedance and the pins' own load
rip ifi_p_source ifi_p 375
rin ifi_n_source ifi_n 375
rqp ifq_p_source ifq_p 375
rqn ifq_n_source ifq_n 375
cip ifi_p 0 2p
cin ifi_n 0 2p
cqp ifq_p 0 2p
cqn ifq_n 0 2p

xdetector ifi_p ifi_n ifq_p ifq_n search_en chop i_above_q phase_above_90 tone vdd 0 detector

* logic loads
cgain i_above_q 0 5f
cphase phase_above_90 0 5f
ctone tone 0 5f

.control
set num_threads=1
save v(vdd) v(i_above_q) v(phase_above_90) v(tone) v(gain_db) v(phase_deg) i(vsup)
tran 5n 252u 0 5n

meas tran supply_level find v(vdd) at=1u
let half = supply_level/2
let supply = -i(vsup)
meas tran off_current avg supply from=2u to=5u
meas tran on_current avg supply from=13.6u to=19.6u

* decisions at the holds
meas tran gain_low find v(i_above_q) at=19.5u
meas tran gain_high find v(i_above_q) at=55.5u
meas tran phase_hold_high find v(phase_above_90) at=55.5u
meas tran phase_low find v(phase_above_90) at=121.5u
meas tran phase_high find v(phase_above_90) at=159.5u
meas tran tone_early find v(tone) at=19.5u
meas tran tone_late find v(tone) at=238.5u
meas tran tone_gone find v(tone) at=251.5u

* crossings on the ramps
meas tran t_gain_up when v(i_above_q)=half rise=last from=20u to=56u
meas tran t_gain_down when v(i_above_q)=half fall=last from=56u to=84u
meas tran t_phase_down when v(phase_above_90)=half fall=last from=84u to=122u
meas tran t_phase_up when v(phase_above_90)=half rise=last from=122u to=160u
meas tran t_gain_rise when v(i_above_q)=half rise=last from=175u to=207u
meas tran t_gain_fall when v(i_above_q)=half fall=last from=207u to=239u
meas tran t_phase_rise when v(phase_above_90)=half rise=last from=175u to=207u
meas tran t_phase_fall when v(phase_above_90)=half fall=last from=207u to=239u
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
let decision_time_us = 1e6*(t_gain_rise - 175u)
let delay_us = 1e6*(t_gain_fall - 207u)
if delay_us > decision_time_us
  let decision_time_us = delay_us
end
let delay_us = 1e6*(t_phase_rise - 175u)
if delay_us > decision_time_us
  let decision_time_us = delay_us
end
let delay_us = 1e6*(t_phase_fall - 207u)
if delay_us > decision_time_us
  let decision_time_us = delay_us
end
let gain_decision_low = gain_low gt half
let gain_decision_high = gain_high gt half
let phase_decision_held = phase_hold_high gt half
let phase_decision_low = phase_low gt half
let phase_decision_high = phase_high gt half
let tone_found_early = tone_early gt half
let tone_found_late = tone_late gt half
let tone_found_gone = tone_gone gt half
let wrong_tone = (1 - tone_found_early) + (1 - tone_found_late) + tone_found_gone
let wrong_decisions = gain_decision_low + (1 - gain_decision_high) + (1 - phase_decision_held) + phase_decision_low + (1 - phase_decision_high) + wrong_tone
print off_current_na on_current_ua decision_time_us
print gain_offset_db gain_lag_db phase_offset_deg phase_lag_deg
print gain_decision_low gain_decision_high phase_decision_held phase_decision_low phase_decision_high
print tone_found_early tone_found_late tone_found_gone wrong_tone wrong_decisions
.endc
.end
