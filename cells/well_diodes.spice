* Isolated p-well to deep n-well junctions of one mixer's switch pairs
.subckt well_diodes well_a well_b vdd

* Each well holds one pair's two switches and two dummies in a row (10 gates at 0.46 um pitch,
* 4.9 um of diffusion) with 2 um on every side for the p-tap ring and the n-well ring.
* pair A, 3.5 um fingers: 8.9 by 7.5 um
dpw2dn_a well_a vdd pw2dn area=66.8 pj=32.8
* pair B, 6.5 um fingers: 8.9 by 10.5 um
dpw2dn_b well_b vdd pw2dn area=93.5 pj=38.8

* The card is the kit's sky130_fd_pr__model__parasitic__diode_pw2dn without its series resistance.
* The kit's rs of 9e-10 ohm is divided by the area in um^2, which leaves about 1e-11 ohm, and ngspice
* stalls at the start of the whole-circuit transient with such a diode on the supply.
.model pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ gap1=0.000473 gap2=1110

.ends well_diodes
