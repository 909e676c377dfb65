# rdp_dac8 segment drivers

`rdp_dac8_driver` in `design/dac8/rdp_dac8_driver.spice` turns the decoder's complementary levels of one segment into the two base levels of its switch pair in `rdp_dac8_core`. The DAC holds 19 identical instances and one `rdp_dac8_driver_bias` from `design/dac8/rdp_dac8_driver_bias.spice`, which turns the core's `IDRV` sink current into the tail bias `VBD` of all 19. Both subcircuits hold kit devices only.

## Design

Each driver is a differential pair of `sg13_hv_nmos` with its gates on `ON` and `OFF`, an `sg13_lv_nmos` tail with its gate on `VBD`, and three `rppd` resistors. Each output has a load to a common node, and one common resistor joins that node to `VDD`. The tail current always flows through the common resistor, so the high output sits at `VDD` minus the tail current times the common resistor (the offset), and the low output a further tail current times the load below it (the drive). When `ON` is high the device on `ON` pulls `BP` low, so `BN` is the high base and the segment's current goes to `OUTN`.

The bias has a diode-connected `sg13_hv_pmos` on `VDD` that carries the `IDRV` current, a pmos output at a quarter of it, and a diode-connected `sg13_lv_nmos` that takes that quarter and sets `VBD`. Each tail is two devices of the diode's size, so it carries `IDRV`/2, 17.1 uA at the nominal `IREF` of 34.2 uA. The supply then carries 19 tails and the bias's quarter, 333 uA at nominal, besides `IDRV` itself.

The offset comes from a current that is a fixed share of `IREF` and an `rppd` resistor, so it follows the resistor corner and its temperature coefficient and is budgeted at its largest, as the section "Headroom" of the architecture asks. The tail current moves by up to a tenth with the tail's drain voltage, which is the decoder level less the pair's gate-source voltage. The supply current at 2.5 V and the corner's own temperature is 9.6 % below nominal at slow and 3.3 % above at fast, so the tail current partly offsets the resistor corner in both.

The load lengths are 34.8 um against 34.3 um for the common resistor. The on switch's base current flows through the high side's load and the common resistor, which lowers the drive and raises the offset by a few millivolts, and the two lengths set both levels to 0.30 V at tt.

The thin-oxide devices are the tails and the bias's nmos diode. Their terminals are `VBD`, the tail node and `VSS`. `VBD` is one nmos gate-source voltage, and the tail node lies a pair device's gate-source voltage below the decoder's high level, so neither comes near 1.32 V. With `IDRV` at zero the tails are off and the tail node floats up towards the decoder level, which is still within the rating. With both inputs low the pair is off and the tail pulls its node down. Every node that can rise above 1.32 V (`VDD`, `IDRV`, the common node, `BP` and `BN`) lies only on thick-oxide devices, resistors and switch bases.

## Pins

| subcircuit | pins, in order |
|---|---|
| `rdp_dac8_driver` | `ON OFF BP BN VBD VDD VSS` |
| `rdp_dac8_driver_bias` | `IDRV VBD VDD VSS` |

`ON` and `OFF` take 0 or `VDDD` (1.08 to 1.32 V), and each is the gate of one pair device, W 4 um and L 0.45 um. `IDRV` goes to the core's `IDRV` pin, and `VBD` is common to the bias and all 19 drivers.

## Devices

| subcircuit | instance | device | size | role |
|---|---|---|---|---|
| driver | `XSP`, `XSN` | `sg13_hv_nmos` | W 4 um, L 0.45 um | steering pair, gates on `ON` and `OFF` |
| driver | `XT` | `sg13_lv_nmos` | W 3 um, L 5 um, m 2 | tail, 17.1 uA |
| driver | `XRC` | `rppd` | W 0.5 um, L 34.3 um | common resistor, 17.76 kohm |
| driver | `XRP`, `XRN` | `rppd` | W 0.5 um, L 34.8 um | loads, 18.02 kohm |
| bias | `XPD` | `sg13_hv_pmos` | W 10 um, L 1 um, m 4 | diode carrying `IDRV` |
| bias | `XPO` | `sg13_hv_pmos` | W 10 um, L 1 um, m 1 | output, a quarter of `IDRV` |
| bias | `XND` | `sg13_lv_nmos` | W 3 um, L 5 um, m 1 | diode setting `VBD` |

The resistances are the kit's formula at `res_typ`, 260 ohm a square on the width plus 0.006 um, with 35 ohm um at each end.

