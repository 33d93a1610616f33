onaquad datasheet
=================

onaquad is a trimmed 2.4 GHz I/Q downconverter hard macro on SKY130 for an industrial wireless sensor
node. Its main figure is image rejection of at least 32 dB after production trim across 2.400 to
2.4835 GHz, 1.62 to 1.98 V and -40 to 85 C. An LR-CR network splits the LO into quadrature at the gates
of two MOS micromixers that share the RF port. Resistive IF loads with common-mode feedback carry each
channel, and a beta multiplier with start-up biases the blocks. Sign-and-5-bit gain and phase trims null
the I/Q imbalance, because the demodulator after the macro corrects none. Production test sets the codes
through pins with the procedure below, and an on-chip search can set them in the field from a test tone.

Every figure in this datasheet names its run and says whether it comes from the Verilog-A model, the
schematic, or the extracted layout of the drawn core. In the whole-circuit runs the core (both mixers, the
network's resistors and capacitors, the phase trim) is its capacitance-only extraction and the blocks
around it are schematics.

Block diagram
-------------

::

                   +--------- core (drawn) ------------------------------------+
    RF o--Cdc--+---|--> mixer I (CG + AC-coupled mirror, quad) --------------|--> ifload + cmfb --+--o IFI_P/N
               |   |      ^ gates I+/I-                                      |    (gain trim)     |
               +---|--> mixer Q (CG + AC-coupled mirror, quad) --------------|--> ifload + cmfb --+--o IFQ_P/N
                   |      ^ gates Q+/Q-                                      |                    |
                   |   lrcr: R_I, R_Q, C; phase trim banks                   |         detector <-+
                   +-----^---------------^-----------------------------------+           |
    LO o--Cdc--> lo_buffer (poly shunt, CG/CS balun) LO+/LO- --> L (15.3 nH) --> I gates  | decisions
                                                             \--> C -----------> Q gates  v
    GAIN, PHASE pins ----------------------------------------> search (SAR) ----> trim banks
    bias: beta multiplier + start-up; mixer_bias: replicas for the CG, mirror and switch gates and the IF common mode

Pins
----

=============================  =========  ===================  ===================================================
Pin                            Direction  Range                Description
=============================  =========  ===================  ===================================================
VDD, VSS                       supply     1.62 to 1.98 V       one supply for every block
RF                             input      -30 dBm nominal      50 ohm single-ended, AC-coupled inside
LO                             input      0 dBm                50 ohm single-ended, AC-coupled inside
IFI_P, IFI_N, IFQ_P, IFQ_N     output     common mode 1.1 to   differential IF, each pair into 1 kohm differential
                                          1.2 V                and 2 pF from each pin to ground
GAIN_S, GAIN4 to GAIN0         input      CMOS, 0 or VDD       gain trim, sign and magnitude; a positive code raises
                                                               the I gain
PHASE_S, PHASE4 to PHASE0      input      CMOS, 0 or VDD       phase trim, sign and magnitude; a positive code puts
                                                               capacitance on the I gates and raises the phase error
CLK                            input      CMOS, 10 MHz         trim search clock
RESET                          input      CMOS                 trim search reset, active high, synchronous
SEARCH_EN                      input      CMOS                 high: the search drives the trim banks and the
                                                               detector is on; low: the pins drive the banks
START                          input      CMOS                 a rising edge starts a search while SEARCH_EN is high
DONE                           output     CMOS                 high once a search has ended
NO_TONE                        output     CMOS                 high with DONE after a search that found no tone
                                                               and kept its previous codes
=============================  =========  ===================  ===================================================

The figures after trim hold with the LO at 0 dBm, the level at which the codes were found and judged. At
codes zero the network gives the I and Q gates about the same swing, and the lo_drive rows in the table
below give how far the channels' balance moves for the LO 3 dB either side of 0 dBm. A phase code puts
its trim capacitance on one side's gates and lowers their swing, so a trimmed part's gain balance follows
the LO level. A part trimmed at 0 dBm fails the 32 dB image rejection at ff_hot when its LO runs 3 dB
lower (design notes, section Rows open at the end of the second release).

The IF common mode is what the bias_point bench reads at the four corners (1.10 V at ss_hot to 1.19 V
at ss_cold, schematic blocks with the core extracted, ``benches/core_bench.csv``). A sign set with
magnitude zero is code zero. The wanted signal lies above the LO (IF = RF - LO). Gain
imbalance is 20 log10(A_I/A_Q), and phase error is (phi_I - phi_Q) - 90 degrees, wrapped into
(-180, 180], from the complex ratio of the fitted IF phasors. For a tone below the LO (the image) the same
hardware error reads -(phi_I - phi_Q) - 90 degrees.

Operating conditions
--------------------

Unless a row says otherwise, every figure is taken at these conditions.

========================  ======================================================================
Condition                 Default
========================  ======================================================================
Supply and temperature    1.8 V, 27 C, typical process (tt)
Corners                   tt; ss_cold (ss, 1.62 V, -40 C, res and cap high); ss_hot (ss, 1.62 V,
                          85 C, res and cap high); ff_hot (ff, 1.98 V, 85 C, res and cap low)
Mismatch                  8 fixed seeds at tt, where a row says so
RF                        2.45 GHz at -30 dBm from 50 ohm
LO                        2.44 GHz at 0 dBm from 50 ohm
IF load                   1 kohm differential and 2 pF from each pin to ground
Trim codes                zero, except the image rejection rows, which use the production codes
Trim search               SEARCH_EN low
========================  ======================================================================

The production codes are found at 1.8 V and 27 C on the corner's own process and passives, and then held
while the supply and temperature move to the corner's.

Figures
-------

.. include:: datasheet_table.rst

Trim
----

.. image:: datasheet_trim.png

The trim bench measures every code of both trims by whole-circuit transient at tt, the core extracted,
at a 20 MHz IF (CI run of 23f1a6d). The gain trim moves the I/Q gain ratio by +2.28 dB at code +31 and by
-1.94 dB at code -31, in steps of 0.057 to 0.084 dB. The phase trim moves the phase error by +17.5 and
-12.3 degrees, with every step positive and none above 0.71 degree. The phase code also moves the gain,
by up to 1.19 dB, because a capacitance on one side's gates changes that side's swing, and
the production procedure takes this pull into account. The curves are not straight: the I side's steps
grow with the code and the Q side's shrink, so the procedure inverts the curves rather than a slope.

Image rejection
---------------

.. image:: datasheet_irr.png

The codes are found at 1.8 V and 27 C on each corner's process and held while the supply and temperature
move to the corner's. The plot shows the production bench's part on transistors (squares, solid) and the
model's part (circles, dashed) at each corner, both judged at the corner (CI run of 23f1a6d). On
transistors the worst of 2.400, 2.44175 and 2.4835 GHz is 47.3 dB at tt, 38.8 dB at ss_cold, 35.1 dB at
ss_hot and 36.2 dB at ff_hot, with no code at a rail, so the 40 dB stretch holds at tt only. The worst
points lie at a band edge and a temperature extreme, where the network's drift from 27 C adds to the
band tilt; the network is not yet temperature compensated. On the model the worst figures are 47.5,
38.8, 35.3 and 35.6 dB.

The model's procedure picks the same codes as the transistors' at every corner. Its gain imbalance and
phase error lie within 0.015 dB and 0.16 degree of a transistor transient at the same codes at all three
frequencies at every corner (0.006 dB and 0.007 degree at tt). Its conversion gain is 0.091 dB from the
transistors' at tt.

.. image:: datasheet_spread.png

Under mismatch a part is trimmed and judged the same way on each of 8 seeds at ss_hot and ff_hot
(``make production-mismatch`` on commit b11af4f, transistors with the core extracted; the table below
is written by that target). At ff_hot the worst of the band lies between 35.2 and 38.6 dB. At ss_hot
seven seeds read 35.3 to 38.1 dB and one, seed 6, reads 27.8 dB, under the 32 dB limit: its gain
imbalance from mismatch falls by 0.49 dB between 27 C and 85 C, so the gain code found at 27 C leaves
0.65 dB at the corner (design notes, section Production procedure). No seed meets the 40 dB stretch. The
untrimmed spread over 8 seeds at tt is -0.04 to +0.29 dB and +0.08 to +1.11 degrees (downconvert bench,
CI run of 23f1a6d).

.. include:: production_mismatch.rst

Conversion gain and match
-------------------------

.. image:: datasheet_gain.png

.. image:: datasheet_s11.png

The conversion gain curve is the model's, with the production codes, at each band frequency (model
bench, CI run of 23f1a6d). On transistors at 2.45 GHz with codes zero the downconvert bench reads 9.68 dB at tt
and 8.30 dB at ff_hot, and the extracted core alone 9.68 and 8.42 dB (core configuration, ff_hot the
worst, CI run of 23f1a6d). S11 is the match bench's .ac with the LO idle, at most -12.4 dB at ff_hot over
2.3 to 2.6 GHz. With the LO running the downconvert transient reads -12.6 dB at tt and -12.4 dB at ff_hot
at 2.45 GHz. The IF pins carry the LO as a differential feedthrough of 23.3 mV at tt and 29.7 mV at
ff_hot (19.4 mV at ss_cold), beside an IF of about 30 mV at -30 dBm of RF (downconvert bench, CI run
of 23f1a6d), and about 2 mV at three times the LO (a fit of the tt downconvert waveform, ``signoff sim``
at commit 8ea1819). The filter ahead of the demodulator must remove it.

