Design review
=============

Two readings of the plan found the faults below: a first by readers who had only the requirements and
the plan, and a second of the plan and the specification, which simulated nothing. Each row gives the
failing case, its severity, what we changed, and the test or run that now covers it. Rows 10 to 15 come
from the second reading; where such a row names a run or test, that run or test checked the case. Where
a row's case is still open, it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Absorbing the gate capacitance starves the Q gates. With R = 300 ohm and 70 fF per node the Q gate
       gets 0.48 of the split node, and the largest Q code leaves it near 0.15 V, short of full commutation.
     - serious
     - R = 200 ohm, at most 50 fF per gate node, a split node of at least 0.5 V peak, and at least 0.2 V
       peak at every gate.
     - ``gate_swing`` row (downconvert, every corner, codes zero) and ``gate_swing_codes`` row (trim, tt,
       codes -31 and +31). Band edges and the largest codes at the other corners come in the second release.
   * - 2
     - The gain budget left out the factor 1/2 of the differential current split, so a 1.2 kohm load gave
       4.0 dB at ss_hot before losses.
     - serious
     - R_L at least 3 kohm, Gm of 10 to 15 mS with M2 twice M3.
     - ``conversion_gain`` row at every corner, and the gain budget in the README against the downconvert run.
   * - 3
     - A third harmonic of -30 dBc at the split node moves the Q zero crossings by 3 degrees, because the CR
       branch passes it at 1.4 times its share.
     - serious
     - Third harmonic at the split nodes at most -40 dBc at every corner and at LO 0 dBm plus or minus 3 dB.
       The LO buffer's drain tanks and capacitive taps filter it ahead of the split.
     - ``lo_hd3`` row (lo_buffer bench, every corner).
   * - 4
     - One capacitor unit on both sides gives a last I step of 1.25 degrees and unequal ranges, because
       capacitance on the I node expands the phase and on the Q node compresses it.
     - serious
     - Units sized apart (5 fF on the I nodes, 15 fF on the Q nodes), each a MIM with its own switch, and
       the network centred with their off-state load in place.
     - ``phase_trim_pos``, ``phase_trim_neg``, ``phase_step_max`` and ``phase_trim_monotonic`` rows (trim
       bench, every code by transient at tt).
   * - 5
     - Matching the LO input with the common-gate device alone needs 6.3 mA peak in it and as much in its
       common-source twin, about 20 mA in all.
     - serious
     - Poly shunt termination in parallel with the common-gate device. Our cut uses a 107 ohm shunt and
       inductor loads, with 6.3 mA in the buffer.
     - ``supply_current`` row and the lo_buffer bench's swing and S11 figures.
   * - 6
     - With the image defined at -180 degrees, a part with +0.3 degree of error reads +179.7 degrees and the
       folded error runs the code to its rail.
     - serious
     - Phase error wrapped into (-180, 180] from the complex ratio of the fitted phasors.
     - pytest cases at 0.5 degree on each side of the wrap and with I and Q swapped.
   * - 7
     - The after-trim budget held only at the band centre. At ss a code that cancels -9.3 degrees at the
       centre leaves -2.76 degrees at the band edge and 85 C.
     - serious
     - Budget both band edges with the code applied.
     - ``image_rejection`` row (model bench, worst of 2.400, 2.44175 and 2.4835 GHz with the production
       codes, every corner) and ``production_irr`` (transistors, every corner).
   * - 8
     - 126 trim codes at 2 minutes a transient is 252 CPU minutes.
     - serious
     - First every code by .ac tied to transients at three codes. The .ac missed the transient by 11 degrees
       (R5), so every code now runs as a whole-circuit transient at a 20 MHz IF, 70 ns long, in parallel.
     - Trim bench at tt: 125 transients, about 57 CPU minutes, printed in its log.
   * - 9
     - The row label and the port table gave the phase code opposite signs, so a procedure built from both
       moves the error the wrong way.
     - minor
     - One convention: a positive PHASE code puts capacitance on the I nodes and raises the phase error.
     - ``phase_trim_pos`` and ``phase_trim_neg`` are signed ranges, so a reversed side reads negative and fails.
   * - 10
     - Phase drift with temperature and band tilt are systematic and add linearly. A slow part trimmed at
       27 C reaches 2 + 1 + 0.4 = 3.4 degrees (30.5 dB) before any third-harmonic change.
     - serious
     - Slow parts are checked at both temperatures and both band edges with their codes held. The model
       and the production bench trim at 1.8 V and 27 C and judge at the corner's own supply and
       temperature. A temperature-compensating element on the gate nodes was the lever if the sum missed;
       the trimmed parts kept 34.7 dB or more, so none was built.
     - ``make crossings`` (document "Crossings"), the ``image_rejection`` and ``production_irr`` rows.
   * - 11
     - The LO buffer had no headroom at 1.62 V. A class-A common-source stage with 0.316 V peak in and
       1 V peak-to-peak out needs 1.63 V before any load.
     - serious
     - Inductor loads to VDD (5 nH, Q = 10) so the drains swing about the supply, with capacitive taps to
       the split nodes.
     - lo_buffer bench at every corner (split-node swing, drain minimum, HD3).
   * - 12
     - The model is fitted without the third-harmonic phase error, so a slow part at the band edge can pass
       in the model at 32.5 dB and ship at 30.3 dB.
     - serious
     - The model bench fits one offset in phase and gain from the whole-circuit transient at codes zero at
       each corner, and checks the model's phase against a transistor transient at 2.4835 GHz with the
       production codes.
     - ``model_phase_agreement`` row (every corner, met at every corner since the bias spread was narrowed;
       see the design notes, section Model).
   * - 13
     - A dead beta multiplier passes a start-up check that compares the current with its own settled value,
       because both are leakage.
     - serious
     - The startup bench takes its reference from an operating point forced into the live state and fails
       when the settled current differs from it.
     - ``bias_startup`` row at every corner, and the planted fault with the start-up device's gate on the
       wrong node.
   * - 14
     - The trim search and the trim pins both claim the trim code, with no rule for which wins or when a
       test tone is present.
     - serious
     - The search has CLK, RESET, SEARCH_EN, START and DONE. The pins drive the banks unless SEARCH_EN is
       high, and a test tone must be present from START to DONE.
     - ``search_bench`` and ``search_reset`` rows, and ``make macro``, which elaborates the macro with the
       SAR between the pins and the banks.
   * - 15
     - The image-tone phase formula (phi_I - phi_Q) + 90 reports the error with the wrong sign, so a tester
       that uses the image capture doubles the error instead of nulling it.
     - serious
     - For a tone below the LO the error is -(phi_I - phi_Q) - 90, wrapped the same way.
     - pytest case in which the wanted and the image tone report the same non-zero error.

