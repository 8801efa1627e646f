* gt_vga fixed-gain amplifier loop: loop gain and phase margin
* The loop is killed at the feedback pair's input: a 1 F capacitor between the divider's taps
* fbp and fbn shorts the fed-back signal in AC and leaves the operating point alone. A
* differential test current into the outputs sees the output impedance with the loop closed and
* with it killed, and their ratio less one is the loop gain (Blackman's impedance formula, with
* the loop gain zero when the outputs are shorted). The inputs sit at vcm. It runs with sel0 and
* with sel3 high and reports the smaller phase margin.

.param cload = 2p
.param ckill = 1e-18
.param s0 = 1
.param s3 = 0

xdut vdd 0 inp inn outp outn vcm ibias sel0 sel1 sel2 sel3 gt_vga

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ckill xdut.fbp xdut.fbn {ckill}

* select sel0 or sel3
vsel0 sel0 0 {vdd * s0}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 {vdd * s3}

* inputs at vcm, differential test current into the outputs
vinp inp vcm 0
vinn inn vcm 0
itestp 0 outp dc 0 ac 0.5
itestn 0 outn dc 0 ac -0.5

.control
* sel0 high: the loop closed, then killed
alterparam s0 = 1
alterparam s3 = 0
alterparam ckill = 1e-18
reset
ac dec 40 100 1g
let zclosed = v(outp) - v(outn)
alterparam ckill = 1
reset
ac dec 40 100 1g
let loop = (v(outp) - v(outn)) / ac1.zclosed - 1
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac t0_sel0 find mag at=1k
meas ac unity when mag=0
meas ac phase_unity find phase at=unity
let pm_sel0 = 180 + phase_unity
let unity_sel0 = unity / 1e6

* sel3 high: the loop closed, then killed
alterparam s0 = 0
alterparam s3 = 1
alterparam ckill = 1e-18
reset
ac dec 40 100 1g
let zclosed = v(outp) - v(outn)
alterparam ckill = 1
reset
ac dec 40 100 1g
let loop = (v(outp) - v(outn)) / ac3.zclosed - 1
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac t0_sel3 find mag at=1k
meas ac unity when mag=0
meas ac phase_unity find phase at=unity
let pm_sel3 = 180 + phase_unity
let unity_sel3 = unity / 1e6

* the smaller margin of the two
let worst = ac2.pm_sel0
if pm_sel3 < worst
  let worst = pm_sel3
end
echo "loop_sel0_db = $&ac2.t0_sel0"
echo "pm_sel0_deg = $&ac2.pm_sel0"
echo "unity_sel0_mhz = $&ac2.unity_sel0"
echo "loop_sel3_db = $&t0_sel3"
echo "pm_sel3_deg = $&pm_sel3"
echo "unity_sel3_mhz = $&unity_sel3"
echo "pm_deg = $&worst"
.endc

.end
