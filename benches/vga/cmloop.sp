* gt_vga common-mode loop gain and phase margin
* The loop is broken where the CMFB drives the sinks: a 1 F capacitor on the sinks' gate net
* kills the loop in AC and leaves the operating point alone. A common-mode test current into
* both outputs sees the output impedance with the loop closed and with it killed, and their
* ratio less one is the loop gain. The inputs sit at vcm, so the amplifier keeps the operating
* point that the ladder and the internal divider give it. The sweep runs with sel0 and with
* sel3 high, and pm_deg is the smaller margin of the two.

.param cload = 2p
.param ckill = 1e-18
.param select0 = 1
.param select3 = 0

xdut vdd 0 inp inn outp outn vcm ibias sel0 sel1 sel2 sel3 gt_vga

vsupply vdd 0 {vdd}
vref vcm 0 {vdd / 2}
iref vdd ibias 10u
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ckill xdut.cmfb 0 {ckill}

* hold the inputs at vcm
vinp inp vcm 0
vinn inn vcm 0

* drive one select pin high
vsel0 sel0 0 {vdd * select0}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 {vdd * select3}

* inject the common-mode test current, half into each output
itestp 0 outp dc 0 ac 0.5
itestn 0 outn dc 0 ac 0.5

.control
foreach pin 0 3
  alterparam select0 = 0
  alterparam select3 = 0
  alterparam select$pin = 1

  * sweep with the loop closed
  alterparam ckill = 1e-18
  reset
  ac dec 20 10 1g
  let zclosed = (v(outp) + v(outn)) / 2
  set closed = $curplot

  * sweep with the loop killed
  alterparam ckill = 1
  reset
  ac dec 20 10 1g
  let zkilled = (v(outp) + v(outn)) / 2

  * measure the loop gain
  let loop = zkilled / {$closed}.zclosed - 1
  let mag = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac cm_gain_sel{$pin}_db find mag at=10

  * The crossover starts at zero so that a failed search leaves it there, and then no margin
  * is printed for this setting.
  let cm_unity_sel{$pin} = 0
  meas ac cm_unity_sel{$pin} when mag=0
  let unity = cm_unity_sel{$pin}
  if unity > 0
    meas ac cm_phase_sel{$pin} find phase at=unity
    let pm = 180 + cm_phase_sel{$pin}
    let unity_mhz = unity / 1e6
    set pm_sel{$pin} = "$&pm"
    set unity_sel{$pin} = "$&unity_mhz"
    echo "cm_unity_sel{$pin}_mhz = $&unity_mhz"
    echo "pm_sel{$pin}_deg = $&pm"
  else
    echo "no common-mode crossover with sel$pin high"
  end
  destroy all
end

* report the smaller margin
if $?pm_sel0 and $?pm_sel3
  let pm = $pm_sel0
  let unity_mhz = $unity_sel0
  if $pm_sel3 < $pm_sel0
    let pm = $pm_sel3
    let unity_mhz = $unity_sel3
  end
  echo "cm_unity_mhz = $&unity_mhz"
  echo "pm_deg = $&pm"
end
.endc

.end
