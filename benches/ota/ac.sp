* gt_ota differential gain, unity-gain frequency and phase margin
* A lowpass of 1e6 s in the feedback path holds the outputs at their operating point in DC and
* leaves the loop open at every frequency of the sweep. The sweep runs at each input common mode.

.param vicm = 1.6
.param cload = 2p

xdut vdd 0 inp inn outp outn vcm ibias gt_ota

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* input: common mode, half the test signal each side, less half the lowpassed output
vic cm 0 {vicm}
vtest test 0 dc 0 ac 1
eout od 0 outp outn 1
rlow od odl 1e6
clow odl 0 1
ep1 inp p1 test 0 0.5
ep2 p1 cm odl 0 -0.5
en1 inn n1 test 0 -0.5
en2 n1 cm odl 0 0.5

.control
foreach level 1.2 1.6 2.0
  alterparam vicm = $level
  reset
  ac dec 20 1 1g
  let vod = v(outp) - v(outn)
  let mag = db(vod)
  let phase = 180 / pi * cph(vod)
  meas ac gain_db find mag at=10
  meas ac unity when mag=0
  meas ac phase_unity find phase at=unity
  let gbw = unity / 1e6
  let pm = 180 + phase_unity
  echo "gbw_mhz = $&gbw"
  echo "pm_deg = $&pm"
  destroy all
end
.endc

.end
