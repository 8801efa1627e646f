* gt_ota differential slew rate
* A VCVS closes the differential loop at unity gain. The differential input steps from -0.5 V
* to 0.5 V and back, which steers the whole tail to one side, and the output is timed between
* 20 % and 80 % of its 1 V step on the rising and on the falling edge.

.param vicm = 1.6
.param cload = 2p

xdut vdd 0 inp inn outp outn vcm ibias gt_ota

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* input: common mode, half the step each side, less half the differential output
vic cm 0 {vicm}
vstep step 0 pulse(-0.5 0.5 0.5u 1n 1n 1.5u 3u)
eout od 0 outp outn 1
ep1 inp p1 step 0 0.5
ep2 p1 cm od 0 -0.5
en1 inn n1 step 0 -0.5
en2 n1 cm od 0 0.5

.control
foreach level 1.2 1.6 2.0
  alterparam vicm = $level
  reset
  tran 1n 3.4u
  let vod = v(outp) - v(outn)
  meas tran rise_low when vod=-0.3 rise=1
  meas tran rise_high when vod=0.3 rise=1
  meas tran fall_high when vod=0.3 fall=1
  meas tran fall_low when vod=-0.3 fall=1
  let slew_rise = 0.6 / (rise_high - rise_low) / 1e6
  let slew_fall = 0.6 / (fall_low - fall_high) / 1e6
  echo "slew_vus = $&slew_rise"
  echo "slew_vus = $&slew_fall"
  destroy all
end
.endc

.end
