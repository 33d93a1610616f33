* Drawn core: both micromixers, the LR-CR network and the phase trim
.subckt core rf lop lon ip in outip outin outqp outqn ib_mixi ib_mixq vcmi vcmq ps p4 p3 p2 p1 p0 vdd vss

* mixers
* both replicas drive the shared gate bias, so the two halves stay alike
xmixi rf ip in outip outin ib_mixi vg vcmi vdd vss mixer
xmixq rf qp qn outqp outqn ib_mixq vg vcmq vdd vss mixer

* quadrature network and trim
xnetwork lop lon ip in qp qn vg vss lrcr
xtrim ip in qp qn ps p4 p3 p2 p1 p0 vdd vss phase_trim
.ends core
