* IF channel: one mixer with ifload and cmfb, RF -30 dBm at 2.45 GHz, LO at 2.44 GHz.
* First the gain codes -31, +31 and 0 at 300 mV of LO, then the IF phase and gain against LO amplitude
* at code zero (mV peak per side at the source, behind the 200 ohm gate returns). The I/Q phase error of
* the whole circuit moves with the difference of the I and Q gate swings by about the slope printed.
* No row reads this bench.

.param code=0
.param alo_mv=300
.param magnitude={abs(code)}
.param sign_bit={code > 0 ? 1 : 0}

vsup vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* 25 uA bias currents through a pfet mirror, as the bias block gives them
iref bias_ref 0 25u
xref bias_ref bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_mixer ib_mixer bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_cmfb ib_cmfb bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RF from 50 ohm, 20 mV peak EMF, through the 5 pF input coupling capacitor
vrf rf_source 0 dc 0 sin(0 20m 2.45g)
rrf rf_source port 50
xcin port rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* the other mixer's half of the RF load, AC-coupled so it takes no bias current
rother rf other_mixer 100
cother other_mixer 0 1n

* LO, alo_mv peak per side around vg, through the 200 ohm gate returns of the LR-CR network
vlop lo_plus vg dc 0 sin(0 {alo_mv/1000} 2.44g 0 0 0)
vlon lo_minus vg dc 0 sin(0 {alo_mv/1000} 2.44g 0 0 180)
xrgp lo_plus gp 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xrgn lo_minus gn 0 sky130_fd_pr__res_high_po w=5.73 l=2.25

* gain code from vdd or 0
vs s 0 {vdd*sign_bit}
vb4 b4 0 {vdd*(floor(magnitude/16) - 2*floor(magnitude/32))}
vb3 b3 0 {vdd*(floor(magnitude/8) - 2*floor(magnitude/16))}
vb2 b2 0 {vdd*(floor(magnitude/4) - 2*floor(magnitude/8))}
vb1 b1 0 {vdd*(floor(magnitude/2) - 2*floor(magnitude/4))}
vb0 b0 0 {vdd*(magnitude - 2*floor(magnitude/2))}

xmixer rf gp gn outp outn taila tailb vcg vmir 0 mixer
xmixer_bias ib_mixer vcg vmir vg vcm vdd 0 mixer_bias
xload outp outn cm vctl s b4 b3 b2 b1 b0 vdd 0 ifload
xcmfb cm vcm vctl ib_cmfb vdd 0 cmfb

* IF pin loads
rif outp outn 1k
cifp outp 0 2p
cifn outn 0 2p

.control
set num_threads=1
save v(port) v(outp) v(outn) v(vg) v(vcm) v(cm) v(taila) v(rf) i(vsup) v(vdd) v(vctl)

* VDSAT at the operating point, held against the VDS swing of the transient
op
let vdsat_cg = @m.xmixer.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_load = @m.xload.xloadp.msky130_fd_pr__pfet_01v8[vdsat]
set vdsat_cg = "$&vdsat_cg"
set vdsat_load = "$&vdsat_load"

* Fit window: 100 to 300 ns holds 2 IF periods and whole RF and LO periods.
foreach c -31 31 0
  alterparam code = $c
  reset
  tran 5p 300n 0 10p
  linearize v(port) v(outp) v(outn) v(vg) v(vcm) v(cm) v(taila) v(rf) i(vsup) v(vdd) v(vctl)
  let fif = 10e6
  let frf = 2.45e9
  let window = time ge 100n
  let weight = mean(window)
  let vif = v(outp) - v(outn)
  let ifc = 2*mean(window*vif*cos(2*pi*fif*time))/weight
  let ifs = 2*mean(window*vif*sin(2*pi*fif*time))/weight
  let rfc = 2*mean(window*v(port)*cos(2*pi*frf*time))/weight
  let rfs = 2*mean(window*v(port)*sin(2*pi*frf*time))/weight
  let gain_db = 20*log10(sqrt(ifc^2 + ifs^2)/sqrt(rfc^2 + rfs^2))
  let phase_deg = 180/pi*atan(ifs/ifc)
  if $c = -31
    set gain_m31 = "$&gain_db"
  end
  if $c = 31
    set gain_p31 = "$&gain_db"
  end
end

* code zero, last run
let conversion_gain_db = gain_db
let supply_current_ma = -1000*mean(window*i(vsup))/weight
let vcm_v = mean(window*v(vcm))/weight
let if_cm_v = mean(window*(v(outp) + v(outn))/2)/weight
let vg_v = mean(window*v(vg))/weight
let vds_cg = v(taila) - v(rf)
let vsd_load = v(vdd) - v(outp)
let vsd_loadn = v(vdd) - v(outn)
let margin_cg_mv = 1000*(vecmin(vds_cg + 10*(1 - window)) - $vdsat_cg)
let margin_load_mv = 1000*(min(vecmin(vsd_load + 10*(1 - window)), vecmin(vsd_loadn + 10*(1 - window))) - $vdsat_load)
let rf_port_mv = 1000*sqrt(rfc^2 + rfs^2)
echo "conversion_gain_db = $&conversion_gain_db"
echo "gain_m31_db = $gain_m31"
echo "gain_p31_db = $gain_p31"
echo "supply_current_ma = $&supply_current_ma"
echo "vcm_v = $&vcm_v"
echo "if_cm_v = $&if_cm_v"
echo "vg_v = $&vg_v"
echo "margin_cg_mv = $&margin_cg_mv"
echo "margin_load_mv = $&margin_load_mv"
echo "rf_port_mv = $&rf_port_mv"
echo "if_phase_deg_300 = $&phase_deg"
echo "gain_db_300 = $&gain_db"

* LO amplitude at code zero, same fit window
foreach a 200 260 400 500
  alterparam alo_mv = $a
  reset
  tran 5p 300n 0 10p
  linearize v(port) v(outp) v(outn)
  let fif = 10e6
  let frf = 2.45e9
  let window = time ge 100n
  let weight = mean(window)
  let vif = v(outp) - v(outn)
  let ifc = 2*mean(window*vif*cos(2*pi*fif*time))/weight
  let ifs = 2*mean(window*vif*sin(2*pi*fif*time))/weight
  let rfc = 2*mean(window*v(port)*cos(2*pi*frf*time))/weight
  let rfs = 2*mean(window*v(port)*sin(2*pi*frf*time))/weight
  let gain_db = 20*log10(sqrt(ifc^2 + ifs^2)/sqrt(rfc^2 + rfs^2))
  let phase_deg = 180/pi*atan(ifs/ifc)
  echo "if_phase_deg_$a = $&phase_deg"
  echo "gain_db_$a = $&gain_db"
  if $a = 260
    set ph_lo = "$&phase_deg"
  end
  if $a = 400
    set ph_hi = "$&phase_deg"
  end
end
* slope from 260 to 400 mV, near the smallest gate swing of the trim bench and the swing at codes zero
let phase_slope_deg_per_v = ($ph_hi - $ph_lo)/(0.4 - 0.26)
echo "phase_slope_deg_per_v = $&phase_slope_deg_per_v"
.endc
.end