Layout
------

.. image:: core_layout.png

The core is drawn by ``layout/core.py`` (gdstk) and measures 11,296 um^2 (signoff's LVS figure, CI run
of 4350c84). The I half mirrors the Q half
about the I/Q axis. The quads are common-centroid rows between poly dummies, the network's resistors and
capacitors are mirrored pairs, and each trim leg is repeated units of one cell. Magic's full DRC and the
kit's KLayout deck report no error, and netgen matches the layout with the schematic. The lumped
inductors, the LO buffer, the IF loads, the biases and the detector stand outside the drawn core.

Production procedure
--------------------

The procedure (``onaquad/procedure.py``) trims a part at 1.8 V and 27 C with an image tone (RF 10 MHz
below a 2.44175 GHz LO) and needs the four IF pins captured for one IF period after the LO has run for
20 ns. Each IF tone is fitted together with the LO products at the pins (the LO itself, its third
harmonic and the sum sideband) and a quadratic drift of the offset, which is still settling when the
window opens. Note that from 20 ns the phase error is still moving even with the drift fitted, most at
-40 C, so the transistor figures taken in this window are not settled figures, the untrimmed phase
error at tt and the image rejection figures near and above 40 dB in particular (design notes, section
Benches).

1. Capture at codes zero and measure the gain imbalance and phase error of the fitted phasors.
2. Capture again at codes of magnitude 16 on the side that each figure calls for.
3. Scale each trim's design curve (``onaquad/trim_curves.csv``) to the two captures, the phase code's
   pull on the gain included, and invert the curves for both codes.
