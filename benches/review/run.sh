#!/bin/sh
set -e
cd "$(dirname "$0")"
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
runs=../../build/review

# deck mos hbt res vdd temperature [parameter=value]
probe() {
  dir=$runs/$1/$3_$5V_$6C${7:+_$7}
  mkdir -p "$dir"
  { cat "$kit/.spiceinit"; echo "set num_threads=1"; } > "$dir/.spiceinit"
  {
    echo "* $2 $3 $4 at $5 V and $6 C"
    echo ".lib $kit/models/cornerMOSlv.lib $2"
    echo ".lib $kit/models/cornerHBT.lib $3"
    echo ".lib $kit/models/cornerRES.lib $4"
    echo ".temp $6"
    echo ".param vdd=$5"
    [ -z "$7" ] || echo ".param $7"
    tail -n +2 "$1.sp"
  } > "$dir/run.sp"

  # the environment names another kit, so PDK is set for each run
  (cd "$dir" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1)
  echo "$1 $2 $3 $4 $5 V $6 C${7:+ $7}"
  grep -E '^[a-z0-9_]+ = ' "$dir/run.log" || { echo "no figures in $dir/run.log"; exit 1; }
}

for units in 1 16; do
  probe iref_off mos_ff hbt_bcs res_bcs 2.625 -40 units=$units
  probe iref_off mos_ff hbt_bcs res_bcs 2.625 125 units=$units
done

for temperature in -40 125; do
  probe stack_budget mos_tt hbt_typ res_typ 2.375 $temperature
  probe stack_budget mos_ss hbt_wcs res_wcs 2.375 $temperature
  probe stack_budget mos_tt hbt_typ res_typ 2.625 $temperature
  probe stack_budget mos_ff hbt_bcs res_bcs 2.625 $temperature
done
