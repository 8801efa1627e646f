* gt_ota output common mode after the supply ramp
* The supply ramps from 0 to vdd in 5 us with the reference current already on, vcm follows
* at half the supply and the inputs sit at vcm. A VCVS closes the differential loop at unity
* gain. The output common mode is read against vcm 20 us after the ramp ends.

.param tramp = 5u
.param cload = 2p

xdut vdd 0 inp inn outp outn vcm ibias gt_ota

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
evcm vcm 0 vdd 0 0.5
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* input at vcm less half the differential output on each side
eout od 0 outp outn 1
ep inp vcm od 0 -0.5
en inn vcm od 0 0.5

.control
tran 10n 25u uic
let cm_error = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
meas tran cm_error_mv find cm_error at=25u
.endc

.end
