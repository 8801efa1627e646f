* gt_ota behavioural view against gt_ota at the signed-off sizes
* Both are placed in the ac bench's fixture at an input common mode of 1.6 V, the level at which
* the metamodel's samples were taken. The view's sizes default to the signed-off design.

.param vicm = 1.6
.param cload = 2p
.model gt_ota_model gt_ota_behavioural

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
vic cm 0 {vicm}
vtest test 0 dc 0 ac 1

* extracted OTA
xdut vdd 0 inp inn outp outn vcm ibias gt_ota
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}
eout od 0 outp outn 1
rlow od odl 1e6
clow odl 0 1
ep1 inp p1 test 0 0.5
ep2 p1 cm odl 0 -0.5
en1 inn n1 test 0 -0.5
en2 n1 cm odl 0 0.5

* behavioural view
nmodel vdd 0 minp minn moutp moutn vcm mibias gt_ota_model cload={cload}
imref vdd mibias 10u
cmloadp moutp 0 {cload}
cmloadn moutn 0 {cload}
emout mod 0 moutp moutn 1
rmlow mod modl 1e6
cmlow modl 0 1
emp1 minp mp1 test 0 0.5
emp2 mp1 cm modl 0 -0.5
emn1 minn mn1 test 0 -0.5
emn2 mn1 cm modl 0 0.5

.control
ac dec 20 1 1g
let ota_mag = db(v(outp) - v(outn))
let ota_phase = 180 / pi * cph(v(outp) - v(outn))
let model_mag = db(v(moutp) - v(moutn))
let model_phase = 180 / pi * cph(v(moutp) - v(moutn))
meas ac ota_gain_db find ota_mag at=10
meas ac ota_unity when ota_mag=0
meas ac ota_phase_unity find ota_phase at=ota_unity
meas ac model_gain_db find model_mag at=10
meas ac model_unity when model_mag=0
meas ac model_phase_unity find model_phase at=model_unity
let ota_gbw_mhz = ota_unity / 1e6
let model_gbw_mhz = model_unity / 1e6
let ota_pm_deg = 180 + ota_phase_unity
let model_pm_deg = 180 + model_phase_unity
let gain_err = model_gain_db - ota_gain_db
let gbw_err = (model_unity / ota_unity - 1) * 100
let pm_err = model_pm_deg - ota_pm_deg
echo "ota_gbw_mhz = $&ota_gbw_mhz"
echo "model_gbw_mhz = $&model_gbw_mhz"
echo "ota_pm_deg = $&ota_pm_deg"
echo "model_pm_deg = $&model_pm_deg"
echo "gain_err_db = $&gain_err"
echo "gbw_err_pct = $&gbw_err"
echo "pm_err_deg = $&pm_err"
.endc

.end
