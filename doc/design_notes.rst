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

Q-node trim held back by its switches
   The banks are now built from one unit cell per node side, a binary leg being repeated units. With
   minimum switches (0.42 um, about 2.3 kohm on) and a 7 fF Q unit, code -31 moved the gates by only
   -8.3 degrees (the trim bench's deck at tt on the first-cut network, schematic), against -13.3 degrees
   that the capacitance alone gives in the sizing script's network equations. The switches' resistance
   puts conductance on the Q node, and conductance advances the Q phase against the capacitance. Both
   units now use one 0.6 um switch (1.6 kohm). Because the switch is the same, the off-state units load
   the I and Q nodes alike (16.0 and 16.4 fF per node, by the .ac of the unit cells in the sizing
   script), so the fixed dummy MIM on the I nodes is gone. A MIM dummy would not follow the switches'
   junctions over the corners anyway.

Q side saturates
   Capacitance on the Q node turns the CR branch by 90 - atan(w R (C + Cq)) degrees, so each unit moves
   it less than the one before. In the trim bench at tt (schematic) the negative steps fall from 0.92
   degree next to code zero to 0.40 degree at -31, while the positive steps grow from 0.49 to 0.81. The
   range of the negative side is about 21 times its first step, so with steps held under 1 degree it
   cannot reach much past 20 degrees. The units were chosen to bring the first negative step near 0.9
   degree (9 fF) and the positive side to about the same range (6.5 fF). This gives +20.7 and -19.1
   degrees at the IF and +22.8 and -11.2 degrees at the gates, the difference being the first-cut
   mixers' conversion of gate amplitude into phase.

Negative side short of the cover rule
   With the gates centred, the untrimmed IF phase error at 1.8 V and 27 C, where production trims, is
   -4.2 degrees at tt, -15.9 degrees on the ss process with res and cap high and +6.7 degrees on ff with
   res and cap low (downconvert bench, schematic, ``--corner ss_hot --at temp=27 --at vdd=1.8`` and
   the same for ff_hot). The positive side covers ff with 14 degrees left for mismatch and margin. The
   negative side leaves only 3.2 degrees, so it covers three standard deviations plus 2 degrees only if
   the rebuilt mixers' spread stays under 0.4 degree (the first cut's reached -4.0 to +5.2 degrees over
   8 seeds). The mixers' own -4.2 degrees at tt is what pushes the need onto the side that saturates.
   This is open. Since the Q side cannot go much further at 1 degree a step, the next lever is a part
   of the I bank that is on at code zero, so that negative codes also take capacitance off the I nodes.

Quadrature network
------------------

LR inductor too short
   11.3 nH, shortened for the gate capacitance alone, left a phase error of -6.5 degrees at tt in the
   downconvert transient, although the .ac of the network read 87.5 degrees. The quad's large-signal load
   differs from its small-signal one. 13.2 nH centred the error at tt.

Phase centred through the mixers
   The 13.2 nH of the first cut centred the IF phase error and not the gates, which sat 2.13 degrees off
   quadrature and 1.95 dB apart (downconvert at tt, first release). The mixers took the 2.1 degrees back
   at tt only, and their part differed by up to 5 degrees at the other corners. The network is now sized
   at the gates. The sizing script solves the gate load that the LO fundamental sees on each node from
   the gate quadrature and gate ratio of a transient at tt, because the switch gates move between off and
   on over the cycle and no small-signal figure describes them. The load came out at 66.7 fF on the I
   nodes and 68.9 fF on the Q nodes. With C + Cg = 1/(w0 R) on the CR branch, and the inductor's series
   loss (17.8 ohm at Q = 10) counted in the LR branch, we get L = 11.6 nH and a drawn C of 257.6 fF
   (11.2 um square). The downconvert bench at tt now reads -0.005 degree of gate quadrature and 2.90 dB of
   gate ratio (schematic). The IF phase error at codes zero is -4.2 degrees, which is the mixers' own.

Gate load over its budget
   The plan (section Quadrature network) holds each gate node to 50 fF. The solved load is 67 to 69 fF, made of the switch gates and
   their wire estimate (about 50 fF), the off-state trim units (16 fF) and the resistors' substrate
   capacitance. The I gates therefore sit 2.9 dB above the Q gates instead of 2.2 dB, and the Q gates
   swing 0.38 V at tt, codes zero, and 0.28 V at code -31 (trim bench). This is open. The switch gates
   are set by the mixer, and minimum trim switches would save 4 fF per node at the cost of Q-side range.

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

Trim figures from transients
   The .ac sweep of every code missed the transient by 11 degrees at phase code -31 and by 0.08 dB at gain
   code -31, because it linearises the quad with all four switches half on. The trim bench now runs every
   code of both trims as a whole-circuit transient at tt, 125 runs with RF 20 MHz above the LO, 20 ns of
   settling and one IF period as the fit window. The locked range and step rows read these. Nothing rests
   on the .ac sweep any more, so it was dropped with its agreement rows (trim_ac_phase and trim_ac_gain).
   The model fits the network and the banks over frequency from its own runs, and the LO-drive row moves
   to a bench of its own. The bench takes 52 CPU minutes (26 minutes on 2 workers, ``TRIM_WORKERS=2``).

Slow settling of the IF outputs
   The absolute figures of one transient move with the fit window. At codes zero the phase error read
   -3.6, -4.1 and -4.4 degrees for windows starting at 10, 15 and 20 ns, and in a 170 ns run it wandered
   by 0.4 degree either way up to 120 ns, with no sign of settling. A slow drift of about 1 mV in the IF
   outputs leaks into the fit, and a ramp term in the fit does not remove it. The differences between
   codes agree within 0.1 degree over those windows, so the trim's ranges and steps hold, while its code
   zero figures carry about 0.4 degree and 0.05 dB.

Runs outside signoff
   A deck that signoff wrote, run again with plain ngspice, read the IF phase 0.8 degree away from
   signoff's run (-3.6 against -4.4 degrees), because signoff selects ngspice's HSPICE compatibility mode
   and the bare run did not. The gates agreed within 0.01 degree. Every figure here comes from signoff.

Open at the end of the first release
------------------------------------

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
