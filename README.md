# onaquad

onaquad is a trimmed 2.4 GHz I/Q downconverter hard macro on SKY130 for an industrial wireless sensor node.
An LR-CR network splits the LO into quadrature, two MOS micromixers share the RF port, resistive IF loads
with common-mode feedback carry each channel, and a beta multiplier biases the lot. Sign-and-5-bit gain and
phase trims, set by production test through pins, null the I/Q imbalance, since the demodulator after the
macro corrects none. Its main figure is image rejection of at least 32 dB after trim across 2.400 to
2.4835 GHz, 1.62 to 1.98 V and -40 to 85 C.

This is the third release. Every block is hand-written SPICE sized from gm/ID tables, and the core (both
mixers, the LR-CR network's resistors and capacitors, and the phase trim) is drawn by one gdstk script,
clean in DRC and LVS, and simulated from its extraction in every whole-circuit row. The release adds the
production procedure (`onaquad/procedure.py`), a Verilog-A model compiled by OpenVAF (`model/onaquad.va`),
the on-chip trim search (a transistor detector on the IF pins and a SystemVerilog SAR with its benches and
OpenROAD flow) and the datasheet (`doc/datasheet.rst`). What is not met or not built stands in
`signoff/pending`.

```
                 +--------- core (drawn) -------------------------------------+
  RF o--Cdc--+---|--> mixer I (CG + AC-coupled mirror, quad) ---------------|--> ifload + cmfb --o IFI_P/N
             |   |      ^ gates I+/I-                                       |    (gain trim, sign+5)
             +---|--> mixer Q (CG + AC-coupled mirror, quad) ---------------|--> ifload + cmfb --o IFQ_P/N
                 |      ^ gates Q+/Q-                                       |    (code tied to zero)
                 |   lrcr: R_I 190 ohm, R_Q 245 ohm, C; phase_trim banks    |
                 +-----^---------------^------------------------------------+
  LO o--Cdc--> lo_buffer (poly shunt, CG/CS balun, tanks) LO+/LO- --> L (13.4 nH, Q=10) --> I gates
                                                                  \--> C ------------------> Q gates
  network_tempco: a PMOS varactor through a MIM on each I gate, biased from two bias-block diodes
  bias: beta multiplier + start-up --> 25 uA to each block; mixer_bias: replicas for CG gate, mirror gate,
  switch gate and IF common mode, shared by both mixers
  detector (on the IF pins, off unless SEARCH_EN) --> search (SAR) --> trim banks, or the GAIN and PHASE pins
```

The micromixer's mirror is AC-coupled (its gate bias comes from a replica through 20 kohm, and 1.6 pF ties
it to the RF node), so the RF node sits near 0.19 V and the stack fits 1.62 V at -40 C. The switches sit on
the substrate. The network's two branches have equal time constants and unequal resistors, so that the I
and Q gates carry about the same LO swing and both channels follow the LO level alike.

## Results

The figures below come from the CI run of commit 4350c84 (`.ci/run` on a clean clone, 1914 s on 8 cores),
the first with the bias on n+ diffusion and the mixers at 1.35 times their current, and the CI run of
189ea1b (2535 s), which read the same value for every row of the models configuration and gave the core
configuration its figures after the core bench's biases were taken from the new bias blocks. Each run is
`signoff run signoff/onaquad.toml`, with every block a schematic and the drawn core extracted
(capacitance only), and `signoff run signoff/core.toml`, which simulates the extracted core alone. The
model rows come from the Verilog-A model fitted at each corner by the model bench. They are at tt (1.8 V,
27 C) unless a corner is named; the worst of the four corners (tt, ss_cold, ss_hot, ff_hot) is given for
rows that hold at every corner, and the mismatch rows use 8 fixed seeds at tt. The models configuration
ends SIGNOFF OPEN on the rows in `signoff/pending`, and the core's own configuration ends SIGNOFF PASS.
`doc/datasheet.rst` holds every row with its source, and the main curves.

