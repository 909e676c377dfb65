# rdp_dac8 analog core

`rdp_dac8_core` in `design/dac8/rdp_dac8_core.spice` is the DAC without its decoder and drivers. Its inputs are the two base levels of each switch pair. It instantiates the primitives' own netlists and holds no ideal element.

## Design

| part | cell or device | size | operating point |
|---|---|---|---|
| unit sources | `rdp_unit_array_15x17` | 255 units of W 1.5 um, L 5 um | 3.92 uA a unit, gate `VB` |
| bias mirror | `rdp_dac_bias` | reference 16 fingers of W 1.5 um, L 10 um | `IREF` 34.2 uA into `IN`, `IDRV` out for the drivers |
| segment cascodes | `sg13_hv_nmos`, one a segment | W 2 um, L 1 um, two fingers a unit | gate on `IN`, 1.96 uA a finger against 2.14 uA in the mirror's reference cascode |
| switches | `npn13G2`, one a side a segment | Nx 1, le 0.9 um | at most 62.7 uA |
| loads | `rdp_dac_load` | 101.3 ohm a side on the schematic | `A1` and `B1` on `VDD`, `A2` is `OUTP`, `B2` is `OUTN` |

A segment's current goes to `OUTN` when its `BN` base is high, so `V(OUTP) - V(OUTN)` rises with the code. The thermometer segments switch in the array's order, `T02 T01 T07 T09 T08 T04 T06 T13 T03 T11 T10 T14 T15 T12 T05`, which the decoder will follow. One device a side is enough for the largest segment, as the pair cells steer within 0.1 % at 50 uA a device.

The reference carries 8.71 units' current rather than 8 ("rdp_dac8 sizing", section Sizes), so the nominal `IREF` is 34.2 uA, which gives a full-scale current of 1.0006 mA at tt and 27 C. The supply then carries the full-scale current, `IREF` and the same again into `IDRV`.

## Benches

`benches/dac/static.sp` sweeps the 256 codes in one `dc` analysis. The code source is in `benches/dac/code.sp` and the bench-side base drivers in `benches/dac/core_drive.sp`, with the high level 0.3 V below `VDD` and the low level 0.3 V below that. The sweep moves from each code to the next in eight steps, with the drive moving linearly between the two codes' levels, and the figures are read at the integer codes only. A whole 0.3 V step of a base at once is more than Newton's method takes from the previous solution at fast and -40 C. It then needs gmin stepping at every code and lands on wrong solutions, with the supply current spread over 0.55 unit currents. In eight steps the sweep needs no gmin stepping after its first point, and the cold sweep at fast takes 26 s of ngspice rather than about 20 minutes ("CI time", section The DAC core's benches).

Two traps of the drive are avoided in `benches/dac/code.sp`. The solver returns the code a hair off an integer, so a bare `floor()` flips between two codes. This gave two of 40 samples at fast a segment on at the wrong code and DNL of 16 LSB. The whole code is therefore taken 1/16 above the code and the bits half a code above. The whole code and its fraction also stay inline as `.func` expressions, since as nodes of their own they lag the code by one Newton step, and the sweep then failed at fast, 125 C and 2.375 V.

The static bench prints the DNL and INL extremes, the largest supply current, `inl_ok` and the offset, and voids its run when the supply current spreads by more than 0.05 unit currents or when the sweep stops early. `benches/dac/soa.sp` runs the same sweep with `IREF` running and again with it at zero, and prints the largest collector-emitter voltage of any switch and the largest voltage across a thin-oxide device, from the core's inner nets at the integer codes. A pair driven halfway holds its emitters lower than either static state, so the points between codes would overstate the static figures. Both set `.option rshunt=1e12` and start the pins near the code-0 solution, without which 8 of 40 samples at tt found no operating point.

`signoff/dac.toml` lists `rdp_dac8_core` with no layout, so `signoff run signoff/dac.toml` holds the core's schematic to the `dnl`, `inl`, `idd`, `vce_static`, `vds_lv`, `offset` and `inl_yield` rows. The `offset` row is the project's, the sigma of `offset_pct` over 40 samples at most 0.06 % by design rule D4. Each row but the stretch row `inl_yield` stays open in `signoff/pending` until the layout exists.

## Figures

All figures below come from `signoff run signoff/dac.toml`. The static bench runs at each corner and over 40 samples at tt, the soa bench at -40 and 125 C and 2.375 and 2.625 V at each corner.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| DNL, nominal | -0.00004 to +0.00008 LSB | -0.0002 to +0.0002 LSB | -0.0003 to +0.00004 LSB | -0.5 to +0.5 LSB |
| INL, nominal | -0.0001 to +0.0001 LSB | -0.0003 to +0.0003 LSB | -0.0003 to +0.0003 LSB | -1 to +1 LSB |
| supply current | 1.069 mA | 1.070 mA | 1.074 mA | at most 2 mA |
| LSB | 0.795 mV | 0.890 mV | 0.714 mV | |
| largest collector-emitter voltage, `IREF` running | 1.142 V | 1.148 V | 1.138 V | at most 1.5 V |
| largest collector-emitter voltage, `IREF` at zero | 0.805 V | 0.810 V | 0.800 V | at most 1.5 V |
| largest thin-oxide voltage, `IREF` running | 0.518 V | 0.556 V | 0.480 V | at most 1.32 V |
| largest thin-oxide voltage, `IREF` at zero | 0.17 mV | 0.19 mV | 0.18 mV | at most 1.32 V |

The collector-emitter voltage is largest at -40 C and the thin-oxide voltage at 125 C, both at 2.625 V. With `IREF` at zero the cascodes hold the unit drains near ground.

| figure, 40 samples at tt | value |
|---|---|
| DNL | -0.194 to +0.180 LSB |
| INL | -0.246 to +0.202 LSB |
| mean of the largest INL | 0.143 LSB |
| offset sigma | 0.036 % |
| `inl_ok` | 1 in every sample |

The offset sigma agrees with the sizing record's prediction of 0.039 % within 8 %.

`tests/test_dac_static.py` holds the benches to a second simulation and to hand figures at tt. The midscale DNL from the sweep agrees within 0.001 LSB with two separate `op` runs at codes 127 and 128 of the same sample. The LSB is twice the load, 101.33 ohm from the kit's formula, times the full-scale current over 255, and must agree within 1 %. The off switch's collector-emitter voltage is the driver offset plus its Vbe, and must agree within 5 mV.
