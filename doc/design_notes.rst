Design notes
============

Each design failure met while building the first and second releases is kept here with its cause and its
fix. Figures are from the schematic, by the bench of the block in question (lo_buffer, channel, cmfb, trim,
downconvert, lo_drive or match) run with ``signoff sim signoff/onaquad.toml <bench> --corner tt``, or the
corner named, unless a note says extracted. A figure before a fix was read from the circuit as it stood
then; those runs were not kept.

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
   reach. The switches sat in an isolated p-well with the body at the tail in the first release. The second
   release lowers the RF node instead and puts the switches back on the substrate (see below).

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
   source from 1.62 V cannot deliver at ss_cold. The channel's gain fell to -6.8 dB there. The second
   release closes this with the AC-coupled mirror below.

Mixer in the second release
---------------------------

The mirror of the micromixer is AC-coupled. M3 and M2 take their gate bias (vmir) from a replica
through Rb (20 kohm), and Cc (1.57 pF) ties their gate to the RF node at RF only, so M3 still acts
as a diode at 2.45 GHz while the RF node sits near 0.2 V instead of a VGS. M1 keeps its body at vss,
because at 0.2 V of source voltage the body effect costs little. The switches sit on the substrate, and
pair B is two units of pair A's 7 um switch, because it carries twice the current. Every bias comes
from a replica in mixer_bias (M3 for vmir, M1 over 8 kohm for vcg, one switch finger over 5.14 kohm
with 2.29 kohm in its drain for vg and vcm), fed by 25 uA copies from a 1 um long NMOS mirror and a
weak-inversion PMOS mirror. The two mixer_bias blocks drive one vmir, one vcg and one vg, which both
mixers share.

The table holds the headroom of the channel bench, schematic, from ``signoff sim signoff/onaquad.toml
channel --corner ss_cold --samples 0`` and ``--corner ff_hot``. Each row gives the least VDS (VSD for
PMOS) and the largest VDSAT over the 50 ns window of the worst of the three gate swings (0.2, 0.4 and
0.6 V peak), and the least difference between the two, all in mV. The switches count at the LO crossover only
(gate difference under 0.1 V). The bias sources carry no LO and are read at the operating point.

==============================  ===========  =============  ==============  ==========  ============  =============  ======
Device                          ss_cold VDS  ss_cold VDSAT  ss_cold margin  ff_hot VDS  ff_hot VDSAT  ff_hot margin  Needed
==============================  ===========  =============  ==============  ==========  ============  =============  ======
M1, common gate                 245          88             157             251         105           146            100
M2, mirror output               424          92             332             425         102           323            100
M3, mirror diode                177          91             86              184         101           83             50
Switch, pair A, at crossover    524          35             489             460         54            406            50
Switch, pair B, at crossover    526          167            359             486         213           273            50
PMOS load (VSD)                 448          189            260             843         220           623            100
vg source in mixer_bias (VSD)   214          73             141             720         100           621            100
vcg source in mixer_bias (VSD)  528          73             455             1023        100           923            100
cmfb steering output (VSD)      1334         151            1182            1126        220           906            100
==============================  ===========  =============  ==============  ==========  ============  =============  ======

The tails ride between 0.43 and 0.84 V at ss_cold at 0.6 V of gate swing. Their least value falls at the
crossover and moves by less than 10 mV across the three swings, so M1 and M2 keep their margins at every
instant. The vg source is the tightest bias PMOS, with 106 mV at ss_hot (channel bench at ss_hot).

The same runs give the IF phase and gain per volt of gate swing (peak per side). The phase moves by
at most 10.4 degrees per volt (ss_cold), against 54 in the first release. The gain moves by 7.9 to
11.7 dB per volt (ss_cold to ss_hot), mostly between 0.2 and 0.4 V, where the switches do not steer their
whole tail current. That figure misses the 1 dB per volt of the plan and is listed below.

Diode-connected mirror does not fit 1.62 V
   The stack under the switch gate bias is VGS3, then M1's VDS, then the switch VGS at the crossover.
   An operating point at ss_cold (schematic, the kit's ss models at 1.62 V and -40 C) gave 0.73 V for M3
   at 250 uA in 128 um and 0.80 to 0.84 V for a 20 um switch at 125 to 250 uA, so with 0.15 V for M1 the
   gate bias would need 1.72 V. Weak inversion and bleeding save tens of millivolts, not the 0.3 V that
   is missing. The mirror is now AC-coupled (Cc and Rb above), which frees the RF node from VGS3.

Replica copies ran low
   The first replica copies came from a 0.18 um NMOS whose drain sat at 0.52 V against its diode's 0.84 V,
   and gave 18 uA instead of 25 at ss_cold (operating point of the cmfb bench at ss_cold). The reference
   and its copy are now 1 um long.

M3 below its replica, M2 above twice M3
   M3 sits at about 0.2 V of VDS while its diode replica sits at 0.8 V, and M2 sits at the tail's 0.45 V.
   With the replica at 0.75 of M3's width ratio and M2 at twice M3, each mixer drew 1.1 mA at tt and M2
   carried 2.4 times M3 (operating point of the channel deck at tt). The replica is now at 0.68 and M2 has
   22 fingers against M3's 13, which gives 325 and 678 uA, and gm of 4.3 and 8.8 mS, in the same run.

The kit's p-well diode stalls the transient
   With sky130_fd_pr__model__parasitic__diode_pw2dn on each tail, the downconvert bench stopped with
   "Timestep too small" at ss_hot (0.1 ps) and at ss_cold (42 ns). The kit's rs of 9e-10 ohm is divided
   by the area in um^2, which leaves about 1e-11 ohm (a forward sweep of the diode read that slope), and
   such a conductance on the supply defeats ngspice. A copy of the card without rs ran. The diode left the
   design with the p-wells (next note), so the copy is no longer used.

The p-well junction sets the phase slope
   With the switches in isolated p-wells and the pw2dn junction on each tail (about 28 and 37 fF), the
   IF phase moved 32.7 degrees per volt of gate swing at tt (channel bench). Without the wells it moved
   7.5 degrees per volt. With the RF node at 0.2 V the tails sit near 0.45 V, so the body effect costs
   about 0.1 V of switch gate bias, which fits. The switches are on the substrate, and the tails carry
   no well junction. The drawn core needs no deep n-well for the quads.

Switch gates over the budget
   Switches of 40 um on each gate node loaded it with 51 to 53 fF at tt (channel bench, gate current at
   the LO), before the trim's 18 fF. With 21 um on each node (pair A 7 um, pair B two 7 um units) the
   node carries 30 to 34 fF at the four corners, of which 8 fF is the wiring estimate.

Switch units in different model bins
   Pair A as one 7 um device (two fingers) and pair B as one 14 um device (four fingers) fell into
   different bins of the kit's model, so tail a sat below tail b and M1 kept only 80 mV above VDSAT at
   ss_cold (channel bench). Pair B is now two instances of pair A's unit, and the switch replica is one
   3.5 um finger of that unit.

CMFB phase margin with the long loads
   The 1 um PMOS loads put about 4.6 pF on the control node, and the CM loop kept only 50.5 degrees at
   ff_hot (cmfb bench) with 2 kohm of degeneration. With 4 kohm it keeps 57.3 degrees at ff_hot and 58.8
   to 64.8 at the other corners.

Replicas of their own spread the I/Q gain
   With a mixer_bias of its own for each mixer, the mirror gate and the CG gate of I and Q came from
   small replicas (2.25 by 0.18 um for M3), whose mismatch set each mixer's current. Over the 8 mismatch
   seeds at tt (``signoff sim signoff/onaquad.toml downconvert --corner tt --samples 8``, schematic) the
   untrimmed gain imbalance spread from -1.08 to +1.44 dB and the phase error from -1.9 to +4.2 degrees.
   Both replicas now drive one vmir and one vcg, as they already drove one vg, so the mixers differ only
   by their own large devices. The same run then reads 0.22 to 0.42 dB and 1.25 to 1.76 degrees.

Decks run without signoff's start-up file
   Decks run with plain ngspice from a run folder, without the start-up file that signoff writes (it sets
   ngbehavior=hsa for the kit), gave 3 dB more conversion gain than the same deck under signoff. Such
   runs must set SPICE_USERINIT_DIR to the run's spice folder.

Gain per volt of gate swing
   The conversion gain rises by 1.5 to 2 dB between 0.2 and 0.4 V of gate swing and by 0.6 dB between
   0.4 and 0.6 V (channel bench, every corner), so the figure is 8 to 12 dB per volt against 1. Switches
   twice as wide halve it (5.2 dB per volt at ss_cold) but break the 50 fF gate budget. Because the I
   and Q gates differ by 1.1 to 2.1 dB in swing, the I/Q gain ratio follows the LO drive at every corner
   but tt. The table gives the change from LO 0 dBm for the downconvert deck with the LO's EMF scaled by
   10^(-3/20) and 10^(3/20), schematic, codes zero. The phase error holds within 1 degree everywhere, and
   the gain ratio misses its 0.05 dB at ss_cold, ss_hot and ff_hot. This is open.

   =======  ================  ================  ===================  ===================
   Corner   Ratio, -3 dB LO   Ratio, +3 dB LO   Phase, -3 dB LO      Phase, +3 dB LO
   =======  ================  ================  ===================  ===================
   tt       +0.018 dB         -0.025 dB         +0.28 degree         -0.16 degree
   ss_cold  -0.085 dB         +0.157 dB         +0.69 degree         +0.02 degree
   ss_hot   +0.114 dB         -0.095 dB         +0.33 degree         -0.24 degree
   ff_hot   +0.334 dB         -0.146 dB         -0.06 degree         -0.34 degree
   =======  ================  ================  ===================  ===================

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
   it less than the one before, while the I side's steps grow. The range of the negative side is about
   17 to 21 times its first step, so with steps held under 1 degree it cannot reach much past 16 to 20
   degrees. With the first-cut mixers the IF range was about twice the gates' range, because those
   mixers turned the Q gates' lost swing into phase. The rebuilt mixers do much less of that, so the Q
   unit had to grow. A 15 fF unit behind a minimum switch moved the gates only -8.8 degrees at code -31
   (sizing script), because the switch's 1.6 kohm puts conductance on the node. The Q switch is now
   1.2 um (0.67 kohm) with a 15 fF unit, and the I unit 5 fF. The trim bench at tt (``TRIM_WORKERS=5
   signoff sim signoff/onaquad.toml trim --corner tt --samples 0``, schematic) reads +17.3 and -15.8
   degrees, steps from 0.26 to 0.95 degree, and +2.34 and -1.98 dB of gain trim in steps of 0.057 to
   0.086 dB.

Negative side of the phase trim against the cover rule
   With the first-cut mixers the untrimmed error at 1.8 V and 27 C reached -15.9 degrees on the ss
   process, against -19.1 degrees of range. With the rebuilt mixers and the drawn core the worst corner
   is -10.1 degrees (ss_hot) and +9.1 degrees (ff_hot), and the mismatch spread is 0.54 degree (one
   standard deviation over 8 seeds), from the CI run of commit dcc5de3 with the core extracted. The rule
   asks -10.1 - 3 x 0.54 - 2 = -13.7 degrees of the negative side, against -14.2 degrees from the trim
   bench, so the negative side covers it with 0.5 degree to spare. The run before, with 15.0 nH LR
   inductors, read -10.8 degrees at ss_hot and left the side 0.3 degree short. This is the tightest
   margin of the trims. The next lever, should it be needed, is a larger Q unit with its first step held
   under 1 degree by a thinner first leg.

   The bias spread (Bias current spread over the corners, section Bias and top level) took the mixers'
   phase slope at tt from 12.4 to 3.9 degrees per volt, and with it the part of the negative side that
   the mixers made from the Q gates' lost swing: the trim bench at tt reads -12.16 degrees (CI run of
   4350c84), of which -11.32 is the gates'. The same run puts the worst corner at -9.50 degrees (ss_hot)
   and the mismatch spread at 0.41 degree, so the rule asks -9.50 - 3 x 0.41 - 2 = -12.74 degrees and the
   side is 0.57 degree short, while the specification's 12 degrees still hold. One attempt, the Q unit
   at 17.5 fF instead of 15 fF (layout and schematic, DRC and LVS clean, ``signoff sim
   signoff/onaquad.toml trim --corner tt --samples 0`` on a worktree of 4350c84), gave -12.31 degrees
   (-11.42 at the gates) with a largest step of 0.77 degree: the bank is held by its switches' 0.67 kohm,
   not by its capacitance, so a larger unit adds almost nothing. It also moved the gates' quadrature at
   codes zero by -0.18 degree, which the negative side would then have to cover as well. It was not kept.
   A wider Q switch would add off-state load on the Q nodes, already over their budget (Gate load over
   its budget, section Quadrature network).

   With the fit that takes the IF offset's drift (section Benches) the CI run of b1fe9bf reads the
   worst corner at -9.11 degrees (ss_hot), the mismatch spread at 0.33 degree and the negative side at
   -12.32 degrees, so the rule asks -9.11 - 3 x 0.33 - 2 = -12.09 degrees and the side holds it by
   0.24 degree. The circuit did not change. The one-tone fit had read the ss_hot error 0.4 degree
   larger and the spread wider, so the rule is met by measuring the part better, with a thin margin
   that the temperature compensation will move again, since it loads the gate nodes.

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
   gate ratio (schematic). The IF phase error at codes zero is -4.2 degrees, which is the mixers' own. That
   centring used the first-cut mixers; the network was sized again for the rebuilt mixers (below).

Gate load over its budget
   The plan (section Quadrature network) holds each gate node to 50 fF. The solved load is 47 fF on the
   I nodes and 64 fF on the Q nodes: switch gates and their wire estimate about 31 fF, the off-state trim
   units 16 fF on I and 32 fF on Q, and the resistors' substrate capacitance. The Q nodes are over the
   budget because the Q switch doubled. The network absorbs the load, and the Q resistor below makes up
   the swing the load costs.

Gates unequal in swing
   With one R on both branches the gate load leaves the Q gates about 2 dB under the I gates, as the plan
   expects. The rebuilt mixers still lose 8 to 12 dB of gain per volt of gate swing between 0.2 and
   0.4 V (channel bench), so the two channels followed the LO level differently, and the I/Q gain ratio
   moved 0.40 dB for LO 3 dB down at ff_hot (lo_drive bench, schematic, gates 1.8 dB apart). The
   network's two branches only need equal time constants for quadrature (L/R_I = R_Q C with no gate
   load), so R_I and R_Q need not be equal. The sizing script now solves L and R_Q for quadrature and
   equal swings at 2.44175 GHz with the measured gate load, and R_I was lowered to 190 ohm to keep R_Q
   inside 250 ohm: R_I 190 ohm, R_Q 245 ohm, C 278.5 fF, L 15.0 nH. The downconvert bench at tt reads
   -0.04 degree of gate quadrature and 0.01 dB of gate ratio, and the I/Q gain ratio at ff_hot moved
   0.04 dB instead of 0.40 dB for the LO 3 dB down (lo_drive, schematic, with R_Q 247 ohm and 15.1 nH
   before the trim units were resized).