4. Apply the codes and verify with a third capture. Where a figure is left with more than half a step,
   step that trim one code and verify again.

A code that would pass the rail is held at +31 or -31, and the procedure says so. A capture that is
missing, clipped, too short, sparse or without the tone is refused. The image tone is used because the
gain code moves the I channel's IF pole, and an IF phase error reaches the wanted and the image sidebands
with opposite signs.

Trim search
-----------

The search sets both codes in the field, at the part's own supply, temperature, LO level and channel,
so the drift after a trim at 27 C does not count. Apply a test tone at the image (RF = LO - 10 MHz, about
-30 dBm), raise SEARCH_EN, and give START a rising edge. The detector on the IF pins turns them into two
decisions (I above Q in amplitude, and I/Q phase above 90 degrees) and a tone flag, and the SAR finds
the gain code, then the phase code, then the gain code again, sign first, with one more decision at the
end of each pass that keeps the nearer of its last two codes. That is 21 decisions of 384 clocks, and
DONE rises after about 0.81 ms at 10 MHz. Keep the tone present from START to DONE. A search that sees no
tone ends at once, keeps the codes it had, and raises NO_TONE with DONE. The codes hold while SEARCH_EN
stays high, and come back when it rises again after the GAIN and PHASE pins have driven the banks.

======================  ================  ===============  ==================================================
Part                    Search (dB)       Production (dB)  Source
======================  ================  ===============  ==================================================
model, tt               43.7              47.5             model bench
model, ss_cold          43.0              38.9             model bench
model, ss_hot           44.0              35.3             model bench
model, ff_hot           45.4              35.5             model bench
seed 1, tt              42.8              45.2             make search-transistors, transistors
seed 6, ss_hot          37.4              27.8             make search-transistors, transistors
======================  ================  ===============  ==================================================

