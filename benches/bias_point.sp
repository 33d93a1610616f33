bias_point: whole onaquad at codes zero with RF and LO idle, the core's bias voltages and the I load

.include $ROOT/cells/onaquad.spice

vsupply vdd 0 {vdd}

rrf rf 0 50
rlo lo 0 50

.include $ROOT/benches/if_loads.sp

* test current into the I pins, for the differential load the core sees
iif ifi_n ifi_p dc 0 ac 1

xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 i_above_q phase_above_90 tone onaquad

.control
set num_threads=1
op
let vcg = v(xdut.vcg)
let vmir = v(xdut.vmir)
let vg = v(xdut.vg)
let cm = (v(ifi_p) + v(ifi_n))/2
echo "vcg_v = $&vcg"
echo "vmir_v = $&vmir"
echo "vg_v = $&vg"
echo "if_cm_v = $&cm"

* real part of the admittance, less the pins' own 1 kohm: the IF load in parallel with the core's
* output, LO idle
ac lin 1 5meg 5meg
let conductance = real(1/(v(ifi_p) - v(ifi_n)))
let load = 1/(conductance - 1/1000)
echo "if_load_with_core_ohm = $&load"
.endc
.end
