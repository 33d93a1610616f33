Design notes
============

Each design failure met while building the first cut is kept here with its cause and its fix. Figures are
from the schematic, by the bench of the block in question (lo_buffer, channel, cmfb, trim, downconvert or
match) run with ``signoff sim signoff/onaquad.toml <bench> --corner tt``, or the corner named. A figure
before a fix was read from the circuit as it stood then; those runs were not kept.

LO buffer
---------

A class-A common-gate stage cannot carry the full swing
   Class A needs gm/ID times the input peak below 1, which at +3 dBm means an overdrive above 0.45 V and
   puts the gate above 1.62 V at ss_cold. We run the common-gate device class AB at gm/ID = 7.6 and let the
   tapped drain tank filter the third harmonic, from about -20 dBc at the device to below -42 dBc at the
   split node.

Replica and RF devices with different fingers
   A 0.6 um replica diode against 2 um fingers in the RF devices set 4.7 mA in the common-source device
   instead of 2.5 mA, because narrow and wide fingers need different VGS. Every RF device and its replica
   now use the same 0.6 um finger.

Drain tanks tuned high
   The first tanks peaked at 2.67 GHz, because the device and tap capacitance were overestimated, and HD3
   was -39 to -42 dBc. The drain MIMs (0.48 and 0.59 pF) were tuned by an .ac sweep to peak at 2.44 GHz.
   They must be tuned again once the wiring is extracted.

Common-source drain in triode at ss_cold
   A wider common-source device pulled its drain to 0.26 V at +3 dBm and ss_cold, and HD3 rose to -40 dBc.
   A lighter tap on that side (0.2 pF instead of 0.4 pF) and a rebalanced width fixed it.

Mixer and IF channel
--------------------

Switch threshold with body effect
   With the switch bodies at vss, 167 uA per switch needed a gate at 1.72 V at tt, which the replica cannot
   reach. The switches sit in an isolated p-well with the body at the tail, which the plan allows when the
   first cut misses its headroom. The deep n-well's junction capacitance is not modelled yet.

CMFB pair in triode
   With the pair's drain on the PMOS load gates (about 0.65 V, because the loads need VSG near 1.15 V) the
   pair went into triode. The pair now steers current through a PMOS mirror out of a fixed sink under the
   load-mirror diode.

CM loop gain below unity
   The sense node sat 140 mV above the reference, the loads were in triode and the loop gain was -2 dB.
   The degeneration was cut from 12.5 to 2 kohm and the sink retuned to about 165 uA, which gives 13 dB of
   loop gain and 86 degrees of phase margin.

Smallest gain step just under 0.05 dB
   The trim bench's .ac sweep found 0.0499 dB for the smallest step on the negative side. The lower-leg
   unit went from 82 to 79.5 kohm.

Mixer bias out of supply at ss_cold
   The CG gate needs the RF node voltage plus VGS1 with body effect, about 1.54 V at tt, which a PMOS
   source from 1.62 V cannot deliver at ss_cold. The channel's gain falls to -6.8 dB there. This is open.
   The next levers are M1 with its body at its source, a lower current density in M1, and M3 further into
   weak inversion.

Phase trim
----------

Switch below the minimum width
   Scaling the switch at 0.084 um per fF gave 0.34 um for a 4 fF unit, which has no model bin in the kit.
   The width is now max(0.42 um, 0.05 um per fF).

Off-state capacitance over budget
   Switches at 0.1 um per fF left 30 fF of off-state capacitance on each Q node, which with the switch
   gates is over the 50 fF that the network absorbs. At 0.05 um per fF the Q nodes carry 18 fF, and a
   fixed 10.5 fF MIM on each I node matches them at code zero.

Quadrature network
------------------

LR inductor too short
   11.3 nH, shortened for the gate capacitance alone, left a phase error of -6.5 degrees at tt in the
   downconvert transient, although the .ac of the network read 87.5 degrees. The quad's large-signal load
   differs from its small-signal one. 13.2 nH centres the error at tt.

Bias and top level
------------------

Bias mirror without headroom
   PMOS mirrors of W = 4 um at L = 1 um needed VSG of 1.6 V for 25 uA. At W = 48 um and L = 0.5 um they sit
   at gm/ID = 15 and VSG = 1.03 V, so the outputs reach 1.5 V at 1.8 V.

Pin and net names that differ only in case
   The top level named the RF pin ``RF`` and the node behind its coupling capacitor ``rf``. SPICE names are
   not case sensitive, so the capacitor was shorted, M3 lost its bias through the 50 ohm source and S11 read
   -6.8 dB. The inner nets are now ``rf_in`` and ``lo_in``, and S11 reads -10.2 dB.

Benches
-------

Start-up reference taken at zero supply
   The forced live operating point first read the PWL supply at t = 0, so it was taken at 0 V. The supply
   now has a ramp parameter that holds it at VDD for that operating point.

