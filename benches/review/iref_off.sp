one steering segment with its reference running and with IREF at zero

* vdd and units, the unit source's multiplier, come from the run header
.param iref=60u
.param load=2k
.param pull=1Meg
.csparam load={load}

Vdd vdd 0 {vdd}
Vlow low 0 {vdd - 0.8}
Vhigh_on high_on 0 {vdd - 0.3}
Vhigh_off high_off 0 {vdd - 0.3}
Vhigh_off_base_vdd high_off_base_vdd 0 {vdd}

* the pull-downs stay in while the mirror runs and take about 2 uA from the reference
.subckt bias nbias ncas vdd current=0
Iref vdd ncas {current}
XMcas ncas ncas nbias 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMunit nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m={units}
Rpull_bias nbias 0 {pull}
Rpull_cas ncas 0 {pull}
.ends

.subckt segment vdd nbias ncas high low
XMunit drain nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m={units}
XMcas emitter ncas drain 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XQhigh outp high emitter 0 npn13G2 Nx=1
XQlow outn low emitter 0 npn13G2 Nx=1
Rp vdd outp {load}
Rn vdd outn {load}
.ends

* bias lines
Xbias_on nbias_on ncas_on vdd bias current={iref}
Xbias_off nbias_off ncas_off vdd bias current=0

* cases
Xon vdd nbias_on ncas_on high_on low segment
Xoff vdd nbias_off ncas_off high_off low segment
Xoff_base_vdd vdd nbias_off ncas_off high_off_base_vdd low segment

.control
op
foreach case on off off_base_vdd
  let cascode = v(x{$case}.emitter) - v(x{$case}.drain)
  let unit = v(x{$case}.drain)
  let emitter = v(x{$case}.emitter)
  let vbe = v(high_{$case}) - v(x{$case}.emitter)
  let current = 1e6 * (2 * v(vdd) - v(x{$case}.outp) - v(x{$case}.outn)) / load
  echo {$case}_cascode_vds_v = $&cascode
  echo {$case}_unit_vds_v = $&unit
  echo {$case}_emitter_v = $&emitter
  echo {$case}_vbe_high_v = $&vbe
  echo {$case}_segment_ua = $&current
end
.endc
.end