Each figure is the worst image rejection over 2.400, 2.44175 and 2.4835 GHz at the corner's supply and
temperature. The model rows come from the CI run of 82252d1 (the model fitted with the core extracted),
and the seed rows from ``make search-transistors`` on the circuit of 82252d1 (schematic blocks, core
extracted). A search on transistors takes about 42 CPU minutes outside CI (whole-circuit captures
replayed into the detector), against 3.7 to 9.6 CPU minutes for the production procedure.

In the model rows the search ran at each band frequency in turn, as in the field, and the figure is the
worst of the three frequencies and both offset signs; the production codes come from 27 C and 1.8 V
and are judged at the corner. On transistors the search ran at 2.44175 GHz and its codes are judged at
all three frequencies. The detector bench drives ideal 20 mV IF tones in the wanted-tone sense
(phi_I - phi_Q = 90 degrees plus the error), and with them the decisions flip within 0.012 dB and 0.18
degree of zero imbalance at every corner, and within 0.0076 dB and 0.053 degree on 8 mismatch seeds at
tt. They decide within 26.6 us, and the detector draws at most 389 nA with SEARCH_EN low (ff_hot)
(detector bench, schematic, CI run of 82252d1). The search's test tone is an image tone, where
phi_I - phi_Q = -(90 degrees plus the error), and the phase decision is not symmetric between the two
senses. With the image tone the phase decision at ff_hot is wrong at +0.4 degree, and a decision there
can take longer than 30 us (design notes, section Trim search). These offsets and times therefore hold
for a wanted-tone IF, not for the search's own tone. It adds 34 fF to each IF pin with the search on
and 27 fF with it off (.ac of the detector alone at 10 MHz, tt, schematic). The spread of the search on transistors is two seeds, so the model rows carry the corners. On seed
6 at ss_hot the detector's gain offset under mismatch read about 0.2 dB, so that part stopped 0.17 dB
low in gain (Not met, below).

Not met
-------

The rows and budgets below are open, each with its reason in ``signoff/pending`` and its attempts in the
design notes. None of them is a binding row of the specification.

==========================  =======================  ===========================================================
Item                        Limit                    Reached, and why not more
==========================  =======================  ===========================================================
lo_drive_ratio              at most 0.05 dB          0.152 dB at ff_hot, LO 3 dB down. The gates are unequal
                                                     in swing at the ss corners, and the switches lose 16 to
                                                     20 dB per volt near 0.3 V at the hot corners.
channel_gain_per_volt       at most 1 dB per volt    8.9 to 20.4 dB per volt (model bench). The switches still
                                                     share their tail current below 0.4 V of gate swing.
image_rejection_40,         at least 40 dB           35.3 dB (model) and 35.1 dB (transistors), both at
production_irr_band_40                               ss_hot (stretch rows). The network is not temperature
                                                     compensated.
Temperature compensation    0.2 degree of drift      about 1.1 degrees from 27 C to 85 C; three attempts with a
                                                     varactor on the I gates were not kept, the third met it
                                                     at tt only.
Trimmed parts, mismatch     32 dB on every part      one of 8 seeds at ss_hot reads 27.8 dB; its gain
                                                     imbalance from mismatch moves 0.49 dB with temperature.
Detector under mismatch     offsets within half a    met on 8 seeds at tt and without mismatch at every corner;
                            trim step at every       on seed 6 at ss_hot the gain offset read about 0.2 dB in the
                            corner                   search on transistors.
Detector with the image     phase offset within      +0.92 degree at ff_hot (schematic), where the decision at
tone                        0.4 degree, decisions    +0.4 degree stays wrong and a step to it is still wrong
                            within 30 us             after 32 us; the cause is not found and nothing is tried
                                                     yet.
Gate load                   50 fF per gate node      about 64 fF on the Q nodes, because the Q trim switch was
                                                     doubled for range.
Production time             4 CPU minutes a part     3.7 to 9.6 CPU minutes a corner (CI runs of 3b978ff and
                                                     23f1a6d), three or four captures of 120 ns and the judges.
==========================  =======================  ===========================================================
