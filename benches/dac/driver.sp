driver offset, drive, supply current, thin-oxide voltages, transition, base kicks and logic charge of the 19 segment drivers

.param idrv=34.2u
.param vddd=1.2
.param segment=62.7u
.csparam idrv={idrv}
.csparam vddd={vddd}

Vdd vdd 0 {vdd}
Vdriver vdd supply 0
Vbias vdd bias_supply 0
Vddd vddd 0 {vddd}
Vlogic vddd logic 0
Idrv idrv 0 {idrv}

* decoder lines, the first segment switching and the others alternately on and off
Vstep step 0 pulse(0 1 1n 100p 100p 5n 12n)
Boff_t01 off_t01 0 v = v(vddd) * (1 - v(step))
Boff_t02 off_t02 0 v = 0
Boff_t03 off_t03 0 v = v(vddd)
Boff_t04 off_t04 0 v = 0
Boff_t05 off_t05 0 v = v(vddd)
Boff_t06 off_t06 0 v = 0
Boff_t07 off_t07 0 v = v(vddd)
Boff_t08 off_t08 0 v = 0
Boff_t09 off_t09 0 v = v(vddd)
Boff_t10 off_t10 0 v = 0
Boff_t11 off_t11 0 v = v(vddd)
Boff_t12 off_t12 0 v = 0
Boff_t13 off_t13 0 v = v(vddd)
Boff_t14 off_t14 0 v = 0
Boff_t15 off_t15 0 v = v(vddd)
Boff_b3 off_b3 0 v = 0
Boff_b2 off_b2 0 v = v(vddd)
Boff_b1 off_b1 0 v = 0
Boff_b0 off_b0 0 v = v(vddd)

Xbias idrv vbd bias_supply 0 rdp_dac8_driver_bias

Xdriver_t01 off_t01 bp_t01 bn_t01 vbd supply logic 0 rdp_dac8_driver
Xdriver_t02 off_t02 bp_t02 bn_t02 vbd supply logic 0 rdp_dac8_driver
Xdriver_t03 off_t03 bp_t03 bn_t03 vbd supply logic 0 rdp_dac8_driver
Xdriver_t04 off_t04 bp_t04 bn_t04 vbd supply logic 0 rdp_dac8_driver
Xdriver_t05 off_t05 bp_t05 bn_t05 vbd supply logic 0 rdp_dac8_driver
Xdriver_t06 off_t06 bp_t06 bn_t06 vbd supply logic 0 rdp_dac8_driver
Xdriver_t07 off_t07 bp_t07 bn_t07 vbd supply logic 0 rdp_dac8_driver
Xdriver_t08 off_t08 bp_t08 bn_t08 vbd supply logic 0 rdp_dac8_driver
Xdriver_t09 off_t09 bp_t09 bn_t09 vbd supply logic 0 rdp_dac8_driver
Xdriver_t10 off_t10 bp_t10 bn_t10 vbd supply logic 0 rdp_dac8_driver
Xdriver_t11 off_t11 bp_t11 bn_t11 vbd supply logic 0 rdp_dac8_driver
Xdriver_t12 off_t12 bp_t12 bn_t12 vbd supply logic 0 rdp_dac8_driver
Xdriver_t13 off_t13 bp_t13 bn_t13 vbd supply logic 0 rdp_dac8_driver
Xdriver_t14 off_t14 bp_t14 bn_t14 vbd supply logic 0 rdp_dac8_driver
Xdriver_t15 off_t15 bp_t15 bn_t15 vbd supply logic 0 rdp_dac8_driver
Xdriver_b3 off_b3 bp_b3 bn_b3 vbd supply logic 0 rdp_dac8_driver
Xdriver_b2 off_b2 bp_b2 bn_b2 vbd supply logic 0 rdp_dac8_driver
Xdriver_b1 off_b1 bp_b1 bn_b1 vbd supply logic 0 rdp_dac8_driver
Xdriver_b0 off_b0 bp_b0 bn_b0 vbd supply logic 0 rdp_dac8_driver

