* IF common-mode loop gain of one channel at gain codes -31, 0 and +31

* the mixer is drawn inside the core; this block bench takes its schematic
.include $ROOT/cells/mixer.spice

.param code=0
.param magnitude={abs(code)}
.param sign_bit={code > 0 ? 1 : 0}

vsup vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* 25 uA bias currents through a pfet mirror
iref bias_ref 0 25u
xref bias_ref bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_mixer ib_mixer bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_cmfb ib_cmfb bias_ref bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RF port idle, 50 ohm source and the other mixer's half of the RF load
rrf port 0 50
xcin port rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
rother rf other_mixer 100
cother other_mixer 0 1n

* LO held at vg through the gate returns
xrgp vg gp 0 sky130_fd_pr__res_high_po w=5.73 l=2.25
xrgn vg gn 0 sky130_fd_pr__res_high_po w=5.73 l=2.25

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
xcmfb sense vcm vctl ib_cmfb vdd 0 cmfb

* IF pin loads
rif outp outn 1k
cifp outp 0 2p
cifn outn 0 2p

* Loop broken at the cmfb sense gate, which draws no current, so neither side is loaded.
* The inductor closes the loop at DC and the capacitor injects the test signal.
lbreak cm sense 1k
cinject inject sense 1
vtest inject 0 dc 0 ac 1

.control
set num_threads=1
set worst = 180
set failed = 0
foreach c -31 0 31
  alterparam code = $c
  reset
  ac dec 40 10k 10g
  let loop = -v(cm)/v(sense)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let dc_gain_db = loop_db[0]
  let unity_hz = 0
  let phase_at_unity = 0
  meas ac unity_hz when loop_db=0
  if unity_hz > 0
    meas ac phase_at_unity find loop_phase at=unity_hz
    let margin = 180 + phase_at_unity
  else
    set failed = 1
    let margin = 0
  end
  if $c = -31
    set pm_m31 = "$&margin"
  end
  if $c = 0
    let unity_mhz = unity_hz/1e6
    set pm_0 = "$&margin"
    set ugf = "$&unity_mhz"
    set dcgain = "$&dc_gain_db"
  end
  if $c = 31
    set pm_p31 = "$&margin"
  end
  if margin < $worst
    set worst = "$&margin"
  end
end

* A loop that never crosses unity has no margin to print.
echo "dc_loop_gain_db = $dcgain"
if $failed = 0
  echo "phase_margin_deg = $worst"
  echo "phase_margin_m31_deg = $pm_m31"
  echo "phase_margin_0_deg = $pm_0"
  echo "phase_margin_p31_deg = $pm_p31"
  echo "unity_gain_mhz = $ugf"
end
.endc
.end
