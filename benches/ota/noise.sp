* gt_ota input-referred noise density
* The lowpassed feedback of the ac bench holds the operating point, and the noise of the
* differential output is referred to the differential input source at 100 kHz alone.

.param vicm = 1.6
.param cload = 2p

xdut vdd 0 inp inn outp outn vcm ibias gt_ota

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}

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
noise v(outp, outn) vtest lin 1 100k 100k
setplot noise1
let density = inoise_spectrum
let vn = density * 1e9
echo "vn_nv = $&vn"
.endc

.end
