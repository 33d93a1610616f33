* Drawn core: both micromixers, the LR-CR network and the phase trim
.include mixer.spice
.include lrcr.spice
.include phase_trim.spice

.subckt core rf lop lon ip in outip outin outqp outqn vcg vmir vg ps p4 p3 p2 p1 p0 vdd vss

* mixers
xmixi rf ip in outip outin taili_a taili_b vcg vmir vss mixer
xmixq rf qp qn outqp outqn tailq_a tailq_b vcg vmir vss mixer

* quadrature network and trim
xnetwork lop lon ip in qp qn vg vss lrcr
xtrim ip in qp qn ps p4 p3 p2 p1 p0 vdd vss phase_trim
.ends core
