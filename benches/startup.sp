startup: supply ramp from 0 to vdd in 1 us, bias outputs into their real loads

.include $ROOT/cells/onaquad.spice

* supply ramp; ramp = 0 holds it at vdd for the forced live operating point
.param ramp=1
vsupply supply 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rsupply supply vdd 0.1

* ports idle, terminated and loaded as in use
rrf rf 0 50
rlo lo 0 50
.include $ROOT/benches/if_loads.sp
xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 i_above_q phase_above_90 tone onaquad

.save @m.xdut.xbias.xo1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xo2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xo3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xo4.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xo5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xo6.msky130_fd_pr__pfet_01v8[id]
.save v(vdd)

* the beta multiplier also rests at zero current, so the reference comes from
* an operating point pushed into the live state, not from the transient itself
.nodeset v(xdut.xbias.vn)=0.8 v(xdut.xbias.vp)=0.7

.control
set num_threads=1

* forced live reference
alterparam ramp = 0
reset
op
let live = abs(@m.xdut.xbias.xo1.msky130_fd_pr__pfet_01v8[id])
set live1 = "$&live"
let live = abs(@m.xdut.xbias.xo2.msky130_fd_pr__pfet_01v8[id])
set live2 = "$&live"
let live = abs(@m.xdut.xbias.xo3.msky130_fd_pr__pfet_01v8[id])
set live3 = "$&live"
let live = abs(@m.xdut.xbias.xo4.msky130_fd_pr__pfet_01v8[id])
set live4 = "$&live"
let live = abs(@m.xdut.xbias.xo5.msky130_fd_pr__pfet_01v8[id])
set live5 = "$&live"
let live = abs(@m.xdut.xbias.xo6.msky130_fd_pr__pfet_01v8[id])
set live6 = "$&live"

* power-up
alterparam ramp = 1
reset
tran 5n 10u 0 20n
let worst_settle = 0
let worst_live = 0
let lowest = 1
let highest = 0
let current = abs(@m.xdut.xbias.xo1.msky130_fd_pr__pfet_01v8[id])
meas tran early find current at=3u
meas tran final avg current from=9u to=10u
let settle = 100*abs(early - final)/final
let livegap = 100*abs(final - $live1)/$live1
let worst_settle = (worst_settle + settle + abs(worst_settle - settle))/2
let worst_live = (worst_live + livegap + abs(worst_live - livegap))/2
let lowest = (lowest + final - abs(lowest - final))/2
let highest = (highest + final + abs(highest - final))/2
let current = abs(@m.xdut.xbias.xo2.msky130_fd_pr__pfet_01v8[id])
meas tran early find current at=3u
meas tran final avg current from=9u to=10u
let settle = 100*abs(early - final)/final
let livegap = 100*abs(final - $live2)/$live2
let worst_settle = (worst_settle + settle + abs(worst_settle - settle))/2
let worst_live = (worst_live + livegap + abs(worst_live - livegap))/2
let lowest = (lowest + final - abs(lowest - final))/2
let highest = (highest + final + abs(highest - final))/2
let current = abs(@m.xdut.xbias.xo3.msky130_fd_pr__pfet_01v8[id])
meas tran early find current at=3u
meas tran final avg current from=9u to=10u
let settle = 100*abs(early - final)/final
let livegap = 100*abs(final - $live3)/$live3
let worst_settle = (worst_settle + settle + abs(worst_settle - settle))/2
let worst_live = (worst_live + livegap + abs(worst_live - livegap))/2
let lowest = (lowest + final - abs(lowest - final))/2
let highest = (highest + final + abs(highest - final))/2
let current = abs(@m.xdut.xbias.xo4.msky130_fd_pr__pfet_01v8[id])
meas tran early find current at=3u
meas tran final avg current from=9u to=10u
let settle = 100*abs(early - final)/final
let livegap = 100*abs(final - $live4)/$live4
let worst_settle = (worst_settle + settle + abs(worst_settle - settle))/2
let worst_live = (worst_live + livegap + abs(worst_live - livegap))/2
let lowest = (lowest + final - abs(lowest - final))/2
let highest = (highest + final + abs(highest - final))/2
let current = abs(@m.xdut.xbias.xo5.msky130_fd_pr__pfet_01v8[id])
meas tran early find current at=3u
meas tran final avg current from=9u to=10u
let settle = 100*abs(early - final)/final
let livegap = 100*abs(final - $live5)/$live5
let worst_settle = (worst_settle + settle + abs(worst_settle - settle))/2
let worst_live = (worst_live + livegap + abs(worst_live - livegap))/2
let lowest = (lowest + final - abs(lowest - final))/2
let highest = (highest + final + abs(highest - final))/2
let current = abs(@m.xdut.xbias.xo6.msky130_fd_pr__pfet_01v8[id])
meas tran early find current at=3u
meas tran final avg current from=9u to=10u
let settle = 100*abs(early - final)/final
let livegap = 100*abs(final - $live6)/$live6
let worst_settle = (worst_settle + settle + abs(worst_settle - settle))/2
let worst_live = (worst_live + livegap + abs(worst_live - livegap))/2
let lowest = (lowest + final - abs(lowest - final))/2
let highest = (highest + final + abs(highest - final))/2

let bias_error_pct = (worst_settle + worst_live + abs(worst_settle - worst_live))/2
let iout_min_ua = lowest*1e6
let iout_max_ua = highest*1e6
echo "settle_error_pct = $&worst_settle"
echo "live_error_pct = $&worst_live"
echo "bias_error_pct = $&bias_error_pct"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
.endc
.end
