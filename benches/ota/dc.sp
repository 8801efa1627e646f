* gt_ota input offset and supply current
* A VCVS closes the differential loop at unity gain, so the differential input at the
* operating point is the input-referred offset. The point is solved at each input common
* mode, and the offset of largest magnitude is printed once, since a Monte Carlo statistic
* takes one value a sample. The supply current includes the 10 uA reference, which the bench
* draws from vdd.

.param vicm = 1.6

xdut vdd 0 inp inn outp outn vcm ibias gt_ota

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u

* input: common mode less half the differential output on each side
vic cm 0 {vicm}
eout od 0 outp outn 1
ep inp cm od 0 -0.5
en inn cm od 0 0.5

.control
set worst = 0
foreach level 1.2 1.6 2.0
  alterparam vicm = $level
  reset
  op
  let offset = (v(inp) - v(inn)) * 1000
  let previous = $worst
  if abs(offset) > abs(previous)
    set worst = "$&offset"
  end
  let idd = -i(vsupply) * 1e6
  let cm_error = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  echo "idd_ua = $&idd"
  echo "out_cm_error_mv = $&cm_error"
  destroy all
end
echo "offset_mv = $worst"
.endc

.end
