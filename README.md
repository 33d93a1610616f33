# onaquad

onaquad is a trimmed 2.4 GHz I/Q downconverter hard macro on SKY130 for an industrial wireless sensor node.
An LR-CR network splits the LO into quadrature, two MOS micromixers share the RF port, resistive IF loads
with common-mode feedback carry each channel, and a beta multiplier biases the lot. Sign-and-5-bit gain and
phase trims, set by production test through pins, null the I/Q imbalance, since the demodulator after the
macro corrects none. Its main figure is image rejection of at least 32 dB after trim across 2.400 to
2.4835 GHz, 1.62 to 1.98 V and -40 to 85 C.

The third release built the whole specification: every block is hand-written SPICE sized from gm/ID
tables, the core (both mixers, the LR-CR network's resistors and capacitors, and the phase trim) is drawn by
one gdstk script, clean in DRC and LVS, and simulated from its extraction in every whole-circuit row, and
there are a production procedure (`onaquad/procedure.py`), a Verilog-A model compiled by OpenVAF
(`model/onaquad.va`), the on-chip trim search (a transistor detector on the IF pins and a SystemVerilog SAR
with its benches and OpenROAD flow) and the datasheet (`doc/datasheet.rst`). The fourth release makes
the main figure honest. Every IF fit now takes the LO products at the pins and the IF offset's drift, so
the captures are 120 ns long instead of 190, the model agrees with the transistors at all three band
frequencies at every corner, the production bench judges its codes at all three, the spread of trimmed
parts under mismatch at the hot corners is known, and CI takes under 30 minutes again. The network's
temperature compensation has had three attempts, none kept, so the 40 dB stretch still holds at tt only.
What is not met or not built stands in `signoff/pending`.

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
  detector (on the IF pins, off unless SEARCH_EN) --> search (SAR) --> trim banks, or the GAIN and PHASE pins
```

The micromixer's mirror is AC-coupled (its gate bias comes from a replica through 20 kohm, and 1.6 pF
ties it to the RF node), so the RF node sits near 0.19 V and the stack fits 1.62 V at -40 C. The switches
sit on the substrate. The network's two branches have equal time constants and unequal resistors, so that
at codes zero the I and Q gates carry about the same LO swing and both channels follow the LO level
nearly alike. A phase code puts trim capacitance on one side's gates and lowers their swing, so a trimmed
part's gain balance follows the LO level, and its figures hold at the 0 dBm at which it was trimmed
(datasheet, section Pins).

## Results

The figures below come from the CI run of commit 23f1a6d (`.ci/run` on a clean clone with an empty HOME,
1707 s on 8 cores), which read the same value for every row as the CI run of 3b978ff (1767 s). In both,
`signoff run signoff/onaquad.toml` (every block a schematic and the drawn core extracted, capacitance
only) ends SIGNOFF OPEN on the rows in `signoff/pending` with the planted faults caught (3 of 3), and
`signoff run signoff/core.toml`, which simulates the extracted core
alone, ends SIGNOFF PASS. The model rows
come from the Verilog-A model fitted at each corner by the model bench. Figures are at tt (1.8 V, 27 C)
unless a corner is named; the worst of the four corners (tt, ss_cold, ss_hot, ff_hot) is given for rows
that hold at every corner, and the mismatch rows use 8 fixed seeds at tt. `doc/datasheet.rst` holds every
row with its source, and the main curves.

| Row | Limit | tt | Worst corner | Source | Met |
|---|---|---|---|---|---|
| conversion_gain | at least 4 dB | 9.68 dB | 8.30 dB at ff_hot | transistors | yes |
| core_conversion_gain (core configuration, the core alone) | at least 4 dB | 9.68 dB | 8.42 dB at ff_hot | extracted core | yes |
| production_irr (2.44175 GHz, production codes) | at least 32 dB | 55.4 dB | 38.3 dB at ss_hot | transistors | yes |
| image_rejection (three frequencies, production codes) | at least 32 dB | 47.5 dB | 35.3 dB at ss_hot | model | yes |
| image_rejection_40 (stretch) | at least 40 dB | 47.5 dB | 35.3 dB at ss_hot | model | tt only |
| model_agreement (conversion gain) | within 0.5 dB | 0.091 dB | tt only | model against transistors | yes |
| iq_gain_tt, iq_phase_tt | within 1.5 dB, 12 degrees | 0.13 dB, +0.57 degree | tt only | transistors | yes |
| untrimmed gain, phase (reported) | none | 0.13 dB, +0.57 degree | 0.21 dB at ss_cold, -9.1 degrees at ss_hot, +9.3 at ff_hot | transistors | reported |
| untrimmed gain, phase under mismatch (reported) | none | -0.04 to +0.29 dB, +0.08 to +1.11 degrees | tt only | transistors | reported |
| supply_current | at most 16 mA | 10.3 mA | tt only | transistors | yes |
| rf_match (.ac, LO idle) | at most -8 dB | -12.6 dB | -12.4 dB at ff_hot | transistors | yes |
| rf_match_running (transient, reported) | none | -12.6 dB | -12.4 dB at ff_hot | transistors | reported |
| if_lo_feedthrough (LO at the IF pins, reported) | none | 23.3 mV | 29.7 mV at ff_hot | transistors | reported |
| bias_startup | at most 2 % | 0.0002 % | 0.0002 % at ss_hot | transistors | yes |
| cmfb_stability | at least 45 degrees | 54.5 degrees | 53.2 degrees at ff_hot | transistors | yes |
| gain_trim_pos, gain_trim_neg | at least 1.5 dB | +2.28, -1.94 dB | tt only | transistors | yes |
| phase_trim_pos, phase_trim_neg | at least 12 degrees | +17.5, -12.3 degrees | tt only | transistors | yes |
| gain_step_min, gain_step_max | 0.05 to 0.1 dB | 0.057 to 0.084 dB | tt only | transistors | yes |
| phase_step_max | at most 1 degree | 0.71 degree | tt only | transistors | yes |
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
| lo_drive_ratio | at most 0.05 dB | 0.047 dB | 0.152 dB at ff_hot | no, pending |
| lo_drive_phase | at most 1 degree | 0.20 degree | 0.20 degree at tt | yes |
| channel_phase_per_volt (model bench, extracted core) | at most 15 degrees per volt | 3.9 | 12.5 at ss_cold | yes |
| channel_gain_per_volt (model bench, extracted core) | at most 1 dB per volt | 13.0 | 20.4 at ff_hot | no, pending |
| untrimmed_phase_cover, untrimmed_gain_cover | within 12 degrees, 1.5 dB | +0.57 degree, 0.13 dB | -9.1 degrees at ss_hot, 0.21 dB at ss_cold | yes |
| the same under mismatch | within 12 degrees, 1.5 dB | +1.11 degrees, 0.29 dB | tt only | yes |
| phase_trim_monotonic | smallest step above 0 | 0.21 degree | tt only | yes |
| production_saturation | no trim at a rail | 0 | 0 at every corner | yes |
| production_irr_trim (at 1.8 V and 27 C) | at least 40 dB | 55.4 dB | 53.9 dB at ss_cold and ss_hot | yes |
| production_irr_band (worst of the three frequencies) | at least 32 dB | 47.3 dB | 35.1 dB at ss_hot | yes |
| production_irr_band_40 (stretch) | at least 40 dB | 47.3 dB | 35.1 dB at ss_hot | tt only |
| model_gain_agreement (three frequencies, production codes) | within 0.03 dB | 0.006 dB | 0.014 dB at ff_hot | yes |
| model_phase_agreement (three frequencies, production codes) | within 0.25 degree | 0.007 degree | 0.15 degree at ss_hot | yes |
| image_rejection_tt (the model fault's row) | at least 32 dB | 47.5 dB | tt only | yes |
| detector_gain_offset, detector_phase_offset (wanted-tone IF) | within 0.04 dB, 0.4 degree | 0.004 dB, 0.03 degree | 0.012 dB, 0.18 degree at ss_hot | yes |
| the same under mismatch (8 seeds, wanted-tone IF) | within 0.04 dB, 0.4 degree | 0.0076 dB, -0.053 degree | tt only | yes |
| detector_decisions (and TONE, wanted-tone IF) | no wrong decision at 0.3 dB and 3 degrees | 0 | 0 | yes |
| detector_decision_time (wanted-tone IF) | at most 30 us | 13.6 us | 26.6 us at ss_hot | yes |
| detector_off_current | at most 500 nA | 2.6 nA | 389 nA at ff_hot | yes |
| search_image_rejection (model, detector at its offset limits) | at least 40 dB | 43.7 dB | 43.0 dB at ss_cold | yes |
| search_image_rejection_45 (stretch) | at least 45 dB | 43.7 dB | 43.0 dB at ss_cold | ff_hot only |

The model's production procedure now picks the transistors' codes at every corner (gain and phase -2 and
-1 at tt, -3 and +10 at ss_cold and ss_hot, -12 and -18 at ff_hot), where it picked -24 for the gain at
ff_hot before. On transistors the trimmed part reads 47.3, 55.4 and 56.6 dB at 2.400, 2.44175 and
2.4835 GHz at tt, 53.0, 43.8 and 38.8 dB at ss_cold, 35.1, 38.3 and 43.6 dB at ss_hot, and 36.2, 42.1 and
55.5 dB at ff_hot, so the main figure holds with about 3 dB to spare at the hot corners, and the network's
drift with temperature and the band tilt still keep it from 40 dB.

Under mismatch the same procedure on 8 seeds at each hot corner (`make production-mismatch` on commit
b11af4f, outside CI, transistors with the core extracted) reads 35.2 to 38.6 dB at worst over the band at ff_hot, and 35.3 to
38.1 dB at ss_hot for seven seeds, while one seed at ss_hot reads 27.8 dB: its gain imbalance from
mismatch falls by 0.49 dB between 27 C and 85 C, so the gain code found at 27 C does not hold at the
corner. That part stands in `signoff/pending` (trimmed_mismatch), and the datasheet gives every seed.

With these figures each trim covers the worst corner plus three standard deviations of the mismatch
spread plus the plan's margin: -9.1 - 3 x 0.33 - 2 = -12.1 against -12.3 degrees, +9.3 + 1.0 + 2 = +12.3
against +17.5 degrees, and 0.21 + 0.31 + 0.2 = 0.73 against +2.28 and -1.94 dB. The negative side holds
the rule by 0.22 degree, because the fit with the offset's drift reads the ss_hot error 0.4 degree
smaller and the spread narrower than the one-tone fit did, not because the trim moved.

Every IF fit takes the LO products and the IF offset's drift (design notes, section Benches), which moved
the code-zero figures: at tt the phase error reads +0.57 degree where the one-tone fit read -0.19, and
lo_drive_ratio reads 0.047 dB at tt and 0.059 dB at ss_cold where it read 0.017 and 0.009, while
lo_drive_phase at ss_cold fell from 0.84 to 0.06 degree. The downconvert, lo_drive and production windows
open at 20 ns, where the phase error is still moving, so their figures are not settled ones (datasheet,
section Production procedure).

The cmfb and lo_buffer benches are block benches that simulate the schematics of the parts they test.
Every other transistor row simulates the extracted core. The project rows still missed are in
`signoff/pending` with their reasons and attempts, which `doc/design_notes.rst` records. The detector's
offsets hold on 8 mismatch seeds at tt, but a search on transistors on seed 6 at ss_hot (`make
search-transistors`) showed a gain offset near 0.2 dB there, which the pending list holds (detector_mismatch).
The detector rows are measured with a wanted-tone IF. With the image tone that the search uses, the phase
decision at ff_hot is wrong at +0.4 degree and a decision there can take longer than 30 us (datasheet,
section Trim search), which the pending list holds (detector_image_tone).
Figures in these tables are from the CI run of 82252d1 where they name the detector or the search.

Outside CI, `make crossings` ran each block's shortest bench at eight crossings of the ranges and trimmed a
part on each process at 1.8 V and 27 C (schematic, before the core was drawn); that run is recorded in
the document "Crossings" and has not been repeated on the drawn core. `make network-drift` measures the
network's drift from 1.8 V and 27 C on each process (design notes, section Quadrature network).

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
| LO | input | 50 ohm single-ended, 0 dBm, AC-coupled inside |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | differential IF, each pair into 1 kohm differential and 2 pF from each pin to ground |
| GAIN_S, GAIN4 to GAIN0 | input | gain trim, sign and magnitude, CMOS levels; a positive code raises the I gain |
| PHASE_S, PHASE4 to PHASE0 | input | phase trim, sign and magnitude; a positive code puts capacitance on the I nodes and raises the phase error |
| CLK | input | trim search clock, 10 MHz |
| RESET | input | trim search reset, synchronous, active high |
| SEARCH_EN | input | high: the search drives the trim banks and the detector runs; low: the GAIN and PHASE pins drive the banks |
| START | input | a rising edge begins a search while SEARCH_EN is high; a test tone must be present until DONE |
| DONE | output | high once a search has ended |
| NO_TONE | output | high with DONE after a search that found no tone and kept its codes |

The macro as delivered is `rtl/onaquad_macro.sv`: the analog top (`cells/onaquad.spice`, which holds the
detector and brings out its SEARCH_EN and CHOP inputs, its two decisions and TONE) and the SAR (`rtl/search.sv`) between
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
signoff/onaquad.toml` and `signoff run signoff/core.toml`. signoff runs several benches at once, so the
production bench runs its transients on 2 workers, the model bench on 6 and the trim bench on 8, each
worker beyond a bench's first only while fewer ngspice processes run than the machine has cores. `TRIM_WORKERS`, `PRODUCTION_WORKERS` and `MODEL_WORKERS`
override them, never beyond the cores the process may use. Within one signoff run a transient that one
command bench has already run is not run again by another (the file `same_deck` in its folder names the
run it copied). `.ci/run` installs what it needs, builds the layout and the model, runs `make` beside
`make test`, and prints the pending list and its time. On a clean clone with an empty HOME it took 1767 s (commit 3b978ff),
1707 s (commit 23f1a6d) and 1714 s (commit b9cc34e, which tidies the runner and gives the core's
configuration KLU too, with the same figures) on 8 cores, within the 30 minutes aimed at. With the field mode (chopped detector on 8 mismatch seeds, its planted fault, the six searches in the model bench) it took 2511 s (commit 82252d1), over the 30 minutes, which `signoff/pending` holds (ci_time); the trim bench's 125 transients
take about 91 CPU minutes of that. While working,
one bench at one corner runs with `signoff sim signoff/onaquad.toml downconvert --corner tt --samples 0`.

`make datasheet` draws the datasheet's curves and writes its table from the last signoff run. Longer runs
stay outside CI and are recorded: `make production-mismatch` (the production bench on 8 mismatch seeds
at ss_hot and ff_hot, judged at the three frequencies), `make search-transistors` (one whole search on transistors with the core extracted, on a
mismatch seed at tt and at ss_hot, each decision's IF pins replayed from whole-circuit captures into the
detector, beside the production procedure on the same part), `make crossings` (each block's shortest bench at the
crossings of the specification's ranges and a trimmed part on each process, written to
`doc/crossings.rst`), `make mismatch-groups` (the untrimmed spread with one device group varying at a
time, written to `doc/mismatch_groups.rst`) and `make network-drift` (the downconvert bench at -40 and
85 C and 1.62 and 1.98 V against 1.8 V and 27 C on each process, and the gate swings at phase codes -31
and +31).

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
| `benches/` | ngspice decks and command benches: downconvert, lo_drive, match, startup, cmfb, lo_buffer, trim, linearity, production, model, detector, the core alone, the crossings' configuration with its trimmed-part bench, and the network drift's configuration |
| `onaquad/` | sine fitting, the downconvert and trim figures, the production procedure, the trims' design curves, and the deck builder, ngspice runner and figure printer that the command benches share (product code) |
| `model/` | the Verilog-A model |
| `rtl/`, `flow/` | the trim search SAR, the macro's top, their Icarus benches, and the OpenROAD flow script |
| `scripts/` | gm/ID tables, one sizing script per block, the crossings, mismatch, network drift and capture window studies, and the core's node capacitances against extraction |
| `layout/` | the core's drawing script and the script that draws its picture |
| `signoff/` | the two configurations, the specification's limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | the reviews of the plan and of the first release: failing cases, fixes and the runs that cover them |
| `doc/design_notes.rst` | each design failure met on the way, with its cause and fix |
| `doc/crossings.rst`, `doc/mismatch_groups.rst` | the recorded crossings and mismatch studies (generated) |
| `doc/datasheet.rst` | the datasheet, with its table and curves made by `scripts/datasheet_table.py` and `scripts/datasheet_plots.py` |

The plan is the architecture document "onaquad architecture", and the requirements are the customer's
"onaquad specification".
