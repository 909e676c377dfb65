# radiodacprims

Parts of a vector-modulator phase rotator for space-diversity combiners on IHP SG13G2: a Tcl library of layout primitives, an 8-bit current-steering DAC, its calibration logic and the Gilbert-cell modulator pair. The library `rdp` in `lib/rdp/` runs inside Magic and writes each cell's GDS and SPICE subcircuit to `build/prims/`. Release 1 holds all five primitives: the substrate guard ring, the interleaved `npn13G2` pair, the common-centroid `sg13_lv_nmos` unit array, the cascoded current mirror with the DAC's bias mirror and `IREF` splitter, and the matched `rppd` pair with the DAC's loads. The library reference and datasheet is `doc/rdp.md`.

## Requirements

The kit is IHP SG13G2 0.3.0 under `PDK_ROOT`. The flow uses Magic, KLayout, ngspice and netgen, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

Build every cell and sign off the library:

    make signoff

Run the tests:

    make test

`make test` installs pytest and pytest-xdist into `build/venv` and runs the tests under two workers.

`make` alone builds the cells, and `make structure` runs the guard ring, dummy and centroid check on every generated pair, ring, array and mirror. `make sizing` prints the DAC's sizing predictions and compares the unit sigma with the last sign-off run's Monte Carlo. `make dac-mc` compares the DAC's 40 mismatch samples of the last sign-off run with the sizing record, and `make mc400` runs 400 samples of its static bench and prints their yield with its 95 % confidence interval and how many stopped. `make gradient` prints the INL and DNL of the DAC's unit array under threshold gradients, for the row fill and for the spread placement. `make plots` draws the datasheet's figures in `doc/figures/` from the last sign-off run. `.ci/run` installs what it needs and runs all of it.

## Cells

Every cell that the library builds and signs off, with its generator call, is listed once in `lib/rdp/cells.tcl`. The list holds the smallest and the largest size that each generator accepts.
