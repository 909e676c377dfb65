# rdp_dac8 segment drivers

`rdp_dac8_driver` in `design/dac8/rdp_dac8_driver.spice` turns the decoder's line of one segment into the two base levels of its switch pair in `rdp_dac8_core`. The DAC holds 19 identical instances and one `rdp_dac8_driver_bias` from `design/dac8/rdp_dac8_driver_bias.spice`, which turns the core's `IDRV` sink current into the tail bias `VBD` of all 19. Both subcircuits hold kit devices only.

## Design

The decoder sends one line a segment, `OFF`, high while the segment is off ("rdp_dac8 decoder"). The driver makes the complementary pair locally. An inverter makes `ON` from `OFF`, and an always-on transmission gate passes `OFF` to `OFFD` with about the inverter's delay, so that `ON` and `OFFD` cross together. Two matched gate inverters then drive the steering pair, one from `OFFD` to `GP` and one from `ON` to `GN`, so that `GP` is high while the segment is on and `GN` while it is off. These four stages are thin-oxide CMOS on `VDDD`, the decoder's supply, and the driver therefore has a `VDDD` pin.

The analog part is a differential pair of `sg13_hv_nmos` with its gates on `GP` and `GN`, an `sg13_lv_nmos` tail with its gate on `VBD`, and three `rppd` resistors. Each output has a load to a common node, and one common resistor joins that node to `VDD`. The tail current always flows through the common resistor, so the high output sits at `VDD` minus the tail current times the common resistor (the offset), and the low output a further tail current times the load below it (the drive). When the segment is on, `GP` is high and the device on it pulls `BP` low, so `BN` is the high base and the segment's current goes to `OUTN`.

The bias has a diode-connected `sg13_hv_pmos` on `VDD` that carries the `IDRV` current, a pmos output at a quarter of it, and a diode-connected `sg13_lv_nmos` that takes that quarter and sets `VBD`. Each tail is two devices of the diode's size, so it carries `IDRV`/2, 17.1 uA at the nominal `IREF` of 34.2 uA. The supply then carries 19 tails and the bias's quarter, 333 uA at nominal, besides `IDRV` itself.

The offset comes from a current that is a fixed share of `IREF` and an `rppd` resistor, so it follows the resistor corner and its temperature coefficient and is budgeted at its largest, at the highest supply, -40 C and whichever resistor corner makes it largest. The tail current moves by up to a tenth with the tail's drain voltage, which is the gate level less the pair's gate-source voltage. The supply current at 2.5 V and the corner's own temperature is 9.6 % below nominal at slow and 3.3 % above at fast, so the tail current partly offsets the resistor corner in both.

The load lengths are 34.8 um against 34.3 um for the common resistor. The on switch's base current flows through the high side's load and the common resistor, which lowers the drive and raises the offset by a few millivolts, and the two lengths set both levels to 0.30 V at tt.

### Neutralisation

Each pair device couples its own gate edge onto its drain, the base, through its gate-drain overlap. Each base sits on 18 kohm, and in the bench that charge moves a switching segment's base by some 90 mV outside its levels at tt. Two more `sg13_hv_nmos` cancel it. `XNN` has its drain and source on `BP` and its gate on `GN`, and `XNP` has its drain and source on `BN` and its gate on `GP`. `GP` and `GN` move in opposite directions, so each base takes the edge of its own pair device and the opposite edge of equal size from the neutralising device. A device with drain and source joined has two overlaps of its own width, so at half the pair's width it adds the pair device's gate-drain overlap and outer fringe. Its source and drain sit at the base level, about 2.2 V, above its gate, so its channel stays off and only the overlaps couple.

A MOS of the pair's own kind was chosen over a MIM capacitor because it tracks the pair's own overlap. Both take the same overlap oxide, overlap length and fringe from the kit, whose overlap oxide moves by 4 % at `mos_ss` and `mos_ff`, and both follow the overlap's dependence on the gate-to-base voltage. A MIM capacitor follows its own corner and none of these. The pair device also carries its channel's charge to its drain once it is on, which the neutralising device with its channel off does not match, and some kick is left. The neutralising devices add their overlaps and junctions to each base, which slows the transition.