| Row | Limit | tt | Worst corner | Source | Met |
|---|---|---|---|---|---|
| conversion_gain | at least 4 dB | 9.71 dB | 8.31 dB at ff_hot | transistors | yes |
| core_conversion_gain (core configuration, the core alone) | at least 4 dB | 9.70 dB | 8.43 dB at ff_hot | extracted core | yes |
| production_irr (2.44175 GHz, production codes) | at least 32 dB | 55.6 dB | 38.5 dB at ss_hot | transistors | yes |
| image_rejection (three frequencies, production codes) | at least 32 dB | 45.0 dB | 37.9 dB at ss_hot | model | yes |
| image_rejection_40 (stretch) | at least 40 dB | 45.0 dB | 37.9 dB at ss_hot | model | all but ss_hot |
| model_agreement (conversion gain) | within 0.5 dB | 0.028 dB | tt only | model against transistors | yes |
| iq_gain_tt, iq_phase_tt | within 1.5 dB, 12 degrees | 0.16 dB, -0.19 degree | tt only | transistors | yes |
| untrimmed gain, phase (reported) | none | 0.16 dB, -0.19 degree | 0.26 dB at ff_hot, -9.5 degrees at ss_hot, +8.9 at ff_hot | transistors | reported |
| untrimmed gain, phase under mismatch (reported) | none | -0.00 to +0.32 dB, -0.65 to +0.56 degree | tt only | transistors | reported |
| supply_current | at most 16 mA | 10.3 mA | tt only | transistors | yes |
| rf_match (.ac, LO idle) | at most -8 dB | -12.6 dB | -12.4 dB at ff_hot | transistors | yes |
| rf_match_running (transient, reported) | none | -12.6 dB | -12.3 dB at ff_hot | transistors | reported |
| bias_startup | at most 2 % | 0.0002 % | 0.0002 % at ss_hot | transistors | yes |
| cmfb_stability | at least 45 degrees | 54.5 degrees | 53.2 degrees at ff_hot | transistors | yes |
| gain_trim_pos, gain_trim_neg | at least 1.5 dB | +2.29, -1.95 dB | tt only | transistors | yes |
| phase_trim_pos, phase_trim_neg | at least 12 degrees | +17.5, -12.2 degrees | tt only | transistors | yes |
| gain_step_min, gain_step_max | 0.05 to 0.1 dB | 0.057 to 0.084 dB | tt only | transistors | yes |
| phase_step_max | at most 1 degree | 0.70 degree | tt only | transistors | yes |
| iip3 (stretch) | at least -5 dBm | +2.53 dBm | tt only | transistors | yes |
| search_bench, search_reset | 0 failures, 0 unknown outputs | 0, 0 | no corners | logic | yes |
| search_route, setup and hold slack | 0 violations, slack at least 0 | 0; setup 57.9 and 59.3 ns, hold 0.84 and 0.26 ns (slow, fast) | flow's own corners | logic | yes |

