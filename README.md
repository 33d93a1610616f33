# onaquad

onaquad is a trimmed 2.4 GHz I/Q downconverter hard macro on SKY130 for an industrial wireless sensor node.
An LR-CR network splits the LO into quadrature, two MOS micromixers share the RF port, resistive IF loads
with common-mode feedback carry each channel, and a beta multiplier biases the lot. Sign-and-5-bit gain and
phase trims, set by production test through pins, null the I/Q imbalance, since the demodulator after the
macro corrects none. Its main figure is image rejection of at least 32 dB after trim across 2.400 to
2.4835 GHz, 1.62 to 1.98 V and -40 to 85 C.

This is the first release: every block as first-cut transistors in hand-written SPICE, sized from gm/ID
tables, with a bench for every transistor row of the specification. Corners are measured; the slow corners
and layout are the next release's work, and the model, the production procedure and the trim search come
after. What is not met or not built stands in `signoff/pending`.

```
                 +--------- core ------------------------------------------+
  RF o--Cdc--+---|--> mixer I (CG/CS gm, quad) ------------------------------|--> ifload + cmfb --o IFI_P/N
             |   |      ^ gates I+/I-                                        |    (gain trim, sign+5)
             +---|--> mixer Q (CG/CS gm, quad) ------------------------------|--> ifload + cmfb --o IFQ_P/N
                 |      ^ gates Q+/Q-                                        |    (code tied to zero)
                 |   lrcr: R and C of both LO sides; phase_trim banks         |
                 +-----^---------------^--------------------------------------+
  LO o--Cdc--> lo_buffer (poly shunt, CG/CS balun, tanks) LO+/LO- --> L (11.6 nH, Q=10) --> I gates
                                                                  \--> C ------------------> Q gates
  bias: beta multiplier + start-up --> 25 uA to each block, replica voltages inside the mixers
```

## Results

All figures come from `signoff run signoff/onaquad.toml` on the schematic (no layout is drawn yet), at tt
(1.8 V, 27 C) unless a corner is named; the worst of the four corners (tt, ss_cold, ss_hot, ff_hot) is
given for rows that hold at every corner. The trim rows and gate_quadrature come from the second release's
network and phase trim, by `signoff sim signoff/onaquad.toml trim --corner tt --samples 0` (every code of
both trims as a whole-circuit transient) and the downconvert bench at tt. That network centres the gates,
so the untrimmed IF phase error at tt is now the mixers' own, -4.19 degrees (downconvert at tt).
The other rows are the first release's.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| conversion_gain | at least 4 dB | 8.15 dB | -3.20 dB at ss_cold | tt yes, ss_cold no |
| iq_gain_tt | within 1.5 dB | 0.32 dB | tt only | yes |
| iq_phase_tt | within 12 degrees | -0.03 degrees | tt only | yes |
| supply_current | at most 16 mA | 9.10 mA | tt only | yes |
| rf_match | at most -8 dB | -10.25 dB | -5.42 dB at ss_cold | tt yes, ss_cold no |
| bias_startup | at most 2 % | 0.0002 % | 0.0003 % at ss_hot | yes |
| cmfb_stability | at least 45 degrees | 85.7 degrees | no loop gain at ss_cold, ss_hot | tt yes, slow corners no |
| gain_trim_pos, gain_trim_neg | at least 1.5 dB | +1.81, -1.79 dB | tt only | yes |
| phase_trim_pos, phase_trim_neg | at least 12 degrees | +20.7, -19.1 degrees | tt only | yes |
| gain_step_min, gain_step_max | 0.05 to 0.1 dB | 0.052 to 0.065 dB | tt only | yes |
| phase_step_max | at most 1 degree | 0.92 degrees | tt only | yes |
| iip3 (stretch) | at least -5 dBm | -3.18 dBm | tt only | yes |
| untrimmed gain, phase (reported) | none | 0.32 dB, -0.03 degrees | 1.16 dB at ss_cold, -13.4 degrees at ss_hot | reported |
| production_irr, image_rejection, model_agreement | 32 dB, 32 dB, 0.5 dB | not built | | pending |
| search rows | | not built | | pending |

The project's own rows, from the design review of the plan:

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| gate_swing (codes zero) | at least 0.2 V peak | 0.41 V | 0.36 V at ss_cold | yes |
| gate_swing_codes (every code) | at least 0.2 V peak | 0.28 V | tt only | yes |
| gate_quadrature (codes zero) | within 0.5 degree | -0.005 degrees | tt only | yes |
| lo_hd3 (LO -3, 0, +3 dBm) | at most -40 dBc | -43.6 dBc | -42.4 dBc at ff_hot | yes |
| phase_trim_monotonic | smallest step above 0 | 0.40 degrees | tt only | yes |

The slow-corner misses share one cause, the micromixer's stack at 1.62 V; `signoff/pending` gives each
one's reason and `doc/design_notes.rst` the design failures behind them. The LO-drive sensitivity, which
moves to a bench of its own, has a cause of its own: the mixer's IF phase moves 54 degrees per volt of LO
amplitude (channel bench, `signoff sim signoff/onaquad.toml channel --corner tt --samples 0`, schematic).