### Thin-oxide devices

The thin-oxide devices of the analog part are the tails and the bias's nmos diode. Their terminals are `VBD`, the tail node and `VSS`. `VBD` is one nmos gate-source voltage, and the tail node lies a pair device's gate-source voltage below the high gate level, so neither comes near 1.32 V. With `IDRV` at zero the tails are off and the tail node floats up towards the gate level, which is still within the rating. With `VDDD` at zero both gates are low, the pair is off and the tail pulls its node down. Every node that can rise above 1.32 V (`VDD`, `IDRV`, the common node, `BP` and `BN`) lies only on thick-oxide devices, resistors and switch bases.

The inverters and the transmission gate are on `VDDD`, and their terminals are `OFF`, `ON`, `OFFD`, `GP`, `GN`, `VDDD` and `VSS`. The bench judges them in a figure of their own, the spread between the highest and the lowest of these nodes in each driver, which bounds every pair of terminals. It equals `VDDD` in every run, so it reaches 1.32 V at fast by the range of `VDDD` alone, as the decoder's own devices do. Folded into the figure of the tails, it would hide the tails' margin behind `VDDD`.

## Pins

| subcircuit | pins, in order |
|---|---|
| `rdp_dac8_driver` | `OFF BP BN VBD VDD VDDD VSS` |
| `rdp_dac8_driver_bias` | `IDRV VBD VDD VSS` |

`OFF` takes 0 or `VDDD` (1.08 to 1.32 V) from the decoder, high while the segment is off, and loads the line with the inverter's gates and the transmission gate. `VDDD` supplies the inverters and the transmission gate. `IDRV` goes to the core's `IDRV` pin, and `VBD` is common to the bias and all 19 drivers.

## Devices

| subcircuit | instance | device | size | role |
|---|---|---|---|---|
| driver | `XLN`, `XLP` | `sg13_lv_nmos`, `sg13_lv_pmos` | W 0.5 and 1 um, L 0.13 um | inverter, `ON` from `OFF` |
| driver | `XTGN`, `XTGP` | `sg13_lv_nmos`, `sg13_lv_pmos` | W 0.5 um, L 0.13 um | always-on transmission gate, `OFFD` from `OFF` |
| driver | `XGPN`, `XGPP` | `sg13_lv_nmos`, `sg13_lv_pmos` | W 1 and 1.5 um, L 0.13 um | gate inverter, `GP` from `OFFD` |
| driver | `XGNN`, `XGNP` | `sg13_lv_nmos`, `sg13_lv_pmos` | W 1 and 1.5 um, L 0.13 um | gate inverter, `GN` from `ON` |
| driver | `XSP`, `XSN` | `sg13_hv_nmos` | W 4 um, L 0.45 um | steering pair, gates on `GP` and `GN` |
| driver | `XNN`, `XNP` | `sg13_hv_nmos` | W 2 um, L 0.45 um | neutralisation, drain and source on `BP` and `BN`, gates on `GN` and `GP` |
| driver | `XT` | `sg13_lv_nmos` | W 3 um, L 5 um, m 2 | tail, 17.1 uA |
| driver | `XRC` | `rppd` | W 0.5 um, L 34.3 um | common resistor, 17.76 kohm |
| driver | `XRP`, `XRN` | `rppd` | W 0.5 um, L 34.8 um | loads, 18.02 kohm |
| bias | `XPD` | `sg13_hv_pmos` | W 10 um, L 1 um, m 4 | diode carrying `IDRV` |
| bias | `XPO` | `sg13_hv_pmos` | W 10 um, L 1 um, m 1 | output, a quarter of `IDRV` |
| bias | `XND` | `sg13_lv_nmos` | W 3 um, L 5 um, m 1 | diode setting `VBD` |