The project's own rows, from the design reviews:

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| gate_swing (codes zero) | at least 0.2 V peak | 0.46 V | 0.41 V at ff_hot | yes |
| gate_swing_codes (every code) | at least 0.2 V peak | 0.28 V | tt only | yes |
| gate_quadrature (codes zero) | within 0.5 degree | +0.15 degree | tt only | yes |
| lo_hd3 (LO -3, 0, +3 dBm) | at most -40 dBc | -43.7 dBc | -42.2 dBc at ff_hot | yes |
| lo_drive_ratio | at most 0.05 dB | 0.017 dB | 0.143 dB at ss_hot | no, pending |
| lo_drive_phase | at most 1 degree | 0.39 degree | 0.84 degree at ss_cold | yes |
| channel_phase_per_volt (model bench, extracted core) | at most 15 degrees per volt | 3.9 | 12.5 at ss_cold | yes |
| channel_gain_per_volt (model bench, extracted core) | at most 1 dB per volt | 13.0 | 20.4 at ff_hot | no, pending |
| untrimmed_phase_cover, untrimmed_gain_cover | within 12 degrees, 1.5 dB | -0.19 degree, 0.16 dB | -9.5 degrees at ss_hot, 0.26 dB at ff_hot | yes |
| the same under mismatch | within 12 degrees, 1.5 dB | -0.65 degree, 0.32 dB | tt only | yes |
| phase_trim_monotonic | smallest step above 0 | 0.21 degree | tt only | yes |
| production_saturation | no trim at a rail | 0 | 0 at every corner | yes |
| production_irr_trim (at 1.8 V and 27 C) | at least 40 dB | 55.6 dB | 53.9 dB at ss_cold and ss_hot | yes |
| model_phase_agreement (2.4835 GHz, production codes) | within 0.5 degree | 0.03 degree | 0.26 degree at ss_hot | yes |
| image_rejection_tt (the model fault's row) | at least 32 dB | 45.0 dB | tt only | yes |
| detector_gain_offset, detector_phase_offset | within 0.04 dB, 0.4 degree | -0.004 dB, -0.09 degree | -0.016 dB, -0.21 degree at ss_hot | yes, without mismatch |
| detector_decisions | no wrong decision at 0.3 dB and 3 degrees | 0 | 0 | yes |
| detector_decision_time | at most 30 us | 16.6 us | 21.4 us at ss_hot | yes |
| detector_off_current | at most 500 nA | 1.5 nA | 241 nA at ff_hot | yes |

With these figures the positive phase trim and both gain trims cover the worst corner plus three
standard deviations of the mismatch spread plus the plan's margin: +8.9 + 3 x 0.41 + 2 = +12.1 against
+17.5 degrees, and 0.26 + 0.31 + 0.2 = 0.77 against +2.29 and -1.95 dB. The negative phase trim holds the
specification's 12 degrees but not that rule: -9.5 - 1.2 - 2 = -12.7 against -12.2 degrees, which stands
in `signoff/pending` (phase_trim_cover). The production procedure on 8 mismatch seeds at tt (`make
production-mismatch`, outside CI, commit 4350c84) left 49.9 to 61.3 dB at 2.44175 GHz, with no code at a
rail.

The cmfb and lo_buffer benches are block benches that simulate the schematics of the parts they test.
Every other transistor row simulates the extracted core. The project rows still missed are in
`signoff/pending` with their reasons; the attempts on lo_drive_ratio and channel_gain_per_volt, the two
attempts on channel_phase_per_volt (the tails' slewing at ss_cold, with its sensitivity runs, and the
bias spread that mended it along with model_phase_agreement and lo_drive_phase) and the attempts at the
run's time are in `doc/design_notes.rst`. The detector's
offsets hold without mismatch only, and the pending list says what mismatch does to them.

Outside CI, `make crossings` ran each block's shortest bench at eight crossings of the ranges and trimmed a
part on each process at 1.8 V and 27 C (schematic, before the core was drawn). With the codes held, the
trimmed parts' image rejection stays at 34.7 dB or more at -40 and 85 C, 1.62 and 1.98 V, and 2.400,
2.44175 and 2.4835 GHz (document "Crossings"), above the 33 dB at which the plan asks for temperature
compensation. The trimmed-part bench now trims with the production procedure, and `make crossings` has
not been run again since. The network's temperature compensation (`cells/network_tempco.spice`, biased
from the bias block) has been built since, and `make network-drift` measures the drift that it leaves,
outside CI (design notes, section Quadrature network).

### Gain budget against the transient

The IF differential voltage is (2/pi) Gm (R_L parallel 1 kohm)/2 times the RF port voltage. The mixer's
sizing gives Gm near 13 mS (M1 at 4.3 mS, M2 at 8.8 mS) and R_L0 about 2.5 kohm differential, so 2.5 k
parallel 1 k = 714 ohm and the budget reads 2.95, or 9.4 dB, before losses. The downconvert transient with
the core extracted read 8.29 dB at tt, so commutation, tail capacitance, the mirror's coupling and the RF
coupling cost about 1.1 dB, inside the plan's allowance of 2 dB. With the mixers at 1.35 times that
current it reads 9.71 dB (CI run of 4350c84); the sizing's Gm was not worked out again for the new
current, so this budget stands for the first cut's current only.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RF | input | 50 ohm single-ended, AC-coupled inside |
| LO | input | 50 ohm single-ended, 0 dBm nominal, AC-coupled inside |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | differential IF, each pair into 1 kohm differential and 2 pF from each pin to ground |
| GAIN_S, GAIN4 to GAIN0 | input | gain trim, sign and magnitude, CMOS levels; a positive code raises the I gain |
| PHASE_S, PHASE4 to PHASE0 | input | phase trim, sign and magnitude; a positive code puts capacitance on the I nodes and raises the phase error |
| CLK | input | trim search clock, 10 MHz |
| RESET | input | trim search reset, synchronous, active high |
| SEARCH_EN | input | high: the search drives the trim banks and the detector runs; low: the GAIN and PHASE pins drive the banks |
| START | input | a rising edge begins a search while SEARCH_EN is high; a test tone must be present until DONE |
| DONE | output | high once both codes are found |