### Gain budget against the transient

The IF differential voltage is (2/pi) Gm (R_L parallel 1 kohm)/2 times the RF port voltage. The mixer's
sizing gives Gm = gm1 + 2 gm3 = 15 mS (M2 twice M3, each gm near 5 mS) and R_L = 6 kohm differential, so
6 k parallel 1 k = 857 ohm and the budget reads 4.1, or 12.2 dB, before losses. The downconvert transient
of the same run reads 8.15 dB (I 8.47 dB, Q 8.15 dB), so commutation, tail capacitance, the mirror pole and
the RF coupling cost about 4 dB, twice the plan's allowance of 2 dB. The loss is not yet broken down by
contributor.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RF | input | 50 ohm single-ended, AC-coupled inside |
| LO | input | 50 ohm single-ended, 0 dBm nominal, AC-coupled inside |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | differential IF, each pair into 1 kohm differential and 2 pF from each pin to ground |
| GAIN_S, GAIN4 to GAIN0 | input | gain trim, sign and magnitude, CMOS levels; a positive code raises the I gain |
| PHASE_S, PHASE4 to PHASE0 | input | phase trim, sign and magnitude; a positive code puts capacitance on the I nodes and raises the phase error |

The sign set with magnitude zero is code zero. The wanted signal lies above the LO (IF = RF - LO). Gain
imbalance is 20 log10(A_I/A_Q) and phase error is (phi_I - phi_Q) - 90 degrees, wrapped into (-180, 180],
from the complex ratio of the fitted IF phasors. For an image tone below the LO the same error reads
-(phi_I - phi_Q) - 90 degrees (`onaquad/sinefit.py`).

## Set-up and use

The tools are ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3 with
the packages in `requirements.txt`, and `signoff`, the project's sign-off command, which must be installed
on the path. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that
every failure is on the pending list, which is where this release stands.

    python3 -m pip install -r requirements.txt
    make test

`make` writes the gm/ID tables into `build/gmid`, prints each block's sizing, and runs the whole
downconverter at tt with its results table. `make test` runs pytest, draws the core (`make layout`), and
runs `signoff run signoff/onaquad.toml` and `signoff run signoff/core.toml`. The trim bench runs its
transients on `TRIM_WORKERS` workers, never more than the cores it may use, and on all of them when the
variable is unset. `.ci/run` installs what it needs, calls `make test` and prints its time. While working,
one bench at one corner runs with `signoff sim signoff/onaquad.toml downconvert --corner tt --samples 0`.

Two longer runs stay outside CI and are recorded: `make crossings` (each block's shortest bench at the
crossings of the specification's ranges and a trimmed part on each process, written to
`doc/crossings.rst`) and `make mismatch-groups` (the untrimmed spread with one device group varying at a
time, written to `doc/mismatch_groups.rst`).

## Layout

The core (both mixers, the network's resistors and capacitors, and both phase trim banks with their decode)
is drawn by one gdstk script, `layout/core.py`, and `make layout` writes `build/gds/core.gds`. The I half
mirrors the Q half about the I/Q axis. Each mixer interleaves M3 and M2 in one row, puts M1 in a row of its
own, and holds each tail's switches common-centroid in a row between poly dummies, on the substrate with
their bodies at vss. Cc lies under the mixer with Rb beside it. Each trim unit has its own switch, and each
leg is repeated units. `signoff run signoff/core.toml --only lock,drc,lvs,pex,faults` checks it with Magic's
full rules, the kit's KLayout deck, netgen and the capacitance extraction, and shows that LVS catches a CR
capacitor drawn 10 % large on one side. The whole-circuit benches simulate the extracted core, so `make test`
builds the layout before signoff. The design notes, section Drawn core, compare it with the schematic.

![Drawn core](doc/core_layout.png)

## Files

| Path | What |
|---|---|
| `cells/` | one block a file: bias, lo_buffer, lrcr, phase_trim, mixer, mixer_bias, ifload, cmfb, core, onaquad, inductor |
| `benches/` | ngspice decks and their post scripts: downconvert, lo_drive, match, startup, cmfb, channel, lo_buffer, trim, linearity, and the crossings' configuration with its trimmed-part bench |
| `onaquad/` | sine fitting, the downconvert figures and the trim table figures (product code) |
| `scripts/` | gm/ID tables, one sizing script per block, the crossings and mismatch studies, and the core's node capacitances against extraction |
| `layout/` | the core's drawing script and the script that draws its picture |
| `signoff/` | the two configurations, the specification's limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | the reviews of the plan and of the first release: failing cases, fixes and the runs that cover them |
| `doc/design_notes.rst` | each design failure met on the way, with its cause and fix |
| `doc/crossings.rst`, `doc/mismatch_groups.rst` | the recorded crossings and mismatch studies (generated) |

The plan is the architecture document "onaquad architecture", and the requirements are the customer's
"onaquad specification".