The resistances are the kit's formula at `res_typ`, 260 ohm a square on the width plus 0.006 um, with 35 ohm um at each end.

The pmos are wide and short so that the diode's source-gate voltage leaves `IDRV` above the core mirror's 1.0 V compliance at 2.375 V and -40 C. The tail and its diode are 5 um long to hold the tail current against the tail's drain voltage, which moves with the gate level and the corner. The pair's gate-source voltage sets the tail's drain voltage, which is least at slow with a 1.08 V gate level. A wider pair would hold the slow tail current closer to nominal, but it loads the gate inverters more and needs wider neutralising devices, whose junctions slow the bases further. With the tail's drain lowest at slow, the pair's own mismatch moves a driver's current with the segment's state ("rdp_dac8 schematic", section Mismatch of the drivers and switches).

## Resistor

`rppd` is used for all three resistors. `cornerRES.lib` gives it 234, 260 and 286 ohm a square at `res_bcs`, `res_typ` and `res_wcs`, within 10 %, and `resistors_mod.lib` a body coefficient of 170 ppm/K and 0.4 ppm/K², about -1 % at -40 C and +2 % at 125 C. With the tail current set by `IREF`, the offset stays within 0.276 to 0.310 V and the drive at or above 0.279 V over the conditions below.

`rhigh` would need a fifth of the squares, some 13 against 67, and a few square microns rather than 17 um² a resistor. But its sheet resistance spans 1020 to 1700 ohm a square, 25 % either way, and its coefficient is -2300 ppm/K. By the kit's numbers with the tail current held, the drive at `res_bcs` and 125 C falls to about 0.18 V, below the 0.25 V needed for complete steering, and the offset at `res_wcs` and -40 C rises to about 0.44 V. The three `rppd` of a driver take about 52 um² of body, under 1000 um² for the 19 drivers, and their capacitance leaves the transition within its limit.

## Figures

`benches/dac/driver.sp` drives 19 drivers and the bias from an ideal `IDRV` sink, with every output loaded by the base of an `npn13G2` (Nx 1, le 0.9 um) and 10 fF. Each switch pair carries the largest segment's 62.7 uA. Each driver's `OFF` comes from its own source at the level of `VDDD`, and all 19 share `VDDD` through one ammeter. The first segment switches with 100 ps edges, on at 1 ns and off at 6.1 ns, and the others hold alternate states. The supplies are ideal, so the held drivers share only `VBD` with the switching one.

The bench prints the smallest and largest offset and drive over the 19 drivers, the supply current from `VDD` without `IDRV`, and the `IDRV` pin voltage. It prints both thin-oxide figures with `IDRV` running and at zero, each the larger of the decoder levels up and `VDDD` at zero. From a transient it prints the 10 to 90 % rise and fall of the first segment's bases and two kicks, each over the 4.5 ns after each edge of the first segment. The switching kick is the largest movement of either base of the first segment outside the span between its levels at the start and the end of that time. The held kick is the largest movement of any base of the other 18 drivers from its level at the start. The charge from `VDDD` is taken over both edges of the first segment, from 0.5 to 11.5 ns. Static CMOS draws only leakage from `VDDD`, so the bench prints no static `VDDD` current.

The figures below were printed by `taskset -c 2,3,4 build/venv/bin/python -m pytest -q -p no:cacheprovider -s tests/test_dac_driver.py`, which runs the bench with its transient at each corner (tt: `mos_tt`, `res_typ`, `hbt_typ`, `VDDD` 1.2 V; slow: `mos_ss`, `res_wcs`, `hbt_wcs`, 1.08 V; fast: `mos_ff`, `res_bcs`, `hbt_bcs`, 1.32 V) at its temperatures and at 2.375, 2.5 and 2.625 V. The smallest and largest level over the 19 drivers agreed to the fourth decimal in every run, so one offset and one drive are listed.

