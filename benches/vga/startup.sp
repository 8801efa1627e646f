* gt_vga output common mode after the supply ramp
* The supply ramps from 0 to vdd in 5 us with the reference current already on, vcm follows
* at half the supply and the inputs sit at vcm. The selected pin follows the supply as 3.3 V
* logic would. The output common mode is read against vcm 20 us after the ramp ends, once with
* sel0 and once with sel3 high, and cm_error_mv is the error of larger magnitude.

.param tramp = 5u
.param cload = 2p
.param select0 = 1
.param select3 = 0

xdut vdd 0 inp inn outp outn vcm ibias sel0 sel1 sel2 sel3 gt_vga

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
evcm vcm 0 vdd 0 0.5
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* hold the inputs at vcm
vinp inp vcm 0
vinn inn vcm 0

* drive one select pin high
esel0 sel0 0 vdd 0 {select0}
vsel1 sel1 0 0
vsel2 sel2 0 0
esel3 sel3 0 vdd 0 {select3}

.control
foreach pin 0 3
  alterparam select0 = 0
  alterparam select3 = 0
  alterparam select$pin = 1
  reset
  tran 10n 25u uic
  let cm_error = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000

  * The error starts far outside any result so that a failed measure prints nothing for
  * this setting.
  let cm_error_sel{$pin}_mv = 1e9
  meas tran cm_error_sel{$pin}_mv find cm_error at=25u
  let error = cm_error_sel{$pin}_mv
  if abs(error) < 1e9
    set error_sel{$pin} = "$&error"
  else
    echo "no output common mode with sel$pin high"
  end
  destroy all
end

* report the error of larger magnitude
if $?error_sel0 and $?error_sel3
  let error = $error_sel0
  if abs($error_sel3) > abs($error_sel0)
    let error = $error_sel3
  end
  echo "cm_error_mv = $&error"
end
.endc

.end
