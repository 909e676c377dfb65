# rdp_dac8 design requirements

These rules bind the design of `rdp_dac8` in addition to its specification. Each comes from a case that a reading of the design raised and that a short probe or the budget arithmetic confirmed. The probes are `benches/review/iref_off.sp` and `benches/review/stack_budget.sp`, run by `benches/review/run.sh`, which puts each run under `build/review/`.

## Rules

| rule | requirement | held by |
|---|---|---|
| D1 | No thin-oxide device may see more than 1.32 V between any two terminals when `VDD` is up and `IREF` is zero. The segment cascodes and their bias replica are `sg13_hv_nmos`, or the switch emitters are clamped. | the soa bench, which prints its figures once with the reference running and once with `IREF` at zero |
| D2 | The rotator stack (DAC output, follower, degenerated tail pair, tail source) closes at all four combinations of 2.375 and 2.625 V with -40 and 125 C. The DAC's largest swing and output common mode are set from that budget before the DAC is laid out. | the stack budget, "rdp_dac8 rotator stack budget", and its rows in `signoff/dac.toml` |
| D3 | The `IREF` of the X and the Y DAC come from one reference through a transistor-level splitter that is part of the delivered design. The rotate and carry benches use that splitter with its mismatch, and the sizing budget counts its output mismatch in the X to Y gain error. | the rotate and carry benches, the sizing record |
| D4 | The sizing budget carries the differential offset that unequal `OUTP` and `OUTN` loads give, at twice its ratio to the vector radius, with its own sigma limit, and the DAC's static Monte Carlo run checks that limit. | the sizing record, the static bench |
| D5 | The `slow_cold` crossing runs at `VDDD` 1.08 V, and both the static and the settle bench run at that crossing, so that a driver that steers only partly at low logic supply and cold is seen. | the crossing runs |

## Evidence

With the mirror collapsed the unit drain settles within 60 mV of ground and the cascode takes the whole drop from the switch emitter. By hand, at -40 C the emitter sits at 2.625 V less the 0.3 V driver offset and the 0.556 V Vbe that leakage leaves, 1.77 V, which the probe confirms. At mos_ff, hbt_bcs, 2.625 V the probe gives the cascode drain-source voltages below.

| case | -40 C | 125 C |
|---|---|---|
| reference running, one unit | 0.78 V | 0.78 V |
| `IREF` zero | 1.74 V | 1.89 V |
| `IREF` zero, high base at `VDD` | 2.01 V | 2.18 V |

The stack probe takes a swing and a degeneration drop of 0.4 V each and the Vbe of `npn13G2` at 100 uA and 300 uA. The tail source is left the voltages below.

| VDD, temperature | 100 uA | 300 uA |
|---|---|---|
| 2.375 V, -40 C (wcs) | -0.15 V | -0.21 V |
| 2.375 V, 125 C (wcs) | 0.17 V | 0.08 V |
| 2.625 V, -40 C (bcs) | 0.13 V | 0.08 V |
| 2.625 V, 125 C (bcs) | 0.46 V | 0.38 V |

The cold Vbe is 0.85 to 0.89 V, so the stack cannot close at 2.375 V and -40 C with a 0.4 V swing and a 0.4 V degeneration drop.

D3 and D4 follow from the budget arithmetic. Two splitter outputs of 0.3 % sigma each raise the X to Y gain sigma from 0.42 % to 0.60 %, which moves the 45 degree code by 0.43 degree at 2.5 sigma. Loads of 0.3 % sigma each give an offset of 0.21 % of the peak output, which moves code 128 against code 0 by 0.24 degree per sigma, or 0.61 degree at 2.5 sigma. Either leaves too little of the 0.7 degree row for quantisation and INL.
