* gt_ota common-mode loop gain and phase margin
* The loop is broken where the CMFB drives the sinks: a 1 F capacitor on the sinks' gate net
* kills the loop in AC and leaves the operating point alone. A common-mode test current into
* both outputs sees the output impedance with the loop closed and with it killed, and their
* ratio less one is the loop gain (Blackman's impedance formula, with the loop gain zero when
* the outputs are shorted in common mode).

.param cload = 2p
.param ckill = 1e-18

xdut vdd 0 inp inn outp outn vcm ibias gt_ota

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ckill xdut.cmfb 0 {ckill}

* common-mode test current, half into each output
itestp 0 outp dc 0 ac 0.5
itestn 0 outn dc 0 ac 0.5

* input at vcm, differential loop closed in DC only
eout od 0 outp outn 1
rlow od odl 1e6
clow odl 0 1
ep inp vcm odl 0 -0.5
en inn vcm odl 0 0.5

.control
ac dec 20 10 1g
let zclosed = (v(outp) + v(outn)) / 2
alterparam ckill = 1
reset
ac dec 20 10 1g
let zkilled = (v(outp) + v(outn)) / 2
let loop = zkilled / ac1.zclosed - 1
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac cm_gain_db find mag at=10
meas ac cm_unity when mag=0
meas ac cm_phase find phase at=cm_unity
let pm = 180 + cm_phase
let unity_mhz = cm_unity / 1e6
echo "cm_unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm"
.endc

.end
