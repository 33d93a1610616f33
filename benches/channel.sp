* IF channel: one mixer with its load and common-mode loop, IF phase and gain against gate swing

* the mixer is drawn inside the core; this block bench takes its schematic
.include $ROOT/cells/mixer.spice

.param alo=0.5

vsup vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* 25 uA bias currents through a pfet mirror, as the bias block gives them
iref bias_ref 0 25u
xref bias_ref bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_mixer ib_mixer bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_cmfb ib_cmfb bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RF 2.46 GHz from 50 ohm, 20 mV peak EMF, through the 10 pF input coupling
vrf rf_source 0 dc 0 sin(0 20m 2.46g)
rrf rf_source port 50
xcin port rf sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* the other mixer's half of the RF load, AC-coupled so it takes no bias current
rother rf other_mixer 100
cother other_mixer 0 1n

* LO 2.44 GHz, alo peak per side around vg, through the 200 ohm gate returns of the LR-CR network
vlop lo_plus vg dc 0 sin(0 {alo} 2.44g 0 0 0)
vlon lo_minus vg dc 0 sin(0 {alo} 2.44g 0 0 180)
xrgp lo_plus gate_current 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xrgn lo_minus gn 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
vgate gate_current gp 0

xmixer rf gp gn outp outn taila tailb vcg vmir 0 mixer
xmixer_bias ib_mixer vcg vmir vg vcm vdd 0 mixer_bias
xload outp outn cm vctl 0 0 0 0 0 0 vdd 0 ifload
xcmfb cm vcm vctl ib_cmfb vdd 0 cmfb

* IF pin loads
rif outp outn 1k
cifp outp 0 2p
cifn outn 0 2p

.control
set num_threads=1
save v(port) v(outp) v(outn) v(gp) v(gn) i(vgate) v(taila) v(tailb) v(rf) v(vdd)
save v(vg) v(vcg) v(vcm) v(vctl) v(xmixer_bias.cg_replica)
save @m.xmixer_bias.xmpc.msky130_fd_pr__pfet_01v8[vdsat] @m.xmixer_bias.xmpg.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcmfb.xsteerout.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmixer.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xmixer.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xs1.msky130_fd_pr__nfet_01v8[vdsat] @m.xmixer.xs3a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xload.xloadp.msky130_fd_pr__pfet_01v8[vdsat]

* bias PMOS at the operating point, since their nodes carry no LO
op
let vcg_vsd = 1000*(v(vdd) - v(xmixer_bias.cg_replica))
let vcg_sat = 1000*@m.xmixer_bias.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
let vg_vsd = 1000*(v(vdd) - v(vg))
let vg_sat = 1000*@m.xmixer_bias.xmpg.msky130_fd_pr__pfet_01v8[vdsat]
let steer_vsd = 1000*(v(vdd) - v(vctl))
let steer_sat = 1000*@m.xcmfb.xsteerout.msky130_fd_pr__pfet_01v8[vdsat]
let margin_vcg_mv = vcg_vsd - vcg_sat
let margin_vg_mv = vg_vsd - vg_sat
let margin_steer_mv = steer_vsd - steer_sat
echo "vcg source $&vcg_vsd $&vcg_sat $&margin_vcg_mv"
echo "vg source $&vg_vsd $&vg_sat $&margin_vg_mv"
echo "cmfb steering output $&steer_vsd $&steer_sat $&margin_steer_mv"
echo "margin_vcg_source_mv = $&margin_vcg_mv"
echo "margin_vg_source_mv = $&margin_vg_mv"
echo "margin_cmfb_steer_mv = $&margin_steer_mv"
let vg_v = v(vg)
let vcg_v = v(vcg)
let vcm_v = v(vcm)
let rf_dc_v = v(rf)
echo "vg_v = $&vg_v"
echo "vcg_v = $&vcg_v"
echo "vcm_v = $&vcm_v"
echo "rf_dc_v = $&rf_dc_v"

