* gt_vga gain of each setting, its 6 dB steps and the bandwidth at 18 dB
* The input is a differential signal about vcm. Each run selects one setting with its one-hot
* sel pin at vdd, reads the gain at 1 kHz, and at 18 dB the -3 dB point of the sweep. The steps
* are the gain differences of neighbouring settings less 20 log10(2). The supply current is
* printed too.

.param cload = 2p
.param s0 = 1
.param s1 = 0
.param s2 = 0
.param s3 = 0

xdut vdd 0 inp inn outp outn vcm ibias sel0 sel1 sel2 sel3 gt_vga

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* one-hot select
vsel0 sel0 0 {vdd * s0}
vsel1 sel1 0 {vdd * s1}
vsel2 sel2 0 {vdd * s2}
vsel3 sel3 0 {vdd * s3}

* differential input about vcm, 1 V of differential amplitude in ac
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5

.control
* supply current with sel0 high, which no row judges
op
let idd = -i(vsupply) * 1e6
echo "idd_ua = $&idd"
destroy all

let gains = vector(4)
let bw = 0
foreach setting 0 1 2 3
  alterparam s0 = 0
  alterparam s1 = 0
  alterparam s2 = 0
  alterparam s3 = 0
  if $setting = 0
    alterparam s0 = 1
  end
  if $setting = 1
    alterparam s1 = 1
  end
  if $setting = 2
    alterparam s2 = 1
  end
  if $setting = 3
    alterparam s3 = 1
  end
  reset
  ac dec 20 100 1g
  let mag = db(v(outp) - v(outn))
  meas ac gain_db find mag at=1k
  let gains[$setting] = gain_db
  if $setting = 3
    let edge = gain_db - 3
    meas ac bandwidth when mag=$&edge fall=1
    let bw = bandwidth / 1e6
  end
  destroy all
end

* steps against 20 log10(2), and the gain error of largest magnitude against 0, 6, 12 and 18 dB
let ideal = 20 * log10(2)
let step1 = gains[1] - gains[0] - ideal
let step2 = gains[2] - gains[1] - ideal
let step3 = gains[3] - gains[2] - ideal
let worst = gains[0]
let index = 0
while index < 4
  let error = gains[index] - 6 * index
  if abs(error) > abs(worst)
    let worst = error
  end
  let index = index + 1
end
let gain0 = gains[0]
let gain1 = gains[1]
let gain2 = gains[2]
let gain3 = gains[3]
echo "gain0_db = $&gain0"
echo "gain1_db = $&gain1"
echo "gain2_db = $&gain2"
echo "gain3_db = $&gain3"
echo "step1_err_db = $&step1"
echo "step2_err_db = $&step2"
echo "step3_err_db = $&step3"
echo "gain_err_db = $&worst"
echo "bw_mhz = $&bw"
.endc

.end
