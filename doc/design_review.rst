Design review
=============

Two readings of the plan found the faults below: a first by readers who had only the requirements and
the plan, and a second of the plan and the specification, which simulated nothing. Each row gives the
failing case, its severity, what we changed, and the test or run that now covers it. Rows 10 to 15 come
from the second reading; where such a row names a run or test, that run or test checked the case. Where
the part that a row guards is not built yet, the row says which release brings it, and the case stands in
``signoff/pending``.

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
     - Units sized apart (4.3 fF on the I nodes, 13 fF on the Q nodes) with a fixed dummy on the I nodes so
       both carry the same off-state capacitance at code zero.
     - ``phase_trim_pos``, ``phase_trim_neg``, ``phase_step_max`` and ``phase_trim_monotonic`` rows (trim
       bench, .ac over every code).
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
     - ``image_rejection`` row (model, third release), listed as pending.
   * - 8
     - 126 trim codes at 2 minutes a transient is 252 CPU minutes.
     - serious
     - Every code by .ac with alterparam, tied to transients at codes -31, 0 and +31.
     - ``trim_ac_phase`` and ``trim_ac_gain`` rows (trim bench).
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
     - Not built yet. The model and procedure must add these terms linearly, and slow parts must be
       checked at both temperatures and both band edges before layout. A temperature-compensating element
       on the gate nodes is the first lever if the sum misses.
     - Second release (crossings before layout) and third release (model). Listed in ``signoff/pending``.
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
     - Not built yet. The model must take a phase offset fitted from whole-circuit transients at each corner
       and be checked against transistors at one band edge.
     - Third release. Listed in ``signoff/pending``.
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
     - Not built yet. The search gets clock, reset, search-enable, start and done ports, the pins drive the
       banks unless search-enable is high, and a test tone must be present from start to done.
     - Third release. Listed in ``signoff/pending``.
   * - 15
     - The image-tone phase formula (phi_I - phi_Q) + 90 reports the error with the wrong sign, so a tester
       that uses the image capture doubles the error instead of nulling it.
     - serious
     - For a tone below the LO the error is -(phi_I - phi_Q) - 90, wrapped the same way.
     - pytest case in which the wanted and the image tone report the same non-zero error.