* Three gate swings, one IF period each: 20 ns to settle, then a 50 ns window that holds
* whole periods of the IF (20 MHz), the LO and the RF.
set worst_m1 = 1000
set worst_m2 = 1000
set worst_m3 = 1000
set worst_switch = 1000
set worst_load = 1000
set index = 0
foreach a 0.2 0.4 0.6
  alterparam alo = $a
  reset
  tran 5p 70n 0 10p
  linearize
  let window = time ge 20n
  let weight = mean(window)
  let wif = 2*pi*20e6
  let wrf = 2*pi*2.46e9
  let wlo = 2*pi*2.44e9

  * phasors as cosine and sine parts
  let vif = v(outp) - v(outn)
  let lo_diff = v(gp) - v(gn)
  let vgp = v(gp)
  let igp = i(vgate)
  let if_c = 2*mean(window*vif*cos(wif*time))/weight
  let if_s = 2*mean(window*vif*sin(wif*time))/weight
  let rf_c = 2*mean(window*v(port)*cos(wrf*time))/weight
  let rf_s = 2*mean(window*v(port)*sin(wrf*time))/weight
  let lo_c = 2*mean(window*lo_diff*cos(wlo*time))/weight
  let lo_s = 2*mean(window*lo_diff*sin(wlo*time))/weight
  let gp_c = 2*mean(window*vgp*cos(wlo*time))/weight
  let gp_s = 2*mean(window*vgp*sin(wlo*time))/weight
  let ig_c = 2*mean(window*igp*cos(wlo*time))/weight
  let ig_s = 2*mean(window*igp*sin(wlo*time))/weight
  let if_phasor = if_c - j(if_s)
  let rf_phasor = rf_c - j(rf_s)
  let lo_phasor = lo_c - j(lo_s)

  * mixer phase: IF against RF port less LO gate, wrapped into (-180, 180]
  let turn = (ph(if_phasor) - ph(rf_phasor) + ph(lo_phasor))/(2*pi)
  let phase_deg = 360*(turn - floor(turn + 0.5))
  let gain_db = 20*log10(mag(if_phasor)/mag(rf_phasor))
  let swing = mag(lo_phasor)/2
  let gate_admittance = (ig_c - j(ig_s))/(gp_c - j(gp_s))
  let gate_cap_ff = 1e15*imag(gate_admittance)/wlo

  * headroom over the window: M1, M2 and M3 at every instant, switches at the LO crossover only.
  * Each line gives the least VDS (VSD), the largest VDSAT and the least difference, in mV.
  let off = 10*(1 - window)
  let off_crossover = 10*(1 - window*(abs(lo_diff) lt 0.1))
  let vds_m1 = v(taila) - v(rf)
  let vds_m2 = v(tailb)
  let vds_m3 = v(rf)
  let vds_sa = v(outp) - v(taila)
  let vds_sb = v(outp) - v(tailb)
  let vsd_load = v(vdd) - v(outp)
  let sat_m1 = @m.xmixer.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_m2 = @m.xmixer.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_m3 = @m.xmixer.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_sa = @m.xmixer.xs1.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_sb = @m.xmixer.xs3a.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_load = @m.xload.xloadp.msky130_fd_pr__pfet_01v8[vdsat]
  let m1_mv = 1000*vecmin(vds_m1 - sat_m1 + off)
  let m2_mv = 1000*vecmin(vds_m2 - sat_m2 + off)
  let m3_mv = 1000*vecmin(vds_m3 - sat_m3 + off)
  let sa_mv = 1000*vecmin(vds_sa - sat_sa + off_crossover)
  let sb_mv = 1000*vecmin(vds_sb - sat_sb + off_crossover)
  let switch_mv = 0.5*(sa_mv + sb_mv - abs(sa_mv - sb_mv))
  let load_mv = 1000*vecmin(vsd_load - sat_load + off)
  let m1_v = 1000*vecmin(vds_m1 + off)
  let m1_s = 1000*vecmax(sat_m1 - off)
  let m2_v = 1000*vecmin(vds_m2 + off)
  let m2_s = 1000*vecmax(sat_m2 - off)
  let m3_v = 1000*vecmin(vds_m3 + off)
  let m3_s = 1000*vecmax(sat_m3 - off)
  let sa_v = 1000*vecmin(vds_sa + off_crossover)
  let sa_s = 1000*vecmax(sat_sa - off_crossover)
  let sb_v = 1000*vecmin(vds_sb + off_crossover)
  let sb_s = 1000*vecmax(sat_sb - off_crossover)
  let load_v = 1000*vecmin(vsd_load + off)
  let load_s = 1000*vecmax(sat_load - off)
  let tail_a_min = vecmin(v(taila) + off)
  let tail_a_max = vecmax(v(taila) - off)
  let tail_b_min = vecmin(v(tailb) + off)
  let tail_b_max = vecmax(v(tailb) - off)
  echo "run $index: swing $&swing V, IF phase $&phase_deg deg, gain $&gain_db dB, gate $&gate_cap_ff fF"
  echo "run $index: tail a $&tail_a_min to $&tail_a_max V, tail b $&tail_b_min to $&tail_b_max V"
  echo "run $index: M1 $&m1_v $&m1_s $&m1_mv"
  echo "run $index: M2 $&m2_v $&m2_s $&m2_mv"
  echo "run $index: M3 $&m3_v $&m3_s $&m3_mv"
  echo "run $index: switch A at crossover $&sa_v $&sa_s $&sa_mv"
  echo "run $index: switch B at crossover $&sb_v $&sb_s $&sb_mv"
  echo "run $index: PMOS load $&load_v $&load_s $&load_mv"
  if m1_mv < $worst_m1
    set worst_m1 = "$&m1_mv"
  end
  if m2_mv < $worst_m2
    set worst_m2 = "$&m2_mv"
  end
  if m3_mv < $worst_m3
    set worst_m3 = "$&m3_mv"
  end
  if switch_mv < $worst_switch
    set worst_switch = "$&switch_mv"
  end
  if load_mv < $worst_load
    set worst_load = "$&load_mv"
  end
  if $index = 0
    set swing_0 = "$&swing"
    set phase_0 = "$&phase_deg"
    set gain_0 = "$&gain_db"
  end
  if $index = 1
    set swing_1 = "$&swing"
    set phase_1 = "$&phase_deg"
    set gain_1 = "$&gain_db"
    set conversion_gain = "$&gain_db"
    set gate_cap = "$&gate_cap_ff"
  end
  if $index = 2
    set swing_2 = "$&swing"
    set phase_2 = "$&phase_deg"
    set gain_2 = "$&gain_db"
  end
  let index = $index + 1
  set index = "$&index"