The pmos are wide and short so that the diode's source-gate voltage leaves `IDRV` above the core mirror's 1.0 V compliance at 2.375 V and -40 C. The tail and its diode are 5 um long to hold the tail current against the tail's drain voltage, which moves with the decoder level and the corner. The pair's gate-source voltage sets the tail's drain voltage, which is least at slow with a 1.08 V decoder level. A wider pair would hold the slow tail current closer to nominal, but it loads each decoder output more and couples more of the decoder's edge into the bases. With the tail's drain lowest at slow, the pair's own mismatch moves a driver's current with the segment's state, by 0.89 % rms between codes 0 and 255 at slow against 0.12 % at tt over 20 mismatch samples ("rdp_dac8 schematic", section Mismatch of the drivers and switches).

## Resistor

`rppd` is used for all three resistors. `cornerRES.lib` gives it 234, 260 and 286 ohm a square at `res_bcs`, `res_typ` and `res_wcs`, within 10 %, and `resistors_mod.lib` a body coefficient of 170 ppm/K and 0.4 ppm/K², about -1 % at -40 C and +2 % at 125 C. With the tail current set by `IREF`, the offset stays within 0.276 to 0.310 V and the drive at or above 0.279 V over the conditions below.

`rhigh` would need a fifth of the squares, some 13 against 67, and a few square microns rather than 17 um² a resistor. But its sheet resistance spans 1020 to 1700 ohm a square, 25 % either way, and its coefficient is -2300 ppm/K. By the kit's numbers with the tail current held, the drive at `res_bcs` and 125 C falls to about 0.18 V, below the 0.25 V needed for complete steering, and the offset at `res_wcs` and -40 C rises to about 0.44 V. The three `rppd` of a driver take about 52 um² of body, under 1000 um² for the 19 drivers, and their capacitance leaves the transition within its limit.

## Figures

`benches/dac/driver.sp` drives 19 drivers and the bias from an ideal `IDRV` sink, with every output loaded by the base of an `npn13G2` (Nx 1, le 0.9 um) and 10 fF. Each switch pair carries the largest segment's 62.7 uA. The first segment switches with 100 ps decoder edges and the others hold alternate states. The bench prints the smallest and largest offset and drive over the 19 drivers, the supply current without `IDRV`, the `IDRV` pin voltage, the largest voltage between any two terminals of a thin-oxide device, with `IDRV` running and at zero, each over the decoder levels up and all inputs low, and the 10 to 90 % rise and fall of the first segment's bases.

The figures below were printed by `build/venv/bin/python -m pytest -s -q -p no:cacheprovider tests/test_dac_driver.py`, which runs the bench at each corner (tt: `mos_tt`, `res_typ`, `hbt_typ`, `VDDD` 1.2 V; slow: `mos_ss`, `res_wcs`, `hbt_wcs`, 1.08 V; fast: `mos_ff`, `res_bcs`, `hbt_bcs`, 1.32 V) at its temperatures and at 2.375, 2.5 and 2.625 V. The smallest and largest level over the 19 drivers agreed to the fourth decimal in every run, so one offset and one drive are listed.

