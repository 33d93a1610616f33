* Lumped inductor with series loss for Q = 10 at 2.44175 GHz, placed outside the drawn core
.subckt inductor a b l=10n q=10 f0=2.44175e9
lmain a mid {l}
rloss mid b {2*3.14159265*f0*l/q}
.ends inductor
