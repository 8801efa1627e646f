* gt_resarray ratio of string A to string B
* Both strings carry the same voltage, from half the supply down to ground, so the ratio of
* their currents is the inverse ratio of their resistances.

.param vstring = {vdd / 2}

xdut a0 a1 b0 b1 0 gt_resarray

vdrivea a0 0 {vstring}
vdriveb b0 0 {vstring}
vsensea a1 0 0
vsenseb b1 0 0

.control
op
let error = (i(vsenseb) / i(vsensea) - 1) * 100
echo "error_pct = $&error"
let ohm_a = v(a0) / i(vsensea)
let ohm_b = v(b0) / i(vsenseb)
echo "string_a_ohm = $&ohm_a"
echo "string_b_ohm = $&ohm_b"
.endc

.end
