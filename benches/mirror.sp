* gt_mirror output current error at the OTA's source current
* A sink takes 40 uA out of the diode side. The output is held by a source, first at vdd - 1.5 V
* and then at the voltage of the diode side, where channel-length modulation drops out and the
* error is that of the mismatch and the layout.

.param iref = 40u
.param vfixed = {vdd - 1.5}

xdut din dout vdd gt_mirror

vsupply vdd 0 {vdd}
isink din 0 {iref}
vout dout 0 {vfixed}

.control
* solve with the output at vdd - 1.5 V
* Print this figure before the second op, because op opens a new plot and the vectors of the
* first one go out of scope.
op
let vdiode = v(din)
let error_fixed = (i(vout) / @isink[dc] - 1) * 100
echo "error_fixed_pct = $&error_fixed"

* hold the output at the diode's voltage
alter vout dc = vdiode
op
let error = (i(vout) / @isink[dc] - 1) * 100
echo "error_pct = $&error"
.endc

.end
