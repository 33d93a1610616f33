LO buffer into the LR-CR network: split-node swing, third harmonic, input match, supply current
.include $ROOT/cells/inductor.spice
* the network is drawn inside the core; this block bench takes its schematic
.include $ROOT/cells/lrcr.spice

.param lo_emf = 0.6325

* supplies
vsup vdd 0 {vdd}
vbias bias_vdd 0 {vdd}

* bias currents as the bias block's mirrors give them
rbias_cg bias_vdd bias_cg 10k
ibias_cg bias_cg ib_cg dc 25u
rbias_cs bias_vdd bias_cs 10k
ibias_cs bias_cs ib_cs dc 25u

* LO source, 0.6325 V EMF is 0 dBm, and the 5 pF input coupling capacitor
vlo lo_source 0 dc 0 ac 1 sin(0 {lo_emf} 2.44175e9)
rlo lo_source port 50
xinput_coupling port lo sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xbuffer lo dp dn outp outn ib_cg ib_cs vdd 0 lo_buffer

* drain inductors
xdrain_p dp vdd inductor l=5n q=10
xdrain_n dn vdd inductor l=5n q=10

* LR-CR network of both sides
xlr_p outp ip inductor l=11.3n q=10
xlr_n outn in inductor l=11.3n q=10
xnetwork outp outn ip in qp qn vg 0 lrcr

* switch gates and trim bank, 45 fF on each gate node
xgate_ip ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xgate_in in 0 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xgate_qp qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xgate_qn qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74

* gate bias node
vgate gate_bias 0 1.2
rgate gate_bias vg 1k
xgate_decoupling vg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.control
set num_threads=1
save v(port) v(lo) v(dp) v(dn) v(outp) v(outn) v(ip) v(in) v(qp) v(qn) i(vsup)

* input match
ac lin 1 2.44175e9 2.44175e9
let s11 = db(2*v(port) - 1)
echo "s11_db = $&s11"

* LO at -3, 0 and +3 dBm
* 49 periods of settling, then 20 whole periods on a grid of 80 points a period
foreach level 1 2 3
  let emf = 0.6325*10^(3*($level - 2)/20)
  alterparam lo_emf = $&emf
  reset
  tran 5.1192793p 28.258419n 20.067573n 5.1192793p
  linearize
  if length(time) <> 1601
    echo "ERROR: the Fourier window has the wrong length"
    quit 1
  end

  * Fourier coefficients over the window
  let phase = 2*pi*2.44175e9*time[0,1599]
  let c1 = cos(phase)
  let s1 = sin(phase)
  let c3 = cos(3*phase)
  let s3 = sin(3*phase)
  let p1 = 2*sqrt(mean(v(outp)[0,1599]*c1)^2 + mean(v(outp)[0,1599]*s1)^2)
  let p3 = 2*sqrt(mean(v(outp)[0,1599]*c3)^2 + mean(v(outp)[0,1599]*s3)^2)
  let n1 = 2*sqrt(mean(v(outn)[0,1599]*c1)^2 + mean(v(outn)[0,1599]*s1)^2)
  let n3 = 2*sqrt(mean(v(outn)[0,1599]*c3)^2 + mean(v(outn)[0,1599]*s3)^2)
  let hd3p = db(p3/p1)
  let hd3n = db(n3/n1)
  let hd3 = (hd3p + hd3n + abs(hd3p - hd3n))/2
  set hd3_$level = $&hd3

  if $level = 1
    echo "hd3_m3dbm_dbc = $&hd3"
  end
  if $level = 2
    echo "hd3_0dbm_dbc = $&hd3"
    echo "swing_p_v = $&p1"
    echo "swing_n_v = $&n1"
    let ip1 = 2*sqrt(mean(v(ip)[0,1599]*c1)^2 + mean(v(ip)[0,1599]*s1)^2)
    let in1 = 2*sqrt(mean(v(in)[0,1599]*c1)^2 + mean(v(in)[0,1599]*s1)^2)
    let qp1 = 2*sqrt(mean(v(qp)[0,1599]*c1)^2 + mean(v(qp)[0,1599]*s1)^2)
    let qn1 = 2*sqrt(mean(v(qn)[0,1599]*c1)^2 + mean(v(qn)[0,1599]*s1)^2)
    let gate_i = (ip1 + in1 - abs(ip1 - in1))/2
    let gate_q = (qp1 + qn1 - abs(qp1 - qn1))/2
    let gate_min = (gate_i + gate_q - abs(gate_i - gate_q))/2
    echo "gate_swing_min_v = $&gate_min"
    let supply = -1000*mean(i(vsup)[0,1599])
    echo "supply_current_ma = $&supply"
  end
  if $level = 3
    echo "hd3_p3dbm_dbc = $&hd3"
    let dp_low = vecmin(v(dp))
    let dn_low = vecmin(v(dn))
    let drain_min = (dp_low + dn_low - abs(dp_low - dn_low))/2
    echo "drain_min_v = $&drain_min"
  end
end

* worst third harmonic of the three levels
let worst = ($hd3_1 + $hd3_2 + abs($hd3_1 - $hd3_2))/2
let worst = (worst + $hd3_3 + abs(worst - $hd3_3))/2
echo "hd3_dbc = $&worst"
.endc

.end