| corner | temperature | VDD | offset | drive | supply current | thin-oxide, `IDRV` running | thin-oxide, `IDRV` zero | thin-oxide on `VDDD` | `IDRV` pin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 2.375 V | 0.2997 V | 0.2998 V | 0.3314 mA | 0.495 V | 0.713 V | 1.20 V | 1.507 V |
| tt | 27 C | 2.5 V | 0.3001 V | 0.3002 V | 0.3319 mA | 0.495 V | 0.716 V | 1.20 V | 1.632 V |
| tt | 27 C | 2.625 V | 0.3005 V | 0.3007 V | 0.3323 mA | 0.495 V | 0.718 V | 1.20 V | 1.757 V |
| tt | -40 C | 2.375 V | 0.2951 V | 0.2971 V | 0.3301 mA | 0.484 V | 0.712 V | 1.20 V | 1.464 V |
| tt | -40 C | 2.5 V | 0.2955 V | 0.2976 V | 0.3306 mA | 0.484 V | 0.714 V | 1.20 V | 1.589 V |
| tt | -40 C | 2.625 V | 0.2960 V | 0.2981 V | 0.3311 mA | 0.484 V | 0.717 V | 1.20 V | 1.714 V |
| tt | 125 C | 2.375 V | 0.3079 V | 0.3052 V | 0.3329 mA | 0.515 V | 0.701 V | 1.20 V | 1.591 V |
| tt | 125 C | 2.5 V | 0.3083 V | 0.3056 V | 0.3333 mA | 0.515 V | 0.704 V | 1.20 V | 1.716 V |
| tt | 125 C | 2.625 V | 0.3087 V | 0.3060 V | 0.3338 mA | 0.515 V | 0.706 V | 1.20 V | 1.841 V |
| slow | 125 C | 2.375 V | 0.3052 V | 0.2956 V | 0.2988 mA | 0.555 V | 0.578 V | 1.08 V | 1.534 V |
| slow | 125 C | 2.5 V | 0.3064 V | 0.2969 V | 0.3000 mA | 0.555 V | 0.580 V | 1.08 V | 1.659 V |
| slow | 125 C | 2.625 V | 0.3077 V | 0.2981 V | 0.3012 mA | 0.555 V | 0.582 V | 1.08 V | 1.784 V |
| slow | -40 C | 2.375 V | 0.3086 V | 0.3088 V | 0.3138 mA | 0.523 V | 0.591 V | 1.08 V | 1.406 V |
| slow | -40 C | 2.5 V | 0.3094 V | 0.3095 V | 0.3146 mA | 0.523 V | 0.593 V | 1.08 V | 1.531 V |
| slow | -40 C | 2.625 V | 0.3101 V | 0.3103 V | 0.3153 mA | 0.523 V | 0.595 V | 1.08 V | 1.656 V |
| fast | -40 C | 2.375 V | 0.2757 V | 0.2786 V | 0.3424 mA | 0.526 V | 0.836 V | 1.32 V | 1.522 V |
| fast | -40 C | 2.5 V | 0.2761 V | 0.2790 V | 0.3429 mA | 0.529 V | 0.838 V | 1.32 V | 1.647 V |
| fast | -40 C | 2.625 V | 0.2765 V | 0.2794 V | 0.3434 mA | 0.531 V | 0.840 V | 1.32 V | 1.772 V |
| fast | 125 C | 2.375 V | 0.2836 V | 0.2843 V | 0.3415 mA | 0.549 V | 0.830 V | 1.32 V | 1.647 V |
| fast | 125 C | 2.5 V | 0.2840 V | 0.2846 V | 0.3419 mA | 0.551 V | 0.833 V | 1.32 V | 1.772 V |
| fast | 125 C | 2.625 V | 0.2843 V | 0.2849 V | 0.3423 mA | 0.554 V | 0.835 V | 1.32 V | 1.897 V |