The macro as delivered is `rtl/onaquad_macro.sv`: the analog top (`cells/onaquad.spice`, which holds the
detector and brings out its SEARCH_EN input and its two decisions) and the SAR (`rtl/search.sv`) between
the trim pins and the banks.

The sign set with magnitude zero is code zero. The wanted signal lies above the LO (IF = RF - LO). Gain
imbalance is 20 log10(A_I/A_Q) and phase error is (phi_I - phi_Q) - 90 degrees, wrapped into (-180, 180],
from the complex ratio of the fitted IF phasors. For an image tone below the LO the same error reads
-(phi_I - phi_Q) - 90 degrees (`onaquad/sinefit.py`).

## Set-up and use

The tools are ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Magic, netgen and KLayout, OpenVAF,
Icarus Verilog, Yosys and OpenROAD with its flow scripts, Python 3 with the packages in `requirements.txt`,
and `signoff`, the project's sign-off command, which must be installed
on the path. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that
every failure is on the pending list, which is where this release stands.

    python3 -m pip install -r requirements.txt
    make test

`make` writes the gm/ID tables into `build/gmid`, prints each block's sizing, and runs the whole
downconverter at tt with its results table. `make test` runs pytest, elaborates the macro (`make macro`),
draws the core (`make layout`), compiles the model (`make model`), and runs `signoff run
signoff/onaquad.toml` and `signoff run signoff/core.toml`. The trim bench runs its
transients on `TRIM_WORKERS` workers, never more than the cores it may use, and on all of them when the
variable is unset. `.ci/run` installs what it needs, calls `make test` and prints its time. While working,
one bench at one corner runs with `signoff sim signoff/onaquad.toml downconvert --corner tt --samples 0`.

`make datasheet` draws the datasheet's curves and writes its table from the last signoff run. Longer runs
stay outside CI and are recorded: `make production-mismatch` (the production bench on 8 mismatch seeds,
for the datasheet), `make search-transistors` (the detector on transistors with the SAR in the loop
through d_cosim, with ideal IF tones standing in for the downconverter), `make crossings` (each block's shortest bench at the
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
| `cells/` | one block a file: bias, lo_buffer, lrcr, phase_trim, mixer, mixer_bias, ifload, cmfb, detector, core, onaquad, inductor |
| `benches/` | ngspice decks and command benches: downconvert, lo_drive, match, startup, cmfb, lo_buffer, trim, linearity, production, model, detector, the core alone, and the crossings' configuration with its trimmed-part bench |
| `onaquad/` | sine fitting, the downconvert and trim figures, the production procedure and the trims' design curves (product code) |
| `model/` | the Verilog-A model |
| `rtl/`, `flow/` | the trim search SAR, the macro's top, their Icarus benches, and the OpenROAD flow script |
| `scripts/` | gm/ID tables, one sizing script per block, the crossings and mismatch studies, and the core's node capacitances against extraction |
| `layout/` | the core's drawing script and the script that draws its picture |
| `signoff/` | the two configurations, the specification's limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | the reviews of the plan and of the first release: failing cases, fixes and the runs that cover them |
| `doc/design_notes.rst` | each design failure met on the way, with its cause and fix |
| `doc/crossings.rst`, `doc/mismatch_groups.rst` | the recorded crossings and mismatch studies (generated) |
| `doc/datasheet.rst` | the datasheet, with its table and curves made by `scripts/datasheet_table.py` and `scripts/datasheet_plots.py` |

The plan is the architecture document "onaquad architecture", and the requirements are the customer's
"onaquad specification".
