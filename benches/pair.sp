* gt_pair input offset at the OTA's bias point
* The drains are held at equal voltages and the differential input that balances the
* drain currents is the offset. The tail takes the OTA's 40 uA.

.param vcm = 1.6
.param vdrain = {vdd - 1.1}

xdut ga gb da db s 0 gt_pair

vcm cm 0 {vcm}
vid id 0 0
egp ga cm id 0 0.5
egn gb cm id 0 -0.5
vda vd_a da 0
vdb vd_b db 0
vsupply_a vd_a 0 {vdrain}
vsupply_b vd_b 0 {vdrain}
itail s 0 40u

.control
dc vid -10m 10m 1m
let imbalance = i(vda) - i(vdb)
meas dc balance when imbalance = 0
let offset = -balance * 1000
echo "offset_mv = $&offset"
.endc

.end