| corner | temperature | VDD | rise | fall | kick, switching | kick, held | charge from `VDDD` |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 2.375 V | 0.806 ns | 0.807 ns | 16.9 mV | 0.21 mV | 31.9 fC |
| tt | 27 C | 2.5 V | 0.804 ns | 0.805 ns | 16.9 mV | 0.21 mV | 31.8 fC |
| tt | 27 C | 2.625 V | 0.802 ns | 0.804 ns | 16.8 mV | 0.20 mV | 31.8 fC |
| tt | -40 C | 2.375 V | 0.797 ns | 0.808 ns | 17.5 mV | 0.16 mV | 31.6 fC |
| tt | -40 C | 2.5 V | 0.795 ns | 0.807 ns | 17.5 mV | 0.16 mV | 31.5 fC |
| tt | -40 C | 2.625 V | 0.793 ns | 0.805 ns | 17.4 mV | 0.16 mV | 31.5 fC |
| tt | 125 C | 2.375 V | 0.824 ns | 0.803 ns | 15.5 mV | 0.40 mV | 34.3 fC |
| tt | 125 C | 2.5 V | 0.822 ns | 0.802 ns | 15.4 mV | 0.39 mV | 34.2 fC |
| tt | 125 C | 2.625 V | 0.820 ns | 0.800 ns | 15.4 mV | 0.39 mV | 34.1 fC |
| slow | 125 C | 2.375 V | 0.917 ns | 0.865 ns | 18.1 mV | 0.48 mV | 29.4 fC |
| slow | 125 C | 2.5 V | 0.915 ns | 0.863 ns | 18.1 mV | 0.48 mV | 29.4 fC |
| slow | 125 C | 2.625 V | 0.914 ns | 0.861 ns | 18.1 mV | 0.48 mV | 29.3 fC |
| slow | -40 C | 2.375 V | 0.903 ns | 0.894 ns | 20.9 mV | 0.45 mV | 28.7 fC |
| slow | -40 C | 2.5 V | 0.901 ns | 0.893 ns | 20.7 mV | 0.45 mV | 28.7 fC |
| slow | -40 C | 2.625 V | 0.899 ns | 0.892 ns | 20.5 mV | 0.45 mV | 28.6 fC |
| fast | -40 C | 2.375 V | 0.699 ns | 0.701 ns | 15.5 mV | 0.18 mV | 35.5 fC |
| fast | -40 C | 2.5 V | 0.697 ns | 0.699 ns | 15.4 mV | 0.18 mV | 35.4 fC |
| fast | -40 C | 2.625 V | 0.695 ns | 0.697 ns | 15.3 mV | 0.18 mV | 35.3 fC |
| fast | 125 C | 2.375 V | 0.722 ns | 0.704 ns | 18.2 mV | 0.21 mV | 46.0 fC |
| fast | 125 C | 2.5 V | 0.720 ns | 0.703 ns | 18.0 mV | 0.22 mV | 45.9 fC |
| fast | 125 C | 2.625 V | 0.718 ns | 0.701 ns | 17.8 mV | 0.22 mV | 45.8 fC |

| figure | value | where | limit |
|---|---|---|---|
| offset | 0.2757 to 0.3101 V | fast, -40 C, 2.375 V to slow, -40 C, 2.625 V | 0.15 to 0.45 V |
| drive | at least 0.2786 V | fast, -40 C, 2.375 V | at least 0.25 V |
| largest offset plus cold Vbe of 0.95 V | 1.260 V | slow, -40 C, 2.625 V | below 1.5 V |
| supply current without `IDRV` | at most 0.3434 mA | fast, -40 C, 2.625 V | at most 0.4 mA |
| thin-oxide voltage, `IDRV` running | at most 0.5555 V | slow, 125 C, 2.625 V | at most 1.32 V |
| thin-oxide voltage, `IDRV` zero | at most 0.8403 V | fast, -40 C, 2.625 V | at most 1.32 V |
| thin-oxide voltage on `VDDD` | `VDDD`, at most 1.32 V | fast | at most 1.32 V |
| `IDRV` pin | 1.406 to 1.897 V | slow, -40 C, 2.375 V to fast, 125 C, 2.625 V | 1.0 V to `VDD` |
| rise, 10 to 90 % | at most 0.917 ns | slow, 125 C, 2.375 V | below 1 ns |
| fall, 10 to 90 % | at most 0.894 ns | slow, -40 C, 2.375 V | below 1 ns |
| kick, switching segment | 15.3 to 20.9 mV | fast, -40 C, 2.625 V to slow, -40 C, 2.375 V | none |
| kick, switching segment, without `XNP` and `XNN` | 90.6 mV | tt, 27 C, 2.5 V | more than 4 times the kick with them |
| kick, held segments | 0.16 to 0.48 mV | tt, -40 C, 2.375 V to slow, 125 C, 2.625 V | none |
| charge from `VDDD`, one on and off cycle | 28.6 to 46.0 fC | slow, -40 C, 2.625 V to fast, 125 C, 2.375 V | none |