Review of the first release and of the revised plan
---------------------------------------------------

The first release was read as a design review, and the plan revised after it was read again (findings
R1 to R9 and P1 to P5). Each row gives the failing case, what we changed, and the run or test that now
shows it. Figures are from the schematic unless the row says extracted, by the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The mixer stack did not fit 1.62 V. At ss_cold the gain fell to -3.2 dB, S11 to -5.4 dB and the CM
       loop lost its gain.
     - serious
     - The mirror is AC-coupled, so the RF node sits near 0.19 V instead of a VGS, and every bias voltage
       (CG gate, mirror gate, switch gate, IF common mode) comes from a replica of the stack. The margin
       table at ss_cold and ff_hot is in the design notes.
     - ``conversion_gain``, ``rf_match`` and ``cmfb_stability`` at every corner (signoff run), the channel
       bench's margins at every corner.
   * - R2
     - The untrimmed spread under mismatch lay in the mixers (-4.0 to +5.2 degrees over 8 seeds).
     - serious
     - Both mixers share one replica output for the CG gate and one for the mirror gate, and the switches
       left their p-wells. The spread is now -0.08 to +0.60 degree and -0.02 to +0.20 dB.
     - ``untrimmed_phase_mismatch``, ``untrimmed_gain_mismatch`` and the cover rows under mismatch;
       ``make mismatch-groups`` varies one device group at a time (document "Mismatch by device group").
   * - R3
     - Soft commutation: the IF phase moved 54 degrees per volt of gate swing, and LO 3 dB up moved the
       phase error by 3.8 degrees and the gain ratio by 0.107 dB.
     - serious
     - Switches on the substrate without the p-well junction, and a network that gives the I and Q gates
       the same swing at codes zero, so there both channels follow the LO level alike. A phase code
       lowers one side's swing, so a trimmed part holds its figures at the LO level it was trimmed at
       (datasheet, section Pins). With the core extracted, and the bias on n+ diffusion with the mixers
       at 1.35 times their current, the phase moves 1.2 to 12.5 degrees per volt and lo_drive_phase is
       met. The gain still moves 8.9 to 20.4 dB per volt, against 1, and lo_drive_ratio misses at ss_hot
       and ff_hot; both stand in ``signoff/pending`` with their attempts in the design notes.
     - ``channel_phase_per_volt``, ``channel_gain_per_volt`` (model bench), ``lo_drive_ratio`` and
       ``lo_drive_phase`` (lo_drive bench), every corner.
   * - R4
     - The phase was centred by two errors that cancel: gates 2.13 degrees off quadrature, taken back by
       the mixers at tt only.
     - serious
     - The network is sized at the gates from the gate load that a transient measures; no element is
       tuned against the IF phase. The gates read -0.04 degree at tt.
     - ``gate_quadrature`` row at tt (downconvert bench).
   * - R5
     - The trim rows read an .ac sweep that missed the transient by 11 degrees at code -31.
     - serious
     - Every code of both trims by whole-circuit transient; the .ac sweep and its agreement rows are gone.
     - Trim bench at tt, the seven locked trim rows and ``phase_trim_monotonic``.
   * - R6
     - The trims did not cover the corners and the mismatch (-13.4 degrees at ss_hot against -12.5 of range).
     - serious
     - Units resized: +17.3 and -15.8 degrees, +2.34 and -1.98 dB. The worst corner (-10.1 degrees at
       ss_hot, +9.7 at ff_hot) plus three standard deviations (0.25 degree, 0.08 dB) plus the margin fits
       on each side.
     - ``untrimmed_phase_cover`` and ``untrimmed_gain_cover`` at every corner and under mismatch.
   * - R7
     - The isolated p-well's junction was missing from the tails in the schematic.
     - serious
     - With the junction modelled the phase moved 32.7 degrees per volt, so the switches left their p-wells
       and sit on the substrate with their bodies at vss; the tails carry no well junction.
     - Channel figures of the model bench at every corner; the drawn core has no deep n-well.
   * - R8
     - The after-trim budget fails on paper when its terms add linearly (31 dB).
     - serious
     - A part is trimmed on each process at 1.8 V and 27 C by transistor transients, its codes held, and its
       image rejection measured at both temperatures, both supplies and three frequencies.
     - ``make crossings``, recorded in the document "Crossings".
   * - R9
     - The match was known only with the LO idle.
     - minor
     - S11 at 2.45 GHz from the downconvert transient, beside the .ac figure.
     - ``rf_match_running`` (reported) and ``rf_match``.
   * - P1
     - A straight-line code solve misses the curved trim by up to 5 codes.
     - serious
     - The production procedure inverts the measured code-to-figure curves.
     - ``production_irr`` row (production bench, every corner) and the pytest cases with curved trims.
   * - P2
     - The gain code's IF pole shift reaches the image with the opposite sign.
     - serious
     - The procedure solves from image-tone captures. The trimmed part of the crossings already trims on the
       image tone.
     - ``production_irr`` row and the pytest case in which a wanted-tone solve and an image-tone solve
       differ by twice the pole shift.
   * - P3
     - The raise side of the gain trim has a ceiling set by the load left at code +31.
     - serious
     - An 80 kohm sense load and long PMOS loads leave about 41 kohm across the I pins at code +31.
     - ``gain_trim_pos`` by transient: +2.34 dB at tt.
   * - P4
     - Extraction drops most of the p-well junction on the tails.
     - serious
     - The switches no longer sit in p-wells, so there is no junction to drop. The design notes compare
       the extracted node capacitances with the schematic's.
     - The drawn core (signoff/core.toml) and the models configuration, which simulate the extraction.
   * - P5
     - The CI estimate left out the fault reruns.
     - serious
     - The trim bench runs its transients in parallel, the channel figures come from the model bench's
       three-swing sweep, and the model's fault aims at a row held at tt only.
     - ``.ci/run`` prints its time.

