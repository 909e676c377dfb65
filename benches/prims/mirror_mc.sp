bias mirror and IREF splitter mismatch at 34.2 uA

.param iref=34.2u
.param held=1.325
.csparam iref={iref}

Vdd vdd 0 {vdd}

* dac bias, OUT1 at the voltage of IN
* OUT1 follows IN through a unity-gain source, since a 0 V source from IN would
* take the output current out of IREF.
Ibias vdd bias_in {iref}
Xbias bias_in bias_vb bias_out 0 rdp_dac_bias
Ebias bias_follow 0 bias_in 0 1
Vbias bias_follow bias_out 0

* splitter, both outputs at the middle of the IREF node range
Isplit split_in 0 {iref}
Xsplit split_in split_out1 split_out2 vdd 0 rdp_iref_split
Vheld held 0 {held}
Vsplit1 split_out1 held 0
Vsplit2 split_out2 held 0

.control
op
let deviation = 100 * (i(vbias) / iref - 1)
echo "bias_ratio_dev_pct = $&deviation"

* A row with a statistic takes one value a sample, so each output has its own name.
foreach output 1 2
  let deviation = 100 * (i(vsplit{$output}) / iref - 1)
  echo "split_out{$output}_dev_pct = $&deviation"
end
let deviation = 100 * (i(vsplit1) / i(vsplit2) - 1)
echo "split_xy_dev_pct = $&deviation"
.endc
.end
