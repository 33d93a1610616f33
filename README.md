# onaquad

onaquad is a trimmed 2.4 GHz I/Q downconverter hard macro on SKY130 for an industrial wireless sensor node.
An LR-CR network splits the LO into quadrature, two MOS micromixers share the RF port, resistive IF loads
with common-mode feedback carry each channel, and a beta multiplier biases the lot. Sign-and-5-bit gain and
phase trims, set by production test through pins, null the I/Q imbalance, since the demodulator after the
macro corrects none. Its main figure is image rejection of at least 32 dB after trim across 2.400 to
2.4835 GHz, 1.62 to 1.98 V and -40 to 85 C.

This is the second release. Every block is hand-written SPICE sized from gm/ID tables, every transistor
row of the specification has its bench and holds at every corner and under mismatch, and the core (both
mixers, the LR-CR network's resistors and capacitors, and the phase trim) is drawn by one gdstk script,
clean in DRC and LVS, and simulated from its extraction in every whole-circuit row. The Verilog-A model,
the production procedure, the trim search and the datasheet come in the third release. What is not met or
not built stands in `signoff/pending`.

```
                 +--------- core (drawn) -------------------------------------+
  RF o--Cdc--+---|--> mixer I (CG + AC-coupled mirror, quad) ---------------|--> ifload + cmfb --o IFI_P/N
             |   |      ^ gates I+/I-                                       |    (gain trim, sign+5)
             +---|--> mixer Q (CG + AC-coupled mirror, quad) ---------------|--> ifload + cmfb --o IFQ_P/N
                 |      ^ gates Q+/Q-                                       |    (code tied to zero)
                 |   lrcr: R_I 190 ohm, R_Q 245 ohm, C; phase_trim banks    |
                 +-----^---------------^------------------------------------+
  LO o--Cdc--> lo_buffer (poly shunt, CG/CS balun, tanks) LO+/LO- --> L (15.3 nH, Q=10) --> I gates
                                                                  \--> C ------------------> Q gates
  bias: beta multiplier + start-up --> 25 uA to each block; mixer_bias: replicas for CG gate, mirror gate,
  switch gate and IF common mode, shared by both mixers
```

The micromixer's mirror is AC-coupled (its gate bias comes from a replica through 20 kohm, and 1.6 pF ties
it to the RF node), so the RF node sits near 0.19 V and the stack fits 1.62 V at -40 C. The switches sit on
the substrate. The network's two branches have equal time constants and unequal resistors, so that the I
and Q gates carry about the same LO swing and both channels follow the LO level alike.

## Results

The figures below come from the CI run of commit db31a0f (`.ci/run` on a clean clone, 984 s on 8 cores):
`signoff run signoff/onaquad.toml`, with every block a schematic and the drawn core extracted
(capacitance only), and `signoff run signoff/core.toml`. They are at tt (1.8 V, 27 C) unless a corner is
named; the worst of the four corners (tt, ss_cold, ss_hot, ff_hot) is given for rows that hold at every
corner, and the mismatch rows use 8 fixed seeds at tt. The models configuration ends SIGNOFF OPEN on the rows in
`signoff/pending`, and the core's own configuration ends SIGNOFF PASS.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| conversion_gain | at least 4 dB | 8.29 dB | 7.06 dB at ss_cold | yes |
| core_conversion_gain (core configuration, the core alone) | at least 4 dB | 8.29 dB | 6.89 dB at ss_cold | yes |
| iq_gain_tt, iq_phase_tt | within 1.5 dB, 12 degrees | 0.18 dB, -0.19 degree | tt only | yes |
| untrimmed gain, phase (reported) | none | 0.18 dB, -0.19 degree | 0.23 dB at ss_cold, -10.1 degrees at ss_hot, +9.1 at ff_hot | reported |
| untrimmed gain, phase under mismatch (reported) | none | -0.02 to +0.40 dB, -1.32 to +0.29 degrees (sigma 0.155 dB, 0.54 degree) | tt only | reported |
| supply_current | at most 16 mA | 9.35 mA | tt only | yes |
| rf_match (.ac, LO idle) | at most -8 dB | -11.9 dB | -10.2 dB at ss_cold | yes |
| rf_match_running (transient, reported) | none | -12.0 dB | -10.5 dB at ss_cold | reported |
| bias_startup | at most 2 % | 0.0002 % | 0.0003 % at ss_cold | yes |
| cmfb_stability | at least 45 degrees | 58.8 degrees | 57.3 degrees at ff_hot | yes |
| gain_trim_pos, gain_trim_neg | at least 1.5 dB | +2.33, -1.98 dB | tt only | yes |
| phase_trim_pos, phase_trim_neg | at least 12 degrees | +17.4, -14.2 degrees | tt only | yes |
| gain_step_min, gain_step_max | 0.05 to 0.1 dB | 0.057 to 0.086 dB | tt only | yes |
| phase_step_max | at most 1 degree | 0.83 degree | tt only | yes |
| iip3 (stretch) | at least -5 dBm | +0.67 dBm | tt only | yes |
| production_irr, image_rejection, model_agreement | 32 dB, 32 dB, 0.5 dB | not built | | pending |
| search rows | | not built | | pending |

