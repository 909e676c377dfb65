# rdp_dac8 analog core

`rdp_dac8_core` in `design/dac8/rdp_dac8_core.spice` is the DAC without its decoder and drivers. Its inputs are the two base levels of each switch pair. It instantiates the primitives' own netlists and holds no ideal element.

## Design

| part | cell or device | size | operating point |
|---|---|---|---|
| unit sources | `rdp_unit_array_15x17` | 255 units of W 1.5 um, L 5 um | gate `VB` |
| bias mirror | `rdp_dac_bias` | reference 16 fingers of W 1.5 um, L 10 um | `IREF` 31.4 uA into `IN`, `IDRV` out for the drivers |
| segment cascodes | `sg13_hv_nmos`, one a segment | W 2 um, L 1 um, two fingers a unit | gate on `IN`, 1.96 uA a finger as in the mirror's reference cascode |
| switches | `npn13G2`, one a side a segment | Nx 1, le 0.9 um | at most 62.7 uA |
| loads | `rdp_dac_load` | 101.3 ohm a side on the schematic | `A1` and `B1` on `VDD`, `A2` is `OUTP`, `B2` is `OUTN` |

A segment's current goes to `OUTN` when its `BN` base is high, so `V(OUTP) - V(OUTN)` rises with the code. The thermometer segments switch in the array's order, `T02 T01 T07 T09 T08 T04 T06 T13 T03 T11 T10 T14 T15 T12 T05`, which the decoder will follow. One device a side is enough for the largest segment, as the pair cells steer within 0.1 % at 50 uA a device.

## Benches

`benches/dac/static.sp` sweeps the 256 codes in one `dc` analysis. Bench-side sources set each base from the code, with the high level 0.3 V below `VDD` and the low level 0.3 V below that. It prints the DNL and INL extremes, the largest supply current, `inl_ok` and the offset, and voids its run when the supply current spreads by more than 0.05 unit currents. `benches/dac/soa.sp` runs the same sweep with `IREF` running and again with it at zero, and prints the largest collector-emitter voltage of any switch and the largest voltage across a thin-oxide device, from the core's inner nets. Both set `.option rshunt=1e12` and start the pins near the code-0 solution, without which 8 of 40 samples at tt found no operating point.

`benches/dac/core.toml` runs them on the schematic with `signoff sim benches/dac/core.toml BENCH --corner NAME --schematic`. They are not in `signoff/dac.toml` yet, for the reasons under Open problems.

## Figures

| figure | tt | slow |
|---|---|---|
| DNL, nominal | -0.00003 to +0.00008 LSB | -0.0001 to +0.0002 LSB |
| INL, nominal | -0.0001 to +0.0001 LSB | -0.0002 to +0.0002 LSB |
| DNL, 40 samples | -0.200 to +0.186 LSB | -0.161 to +0.145 LSB |
| INL, 40 samples | -0.254 to +0.210 LSB | -0.196 to +0.164 LSB |
| supply current | 0.979 mA | 0.980 mA |
| LSB | 0.727 mV | 0.815 mV |
| offset sigma, 40 samples | 0.036 % | 0.036 % |

The offset sigma agrees with the sizing record's prediction of 0.039 % within 8 %. The soa bench gives a largest collector-emitter voltage of 1.146 V (slow, -40 C) against 1.5 V, and a largest thin-oxide voltage of 0.540 V (slow, 125 C) against 1.32 V, with `IREF` running. With `IREF` at zero the thin-oxide voltages fall below 0.2 mV, since the cascodes hold the unit drains near ground, and the switches see at most 0.811 V. The static figures come from `signoff sim benches/dac/core.toml static --corner tt --schematic` and the same at slow, each with 40 samples. The soa figures come from one run at each corner of the bench's first version, before it printed nothing for a failed sweep. The present version has run only in its tests at tt.

`tests/test_dac_static.py` holds the benches to a second simulation and to hand figures at tt. The midscale DNL from the sweep is 0.009674 LSB at seed 1, and two separate `op` runs at codes 127 and 128 give 0.009675 LSB. The LSB is twice the load, 101.33 ohm from the kit's formula, times the full-scale current over 255, which gives 0.7278 mV against 0.7274 mV simulated. The off switch's collector-emitter voltage is the driver offset plus its Vbe, 0.3 + 0.7741 V against 1.0741 V in the soa bench.

## Open problems

At fast the static sweep at -40 C needs gmin stepping at every code with the reference running and settles on wrong solutions, so its supply current spreads by 2.14 uA, 0.55 unit currents, and the bench voids its own run. The same holds with self-heating off, with more iterations, with gmin from 1e-9 to 1e-15 and with looser tolerances, while the pair, the mirror with the array and the loads each converge at once alone. A cold sweep takes about 20 minutes, so the soa bench takes 20 to 27 minutes a corner, and the static bench's 40 samples at every corner would not fit the CI time. One soa point, fast at -40 C and 2.375 V with `IREF` at zero, found no operating point in the first version of the deck, which now prints nothing for a failed sweep.

The full-scale current is 0.916 mA rather than 1 mA. The supply current less the bias mirror's two branches gives 3.59 uA a unit, because the reference at L 10 um does not carry exactly eight units' current at the units' `VB`. The sizing record's 3.92 uA a unit and the mirror's ratio must be brought together before the DAC's rows are judged.
