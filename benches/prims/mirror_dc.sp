bias mirror and IREF splitter output current against output voltage at 34.2 uA

.param iref=34.2u
.param bias_point=1.2
.param split_point=1.325
.param split_low=1.15
.param split_high=1.5
.csparam iref={iref}
.csparam bias_point={bias_point}
.csparam split_point={split_point}
.csparam split_low={split_low}
.csparam split_high={split_high}

Vdd vdd 0 {vdd}

* dac bias, OUT1 at the switch drivers' bias
Ibias vdd bias_in {iref}
Xbias bias_in bias_vb bias_out 0 rdp_dac_bias
Vbias_held bias_held 0 {bias_point}
Vbias bias_held bias_out 0

* splitter, both outputs at the middle of the IREF node range
Isplit split_in 0 {iref}
Xsplit split_in split_out1 split_out2 vdd 0 rdp_iref_split
Vsplit_held split_held 0 {split_point}
Vsplit1 split_out1 split_held 0
Vsplit2 split_out2 split_held 0

.control
op
let input = v(bias_in)
echo "bias_in_v = $&input"

* currents at the operating points
* The targets are kept as variables, since a measure reads vectors of the
* sweep's own plot only.
let target = 0.995 * i(vbias)
set bias_target = "$&target"
foreach output 1 2
  let target = 0.995 * i(vsplit{$output})
  set split_target{$output} = "$&target"
end
let supply = v(vdd)
set supply = "$&supply"

* compliance
* Each is the band edge next to the operating point, the last crossing below it
* or the first above it, so the whole range to the operating point stays in the band.
dc vbias_held 0 $&bias_point 0.005
meas dc bias_knee when i(vbias)=$bias_target cross=last
echo "bias_compliance_v = $&bias_knee"

dc vsplit_held $&split_point $supply 0.005
meas dc split_knee1 when i(vsplit1)=$split_target1 cross=1
meas dc split_knee2 when i(vsplit2)=$split_target2 cross=1
echo "split_compliance_v = $&split_knee1"
echo "split_compliance_v = $&split_knee2"

* output resistance
alter @vbias_held[acmag] = 1
alter @vsplit_held[acmag] = 1
ac lin 1 1 1
let resistance = 1e-6 / real(i(vbias))
echo "bias_rout_mohm = $&resistance"
foreach output 1 2
  let resistance = -1e-6 / real(i(vsplit{$output}))
  echo "split_rout_mohm = $&resistance"
end

* splitter error at the ends of the IREF node range
foreach level $&split_low $&split_high
  alter @vsplit_held[dc] = $level
  op
  foreach output 1 2
    let error = 100 * (i(vsplit{$output}) / iref - 1)
    echo "split_error_pct = $&error"
  end
end
.endc
.end