* switch pairs at the largest segment current
XQP_t01 vdd bp_t01 e_t01 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t01 vdd bn_t01 e_t01 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t01 e_t01 0 {segment}
XQP_t02 vdd bp_t02 e_t02 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t02 vdd bn_t02 e_t02 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t02 e_t02 0 {segment}
XQP_t03 vdd bp_t03 e_t03 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t03 vdd bn_t03 e_t03 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t03 e_t03 0 {segment}
XQP_t04 vdd bp_t04 e_t04 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t04 vdd bn_t04 e_t04 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t04 e_t04 0 {segment}
XQP_t05 vdd bp_t05 e_t05 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t05 vdd bn_t05 e_t05 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t05 e_t05 0 {segment}
XQP_t06 vdd bp_t06 e_t06 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t06 vdd bn_t06 e_t06 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t06 e_t06 0 {segment}
XQP_t07 vdd bp_t07 e_t07 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t07 vdd bn_t07 e_t07 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t07 e_t07 0 {segment}
XQP_t08 vdd bp_t08 e_t08 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t08 vdd bn_t08 e_t08 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t08 e_t08 0 {segment}
XQP_t09 vdd bp_t09 e_t09 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t09 vdd bn_t09 e_t09 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t09 e_t09 0 {segment}
XQP_t10 vdd bp_t10 e_t10 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t10 vdd bn_t10 e_t10 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t10 e_t10 0 {segment}
XQP_t11 vdd bp_t11 e_t11 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t11 vdd bn_t11 e_t11 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t11 e_t11 0 {segment}
XQP_t12 vdd bp_t12 e_t12 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t12 vdd bn_t12 e_t12 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t12 e_t12 0 {segment}
XQP_t13 vdd bp_t13 e_t13 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t13 vdd bn_t13 e_t13 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t13 e_t13 0 {segment}
XQP_t14 vdd bp_t14 e_t14 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t14 vdd bn_t14 e_t14 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t14 e_t14 0 {segment}
XQP_t15 vdd bp_t15 e_t15 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_t15 vdd bn_t15 e_t15 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_t15 e_t15 0 {segment}
XQP_b3 vdd bp_b3 e_b3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_b3 vdd bn_b3 e_b3 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_b3 e_b3 0 {segment}
XQP_b2 vdd bp_b2 e_b2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_b2 vdd bn_b2 e_b2 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_b2 e_b2 0 {segment}
XQP_b1 vdd bp_b1 e_b1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_b1 vdd bn_b1 e_b1 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_b1 e_b1 0 {segment}
XQP_b0 vdd bp_b0 e_b0 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQN_b0 vdd bn_b0 e_b0 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ie_b0 e_b0 0 {segment}

* wiring to the bases
Cp_t01 bp_t01 0 10f
Cn_t01 bn_t01 0 10f
Cp_t02 bp_t02 0 10f
Cn_t02 bn_t02 0 10f
Cp_t03 bp_t03 0 10f
Cn_t03 bn_t03 0 10f
Cp_t04 bp_t04 0 10f
Cn_t04 bn_t04 0 10f
Cp_t05 bp_t05 0 10f
Cn_t05 bn_t05 0 10f
Cp_t06 bp_t06 0 10f
Cn_t06 bn_t06 0 10f
Cp_t07 bp_t07 0 10f
Cn_t07 bn_t07 0 10f
Cp_t08 bp_t08 0 10f
Cn_t08 bn_t08 0 10f
Cp_t09 bp_t09 0 10f
Cn_t09 bn_t09 0 10f
Cp_t10 bp_t10 0 10f
Cn_t10 bn_t10 0 10f
Cp_t11 bp_t11 0 10f
Cn_t11 bn_t11 0 10f
Cp_t12 bp_t12 0 10f
Cn_t12 bn_t12 0 10f
Cp_t13 bp_t13 0 10f
Cn_t13 bn_t13 0 10f
Cp_t14 bp_t14 0 10f
Cn_t14 bn_t14 0 10f
Cp_t15 bp_t15 0 10f
Cn_t15 bn_t15 0 10f
Cp_b3 bp_b3 0 10f
Cn_b3 bn_b3 0 10f
Cp_b2 bp_b2 0 10f
Cn_b2 bn_b2 0 10f
Cp_b1 bp_b1 0 10f
Cn_b1 bn_b1 0 10f
Cp_b0 bp_b0 0 10f
Cn_b0 bn_b0 0 10f

.control
* IDRV running and at zero, each with the decoder levels up and with VDDD at zero
foreach current $&idrv 0
  reset
  alter idrv dc = $current
  set lv_worst = 0
  set logic_worst = 0
  foreach level $&vddd 0
    alter vddd dc = $level
    op

* thin-oxide devices on VBD, the bias diode and the tails with their sources and bulks on VSS
    let lv_max = abs(v(vbd))
    foreach net xdriver_t01.tail xdriver_t02.tail xdriver_t03.tail xdriver_t04.tail xdriver_t05.tail xdriver_t06.tail xdriver_t07.tail xdriver_t08.tail xdriver_t09.tail xdriver_t10.tail xdriver_t11.tail xdriver_t12.tail xdriver_t13.tail xdriver_t14.tail xdriver_t15.tail xdriver_b3.tail xdriver_b2.tail xdriver_b1.tail xdriver_b0.tail
      let lv = abs(v($net))
      if lv > lv_max
        let lv_max = lv
      end
      let lv = abs(v($net) - v(vbd))
      if lv > lv_max
        let lv_max = lv
      end
    end
    if $&lv_max > $lv_worst
      set lv_worst = "$&lv_max"
    end