The largest offset lies where the headroom budget puts it, at the highest supply, -40 C and `res_wcs` (the slow corner run cold). The `rppd` body grows with temperature, but the slow supply current, and with it the tail current, falls by 4.5 % from -40 to 125 C at 2.625 V, so the offset at slow is 0.3101 V at -40 C and 0.3077 V at 125 C. The two ends differ by 2.4 mV, and the hot offset with the cold Vbe, 1.258 V, would also stay below 1.5 V.

The transitions are slowest at slow and the lowest supply, the rise at 125 C and the fall at -40 C, with 8 % left to the limit. The kicks have no limit here. The whole DAC's base excursions are judged on the settle bench ("rdp_dac8 schematic", section Settling), where the decoder's lines and supply reach the held drivers as well.

## Checks

`tests/test_dac_driver.py` holds the bench to the limits above at every condition, and to hand calculations at tt. The hand offset is `IDRV` times the size ratios of the two mirrors, 17.1 uA, times the common resistor from the kit's formula, 17.76 kohm, which gives 0.3038 V against 0.3001 V simulated. The hand supply current, 0.3335 mA, agrees with the simulated 0.3319 mA. Both must agree within 3 %.

The neutralisation is checked by hand and in a small simulation. By hand, from the overlap oxide, overlap length, width offsets and outer fringe of the kit's `sg13g2_hv_nmos_psp` card at `mos_tt`, the pair device's gate-drain overlap is 1.663 fF and the neutralising device's two overlaps are 1.657 fF on each base. The simulation takes both devices from the netlist with the gates at 0 V and the bases at 2.2 V, and gives 1.319 and 1.317 fF at 100 MHz, less than by hand because the overlap depletes with the gate below the base. Both must agree within 5 %, and a neutralising device of twice or half its width fails both. Without the two neutralising devices the switching kick at tt must rise to more than 4 times its value with them, and it rises from 16.9 to 90.6 mV. A planted 10 fF on `GP` of the switching driver must add 10 fF times `VDDD` to the charge from `VDDD` within 10 %, and adds 12.28 fC against 12 fC.

Each limit has a case just past it on a patched copy of the netlist, at the condition where its figure is worst. The offset, drive and supply cases scale the resistors or the bias pmos until the figure lands just past, the compliance case puts a resistor in the bias's supply, the thin-oxide cases hold `VBD` or `GP` with a source, and the transition cases load a base of the switching driver at slow. The worst over the 19 drivers is found with the planted driver first and last in the bench's order, for the levels, both thin-oxide figures and each base's transition. For the kicks a pulse couples through a larger capacitance into the base that a loop reads first and a smaller one into the base it reads last, and then the other way round, on the switching driver and on two held ones. Each kick must be the largest of the movements that the loop compares and must come from the base with the larger capacitance. The worst over the conditions is found in the first and the last condition. A netlist without the bias, an empty one, one with a resistor short of a terminal and one with a neutralising device off its base fail, and so do kit copies without the overlap length, with a garbled fringe or without the `mos_tt` section.

The test file took 185 s of wall time and 375 s of CPU on three cores.
