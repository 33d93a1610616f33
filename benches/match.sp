match: RF port reflection from 2.3 to 2.6 GHz with the LO idle

.include $ROOT/cells/onaquad.spice

vsupply vdd 0 {vdd}

* unit EMF behind 50 ohm, so S11 = 2 v(rf) - 1
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlo lo 0 50

.include $ROOT/benches/if_loads.sp

xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 i_above_q phase_above_90 tone onaquad

.control
set num_threads=1
ac lin 31 2.3g 2.6g
let s11 = db(2*v(rf) - 1)
meas ac s11_max_db max s11
meas ac s11_center_db find s11 at=2.45g
set wr_singlescale
set wr_vecnames
wrdata match.dat s11
.endc
.end