Review of the third release
---------------------------

The third release was read as a design review: the cells, the SAR, the model, the production and trim
benches, the signoff configuration, the pending list and ``.ci/run``, with a whole CI run on a clean clone
and a part trimmed by the production procedure and judged on transistors at three frequencies. The
fourth release answers R10 to R13 and R16 to R18, and the fifth release R14 and R15.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R10
     - CI ran 2386 s and 288 CPU minutes on 8 cores, because the trim bench started a process per core
       beside the other benches.
     - serious
     - Each command bench's workers are sized for its share of the machine, the captures are as short
       as their settling asks (R17), a transient that one bench has run is not run again by another in
       the same run, the trim bench reads the kit's models once for five codes, and ngspice uses its KLU
       solver (design notes, section Benches).
     - The time that ``.ci/run`` prints: 1767 s and 1707 s on a clean clone (CI runs of 3b978ff and
       23f1a6d), so ``ci_time`` has left ``signoff/pending``.
   * - R11
     - The IF offset seemed to creep for 90 ns after the LO starts, so every production capture ran to
       190 ns.
     - serious
     - Most of it is the fit (R17). The windows now start where the figures with the LO products fitted
       have settled.
     - The window study in the design notes (section Benches); ``production_time`` in the pending list.
   * - R12
     - The model read the main figure 2.6 to 3.7 dB high at the hot corners, and at ff_hot its procedure
       chose gain code -24 where the transistors' chose -12.
     - serious
     - The model's offset is fitted from the tone that the procedure uses, the model bench compares
       gain imbalance and phase error with transistor transients at the same codes at all three
       frequencies, and the fit takes the I mixer's gain against swing from a codes-zero run at the upper
       band edge and the LO buffer's resistance under drive from the probe codes' swings (design notes,
       section Model).
     - ``model_gain_agreement`` and ``model_phase_agreement`` at every corner (model bench), met in the CI
       run of 23f1a6d (0.014 dB and 0.15 degree at worst).
   * - R13
     - The main figure had about 2 dB to spare at the hot corners (two seeds at ss_hot read 34.0 and
       35.7 dB at worst).
     - serious
     - The production bench judges all three frequencies. Three attempts at the network's temperature
       compensation (a varactor on each I gate node) were not kept: the first two held the gates within
       0.17 to 0.31 degree but not the IF phase error, and the third holds both at tt only (design notes,
       section Quadrature network).
     - ``production_irr_band`` and ``production_irr_band_40`` (production bench, every corner);
       ``make network-drift``; ``make production-mismatch``, whose 8 seeds at ss_hot and ff_hot read
       35.2 to 38.6 dB at worst but one seed at ss_hot 27.8 dB (datasheet, section Image rejection);
       ``temperature_compensation`` and ``trimmed_mismatch`` in the pending list.
   * - R14
     - The trim search cannot trim a real part: under mismatch the detector's first stage moves about
       3 mV per dB against 27 mV of offset.
     - serious
     - The detector's inputs are AC-coupled and chopped ahead of the preamplifiers ((I, Q) to (Q, -I)),
       three AC-coupled gain stages follow, and a commutator undoes the chop ahead of the filter and
       comparator (design notes, section Trim search).
     - ``detector_gain_offset_mismatch`` and ``detector_phase_offset_mismatch`` (8 seeds at tt, 0.0076 dB
       and 0.053 degree at worst); ``make search-transistors``, where seed 6 at ss_hot showed a gain
       offset near 0.2 dB, so ``detector_mismatch`` stays in the pending list.
   * - R15
     - The SAR takes each code once, while the phase code pulls the gain.
     - serious
     - The SAR searches the gain code, the phase code and the gain code again.
     - ``search_bench`` cases with a phase code that pulls the gain by 0.012 dB per code of either sign;
       ``search_image_rejection`` at every corner (model bench).
   * - R16
     - The production, trimmed-part and model benches loaded the trim bench by its file path.
     - minor
     - The deck builder, ngspice runner and figure printer live in the package (``onaquad/bench.py``).
     - Read the benches.
   * - R17
     - The IF pins carry 23 mV of LO feedthrough and 2 mV at three times the LO, and a 100 ns window at
       2.44175 GHz holds 244.175 LO periods, so a one-tone fit leaks.
     - serious
     - Every IF fit takes the LO, its third harmonic and the sum sideband as regressors.
     - The pytest cases with an LO-rate ripple on a known tone; the downconvert and production windows.
   * - R18
     - The README's main command stopped on a clean clone, because its target built neither the layout nor
       the model.
     - serious
     - The main target builds what it simulates, and ``.ci/run`` runs it before the test command.
     - ``.ci/run``.

