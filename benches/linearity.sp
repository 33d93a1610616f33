linearity: two RF tones at 2.450 and 2.452 GHz, -20 dBm each, LO 2.44 GHz at 0 dBm, codes zero

.include $ROOT/cells/onaquad.spice

vsupply vdd 0 {vdd}

* two tones in series behind 50 ohm, 63.2 mV EMF each for -20 dBm available
vtone1 tone_mid 0 dc 0 sin(0 63.2m 2.45g)
vtone2 rf_source tone_mid dc 0 sin(0 63.2m 2.452g)
rrf rf_source rf 50
vlo lo_source 0 dc 0 sin(0 0.6325 2.44g)
rlo lo_source lo 50

.include $ROOT/benches/if_loads.sp

xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 i_above_q phase_above_90 tone onaquad

.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 530n 0 10p
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
wrdata linearity.dat ifi ifq
.endc
.end