| corner | temperature | VDD | offset | drive | supply current | thin-oxide, `IDRV` running | thin-oxide, `IDRV` zero | `IDRV` pin |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 2.375 V | 0.2997 V | 0.2998 V | 0.3314 mA | 0.495 V | 0.713 V | 1.507 V |
| tt | 27 C | 2.5 V | 0.3001 V | 0.3002 V | 0.3319 mA | 0.495 V | 0.716 V | 1.632 V |
| tt | 27 C | 2.625 V | 0.3005 V | 0.3007 V | 0.3323 mA | 0.495 V | 0.718 V | 1.757 V |
| tt | -40 C | 2.375 V | 0.2951 V | 0.2971 V | 0.3301 mA | 0.484 V | 0.712 V | 1.464 V |
| tt | -40 C | 2.5 V | 0.2955 V | 0.2976 V | 0.3306 mA | 0.484 V | 0.714 V | 1.589 V |
| tt | -40 C | 2.625 V | 0.2960 V | 0.2981 V | 0.3311 mA | 0.484 V | 0.717 V | 1.714 V |
| tt | 125 C | 2.375 V | 0.3079 V | 0.3052 V | 0.3329 mA | 0.515 V | 0.701 V | 1.591 V |
| tt | 125 C | 2.5 V | 0.3083 V | 0.3056 V | 0.3333 mA | 0.515 V | 0.704 V | 1.716 V |
| tt | 125 C | 2.625 V | 0.3087 V | 0.3060 V | 0.3338 mA | 0.515 V | 0.706 V | 1.841 V |
| slow | 125 C | 2.375 V | 0.3052 V | 0.2956 V | 0.2988 mA | 0.555 V | 0.578 V | 1.534 V |
| slow | 125 C | 2.5 V | 0.3064 V | 0.2969 V | 0.3000 mA | 0.555 V | 0.580 V | 1.659 V |
| slow | 125 C | 2.625 V | 0.3077 V | 0.2981 V | 0.3012 mA | 0.555 V | 0.582 V | 1.784 V |
| slow | -40 C | 2.375 V | 0.3086 V | 0.3088 V | 0.3138 mA | 0.523 V | 0.591 V | 1.406 V |
| slow | -40 C | 2.5 V | 0.3094 V | 0.3095 V | 0.3146 mA | 0.523 V | 0.593 V | 1.531 V |
| slow | -40 C | 2.625 V | 0.3101 V | 0.3103 V | 0.3153 mA | 0.523 V | 0.595 V | 1.656 V |
| fast | -40 C | 2.375 V | 0.2757 V | 0.2786 V | 0.3424 mA | 0.526 V | 0.836 V | 1.522 V |
| fast | -40 C | 2.5 V | 0.2761 V | 0.2790 V | 0.3429 mA | 0.529 V | 0.838 V | 1.647 V |
| fast | -40 C | 2.625 V | 0.2765 V | 0.2794 V | 0.3434 mA | 0.531 V | 0.840 V | 1.772 V |
| fast | 125 C | 2.375 V | 0.2836 V | 0.2843 V | 0.3415 mA | 0.549 V | 0.830 V | 1.647 V |
| fast | 125 C | 2.5 V | 0.2840 V | 0.2846 V | 0.3419 mA | 0.551 V | 0.833 V | 1.772 V |
| fast | 125 C | 2.625 V | 0.2843 V | 0.2849 V | 0.3423 mA | 0.554 V | 0.835 V | 1.897 V |

| figure | value | where | limit |
|---|---|---|---|
| offset | 0.2757 to 0.3101 V | fast, -40 C, 2.375 V to slow, -40 C, 2.625 V | 0.15 to 0.45 V |
| drive | at least 0.2786 V | fast, -40 C, 2.375 V | at least 0.25 V |
| largest offset plus cold Vbe of 0.95 V | 1.260 V | slow, -40 C, 2.625 V | below 1.5 V |
| supply current without `IDRV` | at most 0.3434 mA | fast, -40 C, 2.625 V | at most 0.4 mA |
| thin-oxide voltage, `IDRV` running | at most 0.5555 V | slow, 125 C, 2.625 V | at most 1.32 V |
| thin-oxide voltage, `IDRV` zero | at most 0.8403 V | fast, -40 C, 2.625 V | at most 1.32 V |
| `IDRV` pin | 1.406 to 1.897 V | slow, -40 C, 2.375 V to fast, 125 C, 2.625 V | 1.0 V to `VDD` |
| rise, 10 to 90 % | 0.714 ns | tt, 27 C, 2.5 V | below 1 ns |
| fall, 10 to 90 % | 0.714 ns | tt, 27 C, 2.5 V | below 1 ns |

The largest offset lies where the section "Headroom" of the architecture expects it, at the highest supply, -40 C and `res_wcs` (the slow corner run cold). The `rppd` body grows with temperature, but the slow supply current, and with it the tail current, falls by 4.5 % from -40 to 125 C at 2.625 V, so the offset at slow is 0.3101 V at -40 C and 0.3077 V at 125 C. The two ends differ by 2.4 mV, and the hot offset with the cold Vbe, 1.258 V, would also stay below 1.5 V.

## Checks

`tests/test_dac_driver.py` holds the bench to the limits above at every condition, and to a hand calculation at tt. The hand offset is `IDRV` times the size ratios of the two mirrors, 17.1 uA, times the common resistor from the kit's formula, 17.76 kohm, which gives 0.3038 V against 0.3001 V simulated. The hand supply current, 0.3335 mA, agrees with the simulated 0.3319 mA. Both must agree within 3 %.

Each limit has a case just past it on a patched copy of the netlist, at the condition where its figure is worst. The offset, drive and supply cases scale the resistors or the bias pmos until the figure lands just past, the compliance case puts a resistor in the bias's supply, and the thin-oxide and transition cases hold a node or load a base. The worst over the 19 drivers is found with the planted driver first and last in the bench's order, for the levels, the thin-oxide voltage and each base's transition. The worst over the conditions is found in the first and the last condition. A netlist without the bias, an empty one and one with a resistor short of a terminal fail the run.

The test file takes about 38 s of wall time and 50 s of CPU on three cores.