* thin-oxide devices on VDDD, the spread of each driver's line, inner nodes, VDDD and VSS
    foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
      let highest = max(v(logic), v(off_{$segment}))
      let lowest = min(0, v(off_{$segment}))
      foreach net on offd gp gn
        let level = v(xdriver_{$segment}.{$net})
        let highest = max(highest, level)
        let lowest = min(lowest, level)
      end
      let spread = highest - lowest
      if $&spread > $logic_worst
        set logic_worst = "$&spread"
      end
    end

    if $current > 0 and $level > 0

* levels of every driver
      let offset_low = 1e3
      let offset_high = -1e3
      let drive_low = 1e3
      let drive_high = -1e3
      foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
        let difference = abs(v(bp_{$segment}) - v(bn_{$segment}))
        let offset = v(vdd) - (v(bp_{$segment}) + v(bn_{$segment}) + difference) / 2
        if offset < offset_low
          let offset_low = offset
        end
        if offset > offset_high
          let offset_high = offset
        end
        if difference < drive_low
          let drive_low = difference
        end
        if difference > drive_high
          let drive_high = difference
        end
      end
      echo "driver_offset_v = $&offset_low"
      echo "driver_offset_v = $&offset_high"
      echo "driver_drive_v = $&drive_low"
      echo "driver_drive_v = $&drive_high"

* supply current without the IDRV current, and one driver's share
      let supply = 1e3 * (i(vdriver) + i(vbias) - $current)
      echo "driver_supply_ma = $&supply"
      let segment_current = 1e6 * i(vdriver) / 19
      echo "driver_segment_ua = $&segment_current"

* the IDRV pin's voltage
      let idrv_v = v(idrv)
      echo "driver_idrv_v = $&idrv_v"

* the first segment's levels for its transition
      let level_low = v(bn_t01) + 0.1 * (v(bp_t01) - v(bn_t01))
      let level_high = v(bn_t01) + 0.9 * (v(bp_t01) - v(bn_t01))
      set level_low = "$&level_low"
      set level_high = "$&level_high"
    end
  end
  echo "driver_lv_max_v = $lv_worst"
  echo "driver_lv_logic_v = $logic_worst"
end

* transition of the first segment into its switch pair
reset
tran 5p 12n
meas tran bn_rise trig v(bn_t01) val=$level_low rise=1 targ v(bn_t01) val=$level_high rise=1
meas tran bp_fall trig v(bp_t01) val=$level_high fall=1 targ v(bp_t01) val=$level_low fall=1
meas tran bn_fall trig v(bn_t01) val=$level_high fall=1 targ v(bn_t01) val=$level_low fall=1
meas tran bp_rise trig v(bp_t01) val=$level_low rise=1 targ v(bp_t01) val=$level_high rise=1
let rise = 1e9 * bn_rise
if bp_rise > bn_rise
  let rise = 1e9 * bp_rise
end
let fall = 1e9 * bn_fall
if bp_fall > bn_fall
  let fall = 1e9 * bp_fall
end
echo "driver_rise_ns = $&rise"
echo "driver_fall_ns = $&fall"

* base movements during both edges of the first segment
* A switching base is judged outside the span between its levels before and
* after the edge, a held base against its level before the edge.
let kick = 0
let held = 0
foreach edge 1 6.1
  let start = $edge * 1e-9
  let late = start + 4.5e-9
  foreach side bp bn
    let base = v({$side}_t01)
    meas tran before find base at=$&start
    meas tran after find base at=$&late
    meas tran highest max base from=$&start to=$&late
    meas tran lowest min base from=$&start to=$&late
    let move = 1e3 * max(highest - max(before, after), min(before, after) - lowest)
    if move > kick
      let kick = move
    end
  end
  foreach segment t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
    foreach side bp bn
      let base = v({$side}_{$segment})
      meas tran before find base at=$&start
      meas tran highest max base from=$&start to=$&late
      meas tran lowest min base from=$&start to=$&late
      let move = 1e3 * max(highest - before, before - lowest)
      if move > held
        let held = move
      end
    end
  end
end
echo "driver_kick_mv = $&kick"
echo "driver_held_mv = $&held"

* charge from VDDD over both edges of the first segment
meas tran logic_charge integ i(vlogic) from=0.5n to=11.5n
let charge = 1e15 * logic_charge
echo "driver_logic_fc = $&charge"
.endc
.end
