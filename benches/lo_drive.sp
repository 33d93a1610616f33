lo_drive: whole onaquad at LO -3, 0 and +3 dBm, RF 2.45 GHz at -30 dBm, codes zero

.include $ROOT/cells/onaquad.spice

.param lo_emf=0.6325

vsupply vdd 0 {vdd}

* RF and LO through 50 ohm, EMF for the available power
vrf rf_source 0 dc 0 sin(0 20m 2.45g)
rrf rf_source rf 50
vlo lo_source 0 dc 0 sin(0 {lo_emf} 2.44g)
rlo lo_source lo 50

.include $ROOT/benches/if_loads.sp

xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 i_above_q phase_above_90 tone onaquad

.save v(rf) v(rf_source) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vsupply)
.save v(xdut.ip) v(xdut.in) v(xdut.xcore.qp) v(xdut.xcore.qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels 1, 2 and 3 are -3, 0 and +3 dBm into 50 ohm
foreach level 1 2 3
  let emf = 0.6325*10^(3*($level - 2)/20)
  alterparam lo_emf = $&emf
  reset
  tran 10p 120n 0 10p
  let ifi = v(ifi_p) - v(ifi_n)
  let ifq = v(ifq_p) - v(ifq_n)
  let supply = -i(vsupply)
  let gate_ip = v(xdut.ip)
  let gate_in = v(xdut.in)
  let gate_qp = v(xdut.xcore.qp)
  let gate_qn = v(xdut.xcore.qn)
  set file = "lo_drive_{$level}.dat"
  wrdata $file v(rf) v(rf_source) ifi ifq supply gate_ip gate_in gate_qp gate_qn
end
.endc
.end