Network drift with temperature
   The network's R is res_high_po, whose body rises 514 ppm/K, against a MIM and an inductor that hardly
   move, so the network's phase moves by about -(dR/R + dC/2C) radians. A part trimmed at 1.8 V and 27 C
   had its gate quadrature move about +1.0 degree by -40 C and -1.1 to -1.2 degrees by 85 C on every
   process, five times the 0.2 degree that the plan allows (section Temperature compensation).

   The first attempt is a capacitance on each I gate node that grows with temperature. Capacitance on an I node
   raises the phase error as R lowers it, and the I nodes are ports of the drawn core, so the block
   (``network_tempco``) sits at the top level and the layout is unchanged. Each node carries a PMOS
   varactor (W = 20 um, L = 0.5 um, its source, drain and well tied) behind a 400 fF MIM, with its gate
   returned through 20 kohm. The coupling matters because the I nodes sit at the switch gate bias, which
   moves about 0.27 V per volt of supply. The varactor's well and gate biases come from two new diodes in
   the bias block. The well's (vtc_well) takes 25 uA into a narrow NMOS in strong inversion (1.30 V at
   tt, rising 1.3 mV/K), and the gate's (vtc_gate) 12.5 uA into a wide NMOS near weak inversion (0.59 V,
   falling 0.7 mV/K). So VSG rises about 2 mV/K while the PMOS threshold falls about 1.7 mV/K, and the
   varactor moves further into inversion as it warms. We use a PMOS because an NMOS varactor biased from
   NMOS diodes would cancel its own threshold's drift, and the PMOS threshold moves twice as fast. A
   single-device deck at tt with the gate's 0.49 V of LO swing gives 32 fF per node at 27 C, about
   -8 fF at -40 C and +9 fF at 85 C, against about 0.12 degree per fF on an I node.

   The beta multiplier's current rises about 5 % from 1.62 to 1.98 V, which moved vtc_well by about
   20 mV and, at 85 C where the varactor sits on the steep part of its curve, the gates by 0.32 degree
   at tt and 0.38 degree at ss between the two supplies (the first version of the block, same runs as
   below). A long NMOS on the well node with its gate on the bias core's PMOS gate line now sinks a
   current that rises with the supply and cancels most of that rise, and the spread at 85 C is 0.08
   degree at tt and 0.13 degree at ss.

   The block adds a fixed 34 fF to each I node (the sizing script's solve from the downconvert bench at
   tt), which brings the I nodes to 102 fF against the plan's 50 fF. The Q nodes carry nothing new
   (98 fF by the same solve). The LR inductors went from 15.3 to 13.4 nH to re-centre the gates, and the
   downconvert bench at tt now reads -0.10 degree of gate quadrature. The extra I load peaks with the
   shorter L and loads the split node, so the gates are now 1.69 dB apart (I above Q) instead of
   0.71 dB, the smallest gate swing at codes zero fell from 0.459 to 0.423 V at tt, the untrimmed gain
   imbalance at tt rose from 0.16 to 0.35 dB, and the band tilt of the gates' quadrature grew from about
   0.26 to 0.38 degree at each band edge (sizing script). The supply current at tt reads 10.38 mA
   against 10.31 mA.

   The figures below are the drift from the same process at 1.8 V and 27 C, codes zero, from the
   downconvert bench (``python3 scripts/network_drift.py``, the ``network-drift`` target), every block a
   schematic and the core extracted. The runs without compensation are the same command on commit
   b736ba1, and those with it on the commit that added the supply sink.

   =====  ============  ==============  ==============  ==============  ==============
   Proc.  Figure        -40 C, 1.62 V   -40 C, 1.98 V   85 C, 1.62 V    85 C, 1.98 V
   =====  ============  ==============  ==============  ==============  ==============
   ss     gates before  +0.923          +0.929          -1.093          -1.079
   ss     gates after   -0.265          -0.131          +0.117          +0.248
   ss     IF before     +0.324          +0.743          -1.100          -0.893
   ss     IF after      -1.400          -0.799          +0.589          +1.034
   tt     gates before  +1.000          +1.004          -1.161          -1.148
   tt     gates after   -0.019          +0.111          -0.108          -0.027
   tt     IF before     +0.785          +0.836          -1.146          -1.007
   tt     IF after      -0.679          -0.425          +0.363          +0.692
   ff     gates before  +1.030          +1.035          -1.190          -1.178
   ff     gates after   +0.149          +0.249          -0.194          -0.135
   ff     IF before     +0.642          +0.637          -1.052          -0.928
   ff     IF after      -0.367          -0.266          +0.246          +0.494
   =====  ============  ==============  ==============  ==============  ==============

   "Gates" is the gate quadrature and "IF" the IF phase error, both in degrees. ss has its res and cap
   high and ff low. At tt the gates hold 0.2 degree at all four points, and at ss and ff they stay
   within 0.27 degree. Two things keep the rest from the plan's figure:

   - The phase per fF scales with R, so the same capacitance swing over-compensates ss (res 14 % high)
     and under-compensates ff (15 % low).
   - The IF phase error over-shoots the gates by about half again, because the varactor's curvature
     puts a third harmonic on the I gates whose size and phase change with its bias point. The I gates'
     third harmonic lay between -41 and -43 dBc at the ss and tt points before, and between -58 dBc
     (ff, -40 C, 1.62 V) and -41 dBc (ss and tt, 85 C, 1.98 V) after (fits of the same runs' gate
     waveforms). That moves the I switches' crossings against the fundamental that the gate quadrature
     reads.

   So the block brings the gates' worst drift from 1.19 to 0.27 degree. The IF phase error's worst
   drift falls from 1.15 to 0.69 degree at tt and from 1.05 to 0.49 degree at ff, and rises from 1.10
   to 1.40 degrees at ss (-40 C, 1.62 V). The levers left, in the order we would try them: less LO swing
   across the varactor (a smaller coupling MIM against a larger varactor, which lowers its third
   harmonic), and a capacitance swing that follows R across the res corners.

   The Q gates pay for the block at the largest Q code. The trim bench's transient (20 MHz IF, LO
   2.44 GHz) at phase codes -31 and +31, rerun at the four locked corners from the same runs' netlists
   (``python3 scripts/network_drift.py --codes``), reads these smallest swings per side:

   ==============================  ==============  ==============
   Corner                          Code -31 (Q)    Code +31 (I)
   ==============================  ==============  ==============
   tt (1.8 V, 27 C)                0.265 V         0.394 V
   ss_cold (1.62 V, -40 C)         0.208 V         0.362 V
   ss_hot (1.62 V, 85 C)           0.201 V         0.363 V
   ff_hot (1.98 V, 85 C)           0.257 V         0.369 V
   ==============================  ==============  ==============

   Every gate keeps the 0.2 V, but ss_hot holds it by 1 mV, against 0.28 V at tt before the block (CI
   run of 4350c84, trim bench). The next step for this is the plan's, the split node raised to 0.55 V
   or more at about 1 mA more of LO buffer current. The band edges were not run at these codes.

   The second attempt lowers the LO swing across the varactor and makes its well bias follow the
   process less. It took two steps, each measured with the drift script as above, every block a
   schematic and the core extracted. In the first (commit e9f7fa5) we put a 100 fF coupling MIM (7 by
   7 um) in place of the 400 fF one, against a varactor of W = 30 um (L = 0.5 um, four fingers), so
   the varactor sees about 0.33 V of the gate's 0.49 V instead of 0.45 V. The well diode went to
   L = 1.2 um to keep the capacitance swing, and the LR inductors to 13.2 nH for the 3 fF more on each
   I node. A single-device deck (the bias block's diodes and mirror, the MIM and the varactor on a 1.4 V
   node driven with 0.49 V at 2.44 GHz, schematic) gave 35 fF per node at tt and 27 C, -8.8 fF at
   -40 C and +8.0 to +8.7 fF at 85 C, and a third-harmonic current 15 dB below the first attempt's.
   The same deck showed that the narrow well diode (W = 0.42 um) sits 54 mV higher at ss and 39 mV
   lower at ff, which made the capacitance swing 10 to 20 % larger at ss and 11 to 14 % smaller at ff
   than at tt, the wrong way for the phase per fF. So the second step (commit 0a10095) draws that diode
   as a long device (W = 4 um, L = 12.5 um), whose level moves by less than 5 mV across the processes
   and rises 1.8 mV/K. The deck then gives 34 fF per node at tt, -7.5, -7.8 and -8.1 fF at -40 C on ss,
   tt and ff, and +9.1 to +9.9, +8.6 to +9.2 and +7.8 to +8.3 fF at 85 C. The first step's figures
   below are ``python3 scripts/network_drift.py --out build/network_drift_2`` on e9f7fa5, and the
   second step's the same command (``--out build/network_drift_2b``) on the cells of 0a10095.

   =====  ===============  ==============  ==============  ==============  ==============
   Proc.  Figure           -40 C, 1.62 V   -40 C, 1.98 V   85 C, 1.62 V    85 C, 1.98 V
   =====  ===============  ==============  ==============  ==============  ==============
   ss     gates, e9f7fa5   -0.418          -0.297          -0.037          +0.151
   ss     gates, 0a10095   -0.025          +0.037          +0.035          +0.142
   ss     IF, e9f7fa5      -1.714          -1.067          +0.045          +0.519
   ss     IF, 0a10095      -1.076          -0.487          +0.285          +0.694
   tt     gates, e9f7fa5   -0.027          +0.065          -0.240          -0.158
   tt     gates, 0a10095   +0.089          +0.153          -0.178          -0.106
   tt     IF, e9f7fa5      -0.831          -0.542          -0.115          +0.211
   tt     IF, 0a10095      -0.610          -0.348          +0.005          +0.323
   ff     gates, e9f7fa5   +0.211          +0.274          -0.390          -0.343
   ff     gates, 0a10095   +0.162          +0.217          -0.328          -0.276
   ff     IF, e9f7fa5      -0.433          -0.310          -0.192          +0.044
   ff     IF, 0a10095      -0.478          -0.360          -0.144          +0.098
   =====  ===============  ==============  ==============  ==============  ==============

   The I gates' third harmonic at 27 C reads -46 dBc at tt with 0a10095, against -49 dBc with the
   first attempt and -42 dBc without compensation (fits of the same runs' gate waveforms). What moves
   the I switches' crossings, though, is its change from the 27 C point, taken as a vector against the
   fundamental. That change lay between -57 and -66 dBc without compensation, -39 and -51 dBc with the
   first attempt, -42 and -55 dBc with e9f7fa5, and -44 and -55 dBc with 0a10095. At 85 C it fell by 5
   to 12 dB, and the IF phase's over-shoot there fell with it. At tt, 85 C and 1.62 V the IF phase now
   moves 0.18 degree more than the gates, against 0.47 degree with the first attempt. At -40 C it did
   not fall (-48 and -51 dBc at tt, against -47 and -49 dBc), and there the IF phase still moves about
   half again as far as the gates' correction.

   Neither step meets the plan's 0.2 degree. With 0a10095 the gates hold 0.18 degree at tt and 0.14
   degree at ss, but ff moves up to 0.33 degree at 85 C, because at 85 C the swing stays larger at ss
   than at ff even with the well bias level flat across the processes, which we take to be the
   varactor's own curve moving with the process. A capacitance swing that follows R across the res corners was therefore not
   reached. The IF phase error's worst drift is 1.08 degrees at ss (-40 C, 1.62 V, against 1.40 with
   the first attempt), 0.61 degree at tt (against 0.69) and 0.48 degree at ff (against 0.49). Part of
   the ss figure is the mixers' own, because without compensation the IF phase moved 0.6 degree less
   than the gates at that point. The rest needs still less swing across the varactor. The single-device
   deck gives about 20 dB less third-harmonic current than 0a10095 with a 6.5 by 6.5 um MIM against
   W = 80 um, but at 52 fF per node, 18 fF more on each I node, and the Q gates at code -31 have no
   room for that at ss_hot without the raised split node. At codes zero and tt, 0a10095 reads a
   smallest gate swing of 0.419 V (0.423 V with the first attempt), a gate ratio of 1.80 dB (1.69 dB)
   and 10.39 mA of supply current (same runs).

   With 13.2 nH the gates read -0.54 degree at tt, so the sizing script's solve from that run (103 fF
   on each I node, 100 fF on each Q node) put the LR inductors back at 13.4 nH (commit 566bf17), and
   the gates then read -0.02 degree at tt. The same drift command on 566bf17 (``--out
   build/network_drift_2c``) moves every figure of the table by less than 0.025 degree from the
   0a10095 rows, and the third harmonic's change by less than 0.2 dB, so its worst drifts are 0.17,
   0.16 and 0.31 degree at the gates and 1.08, 0.61 and 0.48 degree at the IF on ss, tt and ff. Its
   smallest gate swing at codes zero and tt is 0.422 V and its gate ratio 1.73 dB. The trim bench's
   transient at phase codes -31 and +31 (``python3 scripts/network_drift.py --codes --out
   build/network_drift_2c``, the same runs' netlists) reads these smallest swings per side:

   ==============================  ==============  ==============
   Corner                          Code -31 (Q)    Code +31 (I)
   ==============================  ==============  ==============
   tt (1.8 V, 27 C)                0.265 V         0.393 V
   ss_cold (1.62 V, -40 C)         0.208 V         0.361 V
   ss_hot (1.62 V, 85 C)           0.2009 V        0.363 V
   ff_hot (1.98 V, 85 C)           0.256 V         0.369 V
   ==============================  ==============  ==============

   Every gate keeps the 0.2 V, with ss_hot at 0.9 mV to spare as before. With 13.2 nH (0a10095, same
   command on ``build/network_drift_2b``) that gate read 0.1996 V and failed the check. The second
   attempt thus ends on a centred network with the gate swing met, and with the drift of both the gates
   and the IF phase error still outside the plan's 0.2 degree.

   Neither attempt is in this release's circuit. Both move the IF phase error at ss and -40 C further
   than the uncompensated network (1.08 and 1.40 degrees against 0.74), leave the largest Q code 1 mV
   above its 0.2 V floor at ss_hot, and put the gates 1.7 to 1.8 dB apart, which the LO-drive rows
   would pay for, while the whole run's rows were measured on the uncompensated network only. The
   cells of both attempts are in the history (``cells/network_tempco.spice`` and the bias block's
   ``vtc_well`` and ``vtc_gate`` at commit 3cf8872), and the drift script and its make target stay, so
   the next attempt starts from the measured figures. It needs the raised split node first, for the
   larger, lower-swing varactor that the single-device deck asks for.

   The third attempt (commit 9f9b8e9) takes the plan's next step, more LO buffer current and a larger
   varactor behind the same small MIM. The bias block's two LO mirrors now give 31.25 uA in place of 25
   uA (five fingers of the mirror's 12 um), so the LO buffer's RF devices carry 1.25 times their current.
   Each I node carries a PMOS varactor of W = 90 um (L = 0.5 um, ten fingers, with a dummy finger at each
   end whose terminals all sit on the well node) behind a 7 by 7 um MIM, biased from the bias block's
   vtc_well and vtc_gate as in the second attempt. A single-device deck (``python3
   scripts/size_tempco.py``, the bias block and one node of the block on a 1.4 V node driven with 0.5 V
   at 2.44 GHz, schematic, tt) gives 57 fF per node at 27 C, -8.6 fF at -40 C and +9.8 fF at 85 C, which
   is what the uncompensated drift asks at about 0.115 degree per fF (hand, from the second attempt's
   drift). Its third-harmonic current is 12 to 19 dB under that of the second attempt's varactor in the
   same deck. Behind a 6.5 um MIM a varactor wider than 80 um adds fixed load and no swing (-7.5 and +8.6
   fF at 80 um, -7.2 and +8.1 fF at 100 um), so the MIM went to 7 um. The sizing script's solve from the
   downconvert bench at tt at 12.5 nH puts 129 fF on each I node and 101 fF on each Q node, against the
   plan's 50 fF, and the LR inductors went to 12.4 nH, where the gates read +0.10 degree. The varactors'
   dummies sit on the well node and add nothing to the gate nodes.

   With the compensation in place the raised current does not raise the split nodes. The downconvert deck
   of the drift runs' tt reference point, rerun with the split nodes saved (``python3
   scripts/network_drift.py --split``, on the runs before and after), reads 0.76 and 0.77 V peak before
   and 0.71 and 0.68 V after. Both are above the 0.55 V that the plan names, so what matters is the Q
   gate at the largest code, below. The 61 fF more on each I node and the shorter L lower the network's
   input impedance from about 250 to about 196 ohm per side (sizing script's network, hand). We take the
   small gain from the current to be the common-gate side's, which passes the LO's own current and so
   hardly follows its bias. In the LO buffer's own bench, whose network carries the fixed 45 fF gate
   loads, the split nodes rise from 0.68 and 0.70 V to 0.74 and 0.70 V at tt. So the smallest gate swing
   at codes zero and tt falls from 0.459 to 0.411 V, and the gates are 2.37 dB apart (I above Q) against
   0.71 dB.

   The table gives the drift from the same process at 1.8 V and 27 C, codes zero, in degrees, every block
   a schematic and the core extracted. The rows after are ``python3 scripts/network_drift.py --out
   build/network_drift_3`` (the ``network-drift`` target) on 9f9b8e9. The rows before are the same
   downconvert runs on b11af4f, the uncompensated network at 15.3 nH (``signoff sim
   benches/network_drift.toml downconvert`` at the drift corners of each process). The IF rows of the
   earlier attempts' tables came from the downconvert bench before its fit took the LO products and the
   IF offset's drift (section Benches), and they do not compare with these. With the present fit the
   uncompensated IF phase error moves further than the gates at -40 C.

   =====  ============  ==============  ==============  ==============  ==============
   Proc.  Figure        -40 C, 1.62 V   -40 C, 1.98 V   85 C, 1.62 V    85 C, 1.98 V
   =====  ============  ==============  ==============  ==============  ==============
   ss     gates before  +0.924          +0.930          -1.092          -1.079
   ss     gates after   -0.227          -0.202          +0.389          +0.512
   ss     IF before     +1.218          +1.154          -1.257          -1.185
   ss     IF after      -0.496          -0.266          +0.311          +0.682
   tt     gates before  +1.001          +1.004          -1.160          -1.148
   tt     gates after   -0.049          -0.023          +0.008          +0.086
   tt     IF before     +1.589          +1.300          -1.311          -1.327
   tt     IF after      -0.079          -0.043          -0.095          +0.161
   ff     gates before  +1.030          +1.035          -1.190          -1.178
   ff     gates after   +0.085          +0.111          -0.312          -0.258
   ff     IF before     +1.098          +1.020          -1.160          -1.138
   ff     IF after      -0.054          +0.049          -0.302          -0.120
   =====  ============  ==============  ==============  ==============  ==============

   At tt the attempt meets the plan. The gates move at most 0.09 degree and the IF phase error at most
   0.16 degree, against 1.16 and 1.59 degrees without compensation. Without compensation the worst drifts
   are 1.09, 1.16 and 1.19 degrees at the gates and 1.26, 1.59 and 1.16 degrees at the IF on ss, tt and
   ff. With it they are 0.51, 0.09 and 0.31 degree at the gates and 0.68, 0.16 and 0.30 degree at the IF.
   At -40 C on tt the IF phase moves within 0.03 degree of the gates. The change of the I gates' third
   harmonic from the 27 C point, as a vector against the fundamental (fits of the same runs' gate
   waveforms), lies between -48 and -57 dBc, against -44 to -55 dBc with the second attempt. At ss and ff
   the capacitance swing still does not follow R. ss is over-compensated by up to 0.51 degree at the
   gates and 0.68 degree at the IF (85 C, 1.98 V), and ff under-compensated by up to 0.31 and 0.30 degree
   (85 C, 1.62 V). Against the second attempt, ss moves further at 85 C (0.51 against 0.14 degree),
   because the larger swing that tt needs is larger again at ss.

   The trim bench's transient at phase codes -31 and +31 (``python3 scripts/network_drift.py --codes
   --out build/network_drift_3`` over the runs after, and the same command over the runs before, each
   with that run's netlists) reads these smallest swings per side:

   =======================  ============  ============  ============  ============
   Corner                   Code -31 (Q)  Code -31 (Q)  Code +31 (I)  Code +31 (I)
                            before        after         before        after
   =======================  ============  ============  ============  ============
   tt (1.8 V, 27 C)         0.282 V       0.251 V       0.422 V       0.370 V
   ss_cold (1.62 V, -40 C)  0.223 V       0.211 V       0.400 V       0.363 V
   ss_hot (1.62 V, 85 C)    0.217 V       0.196 V       0.399 V       0.339 V
   ff_hot (1.98 V, 85 C)    0.271 V       0.242 V       0.387 V       0.344 V
   =======================  ============  ============  ============  ============

   The Q gate at code -31 misses the 0.2 V at ss_hot by 4 mV, because the lower split nodes take back
   more than the current gave. These reruns now take the start-up file that signoff wrote for the drift
   run, so ngspice runs in the kit's compatibility mode as it does in signoff. The earlier attempts' code
   tables ran in ngspice's default mode, which reads about 3 % more swing here (0.262 against 0.251 V at
   tt and 0.2003 against 0.1958 V at ss_hot after, 0.290 against 0.282 V at tt before, where the trim
   bench of the CI run of 4350c84 read 0.28 V). The second attempt's 0.9 mV of margin at ss_hot is
   therefore not known in signoff's mode.

   The LO buffer bench (``signoff sim signoff/onaquad.toml lo_buffer --corner tt,ss_cold,ss_hot,ff_hot
   --samples 0``, schematic, on b11af4f and on 9f9b8e9) reads:

   ========  ==========  ==========  ==========  ==========  ==========  ==========
   Corner    Current     Current     HD3         HD3         Drain min.  Drain min.
             before      after       before      after       before      after
   ========  ==========  ==========  ==========  ==========  ==========  ==========
   tt        6.32 mA     7.11 mA     -43.7 dBc   -41.7 dBc   0.522 V     0.456 V
   ss_cold   6.77 mA     7.53 mA     -43.6 dBc   -40.9 dBc   0.323 V     0.329 V
   ss_hot    6.30 mA     7.12 mA     -43.5 dBc   -41.2 dBc   0.490 V     0.423 V
   ff_hot    6.29 mA     7.09 mA     -42.2 dBc   -40.7 dBc   0.810 V     0.730 V
   ========  ==========  ==========  ==========  ==========  ==========  ==========

   HD3 is the worst of LO -3, 0 and +3 dBm, which after the change is +3 dBm at every corner. At +3 dBm
   it rises by 1.7 to 2.7 dB, while at -3 dBm it falls by about 3 dB. Every corner keeps the -40 dBc row,
   ff_hot by 0.7 dB. The drains' least value at +3 dBm (Drain min.) stays at 0.33 V at ss_cold, where
   0.26 V once raised HD3 to -40 dBc (section LO buffer). The whole circuit's supply current at tt rises
   from 10.34 to 11.24 mA (downconvert bench at tt, ``signoff sim signoff/onaquad.toml downconvert
   --corner tt --samples 0`` on 9f9b8e9, and the drift run's reference point on b11af4f), inside the 16
   mA row. The same run on 9f9b8e9 reads a phase error of -0.09 degree, a gain imbalance of 0.41 dB, gate
   quadrature of +0.10 degree and a conversion gain of 9.52 dB.

   The third attempt should not go into the circuit. It meets the 0.2 degree at tt only, at both the
   gates and the IF, while ss and ff stay outside it, and it takes the largest Q code at ss_hot 4 mV
   under its 0.2 V floor. It also costs things that no row of this release has measured with it in place:
   the gates 2.37 dB apart, which the LO-drive rows would pay for, a band tilt of the gate quadrature
   that grows from about 0.26 to 0.48 degree at each band edge (sizing script's network model), and 0.9
   mA. Its cells are at commit 9f9b8e9 (``cells/network_tempco.spice``, the bias block's vtc_well and
   vtc_gate and its LO mirrors at 31.25 uA, the LR inductors at 12.4 nH), and the single-device deck
   stays in the scripts. A fourth attempt needs a capacitance swing that scales with 1/R across the res
   corners. The single-device deck gives +11.7, +9.8 and +7.9 fF at 85 C on ss, tt and ff, where the
   network asks for about 8.6, 9.8 and 11.5 fF (hand, as the phase per fF scales with R, 14 % high at ss
   and 15 % low at ff). That order stays when the varactor's VSG is lowered by 0.1 V or raised by 0.05 V
   (same deck, ``--gate-offset 0.1`` and ``-0.05``). So the slope of VSG itself must follow R, for
   example from a current that a res_high_po sets, and that is the next thing to try. It must also keep
   the fixed load small, because the I load lowers the split nodes and with them the largest Q code's
   swing, so more LO buffer current alone buys no margin there. A resistor at the top level from each I
   node to vg, in parallel with R_I, would bring the gates closer in swing, but it lowers the phase per
   fF, so the varactor would need more swing for the same correction.

Bias and top level
------------------

Bias mirror without headroom
   PMOS mirrors of W = 4 um at L = 1 um needed VSG of 1.6 V for 25 uA. At W = 48 um and L = 0.5 um they sit
   at gm/ID = 15 and VSG = 1.03 V, so the outputs reach 1.5 V at 1.8 V.

Pin and net names that differ only in case
   The top level named the RF pin ``RF`` and the node behind its coupling capacitor ``rf``. SPICE names are
   not case sensitive, so the capacitor was shorted, M3 lost its bias through the 50 ohm source and S11 read
   -6.8 dB. The inner nets are now ``rf_in`` and ``lo_in``, and S11 reads -10.2 dB.

Bias current spread over the corners
   The beta multiplier first used high-resistance poly, and its outputs followed 1 / (mu Cox R^2): the
   mobility falls with temperature and the poly's +/-14 % corner enters squared, while its +0.5e-3/K does
   little against either. M1 of each mixer carried 200 uA at ss_cold, 334 at tt, 337 at ss_hot and
   486 at ff_hot (one operating point of the model bench's channel deck, extracted core, at commit
   c6191ab, with the corner's kit files, supply and temperature). The mixers need their current at
   ss_cold, where each tail must fall before every LO crossing (Channel phase slope on the extracted
   core, section Model), and the least switch overdrive at ff_hot. The resistor is now 32 squares of n+
   diffusion, whose +1.4e-3/K offsets part of the mobility's fall and whose corner is +/-10 %: 252, 327,
   341 and 348 uA at the same four corners. The mixer replicas were then narrowed by 1.35, with the PMOS
   loads and the CMFB 1.35 times wider, which gives 384, 468, 492 and 504 uA (same deck, commit 4350c84). The LO buffer and the CMFB
   keep their 25 uA copies, so they see only the new resistor's spread.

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

Production bench past its time in the whole run
   In the first whole run with the production and model benches (CI run of 0a425ac) the production bench
   at ss_cold had not finished after its 20 minutes, so production_irr had no value there and the run
   ended SIGNOFF FAIL. Alone it takes 6 CPU minutes, but in the whole run every ngspice process ran about
   twice as slowly (the trim bench took 123 CPU minutes against 57 alone, with no CPU stolen by the host),
   and its five transients are chained. The production and model benches now get 45 minutes.

Whole run over 30 minutes
   signoff starts the benches in the order of the locked rows, so the trim bench (the largest, 57 CPU
   minutes alone) began only after the production and model benches had taken the free slots, 629 s into
   the run, and the run took 2216 s. The ngspice processes slow down as more of them share the machine,
   so the wall time follows the total work. Shortening it means less work: the production captures run
   to 190 ns because of the IF drift below, and the ss corners trim the same process at 1.8 V and 27 C
   twice. Neither is changed yet, and the time stands in the pending list.

   Three attempts at the work per transient, each on the production bench's first capture at tt (190 ns,
   codes zero, from the folder of ``signoff sim signoff/onaquad.toml production --corner tt --samples 0``
   at commit acdfa53, rerun with plain ngspice and signoff's start-up file):

   1. reltol 1e-3 in place of the project's 1e-4: the same figures to 0.0004 degree, but 110 s of CPU
      against 96, so the tolerance does not set the step.
   2. A largest step of 20 ps in place of 10 ps: 93 s against 96, and the phase error moved by 0.13
      degree, more than the trim's residual can afford.
   3. Fewer processes at a time: eight copies of a 70 ns channel transient started together took 46 s
      of CPU each and 58 s of wall time, four took 37 s and 41 s, one alone 39 s (the host's speed moved
      by 20 % between repeats). Eight at a time still do the most work per second, about 5.3 runs'
      worth against 3.8 for four, so the benches keep one worker per core.

   None was kept. The transients are as long as the trim bench's 20 MHz IF period and the production
   bench's settling ask, and the run's time follows its total work.

   The CI run of b02599c, with the same circuit and benches, took 1644 s (every open row read the same
   value as in the run of fbe1501), so the time moves with the host by about a third. One run under 30
   minutes does not show that the aim holds, so the row stays in the pending list with both times.

   With the mixers at 1.35 times their current the CI run of 4350c84 took 1914 s: the production
   transients now take 7.4 to 12.0 CPU minutes a corner and the model bench 5.9 to 11.4. The CI run of
   189ea1b, whose only change to the runs is the core configuration's biases, took 2535 s, with the
   production transients at 8.4 to 15.0 CPU minutes.

   With the captures at 120 ns, the trim bench on six workers, the production bench judging three
   frequencies and the model bench running seven transistor transients a corner, the CI run of b1fe9bf
   took 2334 s, of which the models configuration's rows took 1915 s and its faults 271 s. The trim
   bench took 100.7 CPU minutes and 22.9 minutes of wall time, the model bench 10.2 to 17.4 CPU minutes a
   corner and the production bench 6.8 to 10.4. signoff reaches the trim bench only after the
   downconvert, production and model runs, which come first in the order of the rows, so it started
   about 9 minutes in and ran to the end of the rows almost alone. The rows thus take about 9 minutes
   plus the trim bench's wall time, and they come under 30 minutes with the faults and the core's
   configuration only if the trim bench starts earlier or does less. Its 125 transients of 70 ns are
   the next place to look.

Shared runs and a full machine
   The first CI run with the shared runs, the trim bench's decks of five codes and the window from 10 ns
   (commit 44c6a23) took 2348 s, of which the macro's rows took 2082 s and its faults 259 s, and it ended
   SIGNOFF FAIL. The model bench at ss_hot found the .ac deck at the trim condition already run by ss_cold
   and copied only the file it named, so the tables of the phase codes were missing. A shared run now
   copies every file that the run wrote (pytest case with a second output file).

   The run's work fell less than the transients' counts did. The production bench took 5.4 to 9.4 CPU
   minutes a corner against 10.7 to 16.7 in the run of 726f54c, the model bench 9.0 to 17.5 against 15.9
   to 25.9, but the trim bench 114 CPU minutes against 128, because up to 15 ngspice processes shared the
   8 cores. Eight copies of the downconvert deck at tt started together took 87 CPU seconds each and 91 s
   of wall time, sixteen took 118 CPU seconds each and 243 s, so 16 processes do about a quarter less work
   a second than 8 (signoff's deck from that run, plain ngspice with its start-up file; without KLU eight
   took 103 CPU seconds each). The trim bench's 25 decks also left one deck of five codes running alone
   at the end for about 4 minutes.

   So the command benches now fill the machine and no more: each bench's first transient starts at once
   in the slot that signoff gave it, and each further one waits until fewer ngspice processes run on the
   machine than it has cores, the benches taking turns at the count. The trim bench's decks shorten as
   the codes run out (each takes 1/16 of the codes left on 8 workers, at most 8 and at least one, 42
   decks).

   With these, the CI run of 3b978ff took 1767 s (the macro's rows 1528 s, its faults 230 s) and ended
   SIGNOFF OPEN with every figure as before. The trim bench took 90.4 CPU minutes and 16.0 minutes of wall
   time, and ran alone on all 8 cores for its last 8.7 minutes, the production bench 3.7 to 9.6 CPU
   minutes a corner and the model bench 4.8 to 9.4. The planted network fault's rerun of the model bench
   at tt then waited on four rounds of transients, and with 6 workers it waits on three: the CI run of
   23f1a6d took 1707 s (rows 1498 s, faults 200 s), again with every figure the same.

Runs outside signoff
   A deck that signoff wrote, run again with plain ngspice, read the IF phase 0.8 degree away from
   signoff's run (-3.6 against -4.4 degrees), because signoff selects ngspice's HSPICE compatibility mode
   and the bare run did not. The gates agreed within 0.01 degree. Runs outside signoff now set
   SPICE_USERINIT_DIR to the signoff run's spice folder; the model bench's channel deck rerun that way
   read the same figures to the third decimal, and the notes name such runs where they use them.

IF offset drift inside the fit windows
   The IF figures of one transient moved with the fit window long after the LO started, so every
   production capture ran to 190 ns. We fitted one long production capture (image tone, LO 2.44175 GHz,
   codes zero, 250 ns at 1.8 V and 27 C on tt) and one long downconvert run (wanted tone, LO 2.44 GHz,
   250 ns) over one-period windows opening at 10, 20, ... 150 ns, each in three ways. The table gives the
   spread over all windows and the earliest start after which every window stays within 0.02 dB and 0.1
   degree of the late value (the mean of the windows from 110 ns on).

   ================================  ==================  ==================  ==================
   Fit                               Image gain, phase   Wanted gain, phase  Earliest start
   ================================  ==================  ==================  ==================
   IF tone alone                     +0.013 to +0.202    +0.048 to +0.252    not inside 150 ns
                                     dB, -0.21 to +0.84  dB, -0.20 to +0.70
   with the LO products              +0.006 to +0.194    +0.049 to +0.251    not inside 150 ns
                                     dB, -0.21 to +0.82  dB, -0.19 to +0.69
   with the LO products and a        +0.096 to +0.121    +0.101 to +0.130    20 ns (both)
   quadratic offset                  dB, +0.41 to +0.59  dB, +0.40 to +0.72
   ================================  ==================  ==================  ==================

   The LO products move the figures by 0.06 degree at most, so the leak of the LO feedthrough is not what
   moved them. The cause is the differential offset, which is still moving. Fitted as a constant, it goes
   from -0.44 to +0.09 mV on I and from -0.02 to +0.61 mV on Q between the first and the last window,
   and over one IF period a ramp looks like a sine to the fit, which puts up to 0.6 degree into the phase.
   A quadratic in time fitted beside the tone (``drift`` in the sine fit) takes the drift out. The late
   values are then +0.111 dB and +0.484 degree for the image and +0.112 dB and +0.474 degree for the
   wanted tone, and from 20 ns on the windows stay within 0.016 dB and 0.096 degree of them at tt. The IF
   common mode keeps settling through the mirror's Rb and Cc (1.051 V in the first window, 1.077 V in the
   last), which moves no differential figure, so nothing waits for it.

   That study ran at tt, and its bound of 0.1 degree does not make the window's figures settled ones.
   From 20 ns the phase error is still moving even with the quadratic offset, most at -40 C. The
   downconvert bench's deck at tt (codes zero, wanted tone) run on to 140 ns reads +0.566 degree from
   20 ns, +0.435 from 30 ns and +0.423 from 40 ns. The production bench's judging deck at ss_cold
   (2.4835 GHz, image tone, codes -3 and +10) run on to 140 ns reads +1.307 degree (38.9 dB) from 20 ns,
   +0.712 degree (44.1 dB) from 30 ns and +0.651 degree (44.2 dB) from 40 ns. Both are signoff's decks of
   commit 2fdcafe, rerun with plain ngspice and signoff's start-up file (schematic blocks, core
   extracted). So the transistor figures taken from 20 ns, the untrimmed phase error at tt and the image
   rejection figures near and above 40 dB in particular, are not settled figures. The procedure's codes
   still hold 32 dB in later windows at the weakest band frequency of the three corners away from tt:
   from 30 and 40 ns the judging decks rerun the same way read 34.9 and 34.6 dB at ss_hot (2.400 GHz,
   35.1 dB from 20 ns), 35.9 and 35.7 dB at ff_hot (2.400 GHz, 36.1 dB) and 44.1 and 44.2 dB at ss_cold.
   The tt part was not rerun.

   Every IF fit now takes the LO products and the quadratic offset, and every window runs from 20 to
   120 ns: the production captures, the downconvert and lo_drive runs and the core's own bench. The
   production transients are thus 120 ns long instead of 190. The trim bench keeps its 20 to 70 ns
   window at its 20 MHz IF, and its locked rows read as before with the new fit: ranges of +2.28 and
   -1.94 dB and +17.58 and -12.32 degrees, gain steps of 0.0564 to 0.0835 dB, phase steps of 0.209 to
   0.709 degree and 0.282 V at the smallest gate swing (trim bench at tt, extracted core, commit e96876b).
   That run, on 2 workers beside other simulations, reached signoff's 45 minutes after 101 of its 125
   transients, and the remaining 24 ran with the same header, netlist and ngspice start-up file outside
   signoff before the figures were taken from all 125. The runs are ``scripts/window_study.py`` as a command bench under ``signoff
   sim`` at tt (extracted core, commit e96876b), which prints the table's figures.

   The same fit changes what the code-zero rows read. The downconvert bench at tt reads +0.127 dB and
   +0.567 degree where the one-tone fit from 30 to 130 ns read +0.16 dB and -0.19 degree (CI run of
   4350c84), and lo_drive_ratio at tt reads 0.047 dB against 0.017. The lo_drive deck run to 250 ns at tt
   (the deck that signoff wrote, rerun with plain ngspice, whose code-zero figures lie within 0.003 dB and
   0.02 degree of signoff's) shows that the new figure is the settled one: with the quadratic offset the
   gain shift at LO -3 dBm reads +0.038 to +0.050 dB for every window from 20 to 150 ns, while the one-tone
   fit scatters from -0.023 to +0.087 dB. At ss_cold lo_drive_ratio now reads 0.059 dB against 0.009,
   and lo_drive_phase 0.056 degree against 0.84 (signoff sim of lo_drive at ss_cold, commit e96876b), so
   the 0.84 degree at ss_cold that the earlier attempts on that row fought was mostly the drift's leak.

Workers of the command benches
   signoff runs several benches at once, so a bench that starts one ngspice process per core
   oversubscribes the machine (in the third release's CI run the trim bench took 132 CPU minutes against
   57 alone). The production bench starts 2 workers, the model bench 6, the trim bench 8 and the
   trimmed-part bench 2, and each worker beyond a bench's first starts a transient only while fewer ngspice
   processes run on the machine than it has cores (Shared runs and a full machine, below). ``TRIM_WORKERS``, ``PRODUCTION_WORKERS``, ``MODEL_WORKERS`` and
   ``TRIMMED_WORKERS`` override them, never beyond the cores the process may use. The shared deck
   builder, runner, capture and figure printer live in ``onaquad/bench.py``.

Cutting the whole run's work
   Three changes cut the whole run's work, and a solver option the time of every transient.

   * The ss_cold and ss_hot corners trim the same process at 1.8 V and 27 C, and the model bench fits at
     that condition and checks the production codes at the corner, so the same whole-circuit transient
     ran up to four times on an ss corner. The production bench's captures now write the downconvert
     deck's figures beside the IF pins, and the model bench's whole-circuit runs are those captures. The
     shared runner keys each deck by its text with every included file in place, without comments or the
     title line. Within one signoff run a deck that another bench has run, or is running, is copied
     instead, and its folder holds a file ``same_deck`` that names the folder that ran it. signoff
     empties its run's folder first, so nothing carries over between runs, and a planted fault runs in a
     folder of its own. The production bench at ss_cold and ss_hot (``signoff sim signoff/onaquad.toml
     production --corner ss_cold,ss_hot --samples 0``, extracted core) reads the same figures as the CI
     run of 726f54c to the fourth decimal, with the three captures run once.
   * ngspice reads the kit's models for every deck, 3.4 of the 32 CPU seconds of a trim transient at tt.
     The trim bench now runs five codes in one deck, setting the code pins by ``alter`` before each
     transient, which starts from its own operating point. At codes zero, phase +31 and gain -31 such a
     deck reads the one-deck-a-code figures within 0.0002 dB and 0.0005 degree (the trim bench's decks
     of the CI run of 726f54c, extracted core, rerun in plain ngspice, both ways without signoff's
     start-up file).

   * The trim bench's rows read each code's move from code zero, and the moves settle earlier than the
     figures themselves. We fitted the 125 transients of the CI run of 726f54c (trim bench at tt,
     extracted core) over one-period windows opening at 5, 10, 15 and 20 ns. From 10 ns every step of
     both trims lies within 0.0001 dB and 0.0006 degree of the 20 ns window, the ranges within 0.0033 dB
     and 0.034 degree, the gain code's largest pull on the phase within 0.019 degree, and the smallest
     gate swing (read over the last 25 LO periods) within 0.1 mV. The window from 15 ns moves the ranges
     by as much (0.025 degree), so this is the fit's own scatter, and the window from 5 ns moves the gain
     code's pull by 0.23 degree. The trim bench's transients now run to 60 ns with the window from 10 ns.

     ==========================  ===========  ===========  ===========  ===========
     Figure                      20 ns        15 ns        10 ns        5 ns
     ==========================  ===========  ===========  ===========  ===========
     Gain range, + and - (dB)    2.281 1.942  2.281 1.941  2.284 1.945  2.286 1.944
     Gain steps (dB)             0.0564 to    0.0563 to    0.0565 to    0.0564 to
                                 0.0835       0.0835       0.0836       0.0838
     Phase range, + and - (deg)  17.58 12.32  17.56 12.35  17.54 12.32  17.56 12.28
     Phase steps (deg)           0.209 to     0.210 to     0.210 to     0.209 to
                                 0.709        0.711        0.709        0.705
     Gain code's pull (deg)      1.928        1.940        1.909        2.154
     ==========================  ===========  ===========  ===========  ===========

   Every ngspice run also uses the KLU solver (``klu`` beside reltol in the configuration's spice
   options, in both configurations). On the trim transient at codes zero it read the same figures to the
   fourth decimal in 32 CPU seconds against 36 (the deck of the CI run of 726f54c, extracted core, rerun in
   plain ngspice both ways), and the Verilog-A model's runs and the .ac decks run with it as well.

   Shortening the linearity bench was tried and not kept. With its tones 5 MHz apart (IF 10 and 15 MHz,
   third-order products at 5 and 20 MHz) 200 ns would hold whole periods of every tone and carrier, but
   the product at 5 MHz then has one period in the window, where the IF offset's drift leaks into it: the
   worse channel's IIP3 read +0.31 dBm with one-tone fits and -6.3 dBm with the other tones and a
   quadratic offset fitted beside it, against +2.53 and +2.66 dBm from the 530 ns run with tones 2 MHz
   apart (``signoff sim signoff/onaquad.toml linearity --corner tt --samples 0`` with the shorter deck,
   and the CI run of 726f54c). The bench keeps its 530 ns.

   Running the codes of the trim bench one after another in a single transient, as a tester would, was
   tried and not kept. After a code change the IF common mode settles through the mirror's Rb and Cc for
   longer than the window, and the chained figures read 0.02 to 0.03 dB and 0.08 degree away from a run
   that starts at its own codes (phase code +31 and gain code -31 at tt, windows from 3 to 30 ns after
   the change; the trim bench's deck of the CI run of 726f54c, extracted core, rerun in plain ngspice
   both ways), and the conversion gain 0.1 dB away.

Drawn core
----------

The core is drawn by ``layout/core.py`` (``make layout``) and checked by ``signoff run signoff/core.toml
--only lock,drc,lvs,pex,faults``. Every whole-circuit bench now simulates Magic's capacitance-only extraction
of it, in ``signoff/onaquad.toml`` and in ``signoff/core.toml``. Each mixer has three rows. The mirror row
interleaves M3 and M2 by drain strip (l = 0.18 um, 3 um fingers), with M3's odd finger at its right end. The
CG row above it holds M1's four 6 um fingers, and beside it stand the two switch rows, S1 S2 S2 S1 for tail A
and S3 S3 S4 S4 S4 S4 S3 S3 for tail B. The switches sit on the substrate with their bodies at vss, so the
core has no p-well and no deep n-well any more. The tails reach metal 3 tracks between the rows, Cc lies under
the rows with its top plate on rf, and Rb runs beside it. Each trim unit has its MIM with its own 0.6 um
switch beside it and a tap strip above, and each leg is one to four rows of four units. The I half mirrors the
Q half about the I/Q axis.

Node capacitances come from ``python3 scripts/core_node_caps.py`` at tt, which holds every MOS off (gates
and tails at 0.9 V, trim codes zero) and reads each node's capacitance to everything else at 10 MHz, once on
the schematic and once on ``build/extracted/core.spice`` from ``signoff extract signoff/core.toml core``.

=========  ==============  ==============
Node       Schematic (fF)  Extracted (fF)
=========  ==============  ==============
tail A     20.0            30.7
tail B     49.5            79.8
ip         33.7            65.9
in         33.7            67.9
qp         312.3           352.5
qn         312.3           354.4
=========  ==============  ==============

The schematic has lost its wire-load MIMs, so every figure the extraction adds is wiring. On each gate node
about 11 fF goes to vss along the gate lines, 3.3 fF to the other node of its pair where the lines cross,
about 9 fF to the trim units' own bottom plates under the metal 4 straps, and 1.6 fF to the tails. The Q nodes
carry 5 fF more to lop under the CR capacitor's metal 4 stripe. Tail B gains its track, the jumper to the
switches' track and the coupling of the mirror row's risers to vss.

The downconvert transient at codes zero reads as follows, from ``signoff sim signoff/onaquad.toml downconvert
--corner CORNER --samples 0``, with ``--schematic`` for the schematic column. The tool names the core among
the schematics only in the schematic runs. The phase is the IF phase error, the gate figures are the gate
quadrature and the I/Q gate swing ratio.

=================  ===========  ===========  ===============  ==============
Figure             tt, schem.   tt, extr.    ss_cold, schem.  ss_cold, extr.
=================  ===========  ===========  ===============  ==============
Gain (dB)          8.51         8.09         8.00             6.88
Phase (deg)        -0.16        -1.59        -9.49            -12.75
Quadrature (deg)   -0.08        -0.29        -8.79            -8.45
Gate ratio (dB)    1.53         2.39         1.02             2.01
=================  ===========  ===========  ===============  ==============

The extracted core costs 0.4 dB of gain at tt and 1.1 dB at ss_cold, most likely through tail B's added
capacitance, which takes more of the RF current where the switches are weak. The gates stay within 0.4 degree
of the schematic's quadrature, but the gate ratio grows by 0.9 dB at tt and 1.0 dB at ss_cold, because the
added wiring loads the Q nodes more than the I nodes (40 fF against 33 fF). ``signoff sim signoff/core.toml downconvert --corner CORNER
--samples 0`` gives the same figures for the locked row core_conversion_gain at tt (8.09 dB) and ss_cold
(6.88 dB), and 7.40 and 7.94 dB at ss_hot and ff_hot, all above the 4 dB limit. Those figures came from
the whole downconverter, whose other blocks are not drawn, and the core's own configuration judges only
drawn blocks, so the row now has a bench on the core alone.

The core's own bench
   ``benches/core_alone.py`` simulates the extracted core with everything around it made of ideal
   elements. The LO drive is a sine of 0.75 V peak per side at each split node behind a 10 pF coupling
   capacitor, which gives the gates the whole circuit's swing at tt (0.45 V against 0.46 V), and the LR
   inductors are the same lumped model. The biases vcg, vmir and vg, the IF common mode and the IF load
   come from ``benches/core_bench.csv``, which ``scripts/core_bench_table.py`` writes from the
   bias_point bench of the models configuration at each corner (bias blocks and IF loads as schematics).
   That bench reads the load with the core's output in parallel, so the core's bench first reads the core's
   own output with the LO idle (5.8 kohm differential at tt, 3.0 kohm at ff_hot) and takes it out of the
   load. An ideal common-mode loop holds the pins at the IF common mode. ``signoff sim signoff/core.toml
   downconvert --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` (extracted) read 8.29, 6.89, 7.71 and
   8.29 dB, against 8.29, 7.06, 7.60 and 8.21 dB for the whole downconverter in the CI run of dcc5de3. The
   table must be written again after a change to the bias blocks or the IF loads, since no check compares
   it with them.

Core's own output counted twice
   The first core bench put the table's IF load straight across the pins and read 7.29 dB at tt against
   the whole circuit's 8.29 dB (``signoff sim signoff/core.toml downconvert --corner tt``, extracted),
   because the bias_point bench reads the load with the core's output in parallel, and the core in the
   bench adds its output once more. The deck now reads the core's output with the LO idle first (5.8 kohm
   at tt) and takes it out of the load, and reads 8.29 dB.

Risers of two rows on one via pad
   The CG row's strips stood 0.015 um off the mirror row's, and a CG rf riser and a mirror rf riser met the
   rf track at neighbouring strips, whose via pads stood 0.095 um apart (m2.2). The CG row is now placed so
   that its strips line up with the mirror row's, and pads of one net closer than 0.6 um are joined.

Separate trim bottom plates too close
   With one switch per unit, each unit's bottom plate is a net of its own, and at the old pitch (0.44 um
   between plates) both decks refused them (capm.2b asks 1.2 um between bottom plates, capm.11 1.34 um from a
   MIM to unrelated metal 3). The plates now stand 1.2 um apart, with the margin round each MIM cut to
   0.14 um.

Narrow resistor's implant mask
   Rb at w = 0.35 um got an rpm box 0.75 um wide, under the 1.27 um minimum (rpm.1a). The box is now at
   least 1.27 um wide.

Shorted dummies counted twice
   The first redrawing kept dummy transistors at the row ends with both strips and the gate on the
   neighbouring net. Magic gave each such dummy the whole diffusion of its net once more (as = 34.2 um^2 on
   rf, 18.0 um^2 on each tail B, 6.9 um^2 on each output), while the real fingers kept their own shares. In
   the first extracted downconvert run the core lost 0.7 dB at tt and 1.6 dB at ss_cold. The dummies are now
   poly lines beyond each end of the diffusion, tail B fell from 106.6 to 79.8 fF, and the gain at tt rose
   from 7.81 to 8.10 dB (extracted).

Metal 4 over MIM plates counted as wiring
   Magic adds metal 4 over metal 3 capacitance under a MIM's top-plate metal, although the top plate lies
   between them. With metal 4 over the whole plate the extracted qp carried 12.1 fF to lop, and the gates
   sat 0.85 degree from quadrature at tt (extracted), outside the half-degree row. Each CR capacitor and each
   trim unit now has a metal 4 stripe down its middle (2 um and 0.5 um wide), so qp carries 5.1 fF to lop and
   the gates sit 0.29 degree from quadrature.

Last resize after the drawing
   The node capacitances and the downconvert table above were read on the drawing before the network got
   its Q resistor and the trim units their last sizes (R 200 ohm on both branches, 12.3 nH, units of 6.5
   and 9 fF behind 0.6 um switches). The drawing now follows the final schematic (R_I 190 ohm, R_Q 245 ohm,
   units of 5 and 15 fF, the Q switch 1.2 um wide), and the resistors share their vg end, so the shorter I
   resistor leaves a gap at its gate end. DRC, LVS and extraction pass on it (``signoff run
   signoff/core.toml --only lock,drc,lvs,pex``). The README's results come from the whole run on it.

Gate quadrature off after extraction
   The network was centred on the schematic's gate load. The whole run with the core extracted
   (``signoff run signoff/onaquad.toml`` before commit b94163e) read -0.52 degree of gate quadrature at
   tt, outside the half-degree row, and a gate ratio of 0.80 dB, because the wiring adds about 20 fF on
   each I node and 37 fF on each Q node. Resizing the drawn C and R_Q for that load would have put R_Q at
   312 ohm, outside the plan's 150 to 250 ohm, so the LR inductors, which sit outside the core, take the
   quadrature on the extracted load instead: 15.3 nH. The sizing script now solves the drawn parts on the
   schematic run and L on the extracted run. The downconvert bench then read +0.10 degree (extracted, at
   tt), and so did the CI run of dcc5de3.

Block benches lost their cells when the core became a leaf
   Once the core replaced mixer, lrcr and phase_trim in the cell list, signoff no longer supplied those
   subcircuits, and the cmfb, channel and lo_buffer benches stopped with "unknown subckt". These block
   benches now include the schematic of the part they test (cells/mixer.spice, cells/lrcr.spice), which
   carries no wire-load estimate since the drawing replaced it.

Production procedure
--------------------

The procedure trims a part at 1.8 V and 27 C from image-tone captures (RF 10 MHz below a 2.44175 GHz LO).
It captures at codes zero, then at codes of magnitude 16 on the side that each figure calls for, and fits
one factor to each trim's design curve so that both captures agree with the curves, the cross terms
included (the phase code moves the gain by up to 0.93 dB at code -31). It then inverts the scaled curves
for both codes, rounds to the pair of neighbours with the best predicted image rejection and verifies.
Where the verifying capture leaves more than half a step on a trim, it steps that trim one code, verifies
again and keeps the better capture. The design curves (``onaquad/trim_curves.csv``) come from the trim
bench's log at tt by ``scripts/trim_curves.py``. The trim bench measures the wanted tone at a 20 MHz IF, and
the gain code acts on the IF load only, so its phase is the I pole's lag, which the image tone reports with
the opposite sign and at half the size at 10 MHz.

The table gives the production bench at each corner (``signoff sim signoff/onaquad.toml production
--corner CORNER --samples 0``, extracted core, commit 2188bb8 at tt and ss_hot and ad8146a at ss_cold and
ff_hot, which differ only in when the bench starts its judge). The procedure's figures are at 1.8 V and
27 C on the corner's process and passives, so ss_cold and ss_hot trim alike, and the judged figure is at
the corner's own supply and temperature with the codes held.

=========  =============  =============  ==========  ========  ===========  =========  ===========
Corner     Untrimmed      Untrimmed      Codes       Captures  Trimmed at   Judged at  CPU minutes
           gain (dB)      phase (deg)    gain/phase            27 C (dB)    corner
=========  =============  =============  ==========  ========  ===========  =========  ===========
tt         +0.089         +0.53          -2 / -1     3         48.8         48.8       3.9
ss_cold    +0.067         -8.36          -2 / +11    3         53.3         46.4       6.0
ss_hot     +0.067         -8.36          -2 / +11    3         53.3         39.9       5.9
ff_hot     +0.161         +10.38         -11 / -18   4         53.1         49.6       7.9
=========  =============  =============  ==========  ========  ===========  =========  ===========

At ss_hot the held codes leave -1.16 degrees at 85 C and 1.62 V, which is the network's temperature drift
that the plan's phase budget foresees. At ff_hot the first verifying capture read +0.056 dB at gain code
-10, because the phase code's pull on the gain at code -18 is larger on the ff process than the scaled tt
curve says, and one gain step brought it to -0.016 dB. The judge runs beside the second verifying capture
(two workers, ``PRODUCTION_WORKERS=2``), so that corner took 6.2 minutes of wall time. The positive side
of the phase trim moves 1.41 times its tt curve on the ss process, which the fitted factor takes up.

The bench took 3.9 to 7.9 CPU minutes a corner against the plan's 4, because each transient ran for
190 ns (see below). The ss corners need one transient more than tt for the judge, and ff_hot one
more again for its step. The CPU time moves with the machine's load: a repeat at tt (commit c031bb7) gave
the same figures in 5.4 CPU minutes with other simulations running beside it.

The bench now judges the codes at all three band frequencies (LO 2.400, 2.44175 and 2.4835 GHz, image
tone 10 MHz below each) at the corner's supply and temperature. It prints each frequency's figure, the
centre's as ``image_rejection_db`` for the locked row production_irr, and the worst of the three as
``image_rejection_band_db``, which the project's row production_irr_band holds at 32 dB and the stretch
row production_irr_band_40 at 40 dB. At tt the trim condition is the corner, so the verifying capture
serves as the centre's judge and only the band edges need transients of their own. Each capture fits the
LO products and the offset's drift from 20 to 120 ns (section Benches), so a transient runs 120 ns.

=========  ==========  ===========  =========  =========  =========  ==========  ===========
Corner     Codes       Trimmed at   2.400 GHz  2.44175    2.4835     Transients  CPU minutes
           gain/phase  27 C (dB)    (dB)       GHz (dB)   GHz (dB)
=========  ==========  ===========  =========  =========  =========  ==========  ===========
tt         -2 / -1     55.4         47.3       55.4       56.6       5           7.8
ss_cold    -3 / +10    53.9         53.0       43.8       38.8       6           7.9
ss_hot     -3 / +10    53.9         35.1       38.3       43.6       6           10.3
ff_hot     -12 / -18   58.1         36.2       42.1       55.5       7           10.5
=========  ==========  ===========  =========  =========  =========  ==========  ===========

The table comes from ``signoff sim signoff/onaquad.toml production --corner CORNER --samples 0``
(extracted core, commit e96876b, two workers at ss_hot and one at the other corners, with other
simulations running beside them). The untrimmed figures read +0.096 dB and +0.58 degree on tt, +0.120 dB
and -7.77 degrees on ss and +0.153 dB and +10.43 degrees on ff, and no code sits at a rail. At ff_hot the
verifying capture asked for one more gain step, as before.

A band edge is the worst frequency at every corner. At ss_hot the 2.400 GHz edge holds -2.00 degrees with
the codes held, against -1.38 degrees at the centre, so the network's tilt across the band adds to its
temperature drift, and at ss_cold the 2.4835 GHz edge holds +1.31 degrees against +0.73. At ff_hot the
2.400 GHz edge holds +0.249 dB and -0.69 degree, against +0.124 dB and -0.39 degree at the centre. The
stretch row misses at ss_cold, ss_hot and ff_hot.

IF offset still drifting inside the fit window
   The first captures fitted one IF period from 30 to 130 ns, as the trimmed-part bench did. A 330 ns run
   at tt, codes zero (the production bench's deck run with signoff's ngspice settings), reads the image
   phase error at -0.25 degree in that window against +0.45 degree over 130 to 330 ns, and the gain 0.03 dB
   high. The differential IF offset drifts by about 1 mV for some 90 ns after the LO starts (the same run
   without RF, with plain ngspice settings, shows the same drift). From 90 ns on, one-period fits scatter
   by up to 0.15 degree and 0.02 dB about the long fit. The window now runs from 90 to 190 ns, which costs
   75 to 90 s a transient.

   Rb and Cc (31 ns) looked like the slow part, but the same capture run to 290 ns with Rb a quarter as
   long read the same figures in every window to 0.05 degree (plain ngspice with signoff's start-up file,
   the folder of the production bench at tt, commit acdfa53). In that run the pins' common mode creeps from
   1.041 V (10 to 50 ns) to 1.090 V (250 to 290 ns), 65 mV under vcm, with the mirror gates falling by
   4.5 mV and the tails rising by 6 mV, while the common-mode loop alone crosses unity at 30 MHz with
   24.5 dB of gain below 1.7 MHz (cmfb bench at tt). The mixers' own current falls with it: one M1
   finger from 91.4 to 86.0 uA and one M2 finger from 37.5 to 35.4 uA, the supply current from 9.62 to
   9.16 mA. With vmir, vcg, vg and both vcm nodes held by ideal sources at their late values, the mirror
   gates still fall from 809.0 to 804.2 mV, rf_in still rises by 4.4 mV and the differential IF offset
   moves from -0.11 to +0.22 mV, so the slow part lies in the core's own nodes (mirror gates, rf_in and
   the tails), not in the bias blocks or their filters. Nor is it the integration or the input
   capacitor: Gear integration, a 5 ps step and a 5 pF input capacitor each leave the mirror gates'
   and rf_in's creep within 0.5 mV of the first run (the differential offset itself sits up to 0.2 mV
   apart between Gear and the trapezoidal rule, and drifts alike). It is not found yet, and one-period
   fits still scatter by about 0.3 degree between windows after 90 ns.

   The fit now takes the drift as a quadratic in time beside the tone, and the window runs from 20 to
   120 ns. From 20 ns the phase error is still moving, most at -40 C (section Benches, IF offset drift
   inside the fit windows), so the figures from this window are not settled figures.

Cross terms read past the rail
   For a part 22 degrees off, the gain solve took the phase code's pull on the gain at code -62, where the
   phase solve had asked to go, and put the gain code at -29 with 0.83 dB left (pytest). The cross terms
   are now read at the code that the part can take, so the gain code lands at -16 within a step.

Trimmed parts under mismatch at the hot corners
   ``make production-mismatch`` trims a part on each of 8 mismatch seeds at ss_hot and ff_hot by the
   production procedure at 1.8 V and 27 C and judges it at the corner at the three band frequencies, on
   transistors with the core extracted (run on commit b11af4f, whose circuit and figures the later
   benches keep). The table in the datasheet, section Image rejection, holds every part. At ff_hot the
   worst of the band lies between 35.2 and 38.6 dB over the seeds (36.2 dB for the nominal part). At
   ss_hot seven seeds read 35.3 to 38.1 dB and seed 6 reads 27.8 dB, under the 32 dB limit.

   Seed 6 trims well: at 1.8 V and 27 C its codes (gain -18, phase +10) leave 0.009 dB and 0.21 degree,
   54.5 dB. At the corner (1.62 V, 85 C) the same codes leave -0.65 dB and -1.5 to -2.1 degrees. The
   phase part is the nominal part's (-1.4 to -2.0 degrees, the network's drift and tilt), and the gain
   part is the seed's own. Its untrimmed gain imbalance, from captures at codes zero with its header
   rerun in plain ngspice with signoff's start-up file, is +0.579 dB at 1.8 V and 27 C, +0.662 dB at
   1.62 V and 27 C and +0.169 dB at 1.62 V and 85 C, where the nominal part's moves by about 0.03 dB.
   So the seed's mismatch gives a gain imbalance that falls by 0.49 dB from 27 C to 85 C, and a gain
   code set at 27 C cannot hold it. Its second capture also saw the probe codes move the imbalance by
   only 0.54 of what the procedure expects (0.91 for the nominal part), which the procedure followed. Which
   device group's mismatch moves with temperature is not found yet (``make mismatch-groups`` runs at tt
   and 27 C only), and the miss stands in the pending list.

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
   both sides, or a stiffer network). The second release's figures are under Mixer in the second
   release.

Mismatch by device group
   ``make mismatch-groups`` runs the downconvert bench with 8 fixed seeds at tt, once with every device
   varying and once for each group alone (the document "Mismatch by device group", schematic). Over all
   devices the untrimmed error spreads by 0.25 degree and 0.084 dB (one standard deviation). The three
   largest contributors to the phase are the CG device and the mirror (0.16 degree), the LR-CR network
   (0.13 degree) and the mixer bias replicas (0.07 degree); to the gain, the CG device and the mirror
   (0.073 dB), the IF loads with their CMFB (0.030 dB) and the LO buffer with the bias (0.016 dB). The
   first cut spread by -4.0 to +5.2 degrees and -0.57 to +1.34 dB. Two cuts at the source brought it
   down: one replica output for both mixers' CG gates and mirror gates instead of one each (the replicas
   alone had spread the gain from -1.08 to +1.44 dB), and the switches out of their p-wells. The spread
   left is below a tenth of the trim's cover margin, so nothing more was cut.

Rows open at the end of the second release
------------------------------------------

These rows of the project's own were missed on the schematic after three recorded attempts each; the
last paragraph of each gives where they stand now.
Their figures are from ``signoff sim signoff/onaquad.toml downconvert lo_drive channel cmfb match startup
lo_buffer --corner tt,ss_cold,ss_hot,ff_hot --samples 0``, schematic, and they stand in ``signoff/pending``.

Gain per volt of gate swing (``channel_gain_per_volt``, at most 1 dB per volt)
   Best figure 7.9 dB per volt (ss_cold), worst 11.7 dB per volt (ss_hot). The three attempts were:

   1. The first release's quad in isolated p-wells read 4.7 dB per volt of LO amplitude over 0.26 to
      0.4 V, but 54 degrees per volt of phase (channel bench of the first release).
   2. The rebuilt quad in p-wells with the pw2dn junction on its tails read 32.7 degrees per volt, and on
      the substrate 7.5 degrees per volt, with the gain moving 8 to 12 dB per volt.
   3. Switches twice as wide halved the gain figure (5.2 dB per volt at ss_cold) but put 62 fF of switch
      gate on each node, over the gate budget.

   Most of the change lies between 0.2 and 0.4 V of swing, where a switch pair with about 0.15 V of
   overdrive still shares its tail current for a good part of each cycle; between 0.4 and 0.6 V it is
   about 3 dB per volt. Holding 1 dB per volt down to 0.2 V needs switches at a far lower current density,
   which the gate budget does not allow. At codes zero we no longer rely on this figure: the network
   gives both gates the same swing (Gates unequal in swing, above), so the two channels move together
   with the LO level, which is what the lo_drive rows measure. A phase code lowers one side's swing, so
   a trimmed part's gain balance still rests on it (datasheet, section Pins).

   With the core extracted the model bench's channel runs read 8.8 dB per volt at tt and 20.3 at ff_hot
   (commit d551177). The bias spread and the mixers at 1.35 times (Bias current spread over the corners,
   section Bias and top level) were made for the phase slope, and they raise the switches' overdrive:
   13.0 dB per volt at tt, 8.9 at ss_cold, 16.3 at ss_hot and 20.4 at ff_hot (``signoff sim
   signoff/onaquad.toml model``, worktree of c6191ab with the change).

LO drive (``lo_drive_ratio``, at most 0.05 dB, and ``lo_drive_phase``, at most 1 degree)
   Best figures 0.018 dB and 0.14 degree (ss_hot), worst 0.068 dB and 1.06 degrees (ss_cold, LO 3 dB up),
   and 0.063 dB at tt. The attempts:

   1. First release: 0.107 dB and 3.8 degrees at tt.
   2. Rebuilt mixers on the first centred network (gates 2.9 dB apart): 0.025 dB at tt, 0.16 dB at
      ss_cold, 0.11 dB at ss_hot and 0.33 dB at ff_hot, the phase within 0.7 degree. Recentred for the
      new gate load (gates 1.8 dB apart): 0.40 dB at ff_hot.
   3. The network with equal gate swings: 0.040 dB at ff_hot and 0.018 dB at ss_hot, 0.063 dB at tt and
      0.068 dB at ss_cold; the phase within 0.21 degree except at ss_cold, 1.06 degrees for LO 3 dB up.

   The gates are equal only at tt. At ss_cold the res and cap corners turn the network by -8 degrees and
   leave the gates' swings 0.41 to 0.51 V apart per side, and at +3 dBm the switch gates' load changes
   with swing, so the balance moves with the LO level. These rows run at codes zero. A trimmed part's
   phase code puts its capacitance on one side's gates and lowers their swing, so its balance moves with
   the LO level by far more. The part trimmed at ff_hot (gain -12, phase -18, which load the Q gates)
   reads 36.1 and 42.0 dB at 2.400 and 2.44175 GHz with the LO at 0 dBm, and 23.4 and 25.7 dB with it at
   -3 dBm, under the 32 dB of the main figure. Its image-tone gain imbalance moves from +0.25 to +1.17 dB
   and from +0.13 to +0.90 dB, and its phase error by 0.02 degree. The 0 dBm figures are ``signoff sim
   signoff/onaquad.toml production --corner ff_hot --samples 0`` on commit 2fdcafe, and the -3 dBm ones
   its judging decks rerun with plain ngspice and signoff's start-up file, the LO's EMF scaled by 3 dB
   (schematic blocks, core extracted). The figures after trim therefore hold at the 0 dBm at which the
   part was trimmed (datasheet, section Pins), and the crossings' trimmed parts, which run at 0 dBm, show
   none of this.

   With the core extracted the ratio read 0.147 dB at ss_cold, 0.143 at ff_hot, 0.071 at ss_hot and 0.046
   at tt, and the phase 1.03 degrees at ss_cold (CI runs of dcc5de3 and fbe1501). A fourth attempt, the
   bias spread and the mixers 1.35 times (Bias current spread over the corners, section Bias and top
   level), reads 0.009 dB and 0.84 degree at ss_cold, 0.017 dB and 0.39 degree at tt, 0.143 dB and 0.35
   degree at ss_hot and 0.089 dB and 0.51 degree at ff_hot (``signoff sim signoff/onaquad.toml lo_drive
   --corner CORNER --samples 0``, extracted core, worktree of c6191ab with the change). The phase row is
   now met at every corner. The ratio moves for LO 3 dB down at the hot corners, where the gates sit near
   0.3 V and the switches lose 16 to 20 dB per volt there: ss_hot's M1 went from 337 to 492 uA, and its
   gain slope from 9.7 to 16.3 dB per volt, so the unequal gate swings of the ss corners now show at
   ss_hot rather than at ss_cold.

Stretch rows at the end of the fourth release
---------------------------------------------

The specification's stretch figure of 40 dB after trim is held by two rows at every corner, both missed
after three recorded attempts: ``production_irr_band_40`` (the production bench's part on transistors,
worst of 2.400, 2.44175 and 2.4835 GHz) and ``image_rejection_40`` (the model's part). Their figures are
from the CI run named in the README, with the core extracted.

Best figures
   On transistors 47.3 dB at tt, 38.8 dB at ss_cold, 36.2 dB at ff_hot and 35.1 dB at ss_hot, each at a
   band edge. On the model, which now agrees with the transistors within 0.03 dB and 0.25 degree at all
   three frequencies (section Model), 47.5, 38.8, 35.6 and 35.3 dB. At ss_hot the part trimmed at 1.8 V
   and 27 C carries -2.0 degrees at 2.400 GHz and -1.4 at the centre, where 40 dB allows about 1.1
   degrees: the network's drift to 85 C takes about 1.1 degrees and its tilt across the band about 0.6
   (section Production procedure).

Attempts
   All three compensate the network's drift, which the plan's section Temperature compensation names as
   the way to 40 dB (section Quadrature network):

   1. A PMOS varactor on each I gate node behind a MIM, its well and gate biased from the bias block:
      the gates within 0.17 to 0.31 degree of their trim, the IF phase error within 1.08, 0.61 and 0.48
      degree on ss, tt and ff.
   2. The same with a lower swing across the varactor and its well bias following temperature: the
      same drift at the gates and in the IF, and the largest Q code 1 mV above its 0.2 V floor at ss_hot.
   3. The LO buffer at 1.25 times its current and a W = 90 um varactor behind a 7 um MIM: the gates within
      0.09 degree and the IF phase error within 0.16 degree at tt, but 0.68 degree at ss and 0.30 at ff,
      and the largest Q code at 0.196 V at ss_hot.

   None holds 0.2 degree on every process, so none went into the circuit and none was judged by the
   production procedure. The varactor's swing over temperature falls from ss to ff while the network's
   need rises with R, so a fourth attempt needs a bias whose slope follows res_high_po, and less fixed
   load on the I nodes so that the largest code keeps its gate swing.

Trim search
-----------

The trim search finds both codes in the field from a test tone at the RF port. A detector on
transistors turns the IF pins into two decisions and a tone flag, and a SystemVerilog SAR sets the
gain code, the phase code and the gain code again from them, sign first. The SAR also drives the
detector's chop and ends a search that finds no tone.

Detector
   The detector chops its inputs so that the offsets of everything up to the decision cancel. With
   CHOP low the I preamplifier takes (IFI_P, IFI_N) and the Q preamplifier (IFQ_P, IFQ_N). With CHOP
   high the I preamplifier takes (IFQ_P, IFQ_N) and the Q preamplifier (IFI_N, IFI_P), which is the
   rotation (I, Q) to (Q, -I). Both decisions then change sign, while every offset of the preamplifiers,
   squarers and first stages keeps its sign, and the preamplifiers' gain mismatch cancels between the
   two phases. For example, a mirror whose offset reads 27 mV now carries the imbalance as a square wave
   of a few mV at the chop rate riding on that 27 mV.

   Each preamplifier (NMOS, gain 2.6, 16 uA at tt) drives four squarers through capacitors, two 150 fF
   capacitors on each squarer gate. One squarer sees I, one Q, one I + Q and one I - Q. Each squarer is
   a PMOS pair near weak inversion, whose drain current rises with the amplitude it sees. The amplitude
   decision compares the I and Q squarers, and the quadrature decision compares I - Q against I + Q,
   because the two sums have equal amplitude at exactly 90 degrees whatever the gain imbalance. Each
   pair of squarers feeds an NMOS mirror with a 600 kohm span resistor between its two nodes, so the
   squarers' difference stays a differential voltage, and 1 pF on each node filters the ripple at
   twice the IF.

   Behind each first stage, three AC-coupled gain stages amplify the chopped difference: two NMOS pairs
   loaded by resistors to the supply (gain about 15 each) and one PMOS pair loaded by resistors to ground
   (gain about 5), whose output sits near 0.25 V. The couplings remove every offset ahead of them. A
   commutator of transmission gates undoes the chop, so the signal becomes a level again and the last
   stage's own offset becomes a square wave, which the filter behind it averages (1.2 Mohm a side, 1 pF
   across, 2.6 us for the difference). The comparator is a PMOS pair on an NMOS mirror, and two
   inverters drive the output. The comparator's offset reaches the input divided by the gain ahead of the
   commutator, and that gain is what sets the residual under mismatch.

   Each IF pin reaches the chop through 2 pF into 200 kohm returned to an internal level at 0.70 of the
   supply. The two pairs' common modes differ by their CM loops' mismatch (60 mV at codes zero on seed 1
   at tt, read from the operating point of a whole-circuit capture), and a preamplifier's gain follows
   its input level, so the I signal was amplified at one level and the Q signal at another in both chop
   phases, which the chop cannot take out. The coupling's corner (400 kHz) leads every pin by 2.3
   degrees at 10 MHz alike, and its 2 pF keeps the charge that a chop edge shares with a preamplifier
   gate small.

   The chop switches are transmission gates. Each input sees one closed and one open switch in either
   phase, so its load does not move with CHOP. The two phases come from cross-coupled NANDs, so one opens
   before the other closes and the I and Q pins are never joined. While SEARCH_EN is low the switches sit
   in phase 0, the reference is cut, both biases go to their off rails and every output is low.

   TONE is high while the IF pins carry a tone. The I preamplifier, which carries I or Q in either phase,
   drives two more NMOS stages at the IF (couplings of 100 ns, so a step at a chop edge is forgotten
   quickly) and a rectifier pair in weak inversion. The rectifier's mean current is compared with four
   times its idle current through a PMOS mirror onto a 1 pF node. Mismatch cannot fake a ratio of four,
   and the LO feedthrough (about 23 mV at 2.44 GHz) reaches the rectifier about 90 dB below a 10 MHz
   tone of the same size (38.1 dB against -51.7 dB at tt, 32.1 dB against -56.0 dB at ss_hot, .ac from
   the IF pins to the rectifier's gates, schematic, a deck of the detector alone), so it fakes far less
   than the threshold.

   ==============  ===========  ================================================================
   Port            Direction    Description
   ==============  ===========  ================================================================
   IFI_P, IFI_N    input        I IF pins
   IFQ_P, IFQ_N    input        Q IF pins
   SEARCH_EN       input        high while a search runs, low for leakage only and low outputs
   CHOP            input        CMOS square wave from the search logic, CLK/64 (156.25 kHz)
   I_ABOVE_Q       output       high when the I amplitude is above the Q amplitude
   PHASE_ABOVE_90  output       high when the I/Q phase is above 90 degrees (positive phase error)
   TONE            output       high while the IF pins carry a tone
   ==============  ===========  ================================================================

   The chop rate stays at CLK/64. A decision window of 384 clocks holds six chop periods, and the filter
   settles within about 14 us at tt and 27 us at ss_hot after a step, so the decision is settled when the
   window ends. A slower chop (CLK/128) would need a longer filter, which the decision time at ss_hot
   cannot spare.

   ===========================  ==================================  ===============================================
   Part                         Size                                Reason
   ===========================  ==================================  ===============================================
   input coupling               2 pF, 200 kohm to 0.70 of VDD       blocks the pairs' levels; 2 pF against the
                                                                    charge a chop edge shares
   chop switch                  NMOS 1/0.15, PMOS 3/0.15            both halves conduct at 1.15 V at ss_cold
   first-stage span and filter  600 kohm, 1 pF a node               twice the old span for gain at ss_hot, same
                                                                    ripple pole (0.26 MHz)
   coupling                     0.5 pF, 4 Mohm                      2 us, settles within a chop period after the
                                                                    enable, costs about 15 % of the gain
   NMOS gain stage              tail 10/1, pair 4/0.5, 360 kohm     2 uA a side in weak inversion, 0.55 V drop at
                                loads, 150 fF across                ss_cold, pole near 1.5 MHz against the ripple
   PMOS gain stage              tail 20/1, pair 20/0.5, 300 kohm    output near 0.25 V for the comparator, tail
                                loads                               keeps 0.3 V at ss_cold
   filter                       1.2 Mohm a side, 1 pF across        2.6 us, the decision time at ss_hot
   comparator                   tail 20/1, pair 40/1, mirror 8/1    matching, input low enough for 1.62 V
   tone stages                  pairs 16/0.5, 180 and 45 kohm       gain at 10 MHz, the second clips near 0.37 V
   rectifier                    4/1 at a 40/1 diode at 0.8 uA       weak inversion, so the mean current grows
                                                                    exponentially with the swing
   ===========================  ==================================  ===============================================

   The bench drives ideal tones of 20 mV differential amplitude at 10 MHz (about what the IF pins carry
   for an RF tone of -30 dBm) in the wanted-tone sense (phi_I - phi_Q = 90 degrees plus the error)
   through 375 ohm with the pins' 2 pF, the I pair at a common mode of 1.12 V and the Q pair at 1.18 V,
   and CHOP from a pulse source through 1 kohm with 1 ns edges at CLK/64. It ramps each imbalance slowly
   through zero and back and takes the offset as the mean of the last crossing on each ramp, so that a
   transient just after the step into a ramp is not taken for the crossing. The decision time is the
   slowest of four steps, from far on one side (1.5 dB or 12 degrees) to half a step on the other and
   back. TONE must be high with the nominal tone and low 13 us after the tone stops, and these two cases
   count in the wrong decisions. The deck runs the sparse solver, because KLU took about three Newton
   iterations a step more while CHOP was high. The figures are from the schematic, by ``signoff sim
   signoff/onaquad.toml detector --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` on the circuit of commit
   82252d1, and the CI run of 82252d1 read the same.
   The tone threshold is the amplitude at which TONE rose while the tone grew by 0.25 mV/us with both
   imbalances at zero (a deck of the detector alone, outside signoff, schematic, commit 0484cc4, before
   the input coupling went in; it was not measured again).

   =======  ================  ==================  ==================  ================  ===============  ================
   Corner   Gain offset (dB)  Phase offset (deg)  Decision time (us)  Off current (nA)  On current (uA)  Tone threshold
                                                                                                         (mV)
   =======  ================  ==================  ==================  ================  ===============  ================
   tt       0.0040            0.031               13.6                2.6               109              4.5
   ss_cold  0.0032            0.043               14.3                0.18              79               4.6
   ss_hot   0.0121            0.184               26.6                7.0               84               12.0
   ff_hot   0.0102            -0.054              10.3                389               159              4.6
   =======  ================  ==================  ==================  ================  ===============  ================

   Every decision at 0.3 dB and 3 degrees on either side was right at every corner, and so was TONE.
   With the kit's mismatch at tt (``signoff sim signoff/onaquad.toml detector --corner tt --samples 8
   -j 4``, schematic, circuit of commit 82252d1, the same in its CI run) the eight seeds read:

   ====  ================  ==================
   Seed  Gain offset (dB)  Phase offset (deg)
   ====  ================  ==================
   1     0.0029            0.034
   2     0.0040            0.032
   3     0.0032            -0.049
   4     0.0076            -0.053
   5     0.0013            -0.046
   6     0.0033            -0.047
   7     0.0047            0.042
   8     0.0031            0.028
   ====  ================  ==================

   Their spread is what the chop leaves referred to the input: a standard deviation of 0.0018 dB and
   0.044 degree, about the tenth of the trim's half step (0.004 dB and 0.04 degree) that we aimed for, and
   not below it. The crossings fall on the chop's rhythm, since the decision settles once a chop period,
   and the phase ramp moves 0.16 degree in half a period, so part of that spread is the bench's resolution.
   The offsets without mismatch stay under a third of the limits except at ss_hot, where the chain's gain
   is about a third of that at tt (hot squarers and pairs have lower gm/ID) and the phase offset reads
   0.18 degree. The off current is leakage, most of it at ff_hot in the wide squarer, tail and bias
   devices.

   The search's test tone is an image tone, where phi_I - phi_Q = -(90 degrees plus the error), and the
   phase decision is not symmetric between the two senses. The bench's deck at ff_hot with its Q tones
   turned to the image sense (signoff's deck rerun with plain ngspice and signoff's start-up file,
   schematic, commit 2fdcafe) puts the phase decision's flip at +0.92 degree by the bench's ramps, where
   the wanted tone reads -0.054 degree, and the gain decision's at -0.004 dB. Held at +0.4 degree and
   -0.3 dB from the enable, the phase decision reads wrong at the end of every chop period from the third
   on, where the wanted-tone deck reads right at every one. After the bench's step from -12 to
   +0.4 degree it starts to toggle with the chop 12.8 us later and is still wrong at the end of every
   chop period up to the step back, 32 us after the step, so the detector_decision_time row does not
   bound an image-tone decision. The model bench's search takes the detector at 0.4 degree either way, so
   an offset of this size lies outside what it covers. Why the two senses differ is not found yet, and the
   other corners were not run with the image tone. No fix is tried yet, and the miss stands in the pending
   list (detector_image_tone).

   The detector adds 34 fF to each IF pin with the search on (either chop phase) and 27 fF with it off,
   in parallel with about 220 kohm through the coupling's return, and no DC current, since the
   coupling blocks it (.ac at 10 MHz, tt, schematic, a deck of the detector alone). That is 1.7 % of the
   pins' 2 pF and 0.2 % of their 1 kohm differential load, the same on all four pins, and well inside
   the 50 fF budget. The downconvert bench at tt reads 9.6633 dB of conversion gain against 9.6772 dB
   before the coupling, the same gain imbalance (0.1267 dB) and 0.5669 against 0.5671 degree of phase
   error (``signoff sim signoff/onaquad.toml downconvert --corner tt --samples 0``).

Search logic
   The SAR finds the gain code, then the phase code, then the gain code again, because the phase code
   pulls the gain (by about a gain step or more at ff_hot). Each pass starts at code zero and takes the
   sign at magnitude zero, then bit 4 down to bit 0, and then one more decision that picks the nearer of
   the last two codes. A set decision asks for a lower code. The sign is its inverse, and a trial bit
   stays when the decision still asks to move the same way (decision XOR sign). The phase bank sits at
   code zero during the first gain pass, and the phase code found stays on its bank during the second.

   The logic also drives the detector's chop. CHOP is a square wave that toggles every ``CHOP_CLOCKS``
   (32 clocks, so a 156 kHz chop at 10 MHz) while a search runs, and it is low otherwise. Each decision
   window lasts ``SETTLE_CLOCKS`` (384 clocks, six chop periods, 38.4 us) and starts on a rising edge of
   CHOP, together with the new trial code. The decision is read on the window's last clock, through a
   two-flop synchroniser, so the detector must settle and average within the window. The chop and its
   windows run free from the search's start, and the logic refuses to elaborate unless a window holds
   whole chop periods and a chop half-period whole dither periods.

   A SAR on sign decisions stops beside the null, on the side where the error kept its sign, and can
   leave a whole step. We call its result c and the code one step further in the direction the search
   was moving c'. Since c' is on the other side of the null, the detector cannot compare the two
   magnitudes directly, so during the extra decision the bank alternates between c and c' every
   ``DITHER_CLOCKS`` (2 clocks). Each code then gets 16 of the 32 clocks of every chop half-period, and
   the detector, which averages, reports the sign of the mean of the two errors. If the mean still asks
   to move the same way, the error at c' is the smaller one and c' is kept, otherwise c stays. For
   example, a gain error of +0.01 dB at c = -7 and -0.06 dB at c' = -8 gives a mean of -0.025 dB, which
   asks for a higher code, so -7 stays. The neighbour is the magnitude plus one with the same sign, so
   a pass that ends at magnitude zero tries -1 or +1 as its sign decision chose, and the crossing through
   zero needs no special case. At a rail (magnitude 31 with the search asking for more) there is no
   neighbour, and the pass ends without the extra decision. A search therefore takes 21 decisions, or
   one fewer for each pass that ends at a rail, and 21 times 384 clocks is 806.4 us at 10 MHz (plus two
   clocks for START's synchroniser).

   TONE comes from the detector and is high while the IF carries a tone. It passes two flops like the
   decisions and is sampled with every decision. A search that sees TONE low at a decision ends at once,
   with DONE and NO_TONE high and the codes it had before START back on the banks. The first decision
   comes 38.4 us after START, so a missing tone is reported that soon.

   The trial codes are kept apart from the committed codes. During a search the banks take the trial
   codes (and the dithered pair in the extra decisions), and only a search that ends with a tone commits
   them. RESET clears the committed codes, and nothing else does. With SEARCH_EN low the banks take the
   pins, and the committed codes come back when SEARCH_EN rises again. A search that SEARCH_EN ends, or
   that finds no tone, keeps the committed codes. START is ignored while SEARCH_EN is low, and since
   START is taken on its rising edge, a START still high when SEARCH_EN rises does not begin a search
   either.

   The search leaves at most half a step from the null as the detector sees it, so the detector's own
   offset adds to that. Note that the second gain pass moves the I lag by 0.4 degree per dB, so the phase
   code, found before it, can end one step from the nearer code at the final gain code (one case of the
   bench below, 0.55 dB and -4.3 degrees, where the gain moved by two codes).

   ==================  =========  =============================================================================
   Port                Direction  Description
   ==================  =========  =============================================================================
   CLK                 input      10 MHz, which the window and chop counts assume
   RESET               input      synchronous, active high, clears the committed codes
   SEARCH_EN           input      the banks take the committed or trial codes while high, the pins while low
   START               input      a rising edge begins a search while SEARCH_EN is high and none runs
   DONE                output     high from the end of a search until START or SEARCH_EN low
   NO_TONE             output     high with DONE after a search that saw TONE low, low otherwise
   I_ABOVE_Q           input      the detector's amplitude decision
   PHASE_ABOVE_90      input      the detector's quadrature decision
   TONE                input      the detector's tone flag, high while the IF carries a tone
   CHOP                output     the detector's chop, toggling every 32 clocks in a search, low otherwise
   GAIN_PIN[5:0]       input      GAIN_S, GAIN4 to GAIN0
   PHASE_PIN[5:0]      input      PHASE_S, PHASE4 to PHASE0
   GAIN_CODE[5:0]      output     sign and magnitude to the I channel's gain trim
   PHASE_CODE[5:0]     output     sign and magnitude to the phase trim banks
   ==================  =========  =============================================================================

   At the top the detector's IF inputs join the IF pins, its SEARCH_EN and the SAR's join the
   SEARCH_EN pin, the SAR's CHOP drives the detector's CHOP, and the detector's I_ABOVE_Q,
   PHASE_ABOVE_90 and TONE drive the SAR. The GAIN and PHASE pins go to the SAR's pin inputs, and
   GAIN_CODE and PHASE_CODE take their place at the I IF load and the core. NO_TONE is a pin of the
   macro. The analog top (``cells/onaquad.spice``) holds the detector, with SEARCH_EN, CHOP, I_ABOVE_Q,
   PHASE_ABOVE_90 and TONE as its last five ports (so its port list for the logic,
   ``rtl/onaquad_analog.sv``), and every whole-circuit bench carries the detector's off-state load on
   the IF pins, with SEARCH_EN and CHOP tied low. The macro as delivered is ``rtl/onaquad_macro.sv``,
   which joins the analog top and the SAR, and ``make macro`` elaborates it with Icarus and Yosys. The
   benches drive the analog top's trim pins directly, as the banks see them with SEARCH_EN low.

   The bench (``make search-bench``) runs the SAR around a model of the downconverter and detector. The
   model has a known imbalance, the trims' curved steps as the trim bench measured them at tt, 0.4 degree
   of I lag per dB of gain code, and a pull of the phase code on the gain (0.012 dB per phase code, of
   either sign, or none). Its detector adds an offset of 1 dB and 8 degrees ahead of the chop, which only
   a CHOP that toggles in whole windows takes out, and its residual offsets sit at the detector rows'
   limits (0.04 dB and 0.4 degree) on either side. It integrates the demodulated error over each chop
   half-period and reports the sign of the sum of the last ten at every chop edge, so the search reads
   the mean over the second to the eleventh half-period of each window. A decision between c and c'
   then sees the mean of the two errors.

   Each converged search is checked pass by pass against the nearer of the two codes around the null of
   the error as the detector sees it (error minus offset), with the other code as the search had it in
   that pass. The first gain pass is read from the gain code during the phase pass. Each search must
   also take 21 decisions less one for each pass that ends at a rail. The bench counts decisions as
   CHOP's rising edges over six, and checks that every high half-period of CHOP lasts 32 clocks and
   that the banks hold one pair of codes, or two for 16 clocks each, in every whole half-period. The
   other searches cover a START during a search (the first case), no tone at the first decision (one
   decision, NO_TONE high, codes kept), a tone lost in the phase pass (ten decisions, codes kept),
   SEARCH_EN falling in a search and rising again (codes kept), a START while SEARCH_EN is low and one
   held high while SEARCH_EN rises (no search), and a START held high (one search). After every search
   SEARCH_EN falls and rises once, the pins must reach the banks while it is low, and the committed codes
   must come back. The bench reports ``failures = 0`` over 21 searches (``signoff sim
   signoff/onaquad.toml search_bench --corner tt``, commit 2bb5f7f). The converged cases gave these codes
   and residuals (left as the detector sees them, model):

   =========  ===========  ==================  ==============  ==========  ==========  =========  ==========  =========
   Gain (dB)  Phase (deg)  Offsets (dB / deg)  Pull (dB/code)  Gain codes  Phase code  Left (dB)  Left (deg)  Decisions
   =========  ===========  ==================  ==============  ==========  ==========  =========  ==========  =========
   0.900      6.20         +0.04 / +0.4        +0.012          -14 / -12   -10         +0.0248    -0.149      21
   -0.700     -9.10        -0.04 / -0.4        -0.012          8 / 10      17          -0.0386    -0.127      21
   0.550      -4.30        +0.04 / -0.4        -0.012          -9 / -7     7           +0.0164    -0.261      21
   -0.450     5.10         -0.04 / +0.4        +0.012          5 / 6       -7          +0.0096    -0.021      21
   0.030      -0.30        +0.04 / +0.4        0               0 / 0       1           -0.0100    -0.220      21
   -0.020     0.20         -0.04 / -0.4        0               0 / 0       -1          +0.0200    -0.090      21
   0.000      0.00         0 / 0               0               0 / 0       0           +0.0000    +0.000      21
   0.300      12.00        0 / 0               +0.012          -5 / 0      -23         +0.0240    -0.134      21
   0.300      12.00        0 / 0               -0.012          -5 / -10    -23         -0.0156    +0.103      21
   -0.200     -10.50       +0.04 / -0.4        +0.012          3 / 0       19          -0.0120    -0.045      21
   -0.200     -10.50       -0.04 / +0.4        -0.012          2 / 5       21          +0.0095    +0.159      21
   1.950      -13.80       +0.04 / -0.4        0               -30 / -30   23          +0.0040    -0.215      21
   -2.250     16.90        -0.04 / +0.4        0               29 / 29     -31         -0.0103    +1.097      20
   3.000      20.00        0 / 0               +0.012          -31 / -31   -31         +0.6517    +6.267      18
   -2.800     -19.00       0 / 0               -0.012          31 / 31     31          -0.8423    -2.510      18
   0.500      3.00         -0.04 / +0.4        +0.012          -9 / -8     -4          +0.0222    +0.117      21
   -0.600     2.50         +0.04 / -0.4        -0.012          8 / 7       -4          -0.0069    -0.005      21
   -1.400     -6.00        +0.04 / +0.4        -0.012          18 / 20     14          -0.0276    +0.185      21
   =========  ===========  ==================  ==============  ==========  ==========  =========  ==========  =========

   The first case had a START in the middle of its search. The rows at 3 dB and 20 degrees and at -2.8 dB
   and -19 degrees end at both rails of both trims, with 18 decisions, and the row at -2.25 dB ends at
   the phase rail with 20. The residuals away from the rails stay within 0.039 dB and 0.261 degree of
   the null as the detector sees it. The case at 0.3 dB and 12 degrees shows the pull, which moves the
   second gain pass five codes from the first, to either side as the pull's sign says.

   The planted fault (``tests/faults/sign_bit_inverted.patch``, the sign bit taken from the decision
   instead of its inverse) makes the bench report ``failures = 51`` on a copy of the tree with the patch
   applied (``make search-bench``). The reset test (``make search-reset``) counts unknown bits on DONE,
   NO_TONE, CHOP and both codes after a synchronous reset, through a whole search with a window of 8
   clocks, and through a search without a tone. It reports ``unknown_outputs = 0`` (``signoff sim
   signoff/onaquad.toml search_reset --corner tt``, commit 2bb5f7f).

   The flow (``make search-flow``, about 200 s of CPU on one core) synthesises with slang to 476 cells
   (69 flops), and places and routes them on sky130hd. The routed design holds 688 instances, of which
   172 are tap cells and 55 timing-repair buffers, in a core of 12,722 um^2. With one corner loaded at a
   time and a 5 % derate the routed design reports these figures (``signoff sim signoff/onaquad.toml
   search_flow --corner tt``, commit 2bb5f7f):

   =============================  ===================  ==================  =================
   Corner                         Routing violations   Setup slack (ns)    Hold slack (ns)
   =============================  ===================  ==================  =================
   slow (ss, 100 C, 1.60 V)       0                    57.733              0.816
   fast (ff, -40 C, 1.95 V)       0                    59.238              0.246
   =============================  ===================  ==================  =================

Search on transistors
   ``make search-transistors`` runs one whole search on transistors with the core extracted, on mismatch
   seed 1 at tt and seed 6 at ss_hot, at each corner's own supply and temperature, with the image tone
   at LO 2.44175 GHz. A search of 0.81 ms as one whole-circuit transient would take some 78 CPU hours, so
   the SAR runs in the loop harness of the search in CI (below), and each decision comes from the
   transistor detector fed with whole-circuit captures at the codes that the window held
   (``benches/search_transistors.py``, through ``benches/field.toml``). A code pair is captured once, as
   the production bench captures (120 ns, image tone), and the detector deck then replays each pin's
   capture for two windows of 384 clocks, the previous decision's codes and then this one's, with CHOP
   from a pulse source as the SAR drives it, and reads the decision at the second window's end. A dither
   window replays its two codes in turn every 2 clocks. Beside the search, the production procedure runs
   on the same part, and both pairs of codes are judged at the three band frequencies at the corner.

   The replay keeps what the detector's decisions rest on and leaves out the rest, as follows. Each pin
   is replayed as its fitted IF tone and harmonics up to the fifth, common-mode content included (the two
   pins of a pair carry a large 10 MHz common-mode part, which the bench's ideal tones do not), fitted
   beside the LO products and a quadratic drift as the procedure fits the tone. The LO products (23 mV of
   feedthrough) are left out. The .ac of the detector alone puts 2.44 GHz about 90 dB below 10 MHz at
   the tone rectifier; the same for the squarers was not run. The pins' DC is left out too, and each
   pin sits at the settled IF common mode of the bias_point bench, because the captures' DC is still
   settling at 120 ns and the detector's input coupling blocks DC. Replaying the captures' DC put the
   two pairs 60 to 65 mV apart, which stuck the first chopped detector's amplitude decision and found
   the need for that coupling (Detector, above). The captures are taken with the detector off, and the
   replay drives the detector through 375 ohm and 2 pF per pin, so its on-state load (7 fF more than off,
   the same on every pin) acts through the pins' impedance. The bank's switching at a code change and at
   each dither step is not replayed. The detector deck draws its own mismatch with the seed, so it is a
   mismatch sample of its own rather than the whole circuit's detector. A decision is counted wrong when
   it disagrees with the sign of the captures' own figures beyond half a step (0.04 dB or 0.4 degree).

   The figures are from ``make search-transistors`` with the circuit and script of commit 82252d1 (run
   from its working tree just before that commit; schematic blocks with the core extracted; 41 CPU
   minutes at tt and 44 at ss_hot, 34 and 38 minutes of wall time, the two corners side by side). That
   script fitted each pin's harmonics by its own unweighted least squares. The present one calls the
   procedure's weighted fit (``sinefit.fit_tone``) on the same basis, which moves a pin's fitted
   amplitude by up to 0.4 % (one capture on seed 6 at ss_hot). The search was not run again with it.
   A first version replayed the captures as 1 ns PWL points, whose breakpoints held each decision at
   about 210 s. The tones are now expressions in time, at about 42 s a decision.

   ==========================  ================  ================  ===========================
   Figure                      tt, seed 1        ss_hot, seed 6    ss_hot, seed 6, production
   ==========================  ================  ================  ===========================
   Codes (gain, phase)         -5, -1            -8, +12           -18, +10
   Decisions, wrong            21, 1             21, 9
   Captures                    16                17
   IRR at 2.400 GHz (dB)       42.8              40.6              27.8
   IRR at 2.44175 GHz (dB)     45.4              40.0              28.1
   IRR at 2.4835 GHz (dB)      46.5              37.4              28.2
   ==========================  ================  ================  ===========================

   At tt the production procedure on the same seed chose -4 and 0 and reads 57.7, 50.3 and 45.2 dB, so
   there the search's one wrong decision (at -0.059 dB) costs a code that the procedure at 27 C did not
   need. At ss_hot the search takes the part that production trimming leaves at 27.8 dB (trimmed parts
   under mismatch, section Production procedure) to 40.0 dB at its own channel, because it trims at
   85 C and 1.62 V. Its gain stops 0.17 dB low, though. Its amplitude decisions at -0.17 dB read I above
   Q and at -0.22 dB read I below, a gain offset near +0.2 dB, five times the row's limit. The same
   decision deck with the detector's mismatch off decided right, and with the harmonics left out it
   decided as before, so the offset is the detector's own under mismatch at ss_hot. The detector's
   mismatch rows hold at tt only (0.0076 dB at worst), and at ss_hot the chain's gain ahead of the
   commutator is about a third of that at tt, so we expect the offsets behind the commutator, referred to
   the input, to be three times larger there. Which stage carries it was not found. ``detector_mismatch`` in the pending list holds this.

Search in CI
   A search of about 0.81 ms through the Verilog-A model would be some two million LO cycles, so in
   CI the SAR runs against image-tone figures of the model instead. The model bench runs it after the
   production procedure, on the model fitted at the corner's own supply and temperature, once at
   each band frequency (2.400, 2.44175 and 2.4835 GHz) with the image tone at that frequency, and
   judges image rejection at the codes that each search found.

   The SAR is ``rtl/search.sv`` itself, in an Icarus testbench (``rtl/tb/search_loop_tb.sv``) that
   replays a file of decisions, one line per decision window. At the first window that has no line,
   the testbench writes the codes that the window held, with their clock counts, and stops. A dither
   window holds two codes of 192 clocks each. Python (``onaquad/search_loop.py``) turns the window
   into the three decisions and runs the testbench again from reset with one line more, until DONE,
   and then reads the codes and the number of decisions. A search of 21 decisions thus takes 22 Icarus
   runs of under 0.1 s each, all from one compiled testbench in the search's folder. The testbench
   takes the end of each window from the SAR's own window counter. The decision source is a Python
   function of the window, so that the same harness can later take its decisions from the transistor
   detector fed with replayed whole-circuit captures.

   The behavioural detector takes the model's image-tone gain imbalance and phase error at each pair
   of codes in the window (one short model transient each, as for the judged figures), averages them
   by the window's shares, and sets I_ABOVE_Q when the mean gain imbalance lies above its gain offset
   and PHASE_ABOVE_90 when the mean phase error lies above its phase offset. TONE stays high. Its
   offsets sit at the limits of the detector's rows, +0.04 dB and +0.4 degree in one search and
   -0.04 dB and -0.4 degree in the other, so each frequency gets two searches. The six searches share
   the bench's workers, and each pair of codes at each frequency is simulated once, whichever search
   asks for it.

   The signs follow the model's own figures. At tt and 2.44175 GHz, gain code -16 moved the image
   tone's gain imbalance from +0.096 to -0.973 dB, and phase code -16 moved its phase error from
   +0.546 to -7.838 degrees at gain code -1 (model fitted at tt, in the run named below). A set
   I_ABOVE_Q therefore asks for a lower gain code and a set PHASE_ABOVE_90 for a lower phase code, as
   the SAR assumes. The same phase step moved the gain imbalance by +0.61 dB, which is the pull that
   the second gain pass takes up. A slip in either sign runs that code to a rail, and the loop's tests
   (``tests/test_search_loop.py``) check the codes on a made-up linear part closely enough to see it.

   The figures below come from the model fitted with the core extracted, by ``MODEL_WORKERS=2 signoff
   sim signoff/onaquad.toml model --corner CORNER --samples 0 -j 2`` with the bench at commit ef29fb7.
   The ff_hot run took the SAR of commit dd034a1, which differs from the others' only in names and
   comments. Plus and minus name the two sides of the detector's offsets.

   ========  ========  =======  =========  ==========  =========  ====================
   Corner    LO (GHz)  Offsets  Gain code  Phase code  Decisions  Image rejection (dB)
   ========  ========  =======  =========  ==========  =========  ====================
   tt        2.400     plus     -1         0           21         49.5
   tt        2.400     minus    -3         -1          21         44.9
   tt        2.44175   plus     -1         0           21         46.1
   tt        2.44175   minus    -2         -1          21         54.9
   tt        2.4835    plus     -1         -1          21         51.8
   tt        2.4835    minus    -3         -2          21         43.7
   ss_hot    2.400     plus     -3         +13         21         47.3
   ss_hot    2.400     minus    -4         +12         21         47.7
   ss_hot    2.44175   plus     -3         +12         21         49.7
   ss_hot    2.44175   minus    -4         +11         21         47.3
   ss_hot    2.4835    plus     -3         +11         21         52.0
   ss_hot    2.4835    minus    -4         +10         21         44.0
   ss_cold   2.400     plus     -3         +11         21         43.9
   ss_cold   2.400     minus    -4         +9          21         43.0
   ss_cold   2.44175   plus     -2         +10         21         42.9
   ss_cold   2.44175   minus    -4         +9          21         50.6
   ss_cold   2.4835    plus     -2         +9          21         45.8
   ss_cold   2.4835    minus    -3         +8          21         52.3
   ff_hot    2.400     plus     -13        -15         21         47.8
   ff_hot    2.400     minus    -16        -17         21         45.3
   ff_hot    2.44175   plus     -12        -16         21         50.3
   ff_hot    2.44175   minus    -14        -18         21         46.8
   ff_hot    2.4835    plus     -11        -17         21         51.0
   ff_hot    2.4835    minus    -13        -19         21         46.5
   ========  ========  =======  =========  ==========  =========  ====================

   The row search_image_rejection takes the worst of the six at each corner: 43.7 dB at tt, 44.0 dB
   at ss_hot, 42.9 dB at ss_cold and 45.3 dB at ff_hot. The stretch row search_image_rejection_45 is
   met at ff_hot only. What remains is within half a step of the offsets, for example -0.064 dB and
   -0.624 degree at tt and 2.4835 GHz with the minus offsets. At ss_cold the worst is at 2.44175 GHz
   with the plus offsets, where +0.060 dB and +0.717 degree remain. The six searches took 68 model
   runs at tt, 83 at ss_cold, 77 at ss_hot and 86 at ff_hot. At tt they took about 40 CPU seconds by a
   separate run of the six with the same fitted parameters. The whole bench took 7.98 CPU minutes at
   tt, 10.3 at ss_cold, 10.4 at ss_hot and 12.5 at ff_hot, on a machine shared with other runs.


Off current through the pull-down of a diode-loaded stage
   The first detector pulled its last stage's output low when off. That output's pair and the PMOS
   diode of the same stage then carried 175 uA from the supply at tt. The output is now held at the
   rail that its own mirror cannot reach when off, and the off current is leakage (1.5 nA at tt).

Tailed comparator stages do not fit 1.62 V at ss_cold
   The first comparators were five-transistor stages, an NMOS pair on a PMOS mirror. At ss_cold a PMOS
   diode at 4 uA needs a VSG of about 1.09 V and an NMOS about 0.63 V, so a pair, its load and its tail
   need more than 1.62 V. Both decisions stuck low at ss_cold. The comparators are now tail-less mirror
   stages, PMOS then NMOS in turn, so no path stacks a PMOS VSG on an NMOS VGS, and the reference
   moved to an NMOS diode, whose VGS moves less with corners.


START lost when it changed with the clock
   The first edge detector compared START straight from the pin with a flop that sampled it. In the
   loop through d_cosim, START and the clock rose in the same instant, the flop took the new START
   before the comparison saw it, and no search began. START now passes two flops like the decisions,
   and the edge is taken between them. The loop deck's controls also change half a clock period away
   from the clock's edges.

Detector offsets under mismatch
   The unchopped detector held its rows without mismatch, but with the kit's mismatch its first stage
   moved by about 3 mV per dB of imbalance against a mismatch offset of about 27 mV, some 9 dB
   equivalent, and its decisions stuck or flipped 2.7 to 15 degrees from zero. The squarers' rectified
   current is a few percent of their idle current, so their mismatch dominated, and the preamplifiers'
   gain mismatch added directly to the gain offset. The chopped detector above cancels both, and its
   eight seeds at tt stay within 0.0076 dB and 0.053 degree.

Chopped detector stuck by the pairs' common-mode difference
   The first chopped detector took the IF pins straight into its chop switches. The first search on
   transistors fed it with whole-circuit captures on seed 1 at tt, where the two pairs sat 60 to 65 mV
   apart in common mode, and its amplitude decision read I below Q at +0.23 and +0.48 dB. A
   preamplifier's gain follows its input level, and each channel is amplified at its own pins' level in
   both chop phases, so the chop cannot take that out. The detector bench now drives the I pair at
   1.12 V and the Q pair at 1.18 V, where that detector's amplitude decision never fell (tt). Its inputs
   are now AC-coupled ahead of the chop (2 pF, 200 kohm, to 0.70 of the supply). A first coupling of
   1 pF into 1 Mohm left the phase offset at 1.39 degrees at ss_hot (with equal levels too), which we
   put down to the charge that a chop edge shares between the high-impedance input and the
   preamplifier's gate. A coupling behind the chop switches (0.5 pF, 400 kohm) was worse, because the
   pairs' level difference then steps the preamplifier's input at every chop edge, and the bench's
   crossings were not found at ss_cold and ss_hot. With 2 pF into 200 kohm every corner holds its rows
   (Detector, above).

NMOS comparator on PMOS diodes does not fit 1.62 V at ss_cold
   The first chopped cut ended in an NMOS pair on PMOS diodes behind NMOS gain stages. It passed at tt,
   but its PMOS diodes needed a VSG of 1.06 V at tt and 1.18 V at ss_cold at 2 uA, and with the pair's
   VGS of 0.62 V on top the stack exceeds 1.62 V (.op of single devices). The last gain stage is now a
   PMOS pair loaded to ground, whose output near 0.25 V lets the comparator be a PMOS pair on an NMOS
   mirror, with 0.3 V left across its tail at ss_cold.

KLU slowed the chopped deck threefold
   With CHOP high, ngspice took about 11 Newton iterations a step under KLU against about 3 with CHOP low
   or with the sparse solver (rusage, 10 us decks at tt), so the bench needed about 1 s of CPU per us.
   The detector's deck now sets the sparse solver.

A fourth gain stage ahead of the commutator
   A fourth NMOS stage raised the gain at ss_hot as intended, but at tt the quadrature decision stayed
   high for 18 us after a step to -0.4 degree, because the chain saturated on a square wave at the chop rate that did not follow
   the imbalance. We did not find its source in the time available and went back to three stages, with
   the first stage's span doubled and 150 fF across each NMOS stage's loads against the ripple.

Tone rectifier in moderate inversion at ss_hot
   The first rectifier took the reference's gate voltage, which is moderate inversion, so its mean current
   grew about as the square of the swing, and at ss_hot TONE stayed low at the nominal tone. The rectifier
   now sits on its own diode in weak inversion and its threshold is four times its idle current.

Filter too slow for the decision time at ss_hot
   A 4 us filter (2 Mohm a side) left 30.5 us of decision time at ss_hot, where the resistors run 17 %
   high and the filter must climb from its clipped level to a small signal. The filter is now 2.6 us at
   tt.

Bench run time over its aim
   The detector bench takes about 105 CPU seconds a run at tt (eight seeds and the nominal run took 16
   CPU minutes), against the 60 s we aimed at. The chopped circuit costs about 2 ms of CPU a time step, and
   the step is held near 5 ns by the IF. A maximum step of 8 ns instead of 5 ns saved nothing and moved
   the phase offset at ss_hot from 0.18 to 1.4 degrees, so the step stays at 5 ns. Shorter ramps or a
   smaller filter are the levers left, and both cost accuracy.

A transient after the step into a ramp
   Seed 7 read -0.040 dB with the offset taken from the first crossing of each ramp, because the decision
   rose briefly just after the step from -0.3 dB to the ramp's start, while the couplings recovered from
   the larger square wave. A search reads its decision only at the end of its window, so the bench now
   takes the last crossing of each ramp, and seed 7 reads 0.0023 dB.


Model
-----

The Verilog-A model (``model/onaquad.va``) has the macro's ports and reads like the circuit's equations.
The LO pin sees 50 ohm, and each split node is a Thevenin source (EMF proportional to the LO pin, one
resistance and the split node's own capacitance). The EMF passes through a resonance of its own (a
series RLC normalised at the band centre), because the buffer's tuned drains raise the split node's
swing by about 9 % from 2.400 to 2.4835 GHz. Each LO side drives an LR branch (the lumped inductor
with its loss into the I gate node) and a CR branch (the drawn capacitor into the Q gate node), and each
gate node carries a conductance and a capacitance, which hold the gate return, the switch gates, the
off-state trim units and the wiring. A phase code switches in each bit's capacitance in series with its
switch, one time constant a side. Each mixer multiplies the RF port voltage by its gate voltage,
normalised by the gate swing and advanced by a phase, and its gain (dB of siemens) and phase are
quadratics in the swing (peak per side). The swing is the twice-filtered square of the gate voltage,
and the advance uses the gate's derivative over the band centre. The IF loads are a conductance and a
capacitance per pin around the common mode, and the gain code removes raise legs or adds lower legs
as conductances. One offset, the Q channel's gain and phase against I, carries what the block fits
miss, such as the third harmonic and the commutation of the whole circuit. It is fitted from the image
tone that the production procedure captures. Two more terms move the Q channel's gain and phase in
proportion to the LO's offset from the band centre, which the model reads as the swing of the I gate's
derivative over the I gate's own swing.

The model bench (``benches/model.py``) fits all of it at each corner from simulations of the extracted
core with the schematic blocks around it, at the trim condition (1.8 V, 27 C on the corner's process)
and at the corner's own supply and temperature:

* network, phase trim and IF loads: one operating point of the whole top level, .ac from the LO pin from
  2.3 to 2.6 GHz at code zero and each phase bit alone on each side, and an .ac current into each IF
  pair at 10 MHz at each gain bit alone. The sense sources on the core's split-node ports give the CR
  capacitor apart from the split node's own load, and the spread of the split node over the codes gives
  the buffer's output resistance.
* channels: both mixers with their loads at three gate swings (about 0.2, 0.4 and 0.6 V), the I gates
  driven by ideal sines and the Q gates through the CR branch, RF 2.46 GHz against a 2.44 GHz LO.
* offset, swing dependence and gain check: the whole circuit with the image tone (RF 10 MHz below a
  2.44175 GHz LO) at codes zero, which also sets the buffer's EMF from the four gate swings, and again
  at the procedure's probe codes (magnitude 16 on the side that the codes-zero run at the trim condition
  calls for). The buffer's resistance under drive is the .ac's scaled until the model's gate swings
  move between the two runs as the whole circuit's do. Between the two runs the Q mixer's gain moves
  with its own swing by less than the channel runs say, so its gain against swing is scaled about its
  codes-zero swing until the model moves as the whole circuit does. What the I channel moves beyond its
  swing is taken as the gain code's IF load under LO drive, a conductance added to the I load. The
  phase error's move is taken up by a slope on the mixer whose swing the probe moves most.
* band: at the corner only (at tt the trim condition is the corner), the whole circuit at codes zero
  with the image tone at LO 2.4835 GHz. The I mixer's gain against swing becomes a line through its
  codes-zero swing, with the slope that moves the I channel from the centre to the band edge as the
  whole circuit's moves. The Q channel's two frequency terms then give the image tone's gain imbalance
  and phase error the whole circuit's move from the centre to the edge.

The production procedure then trims the model at the trim condition (image tone at LO 2.44175 GHz
less 10 MHz), and the codes are held and judged on the model at the corner, image tone at LO 2.400,
2.44175 and 2.4835 GHz. Three whole-circuit transients at the corner with the same codes and tones
give the transistors' gain imbalance and phase error, and the rows model_gain_agreement and
model_phase_agreement take the worst difference of the three. The transistors' runs fit the
production procedure's window (90 to 190 ns), because their IF settles for about 90 ns, and the
model's runs fit 30 to 130 ns. Every IF fit takes the LO products as regressors. The bench prints the
procedure's codes on the model, each frequency's figures on both, and the model's and the
transistors' figures at the probe codes.

The table holds the bench's figures from ``signoff sim signoff/onaquad.toml model --corner CORNER
--samples 0``, extracted core, at commit d551177. Image rejection and conversion gain are the model's,
from the image-tone runs. The agreements are the model against the transistor transient at 2.4835 GHz.

========================================  =====  =======  =======  ========
Figure                                    tt     ss_cold  ss_hot   ff_hot
========================================  =====  =======  =======  ========
Gain code, phase code                     -3, 0  -3, +12  -3, +12  -17, -17
Image rejection, 2.400 GHz (dB)           45.8   37.7     38.6     39.3
Image rejection, 2.44175 GHz (dB)         52.3   43.1     45.2     42.6
Image rejection, 2.4835 GHz (dB)          51.6   44.1     55.4     45.6
Conversion gain, 2.44175 GHz (dB)         8.26   6.92     7.52     7.34
Conversion gain against transistors (dB)  0.015  0.056    0.026    0.089
Phase error agreement (degree)            0.09   0.82     0.29     0.17
Gain imbalance agreement (dB)             0.08   0.08     0.03     0.61
Channel phase per volt (degree/V)         12.4   47.0     15.0     1.3
Channel gain per volt (dB/V)              8.8    5.2      9.7      20.3
CPU minutes                               4.1    7.3      8.0      8.8
========================================  =====  =======  =======  ========

At tt the fitted network puts the gates 0.48 degree off quadrature at 2.45 GHz (.ac), the LR branch at
15.3 nH with 23.5 ohm of loss, the CR capacitor at 284 fF, the gate loads at 5.27 mS with 77 fF (I) and
4.08 mS with 108 fF (Q), the phase bits at 4.24 fF to 68.9 fF on I and 13.5 fF to 219 fF on Q with
10.1 and 11.8 ps, and the IF load at 0.540 mS with 223 fF a pin. The block fits alone leave the codes-zero
figures 0.02 dB and 0.13 degree from the whole circuit at tt, and 0.04 to 0.21 dB and 0.2 to 1.8 degrees
at the other corners. The bench prints every fitted parameter in its log.

Agreement at the band edges
   After the third release the model read 37.9 and 40.1 dB at ss_hot and ff_hot where a transistor part
   trimmed by the same procedure read 35.3 and 36.4 dB, and at ff_hot the model's procedure chose gain
   code -24 where the transistors' chose -12 (design review, section Review of the third release,
   finding R12). We found three causes at ff_hot, in this order of weight.

   First, each mixer's gain falls with its own gate swing more slowly in the whole circuit than in the
   channel runs. At the procedure's probe codes (gain -16, phase -16) the Q gate swing falls from 0.397
   to 0.317 V at the trim point, and the Q channel's gain falls by 0.51 dB in the whole circuit against
   0.83 dB in the block fits, while the I channel's gain rises by 0.04 dB against 0.15 dB (its load
   apart). The model's second capture therefore read 0.32 dB high, and the procedure's solve went about
   12 gain codes too far. The bench now scales each mixer's gain against swing about its codes-zero swing
   (by 0.62 for Q and 0.28 for I at the trim point, 0.56 and 0.10 at the corner), and puts the phase
   error's move on the Q mixer as a slope (3.6 degrees per volt).

   Second, the offset came from a wanted tone at LO 2.44 GHz, which the transistors read 0.16 dB and
   0.6 degree apart from the image tone that the procedure captures. It is now fitted from the image tone
   at LO 2.44175 GHz. The transistors' IF also settles for about 90 ns: at the trim point a window from 30
   to 130 ns reads +0.263 dB and +9.56 degrees, one from 25 ns reads 0.04 dB and 0.2 degree lower, and
   the production procedure's window from 90 to 190 ns reads +0.146 dB and +10.34 degrees. The
   whole-circuit runs of the model bench take the procedure's window, so the model now starts from the
   figures that the procedure sees on transistors.

   Third, the buffer's tuned drains raise the split node's swing by about 9 % from 2.400 to 2.4835 GHz
   (.ac, and 8 to 12 % at the gates in the transients), where the model's EMF was flat. A resonance at
   2.66 GHz with a Q of 2.95, fitted to the .ac at code zero, follows it within 0.1 % over 2.3 to
   2.6 GHz, and the model's gate swings at the production codes now sit within 5 mV of the
   transistors' at all three frequencies.

   The table compares the model with whole-circuit transients at the corner at the model's production
   codes (image tone, ff_hot, extracted core). The first column is the bench of commit 8ea1819, which ran
   the transistors at 2.4835 GHz only, with one-tone fits and the wanted-tone offset. The second is the same bench with the
   image-tone offset alone, both windows at 30 to 130 ns (not kept). The third is the bench of commit
   98a5967. Each ran as ``signoff sim signoff/onaquad.toml model --corner ff_hot --samples 0``.

   ==========================================  ===============  ===============  ===============
   Figure                                      8ea1819          Offset alone     98a5967
   ==========================================  ===============  ===============  ===============
   Codes on the model (gain, phase)            -24, -17         -22, -17         -11, -18
   Gain agreement, 2.400 GHz (dB)              not run          0.606            0.006
   Gain agreement, 2.44175 GHz (dB)            not run          0.680            0.035
   Gain agreement, 2.4835 GHz (dB)             0.788            0.729            0.077
   Phase agreement, 2.400 GHz (degree)         not run          0.121            0.167
   Phase agreement, 2.44175 GHz (degree)       not run          0.185            0.048
   Phase agreement, 2.4835 GHz (degree)        0.236            0.242            0.073
   Image rejection, model (dB)                 40.1             37.1             34.2
   Image rejection, transistors (dB)           not run          28.6             34.6
   CPU minutes                                 14.1             17.1             20.9
   ==========================================  ===============  ===============  ===============

   With commit 98a5967 the model reads 34.2, 40.7 and 59.1 dB at 2.400, 2.44175 and 2.4835 GHz and the
   transistors at the same codes 34.6, 39.3 and 46.8 dB. The model's procedure chooses gain code -11 and
   phase code -18, which the production bench chose on transistors at ff_hot (commit ad8146a, section
   Production procedure). The model's second capture reads -0.362 dB and +0.804 degree, the
   transistors' -0.362 dB and +0.802 degree.

   At tt both rows are met. At the hot corners the phase row is met and the gain row is not. At the production codes the transistors' I channel
   gains 0.11 dB in conversion from 2.400 to 2.4835 GHz (7.735 to 7.846 dB) while the model's stays
   within 0.01 dB, and the Q channels agree (0.34 and 0.32 dB). The I swing rises by 0.04 V over the
   band, but the probe shows that this swing moves the I gain by almost nothing, so the rise is a
   frequency term of the I mixer that the model does not have. One more whole-circuit run at codes zero
   at a band edge would fit it. The model's conversion gain now sits 0.11 to 0.18 dB above the
   transistors' (0.015 to 0.089 dB at commit d551177), within the locked row's 0.5 dB, mostly because
   the transistors' I gain falls by 0.09 dB (ff_hot) between the windows from 30 and from 90 ns while
   the channel runs read it at 20 to 70 ns.

   At ss_hot the same bench (``signoff sim signoff/onaquad.toml model --corner ss_hot --samples 0``,
   commit 98a5967) chooses gain code -2 and phase code +10 on the model, where the production bench chose
   -2 and +11 on transistors (commit 2188bb8, section Production procedure). The phase trim there loads
   the I gates, and the Q mixer's gain moves with its swing 0.41 times as far as the channel runs say.
   The table gives the three corners that were run at commit 98a5967 (tt the same way), the model
   against transistors at the model's codes. Image rejection gives the model first.

   ==========================================  ===============  ===============  ===============
   Figure                                      tt               ss_hot           ff_hot
   ==========================================  ===============  ===============  ===============
   Codes on the model (gain, phase)            -2, -1           -2, +10          -11, -18
   Image rejection, 2.400 GHz (dB)             46.1, 47.3       35.5, 35.1       34.2, 34.6
   Image rejection, 2.44175 GHz (dB)           54.4, 53.6       38.4, 38.2       40.7, 39.3
   Image rejection, 2.4835 GHz (dB)            52.5, 54.3       42.4, 42.9       59.1, 46.8
   Gain agreement, 2.400 GHz (dB)              0.008            0.003            0.006
   Gain agreement, 2.44175 GHz (dB)            0.001            0.024            0.035
   Gain agreement, 2.4835 GHz (dB)             0.000            0.060            0.077
   Phase agreement, 2.400 GHz (degree)         0.072            0.078            0.167
   Phase agreement, 2.44175 GHz (degree)       0.018            0.014            0.048
   Phase agreement, 2.4835 GHz (degree)        0.098            0.184            0.073
   Conversion gain against transistors (dB)    0.18             0.17             0.11
   CPU minutes                                 13.8             19.8             20.9
   ==========================================  ===============  ===============  ===============

   The design review's transistor part at ss_hot read 35.3, 38.5 and 43.1 dB, so the model now reads
   the main figure within 0.5 dB of the transistors at both hot corners. At both hot corners the
   model's gain imbalance falls over the band by 0.06 to 0.08 dB more than the transistors' does.

   The bench now runs seven whole-circuit transients of 190 ns at a corner other than tt (codes zero and
   the probe at both conditions, and the three checks) against two of 130 ns and one check before. It
   took 20.9 CPU minutes at ff_hot against 14.1 for the bench of 8ea1819, 19.8 at ss_hot and 13.8 at
   tt (five transients), all beside other simulations on the same machine. The model's own runs take about 0.3 s each.

   The whole run of b1fe9bf, with the bench's transistor runs on the procedure's 20 to 120 ns window and
   fit, read 0.008, 0.044 and 0.074 dB and 0.10, 0.18 and 0.15 degree at tt, ss_hot and ff_hot, and at
   ss_cold, which the runs above left out, 0.319 dB and 0.268 degree, both over their limits, so that run
   ended SIGNOFF FAIL on model_phase_agreement. At ss_cold with codes -3 and +10 the model's gain
   imbalance climbs from -0.20 to +0.32 dB between 2.400 and 2.4835 GHz while the transistors' stays
   between 0.00 and 0.04 dB, and the model's image rejection falls to 33.7 dB at 2.4835 GHz against 38.8
   on transistors. We take the cause to be the model's gain over frequency (not yet probed): the buffer's fitted resonance and the
   mixers' swing slope move the two channels' gains apart across the band at ss_cold, where the
   transistors' do not. The fix, a frequency term in the channels' gain fitted from a band-edge run at
   codes zero, is not made yet, and both rows stand in the pending list.

Band edges at ss_cold and ff_hot
   The model bench of commit b11af4f at ss_cold and at ff_hot (``signoff sim signoff/onaquad.toml model
   --corner CORNER --samples 0``, extracted core) shows where the model's gain over the band leaves the
   transistors'. We read each channel's conversion gain and gate swing from its check transients and
   from the model at the same codes. At ss_cold (codes -3 and +10) the transistors' I channel falls by
   0.13 dB from 2.400 to 2.4835 GHz and the model's rises by 0.46 dB, while the I swing falls by 26 mV
   on the transistors and 32 mV on the model. The Q channels differ by 0.03 dB. The bench had taken the
   I mixer's gain against swing from the probe codes (gain -16, phase +16), where the model's I swing
   moved by 8.5 mV, the transistors' by 0.1 mV, and the I channel rose 0.16 dB more than the block fits
   and the load fit say. It added -18.9 dB/V to the I mixer, and the band moves the I swing nearly four
   times as far as the probe did. At ff_hot the same step scaled the I mixer's swing dependence to
   0.095 of the block fits', so the model's I channel stayed within 0.01 dB over the band where the
   transistors' rose by 0.12 dB with 39 mV more swing. Over the band the transistors' I gain moves by 3
   to 5 dB per volt of its own swing at both corners, at codes zero (from the first attempt's band-edge
   run) as at the production codes. The probe's I move is therefore not the swing's.

   The first attempt (commit d163bc7) takes the I channel's move at the probe codes, beyond what the
   block fits give for its swing, as the gain code's load under LO drive. The .ac sees the IF load with
   the LO off, and the bench now adds a conductance to the I load so that gain code -16 moves the I
   channel as the whole circuit does (+0.32 mS at ss_cold, -0.14 mS at ff_hot, -0.11 mS at tt), and
   raises the I mixer's gain to keep code zero. One more whole-circuit run at the corner, at codes zero
   with the image tone at LO 2.4835 GHz, sets the I mixer's gain against swing as a line through its
   codes-zero swing with the slope that the band edge shows (4.3 dB/V at ss_cold, 3.6 dB/V at ff_hot).
   At tt the band moves the model's I swing by less than 0.1 mV, so no slope is read there. The same
   run sets the Q channel's gain and phase terms against the LO's offset from the centre. The run takes
   about 1.3 CPU minutes at ss_cold and 1.4 at ff_hot.

   The table gives the model against the transistors at the model's production codes at each corner,
   before (commit b11af4f) and after the first attempt. At ss_cold and ff_hot the before figures are
   the bench of b11af4f. At tt and ss_hot they are the fits of b11af4f run again on the transistor runs
   kept from this work's benches, which read the CI run of b1fe9bf's worst figures (0.0075 and
   0.0433 dB, 0.102 and 0.182 degree). The after figures at ss_hot are the bench of d163bc7 itself, and
   at the other corners its fits run again on the same kept transistor runs with its band-edge run
   added. The codes are the same before and after, and equal to the transistors'.

   ======================================  ==============  ==============  ==============  ==============
   Figure (before, after)                  tt              ss_cold         ss_hot          ff_hot
   ======================================  ==============  ==============  ==============  ==============
   Codes on the model (gain, phase)        -2, -1          -3, +10         -3, +10         -12, -18
   Gain agreement, 2.400 GHz (dB)          0.008, 0.004    0.238, 0.030    0.007, 0.023    0.018, 0.007
   Gain agreement, 2.44175 GHz (dB)        0.001, 0.006    0.010, 0.027    0.019, 0.019    0.028, 0.001
   Gain agreement, 2.4835 GHz (dB)         0.001, 0.007    0.319, 0.022    0.043, 0.015    0.074, 0.016
   Phase agreement, 2.400 GHz (degree)     0.058, 0.007    0.031, 0.116    0.078, 0.067    0.154, 0.127
   Phase agreement, 2.44175 GHz (degree)   0.018, 0.000    0.084, 0.039    0.016, 0.009    0.050, 0.098
   Phase agreement, 2.4835 GHz (degree)    0.102, 0.001    0.268, 0.025    0.182, 0.019    0.072, 0.052
   Image rejection, model (dB)             46.2, 47.5      33.7, 38.9      35.5, 34.9      35.4, 35.7
   ======================================  ==============  ==============  ==============  ==============

   The first attempt meets the phase row at every corner and the gain row at tt, ss_hot and ff_hot. At
   ss_cold it misses the gain row by 0.0004 dB at 2.400 GHz (0.0304 dB). The model's gain imbalance
   there now follows the transistors' over the band within 0.01 dB but sits 0.027 dB low at the centre
   as well, so the rest lies between the probe codes and the production codes.

   Variants of the first attempt's fits, run on the same kept transistor runs (not kept), did worse.
   Frequency terms alone on both channels' gains and the Q phase, with the probe fit as it was, read
   0.036 dB at ss_cold and 0.045 dB at ff_hot. The block fits' curve kept for the I mixer, with the
   band edge's slope added, read 0.034 and 0.055 dB. The probe's I move as a gain term in the phase
   trim's capacitance on the I gates, instead of the load, read 0.045 dB at ss_cold, and the phase
   error's probe move as such a term on the I mixer read 0.57 degree there.

   The second attempt (commit 1c5247f) follows the gate swings. At ss_cold the probe codes moved the
   model's I and Q swings by -8.5 and -29.4 mV where the transistors' moved by +0.1 and -22.6 mV, so
   the Q mixer's gain against swing was scaled for a step that the circuit does not take. The LO buffer
   runs class AB, and its output resistance under drive is not the .ac's. The bench now scales the
   .ac's resistance until the model's swings move between codes zero and the probe codes as the whole
   circuit's do. The fit reads 0.58 of the .ac's at ss_cold (0.53 at ss_hot, 1.14 at ff_hot, 0.96 at
   tt), the model's swings then move by -0.2 and -22.3 mV at ss_cold, the Q mixer's swing dependence is
   scaled by 0.79 instead of 0.59, and the I load under drive reads +0.24 mS. It needs no new run.

   The table compares the second attempt with the same before figures. Each after figure is the bench
   of commit 1c5247f (``signoff sim signoff/onaquad.toml model --corner CORNER --samples 0``, extracted
   core, one corner at a time on two workers), which chose the same codes. The transistors' image
   rejection is theirs at those codes, worst of the three frequencies.

   ======================================  ==============  ==============  ==============  ==============
   Figure (before, after)                  tt              ss_cold         ss_hot          ff_hot
   ======================================  ==============  ==============  ==============  ==============
   Codes on the model (gain, phase)        -2, -1          -3, +10         -3, +10         -12, -18
   Gain agreement, 2.400 GHz (dB)          0.008, 0.004    0.238, 0.010    0.007, 0.003    0.018, 0.013
   Gain agreement, 2.44175 GHz (dB)        0.001, 0.005    0.010, 0.012    0.019, 0.005    0.028, 0.002
   Gain agreement, 2.4835 GHz (dB)         0.001, 0.006    0.319, 0.009    0.043, 0.002    0.074, 0.014
   Phase agreement, 2.400 GHz (degree)     0.058, 0.007    0.031, 0.135    0.078, 0.084    0.154, 0.131
   Phase agreement, 2.44175 GHz (degree)   0.018, 0.000    0.084, 0.023    0.016, 0.019    0.050, 0.101
   Phase agreement, 2.4835 GHz (degree)    0.102, 0.001    0.268, 0.004    0.182, 0.033    0.072, 0.055
   Image rejection, model (dB)             46.2, 47.5      33.7, 38.8      35.5, 34.8      35.4, 35.6
   Image rejection, transistors (dB)       47.3            38.8            35.1            36.2
   CPU minutes (after)                     15.0            20.0            21.9            20.9
   ======================================  ==============  ==============  ==============  ==============

   Both rows now hold at every corner, with at least 0.015 dB and 0.11 degree to spare. The worst
   phase figure sits at 2.400 GHz at the extremes, where the Q channel's frequency terms, fitted at the
   upper edge, are extrapolated. The model's image rejection reads within 0.7 dB of the transistors' at
   every corner (worst of the three frequencies). The conversion gain against transistors (row
   model_agreement) reads 0.09 dB at tt.

   The bench now runs eight whole-circuit transients of 190 ns away from tt and six at tt. The
   band-edge run alone took 1.3 to 1.4 CPU minutes. The whole bench took 20.0 CPU minutes at ss_cold
   and 20.9 at ff_hot against 15.8 and 13.2 for the bench of b11af4f, and 15.0 at tt and 21.9 at
   ss_hot, with 8.6 to 12.0 minutes of wall time. Other simulations shared the machine (a load of up to
   18 on eight cores), so the totals carry that load as well as the new run.

Trim bits as a shunt conductance
   Each bit first went into the model as a conductance and a capacitance fitted over the band. The
   switch in series with the unit makes the conductance grow with the square of frequency, so at code
   -31 the fitted network's phase tilted 0.6 degree from the .ac at the band edges. Each bit is now a
   capacitance in series with its switch. The .ac gives the same time constant for every bit of a side
   (10.1 ps on I and 11.8 ps on Q at tt), and the fit stays within 0.02 degree of the .ac over the band.

Full code short of the sum of its bits
   The I side's code +31 holds about 1 % less capacitance than its five bits measured alone, which put the
   fitted network 0.2 degree above the .ac at +31. The bits are now fitted by least squares in relative
   terms over each bit and the full code, and 0.15 degree remains at +31. Up to code 16 on either side
   the fit is within 0.03 degree, and the procedure picked no code beyond 17.

Q gates below the sweep
   The first channel runs drove the split nodes for 0.8 of the wanted Q swing, the Q gates reached only
   0.15 V, and the gain slope read 19 dB per volt from below the row's range. The drive is now set for the
   CR branch's 0.63, and both channels read their figures from their fitted curves at 0.2, 0.4 and 0.6 V.

Gain imbalance of the block fits
   With the offset in phase alone, the model's I/Q gain ratio at codes zero sat 0.11 dB (tt) to 0.15 dB
   (ss) above the transistors', which the procedure then trimmed into the part. The offset is now taken
   in gain as well, on the Q channel, so the I channel's conversion gain is still the block fits' own.

Trim moves of the model against the trim bench
   At tt the model moves the IF phase by -8.9 degrees at phase code -16 and by +18.2 degrees at +31,
   where the trim bench's transients (extracted core, CI run of db31a0f) read -9.6 and +17.4, and it
   moves the I/Q gain ratio by +0.65 dB at -16 against +0.49 dB. We read each mixer's phase against its
   own gate fundamental in those transients and compared it with the channel fits at the same swing.
   The network is not the main cause, since the fitted gates follow the transients' gate quadrature
   within 0.16 degree and their smallest gate swing within 1 mV. On the negative side both mixers
   move 20 to 35 % more per volt in the whole circuit than in the channel runs (0.77 against 0.57
   degree for the I mixer at -16, -1.27 against -1.07 for the Q mixer). On the positive side the I trim
   raises the I mixer's own phase by 0.37 degree at +31, where the fit expects a fall of 0.14, which
   points at the I gate's harmonics: that node is fed through the inductor, so its third harmonic is set
   by the node's own load, which the trim changes (from -43.3 to -48.9 dBc between codes 0 and +31). A
   channel run with the gates driven through the network branches gave the same slopes as the ideal
   drive. The model carries neither term, and this is open.

   At ss_cold the phase agreement (0.82 degree at LO 2.4835 GHz, codes -3 and +12) splits the same way.
   Between codes zero at 2.44 GHz, where the offset holds 0.44 degree of network and 1.28 degrees of
   mixers, and the check, the transient's gate quadrature moves 0.14 degree more than the fitted
   network's, and the mixers' phases move about 0.67 degree more than their channel fits. Of that, 0.48
   degree is the I mixer, whose phase rises by 0.18 degree with the I trim while its channel fit, at 41
   degrees per volt, expects a fall of 0.30 degree from the lower swing. The gain agreement at ff_hot
   (0.61 dB at codes -17 and -17) was not taken apart. Its phase code sits on the Q side, where the tt
   comparison above finds the model's gain move 30 % high.

Channel phase slope on the extracted core
   The model bench's channel runs read 12.4 degrees per volt at tt and 47 degrees per volt at ss_cold,
   where the schematic channel bench of the second release read 1.5 to 5.1. At ss_cold the IF phase falls
   from -16.8 to -31.7 degrees between 0.2 and 0.6 V of gate swing, and the slope grows with the swing.

   The cause is the tail. Each tail follows the higher of its two gates less a VGS, so it rides a
   rectified copy of the LO (0.35 to 0.76 V on tail A at 0.6 V of swing, ss_cold), and just before each
   crossover it has to fall at up to C_tail A omega_LO, which only the tail's own DC current can take
   away. With tail B's 80 fF (extracted, 49.5 fF on the schematic), 0.6 V and 2.44 GHz that is 0.74 mA,
   about the whole of tail B's current at tt and more than it at ss_cold, where the beta multiplier's
   high resistor gives the least current and the cap corner the most capacitance. The switches then
   starve before each crossover, and RF current that waits on the tail reaches the outputs late. This
   is the plan's omega C_tail / g_sw term in its large-signal form, and the extraction's wiring on the
   tails pushes it over the edge. The shared RF node is not part of it: its phase against the RF pin
   moves by 0.25 degree from 0.2 to 0.6 V (the same deck with rf_in saved).

   The table gives the channel deck of the model bench at ss_cold, run with plain ngspice from the
   folder of ``signoff sim signoff/onaquad.toml model --corner ss_cold --samples 0`` at commit acdfa53
   (extracted core, signoff's start-up file), with one change at a time. The slopes are the bench's, the
   worse of 0.2 to 0.4 and 0.4 to 0.6 V, for the I and the Q mixer.

   ==============================================  =================  =================  ===============
   Case                                            IF phase at 0.2,   Phase slope I, Q   Gain slope I, Q
                                                   0.4, 0.6 V (I)     (degree/V)         (dB/V)
   ==============================================  =================  =================  ===============
   As drawn, 1.62 V and -40 C                      -16.8 -23.1 -31.7  43, 47             5.2, 4.7
   Tail B's 18.9 fF of wiring to vss removed       -14.9 -19.3 -26.0  33, 36             5.5, 5.0
   Every wiring capacitance on the tails removed   -13.1 -15.6 -19.7  21, 23             5.7, 5.3
   As drawn, 1.8 V and -40 C                       -14.9 -19.8 -27.0  36, 40             5.4, 4.8
   As drawn, 1.62 V and 27 C                       -14.2 -17.2 -22.1  25, 27             7.0, 6.3
   Mixer currents 1.4 times, loads and CMFB too    -10.5 -12.3 -15.8  18, 19             8.3, 7.8
   Mixer currents 1.6 times, loads and CMFB too    -8.6 -9.7 -11.8    11, 12             10.5, 9.8
   Mixer currents 1.8 times, loads and CMFB too    -7.3 -7.9 -9.3     7, 7               13.1, 12.2
   No wiring on the tails, currents 1.2 times      -10.3 -11.5 -13.8  12, 12             6.9, 6.5
   No wiring on the tails, currents 1.3 times      -9.2 -10.0 -11.9   9, 10              7.7, 7.2
   ==============================================  =================  =================  ===============

   The same deck at ff_hot (folder of ``signoff sim signoff/onaquad.toml model --corner ff_hot --samples
   0``, commit acdfa53) reads gain slopes of 16 and 20 dB per volt as drawn, 22 and 27 with the currents
   1.2 times and 25 and 30 with 1.3 times, the phase slope staying under 3 degrees per volt.

   Layout alone cannot reach the 15 degrees per volt: with no wiring on the tails at all the slope is still
   21 to 23. A first version of the current runs scaled only the replicas, the CMFB could not follow, the
   IF common mode fell to 0.39 V and the switches went into triode, which flattened both slopes falsely;
   the table's runs scale the PMOS loads and the whole CMFB with the mixer.

   Attempt 1, mixer currents 1.6 times (the replicas of M3, M1 and the switch narrowed by 1.6, the PMOS
   loads and every CMFB device 1.6 times wider, its degeneration 1.6 times shorter; the core as drawn).
   ``signoff sim`` of downconvert, lo_drive and match at tt, ss_cold and ff_hot and of model at tt and
   ff_hot, on a worktree of acdfa53 with those edits: at ss_cold lo_drive_phase falls to 0.96 degree and
   lo_drive_ratio to 0.022 dB, and S11 improves to -12.6 dB. The phase slope of 11 and 12 degrees per volt
   at ss_cold is the table's sensitivity run; the model bench itself was not run at ss_cold on the worktree.
   But the switches' overdrive grows with their current, so the gain slope doubles (17 to 18 dB per volt
   at tt, 36 to 41 at ff_hot, where the beta multiplier already gives the most current): at 0.2 V the
   ff_hot channels lose 7 to 9 dB against 0.4 V, lo_drive_ratio rises to 0.46 dB at ff_hot, the supply
   current there reaches 15.7 mA, and the model bench at ff_hot refuses the part, so its image rejection
   row fails. The change was not kept.

   The slope wants more tail current against the tail capacitance at ss_cold, and full commutation at
   0.2 V wants less switch overdrive at ff_hot, where the current is already highest; wider switches would
   serve both but break the gate budget, of which the off-state trim units already take half (the pending
   list's gate_load row). A smaller step would be to cut the tails' wiring and raise the currents 1.2
   times, which the sensitivity runs put at 12 degrees per volt at ss_cold, if the layout can shed most
   of tail B's 28 fF of wiring. Magic extractions of patched copies of the drawing (not kept, a label on
   tail B's track, Magic run directly) put about 10 fF of its 18.9 fF to vss in the mirror row's eleven
   drain strips with their risers, and metal 1 on the tail strips only where their risers leave (as the
   risers' vias already do) takes tail B from 28.2 to 21.0 fF; the track's width does not matter. That
   is about a quarter of the tails' wiring, so by the table's second row the layout alone would take
   the slope at ss_cold to about 39 and 43 degrees per volt.

   Attempt 2, the bias spread (Bias current spread over the corners, section Bias and top level). The
   first attempt raised the current at every corner alike, but ss_cold had 0.41 of ff_hot's current and
   needed more only there. N+ diffusion in the beta multiplier brings ss_cold to 0.72 of ff_hot, and the
   mixers at 1.35 times their first cut then carry 384 uA in M1 at ss_cold and 504 at ff_hot, against
   200 and 486 before. The channel deck above, run the same way, read 15 degrees per volt at ss_cold with
   the mixers 1.3 times and 11.5 with 1.4 times. ``signoff sim signoff/onaquad.toml model --corner
   CORNER --samples 0`` on a worktree of c6191ab with the change, and the CI run of 4350c84 (the same
   change), read 12.5, 3.9, 4.1 and 1.2 degrees per volt at ss_cold, tt, ss_hot and ff_hot, and the model's phase agreement falls to 0.23, 0.03, 0.26
   and 0.23 degree, with image rejection of 40.2, 45.0, 37.9 and 40.1 dB. The gain slope rises at tt
   (13.0 dB per volt) and ss_hot (16.3) and stays at ff_hot (20.4). The change was kept, and the row
   is met at every corner in the CI run of 4350c84. It costs the negative phase trim part of its range
   (Negative side of the phase trim against the cover rule, section Phase trim).

Buffer output impedance
   At ss the split node's Thevenin impedance is 214 - j196 ohm per side, against 307 ohm at tt. The model
   takes its magnitude as a resistance. It sets only how far the split node moves with the trim codes,
   which moves both gates together.

Planted fault: LR and CR branches swapped
   The swap has to reach the extracted core, and the inductors stand outside it, so the patch swaps the
   branches at the mixers' negative gates: the I mixer's negative gate goes to the Q side's n line (CR
   capacitor, R_Q and the Q trim bank) and the Q mixer's negative gate to the I side's n line (the
   inductor's port, R_I and the I trim bank), with two metal 3 runs across the I/Q axis, and the schematic
   follows, so LVS still matches. The block fits see nothing wrong in the network, but the channels'
   phases move by 50 to 60 degrees and the whole circuit reads -92 degrees of phase error at codes zero.
   The procedure refuses such a part, which is then judged at codes zero, and the row image_rejection_tt
   fails with about 0 dB.