end

* slopes of the two intervals, the larger magnitude printed
let phase_low = ($phase_1 - $phase_0)/($swing_1 - $swing_0)
let phase_high = ($phase_2 - $phase_1)/($swing_2 - $swing_1)
let gain_low = ($gain_1 - $gain_0)/($swing_1 - $swing_0)
let gain_high = ($gain_2 - $gain_1)/($swing_2 - $swing_1)
let phase_per_volt_deg = (abs(phase_low) + abs(phase_high) + abs(abs(phase_low) - abs(phase_high)))/2
let gain_per_volt_db = (abs(gain_low) + abs(gain_high) + abs(abs(gain_low) - abs(gain_high)))/2
echo "phase_slopes_deg_per_v = $&phase_low $&phase_high"
echo "gain_slopes_db_per_v = $&gain_low $&gain_high"
echo "phase_per_volt_deg = $&phase_per_volt_deg"
echo "gain_per_volt_db = $&gain_per_volt_db"
echo "swing_low_v = $swing_0"
echo "swing_mid_v = $swing_1"
echo "swing_high_v = $swing_2"
echo "conversion_gain_db = $conversion_gain"
echo "gate_cap_ff = $gate_cap"
echo "margin_m1_mv = $worst_m1"
echo "margin_m2_mv = $worst_m2"
echo "margin_m3_mv = $worst_m3"
echo "margin_switch_mv = $worst_switch"
echo "margin_load_mv = $worst_load"
.endc
.end