Downconvert transient too slow
   A 2 ps step over 250 ns took more than 6 minutes for one run. A 10 ps step over 130 ns, fitting one IF
   period after 30 ns, takes 45 s.

Fit window one period short
   The sample span of the downconvert window (30 to 130 ns at 10 MHz) falls just short of one IF period,
   because no sample lands exactly on an edge, and the first answer was to let the fit accept 0.99 of a
   period. That eased the check. The fit now measures the asked window, which holds one whole period,
   and fails when the samples stop short of either edge by more than their longest step.

Drawn core
----------

The core is drawn by ``layout/core.py`` (``make layout``) and checked by ``signoff run signoff/core.toml
--only drc,lvs,pex``. Figures below come from that GDS. Extracted figures are from ``signoff extract
signoff/core.toml core``, and tail capacitances from ``python3 scripts/core_tail_caps.py 7.05 8.92`` at tt,
which holds every MOS off and the tails at 0.9 V.

Tail risers crossing
   The CG and mirror row takes its tails up in metal 2 to metal 3 tracks, and the switch wells brought
   theirs down to the same tracks, so the two sets of risers overlapped between the tracks. The switch
   tails now have their own tracks above, joined to the row's tracks by one riser at each end.

Risers on both sides of a dummy
   A dummy has its tail on both sides, and both strips carried a riser to the same track, 0.48 um apart,
   which broke metal 2 spacing. One riser now serves both strips, which are joined in metal 1.

Gate bar tapped off the bar
   The via of each well's gn bar sat at the first tail strip, left of the bar, so the bar floated and LVS
   found two switch gates on an unnamed net. The via now sits on a tail strip inside the bar's span, where
   no riser passes the bar.

Mirror line off the grid
   Halves mirrored about a line at a 2.5 nm position put their copies off the 5 nm grid, and Magic read
   slivers of contact and poly. Mirror lines and band centres are now snapped to the grid.

Cut arrays rounded apart
   Each cut was snapped on its own, so two via3 cuts of a unit could land 0.195 um apart, and the kit's
   KLayout deck refused them. An array is now laid from one snapped origin at an exact pitch.

Tail coupling along full-length risers
   Each drain strip first carried via1 cuts and metal 2 along its whole length, so the tail strips coupled
   to their neighbours in two metals. With vias only at the end where the riser leaves, the extracted
   tails fell from 141.4 to 131.8 fF (A) and from 187.5 to 172.5 fF (B).

Tails beside each other and beside rf
   The track stack put tail A between rf and vcg and next to tail B's track, the switch tails' tracks ran
   side by side over the whole mixer, and every track spanned the mixer's full width. Tail A coupled 8.1 fF
   to tail B. The tails now sit at the two ends of the stack with rf between quiet tracks, each tail track
   is only as long as its risers need, and the extracted tails fell to 122.1 fF (A) and 166.3 fF (B).

Isolated p-wells larger than the rules need
   The tail tap ring sat 0.6 um from the switches and 0.4 um inside the p-well edge. At 0.35 um and 0.2 um
   (the rules ask 0.27 and 0.13) each p-well is 7.05 by 8.92 um instead of 7.95 by 9.32 um, and its pw2dn
   diode falls from 30.9 to 27.0 fF at 0.9 V.

Implant gaps in the decode
   Each gate row had its own n and p implants, 0.05 to 0.25 um apart, under the 0.38 um spacing rule. One
   implant band now runs along each row of the decode.