The project's own rows, from the design reviews:

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| gate_swing (codes zero) | at least 0.2 V peak | 0.46 V | 0.40 V at ss_cold | yes |
| gate_swing_codes (every code) | at least 0.2 V peak | 0.28 V | tt only | yes |
| gate_quadrature (codes zero) | within 0.5 degree | +0.10 degree | tt only | yes |
| lo_hd3 (LO -3, 0, +3 dBm) | at most -40 dBc | -43.7 dBc | -42.2 dBc at ff_hot | yes |
| lo_drive_ratio | at most 0.05 dB | 0.046 dB | 0.147 dB at ss_cold | no, pending |
| lo_drive_phase | at most 1 degree | 0.32 degree | 1.03 degrees at ss_cold | no, pending |
| channel_phase_per_volt | at most 15 degrees per volt | 3.1 | 5.1 at ss_cold | yes |
| channel_gain_per_volt | at most 1 dB per volt | 8.4 | 11.6 at ss_hot | no, pending |
| untrimmed_phase_cover, untrimmed_gain_cover | within 12 degrees, 1.5 dB | -0.19 degree, 0.18 dB | -10.1 degrees at ss_hot, 0.23 dB at ss_cold | yes |
| the same under mismatch | within 12 degrees, 1.5 dB | -1.32 degrees, 0.40 dB | tt only | yes |
| phase_trim_monotonic | smallest step above 0 | 0.23 degree | tt only | yes |

With these figures each trim covers the worst corner plus three standard deviations of the mismatch spread
plus the plan's margin: -10.1 - 3 x 0.54 - 2 = -13.7 against -14.2 degrees, +9.1 + 1.6 + 2 = +12.7
against +17.4 degrees, and 0.23 + 0.47 + 0.2 = 0.90 against +2.33 and -1.98 dB.

The channel, cmfb and lo_buffer benches are block benches: they simulate the schematics of the mixer and of
the network, which are drawn inside the core, with no wire-load estimate. Every other row simulates the
extracted core. The three project rows still missed are in `signoff/pending` with their reasons, and their
three attempts each are in `doc/design_notes.rst`.

Outside CI, `make crossings` ran each block's shortest bench at eight crossings of the ranges and trimmed a
part on each process at 1.8 V and 27 C (schematic, before the core was drawn). With the codes held, the
trimmed parts' image rejection stays at 34.7 dB or more at -40 and 85 C, 1.62 and 1.98 V, and 2.400,
2.44175 and 2.4835 GHz (document "Crossings"), above the 33 dB at which the plan asks for temperature
compensation, so none was built.

### Gain budget against the transient

The IF differential voltage is (2/pi) Gm (R_L parallel 1 kohm)/2 times the RF port voltage. The mixer's
sizing gives Gm near 13 mS (M1 at 4.3 mS, M2 at 8.8 mS) and R_L0 about 2.5 kohm differential, so 2.5 k
parallel 1 k = 714 ohm and the budget reads 2.95, or 9.4 dB, before losses. The downconvert transient with
the core extracted reads 8.29 dB at tt, so commutation, tail capacitance, the mirror's coupling and the RF
coupling cost about 1.1 dB, inside the plan's allowance of 2 dB.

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
The core's own row, core_conversion_gain, runs the extracted core alone (`benches/core_alone.py`) with an
ideal LO drive and the biases and IF load of the blocks around it at each corner, from
`benches/core_bench.csv` (`make core-bench-table`).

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
