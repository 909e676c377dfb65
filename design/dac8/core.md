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

A segment's current goes to `OUTN` when its `BN` base is high, so `V(OUTP) - V(OUTN)` rises with the code. The thermometer segments switch in the array's order, `T02 T01 T07 T09 T08 T04 T06 T13 T03 T11 T10 T14 T15 T12 T05`, which the decoder follows. One device a side is enough for the largest segment, as the pair cells steer within 0.1 % at 50 uA a device.

The reference carries 8.71 units' current rather than 8 ("rdp_dac8 sizing", section Sizes), so the nominal `IREF` is 34.2 uA, which gives a full-scale current of 1.0006 mA at tt and 27 C. The supply then carries the full-scale current, `IREF` and the same again into `IDRV`.

## Benches

`benches/dac/static.sp` sweeps the 256 codes in one `dc` analysis. The code source is in `benches/dac/code.sp` and the bench-side base drivers in `benches/dac/core_drive.sp`, with the high level 0.3 V below `VDD` and the low level 0.3 V below that. The sweep moves from each code to the next in eight steps, with the drive moving linearly between the two codes' levels, and the figures are read at the integer codes only. A whole 0.3 V step of a base at once is more than Newton's method takes from the previous solution at fast and -40 C. It then needs gmin stepping at every code and lands on wrong solutions, with the supply current spread over 0.55 unit currents. In eight steps the sweep needs no gmin stepping after its first point, and the cold sweep at fast takes 26 s of ngspice rather than about 20 minutes ("CI time", section The DAC core's benches).

Two traps of the drive are avoided in `benches/dac/code.sp`. The solver returns the code a hair off an integer, so a bare `floor()` flips between two codes. This gave two of 40 samples at fast a segment on at the wrong code and DNL of 16 LSB. The whole code is therefore taken 1/16 above the code and the bits half a code above. The whole code and its fraction also stay inline as `.func` expressions, since as nodes of their own they lag the code by one Newton step, and the sweep then failed at fast, 125 C and 2.375 V.

From the core's sweep the static bench prints the DNL and INL extremes, `inl_ok` and the offset, and voids its run when the supply current spreads by more than 0.05 unit currents or when the sweep stops early. `benches/dac/soa.sp` runs the same sweep with `IREF` running and again with it at zero, and prints the largest collector-emitter voltage of any switch and the largest voltage across a thin-oxide device, from the core's inner nets at the integer codes. A pair driven halfway holds its emitters lower than either static state, so the points between codes would overstate the static figures. Both set `.option rshunt=1e12` and start the pins near the code-0 solution, without which 8 of 40 samples at tt found no operating point.

The static and soa benches also hold the whole DAC, which they solve at four codes before the core's sweep ("rdp_dac8 schematic", section Static and soa benches). `signoff/dac.toml` lists `rdp_dac8_core` with no layout, so `signoff run signoff/dac.toml` holds the core's schematic sweep to the `dnl`, `inl`, `offset` and `inl_yield` rows, and the agreement row `agree` holds the whole DAC to it. The `offset` row is the project's, the sigma of `offset_pct` over 40 samples at most 0.06 % by design rule D4. Each row but the stretch row `inl_yield` stays open in `signoff/pending` until the layout exists.

## Figures

The nominal figures of the core's sweep at the three corners are in "rdp_dac8 schematic", section Static and soa benches. The mismatch samples below come from `signoff run signoff/dac.toml` on the working tree of commit 1516dd3. The kit draws the core's mismatch when the deck is read again without the whole DAC, after the draws of the whole DAC's own devices, so these samples change whenever a device is added to the decoder or the drivers. The drivers' front end of commit 1516dd3 moved the figures from 0.0672 LSB, 0.146 LSB and 0.0346 % to those below.

| figure, 40 samples at tt | value |
|---|---|
| DNL | -0.160 to +0.143 LSB |
| INL | -0.263 to +0.245 LSB |
| sigma of the step from code 127 to 128 | 0.0516 LSB |
| mean of the largest INL | 0.153 LSB |
| offset sigma | 0.0389 % |
| `inl_ok` | 1 in every sample, none stopped |

The offset sigma is 1.00 of the sizing record's prediction of 0.039 % (`make dac-mc`).

`tests/test_dac_static.py` holds the core's sweep to a second simulation and to hand figures at tt. The midscale DNL from the sweep agrees within 0.001 LSB with two separate `op` runs at codes 127 and 128 of the same sample. The LSB is twice the load, 101.33 ohm from the kit's formula, times the full-scale current over 255, and must agree within 1 %. The off switch's collector-emitter voltage is the bench's base offset plus its Vbe, and must agree within 5 mV.