Trim switches far from a tap
   The leg switches sat more than 15 um from any substrate tap (Magic's LU.2). Each switch's vss line is
   now a tap strip.

Unequal wiring on the p and n gate nodes
   The n line of each LO side crosses under the p line in metal 3, which left in 1.5 fF and qn 2.3 fF
   above their p nodes in extraction. A dead-ended run of metal 3 on each p line, 0.6 of the crossing's
   length, brings the pairs within 0.2 fF (ip 32.3, in 32.1, qp 61.2, qn 61.4 fF of wiring).

Trim legs as repeated units
   The legs are now 16, 8, 4, 2 and 1 units, where the schematic had one square MIM per leg. The kit's MIM
   model adds capacitance along the perimeter, so the units give more than one square of the same area. In
   a .ac of the kit's MIM model at tt, one unit of the I bank is 5.22 fF and of the Q bank 14.58 fF, and the
   I leg 4 grows from 72.4 to 83.5 fF. The whole I bank grows by 13 % and the Q bank by 7.5 %, while the
   legs become exactly binary. The trim's range and steps need a new run of the trim bench before the units
   are resized.

Junctions of the tails lost in extraction
   Magic gives the whole diffusion area of a net to one device on it. On each tail that device is a dummy
   in the isolated p-well, whose body is the tail, so the drains of M1 (9.24 um^2) and M2 (18.48 um^2),
   which sit in the substrate, lose their junction to vss. In the schematic these junctions are 8.9 fF on
   tail A and 17.6 fF on tail B. The extracted tails still carry more than the schematic in total, because
   of wiring (table below). This is not mended yet. The project's own extracted netlist could move the
   areas back to M1 and M2.

MIM plates counted twice in extraction
   Magic adds metal 4 over metal 3 capacitance under each MIM's top-plate metal, although the MIM's own
   plate lies between them. The extracted core carries 12.4 fF from each CR capacitor's top plate to its
   LO plate, and 12.7 fF (I) and 27.9 fF (Q) from each gate node to its own trim legs' bottom plates. That
   is 4 % more CR capacitance and 6 % more trim capacitance than the silicon will have, and most of the gap
   in gate-node wiring between I and Q. This is not mended yet either. The kit's own MIM layout covers the
   plate with metal 4 in the same way. In the downconvert transient at tt with the extracted core in place of
   its schematic (``signoff sim`` on a copy of ``signoff/onaquad.toml`` that gives the core its layout), the
   gates sit 1.33 degrees from quadrature, and 2.24 degrees once these plate-to-plate capacitances are taken
   out of the extracted netlist, against 2.12 degrees on the schematic. The IF phase error moves from -2.21
   to -1.66 degrees with them.

The downconvert transient at codes zero, run with the schematic core and then with Magic's extracted core in
its place (the same copy of ``signoff/onaquad.toml`` as above), reads as follows. The extracted core costs
0.6 to 1.0 dB of gain, and at ss_hot it moves the untrimmed phase error by 5.3 degrees.

=======  ====================  ====================  ======================  ======================
Corner   Gain, schematic (dB)  Gain, extracted (dB)  Phase, schematic (deg)  Phase, extracted (deg)
=======  ====================  ====================  ======================  ======================
tt       8.70                  7.93                  0.99                    -2.21
ss_cold  -2.85                 -3.78                 -6.43                   -5.90
ss_hot   7.13                  6.13                  -10.89                  -16.22
ff_hot   9.36                  8.81                  11.83                   10.35
=======  ====================  ====================  ======================  ======================

The table below compares each tail's capacitance to everything else held at AC ground.

=========  ================================  =======================
Tail       Schematic, without p-well (fF)    Extracted by Magic (fF)
=========  ================================  =======================
A (I, Q)   83.5                              122.1
B (I, Q)   113.9                             166.3
=========  ================================  =======================

Each tail's isolated p-well is drawn 7.05 by 8.92 um (62.89 um^2, 31.94 um perimeter), as ``make layout``
prints. The kit's pw2dn diode of that size gives 27.0 fF at 0.9 V, against about 11 fF from tail to vdd that
Magic extracts as area capacitance. Of the extra extracted capacitance, 11.7 fF on each tail A is coupling
to rf along the CG fingers, and 23.7 fF on each tail B is capacitance to vss along the mirror output's
fingers and their risers.

Open at the end of the first release
------------------------------------

Small-signal trim sweep against transients
   The .ac sweep of the phase code predicts -12.5 degrees at code -31 while the transient moves -23.6
   degrees, and the gain code's .ac misses the transient by 0.08 dB at code -31. The .ac linearises the
   quad with all four switches half on, while in operation they commutate. The agreement rows stay open.

LO-drive sensitivity
   Moving the LO 3 dB either way moves the I/Q gain ratio by up to 0.107 dB and the phase error by -0.7 and
   +3.8 degrees. Full commutation should hold both, so the quad is not yet fully switched at these gate
   swings. This is open and bears directly on image rejection over corners.

Mixer phase moves with LO amplitude
   The channel bench (``signoff sim signoff/onaquad.toml channel --corner tt --samples 0``,
   schematic) sweeps the LO at the channel's gate returns from 200 to 500 mV peak at code zero. The IF
   phase moves from 13.9 to 28.6 degrees, 54 degrees per volt between 260 and 400 mV, and the gain by
   0.66 dB over the same span. A phase code loads one side's gates, so its swing falls (the Q side from
   0.41 to 0.26 V at code -31) and the mixer adds about 0.15 V x 54 = 8 degrees that the .ac sweep cannot
   see. This accounts for most of the 11.1 degrees between the .ac sweep and the transient, and for the
   LO-drive sensitivity above. The likely mechanism is the RF current that the tail capacitance takes
   while the switches commutate, which depends on the switch conductance and so on the gate swing. The
   fix is the second release's: less tail capacitance at the quad (narrower switches at a higher current
   density, a shorter M2 drain) or a gate swing that holds with the code (bank capacitance absorbed into
   both sides, or a stiffer network). Nothing has been tried yet.