Review of the plan for the fourth to sixth releases
---------------------------------------------------

One reading of the revised plan looked for faults between the new parts and the rest, and simulated
nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - Field-mode codes are lost at every sleep, and an interrupted or tone-less search leaves codes that
       nothing chose.
     - serious
     - The detector's TONE output: a search that sees no tone at a decision ends with the codes it had
       and raises NO_TONE. The search's committed codes are kept apart from its trial codes and survive
       SEARCH_EN low and a search ended by SEARCH_EN. Power-down comes with the sixth release.
     - ``search_bench`` cases (missing tone, tone lost in a search, SEARCH_EN falling in a search);
       ``detector_decisions`` counts TONE with the nominal tone and none.
   * - F2
     - The 40 dB after-trim budget did not close: half a step, the band tilt and the drift add to 1.25 degrees on the plan's own figures.
     - serious
     - Tilt to 0.45 degree and drift within 0.2 degree by the temperature compensation, which is not
       built yet (three attempts in the design notes).
     - ``production_irr_band_40`` and ``image_rejection_40`` (stretch), every corner;
       ``temperature_compensation`` in the pending list.
   * - F3
     - A SAR on sign decisions can stop a whole step from the null, and sign counting cannot cancel a
       large offset.
     - serious
     - Each pass ends with one more decision during which the code alternates between its result and the
       neighbour across the null, so the detector reports the sign of their mean error, and the chop is
       undone after three AC-coupled gain stages.
     - ``search_image_rejection`` (model bench, the behavioural detector at its offset limits either way)
       at every corner: 42.9 to 45.3 dB at worst in the model bench runs recorded in the design notes.
   * - F4
     - The temperature compensation does not fit the gate budget.
     - serious
     - The compensation's load counts in the gate budget, and the largest code's gate swing is shown again.
       The first two attempts added 34 fF to each I node and left the largest Q code 1 mV above 0.2 V
       at ss_hot. The third raised the LO buffer's current by a quarter, but the split nodes already
       swing 0.76 V, above the plan's 0.55 V, and its 61 fF more on each I node put the largest Q code at
       0.196 V at ss_hot.
     - ``make network-drift`` (its gate swings at phase codes -31 and +31) at the four corners (design notes); ``gate_swing_codes`` (trim
       bench at tt) and ``gate_load`` in the pending list.
   * - F5
     - A search loop at the LO rate cannot run in CI.
     - serious
     - The SAR (``rtl/search.sv`` in Icarus) runs against the fitted model's image-tone figures at the
       codes it reaches, at each band frequency and both offset signs; the transistor loop runs outside CI
       (``make search-transistors``).
     - ``search_image_rejection`` at every corner; the time that ``.ci/run`` prints.

Review of the fifth release's documents
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The LO range, the detector's figures and the 20 ns capture window claimed more than the circuit
       holds.
     - serious
     - The documents give the LO level, the wanted-tone sense and the moving window.
     - Runs named in the design notes.
