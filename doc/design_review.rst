Design review
=============

Every design review of the phase rotator keeps its findings here, one row each, with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. A finding that no part built yet can cover is open, with the release that will cover it.

A finding is of high severity when the design as planned would miss a locked row or damage a device, of medium severity when a check or figure would pass or stop wrongly, and of low severity when a document or a secondary figure is wrong.

Architecture, first round
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Started 180 degrees away, a single quadrature product sits inside the dead band, the counter holds, and ``loop.final_err_deg`` reads about 180 against 3.5.
     - high
     - An in-phase product with a sign comparator. ``dead_band`` holds only while it is positive and steps in a fixed direction while it is negative.
     - open, release 3 (``dead_band`` tests from 177, 180 and 183 degrees, loop bench)
   * - R2
     - In a 16 x 16 array the 1-unit LSB cannot sit on the centre, so its centroid is half a pitch off, and the DAC's own array fails on every run.
     - high
     - Even groups are mirrored through the centre, one odd group owns the centre of an odd by odd array (15 x 17 for the DAC), a pair takes an even count per side, and anything else is an option error.
     - ``tests/test_generators.py`` (``test_array_option_rejected``, ``test_dac_assignment_is_point_symmetric``), ``tests/test_structure_array.py::test_dac_weights_on_its_own_array``
   * - R3
     - At a unit sigma near 4 %, which the INL yield alone allows, all 40 phase samples pass with a probability of about 0.002.
     - high
     - Sizing from the rotator's 40-sample rows, with the predicted pass probability printed and the unit sigma held to the Monte Carlo within 20 %.
     - ``tests/test_size_dac.py``, ``make sizing`` against the ``unit_sigma`` row; the DAC's static Monte Carlo is open, release 2
   * - R4
     - Aiming each code at the absolute angle gives a worst phase error near 0.5 degree on ideal weights.
     - high
     - Code 0 first, every other code aimed at the achieved angle of code 0, radius and rotation chosen for the worst phase error.
     - open, release 3 (calibrator tests)
   * - R5
     - The static deck probed inner nets, so under a layout fault the run stops and ``msb_unit_narrow`` is caught by a crash.
     - medium
     - Voltage limits on their own soa bench. The static bench probes pins only.
     - open, release 2 (``msb_unit_narrow`` fault)
   * - R6
     - With the benches on the committed ROM a patched calibrator changes nothing that is judged, and with ``make`` writing the committed file a stale ROM passes ``[[rebuilt]]``.
     - medium
     - ``make rom`` writes ``build/rom/phase_rom.hex``, which benches and ``$readmemh`` read, and ``[[rebuilt]]`` holds the committed copy to it.
     - open, release 3 (``sin_cos_swap`` fault, ``[[rebuilt]]``)
   * - R7
     - The off switch's worst collector-emitter voltage is at high supply, cold and high ``rppd`` together, which no corner holds.
     - high
     - The soa rows are judged at -40 and 125 C and at 2.375 and 2.625 V at every corner, and the driver offset does not follow the resistor corner.
     - "rdp_dac8 segment drivers" budgets the offset at its largest, 0.310 V at slow, -40 C and 2.625 V in ``tests/test_dac_driver.py``, 0.010 V above the bench drive of the core's soa bench, whose largest collector-emitter voltage is 1.148 V. The whole DAC's soa bench, outside CI, gives at most 1.158 V at slow, -40 C and 2.625 V with the drivers' own levels ("rdp_dac8 schematic", section Static and soa benches of the whole DAC); the rows on the whole DAC are open with L11
   * - R8
     - With switch bases near ``VDD`` a core under a Gilbert quad would need the quad's bases above ``VDD``.
     - high
     - A voltage-output DAC with ``rppd`` loads, an emitter follower into the modulator's tail pair, and the whole stack budgeted before layout.
     - "rdp_dac8 rotator stack budget" and the ``stack_*`` rows of ``signoff/dac.toml``, which also holds the analog core's schematic to the ``vce_static`` row with the switch bases 0.3 V below ``VDD``; the whole DAC with its drivers meets it outside CI, open with L11
   * - R9
     - One ``op`` for each of 256 codes takes 1.5 to 2.9 s on a core of 330 devices, several CPU hours for the DAC benches.
     - medium
     - One ``dc`` sweep of a code source, the Verilog-A model in the loop bench, and every bench timed before layout.
     - ``doc/ci-time.md``, with the time of the core's static and soa benches at each corner and of one mismatch sample, of the settle bench, and of the whole DAC's static and soa benches, which overran CI (L11)
   * - R10
     - A well-sized DAC passes every one of 400 samples, so the yield reads 1.0 at 1 % and at 2 % unit sigma alike.
     - medium
     - ``make mc400``, the 40-sample run and the sizing compared on the sigma of the midscale step and the mean of the largest INL.
     - ``make mc400`` and ``make dac-mc`` with ``tools/dac_mc.py`` and ``tests/test_dac_mc.py``; the 400 samples of the core's static bench lie within 0.97 to 1.09 of the sizing record and 1.04 to 1.18 of the 40 samples ("rdp_dac8 schematic", section Monte Carlo against the sizing record)

Architecture, second round
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Each DAC's ``IREF`` pin sinks into its nmos reference, so an nmos splitter feeds nothing and both DACs have zero full scale.
     - high
     - ``rdp_iref_split`` as an ``sg13_hv_pmos`` cascode mirror on ``VDD``, with the hv pmos coefficients in the budget.
     - ``split_compliance``, ``split_error`` and ``bias_in`` rows (``mirror_dc`` on the extracted cells), ``tests/test_cascode_mirror.py::test_iref_split_netlist``, ``tools/size_dac.tcl`` (``splitter_sigma_pct``)
   * - R12
     - With ``npn13G2`` self-heating on, one 256-code ``dc`` at ss, wcs, 2.375 V and -40 C gives DNL of -1.64 to +1.66 LSB, and at ff, bcs, 2.375 V and 125 C the operating point fails.
     - high
     - ``.option rshunt=1e12`` in the static and soa decks, and the static bench fails its own run when the supply current spreads by more than 0.05 unit currents.
     - ``benches/dac/static.sp`` sets the option and checks the spread, and ``tests/test_dac_static.py`` holds the check just past its limit. The drive moves between codes in eight steps of the sweep ("rdp_dac8 analog core", section Benches), and in ``signoff run signoff/dac.toml`` the static bench's supply spread stays below 0.004 uA at every corner and sample. At both cases' points the core's DNL is within 0.0007 LSB, from ``signoff sim signoff/dac.toml static --schematic --samples 0`` at slow with ``--at temp=-40 --at vdd=2.375`` and at fast with ``--at temp=125 --at vdd=2.375``
   * - R13
     - A 100 ohm load at 20 um width is 7.7 um long and gives an offset sigma of 0.094 % against 0.06 % in a 60-seed run.
     - medium
     - Loads keep about 770 um2 with fewer squares, and the sizing is run again with the real loads.
     - ``rdp_dac_load`` at 770 um2 with the ``load_mismatch`` and ``load_balance`` rows, and the sizing record's run of ``tools/size_dac.tcl`` with it; the stack budget keeps that load ("rdp_dac8 rotator stack budget", section Chosen span)
   * - R14
     - With loads to ``VDD`` and a constant full-scale current the output common mode is ``VDD`` minus a quarter of the span, so swing and common mode cannot be set apart.
     - low
     - The stack budget takes the common mode from that formula, with a shared resistor or a bleed current only if needed.
     - "rdp_dac8 rotator stack budget", section Chosen span (``VDD`` less a quarter of the 0.208 V span, no bleed needed), ``stack_*`` rows of ``signoff/dac.toml``

DAC requirements
----------------

These cases came from a reading of the DAC's design, each confirmed by a probe under ``benches/review/`` (run by ``benches/review/run.sh``) or by the budget arithmetic. Their rules are in "rdp_dac8 design requirements", section Rules.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With ``VDD`` up and ``IREF`` at zero a thin-oxide cascode sees 1.74 V at -40 C and 1.89 V at 125 C (``iref_off`` at mos_ff, 2.625 V) against 1.32 V.
     - high
     - Segment cascodes and their bias replica on ``sg13_hv_nmos``.
     - open, release 2 (soa bench with an ``IREF`` zero point)
   * - D2
     - With a 0.4 V swing and a 0.4 V degeneration drop the tail source is left -0.15 V at 100 uA, 2.375 V and -40 C (``stack_budget`` at hbt_wcs).
     - high
     - The DAC's swing and common mode are set from the stack budget at the four extremes before layout.
     - ``stack_*`` rows of ``signoff/dac.toml`` (``benches/dac/stack.sp``) at three corners and four extremes, "rdp_dac8 rotator stack budget" with its span sweep, ``tests/test_stack_hand.py``
   * - D3
     - The ``IREF`` of the X and the Y DAC has no defined source, and its split is X to Y gain error.
     - high
     - A transistor-level splitter delivered with the DAC and counted in the sizing budget.
     - ``tools/size_dac.tcl`` (``splitter_sigma_pct``), the ``split_out1_sigma``, ``split_out2_sigma`` and ``split_xy_sigma`` rows (``mirror_mc``); the rotate and carry benches are open, release 2
   * - D4
     - The sizing budget left out the offset from unequal loads, which moves code 128 against code 0 by 0.61 degree at 2.5 sigma with 0.3 % loads.
     - medium
     - An offset sigma limit in the sizing and in the static Monte Carlo.
     - ``tools/size_dac.tcl`` (``--offset-sigma-max``); the static Monte Carlo is open, release 2
   * - D5
     - No functional run covers the switch drivers at low ``VDDD`` and cold.
     - medium
     - The ``slow_cold`` crossing runs at 1.08 V with the static and settle benches.
     - ``benches/dac/crossings.toml``, whose runs of the whole DAC's static and settle benches meet every binding row at ``slow_cold`` ("rdp_dac8 schematic", section Crossings)

Found in the project's own work
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - At a 110 um2 mirror reference and 10 x 19.2 um loads, all 40 rotator samples pass with a probability of only 0.15.
     - high
     - A 240 um2 reference and 20 x 38.4 um loads ("rdp_dac8 sizing", section Sizes).
     - ``tools/size_dac.tcl`` with its pass-probability target, ``tests/test_size_dac.py``
   * - P2
     - The step from code 127 to 128 was taken to carry the square root of 255 unit sigmas.
     - low
     - It turns one segment on and the 15 binary units off, so it carries the square root of 31.
     - ``tools/size_dac.tcl`` (``midscale_step_sigma_pct``)
   * - P3
     - The kit draws each device's width and length with a sigma that does not scale with area, which adds about 4 % to the unit sigma.
     - low
     - The sizing carries both terms.
     - ``tests/test_size_dac.py::test_unit_sigma_by_hand``
   * - P4
     - Dummies drawn with their gate contacts on the other side sit 190 nm off the units' channels.
     - medium
     - The array generator draws them in line with the channels.
     - ``tests/test_structure_array.py::test_generated_array_passes``, ``test_dummy_place_limit``

Release 1 library
-----------------

The library was tried with new sizes and bad options, 64 random layout mutations (seed 20261222) were planted in copies of four generated cells, and the extracted pair was measured.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - B's buses ran outboard of A's along the whole row, so on ``rdp_npn_pair_x16`` the collector wiring to ``VSS`` was 12.85 fF on ``CA`` and 19.98 fF on ``CB``, and to the emitter 4.40 against 2.48 fF. The DC pair bench gives the same off share on both sides.
     - medium
     - The buses swap tracks at the row centre, with one Metal3 bridge. The pair bench measures each collector's capacitance, side on and side off.
     - row ``collector_balance`` of ``signoff/prims.toml`` (at most 2 %, the old routing gives -5.7 to -9.0 %), hand calculation in "rdp layout primitive library", section Collector capacitance
   * - L2
     - An ``npn13G2`` with its emitter widened from 0.07 to 0.09 um, or halved in length to 0.45 um, passed the structure check with 0 nm offset.
     - medium
     - Emitter windows and MOS gates are compared.
     - ``tests/test_structure.py::test_resized_emitter_fails``, ``tests/test_structure_array.py::test_resized_gate_fails``
   * - L3
     - The left dummy of ``rdp_npn_pair_x4`` moved by 20 nm failed as a 10 nm centroid offset of both groups, and the library reference allowed a dummy a tenth of the pitch off.
     - low
     - The common centroid comes from a lattice fitted to all devices, and a dummy more than 5 nm off its place is a dummy fault.
     - ``tests/test_structure.py::test_dummy_twenty_nm_off_fails``, ``test_dummy_place_limit``, the same in ``tests/test_structure_array.py``
   * - L4
     - ``-devices 010`` built 8 per side and ``-width 0x10`` a 16 um ring. ``NaN``, ``Inf`` and ``1e400`` stopped with a Tcl message. Group names ``vss`` or ``a`` beside ``A`` were accepted, a KLayout failure showed a traceback location, and ``--measured`` on a folder or ``--unit-width 1e-300`` gave a stack trace.
     - medium
     - Plain decimals only, group names distinct in any case and none a port name, KLayout's exception line in the error, one-line failures in the sizing.
     - ``tests/test_generators.py`` (``test_option_rejected``, ``test_array_option_rejected``, ``test_klayout_failure_reason``, ``test_klayout_reason_in_error``), ``tests/test_size_dac.py`` (``test_monte_carlo_values_file``, ``test_sigma_beyond_the_model``)
   * - L5
     - The review was kept without severities and outside the project's documents.
     - low
     - This table.
     - this document
   * - L6
     - Each source rail of the unit array sits on a contacted p+ tap, which Magic extracts as one ideal substrate node, so the 255 source nodes lie within 6.5 uV of each other. A probe copy with the taps off the rails, fed from its one ``VSS`` pin, gave -0.27 to +0.49 % against the 0.3 % ``weight_error`` row.
     - high
     - Sources rise to a Metal4 strap over each row, the straps end on a Metal4 and Metal5 frame tied to the ring only under the four ``VSS`` pins, and the taps carry no source.
     - ``tests/test_array_rails.py`` (source nodes spread over about 190 uV, a netlist with collapsed rails is caught, strap bow 19.19 uV by hand against 19.23 uV extracted), row ``weight_error`` at -0.016 to +0.011 %
   * - L7
     - With the bottom side of the guard ring removed from ``rdp_unit_array_7x9`` or ``rdp_unit_array_15x17``, or a 0.5 um gap cut in it, the structure check passes on the ring formed by the row-0 tap rail and the two sides.
     - medium
     - The ring's Metal1 and the p+ loop under it must each fill their bounding box, so a missing or cut side leaves the outer edge open.
     - ``tests/test_structure_array.py`` (``test_bottom_side_of_ring_fails``, ``test_other_side_of_ring_fails``), ``tests/test_structure.py::test_side_of_pair_ring_fails``; a ring whose sides are also cut back level with the row-0 tap rail still passes, listed miss ``test_ring_cut_back_to_tap_rail_fails``
   * - L8
     - Segments are filled in row order and mirrored, so T01 lies in the outer rows and T15 in the middle, and a 1 mV bowl-shaped threshold gradient gives group errors of -0.15 to +0.26 % and an INL down to -0.09 LSB.
     - medium
     - Pair swaps from the row fill balance every group's second moments and spread each segment over the four quadrants on four rows, and the segments switch in an order that keeps the moment errors from building up. The order is written beside the netlist.
     - ``make gradient`` (INL under the bowl -0.0093 to +0.0099 LSB against -0.088 to +0.018), ``tests/test_gradient.py``, ``tests/test_generators.py`` (quadrants, rows, order)
   * - L9
     - ``B0`` and ``B1`` drain tracks ran side by side, 12.3 fF of the 16 fF on ``B0`` coupling to ``B1``.
     - low
     - The two smallest groups share no row and their trunks are not neighbours.
     - ``tests/test_generators.py`` (``test_two_smallest_groups_share_no_row``, ``test_trunks_keep_the_smallest_groups_apart``)
   * - L10
     - With full-width tracks the segments' drain capacitance still differs by up to 37 % (175.5 to 240.2 fF), and the binary groups B2, B1 and B0 carry two to five times a segment's capacitance per unit.
     - low
     - none yet. The track's place in its channel sets 44 to 58 fF a track, and two segments carry a fifth track on the centre row.
     - drain capacitance printed by the array bench, "rdp layout primitive library", section Figures
   * - L11
     - A ``dc`` sweep of the whole DAC needs gmin stepping at nearly every code, and its transient replacement stops on a time step too small in 25 of 400 mismatch samples at tt and takes CI over its 60 minutes on 2 cores.
     - medium
     - The static and soa benches solve the whole DAC at fixed codes in operating points, then read the deck again without it and sweep the core's codes in one ``dc`` analysis. The transient through all codes stays a study outside CI.
     - rows ``idd``, ``vce_static``, ``vds_lv`` and ``agree`` of ``signoff/dac.toml``, "rdp_dac8 schematic", section Static and soa benches
   * - L12
     - ``tools/dac_mc.py`` read a sample run that ngspice had voided, whose figures come from the part it solved, as INL of up to 24 LSB.
     - medium
     - The tool counts a run whose log holds an ngspice error as a failed sample, names it and fails.
     - ``tests/test_dac_mc.py`` (``test_missing_or_garbled_sample_fails``, ``test_stopped_sample_counts_as_failed``)

Whole DAC schematic and its layout
----------------------------------

A review of the whole schematic and of how the DAC is to be laid out, with its probes, and a run of the library's generators and tools with bad inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - At ``mos_ff``, ``res_wcs``, ``hbt_wcs``, -40 C, 2.625 V and ``VDDD`` 1.32 V the drivers' offset is 0.339 V and the off switch's Vce 1.189 V, against the locked corners' largest 0.310 V and 1.158 V. No corner or crossing held that point.
     - low
     - The crossing ``fast_mos_cold_high`` in ``benches/dac/crossings.toml``, run with the soa bench. It meets both rows, 1.189 V of Vce and 0.840 V on a thin-oxide device, so it is not added as a corner.
     - crossing run, "rdp_dac8 schematic", section Crossings
   * - R19
     - ``static.idd_ma`` read 1.069 mA on ``rdp_dac8_core`` while the whole ``rdp_dac8`` draws 1.4007, 1.3684 and 1.4180 mA at tt, slow and fast, since the drivers' 333 uA are not in the core. The soa bench's thin-oxide loop did not see the drivers' tails or their bias diode.
     - medium
     - The static bench reads the supply of the whole DAC at four codes, and the soa bench solves the whole DAC at four codes with ``IREF`` running and at zero, with every driver's tail and ``VBD`` in its thin-oxide loop.
     - rows ``idd``, ``vce_static`` and ``vds_lv``, ``tests/test_dac_static.py`` (``test_whole_supply_exceeds_the_core_by_the_drivers``, ``test_soa_finds_the_lowered_driver_in_either_place``, ``test_soa_finds_the_lifted_tail_in_either_order``)
   * - R20
     - The kit draws mismatch once for each device instance, so a whole DAC and a core in one deck differ by about 0.08 LSB sigma at a carry, and an agreement check within 0.02 LSB inside every sample would void nearly all 40.
     - high
     - The agreement is a bench of its own at the corners and crossings, with a project row. The samples are judged on the core's sweep, and the drivers' own mismatch is bounded once outside CI.
     - row ``agree``, ``tests/test_dac_agree.py``, "rdp_dac8 schematic", section Mismatch of the drivers and switches (at most 0.005 LSB of DNL, 0.02 LSB of INL and 0.01 % of offset at slow)
   * - R21
     - With 32 operating points of the whole DAC inside every static run, each run takes 113 to 122 s and the 40 samples and three corners some 40 minutes on 2 cores.
     - high
     - The agreement runs at the corners only. The static bench solves the whole DAC at four codes and sweeps the core without it, 22 to 62 s a sample on CI's two cores. The unit tests run under two pytest workers.
     - "CI time", section The whole DAC in CI
   * - R22
     - With 19 switch pairs each output has 19 devices, whose centroids can never meet, at least 0.15 um apart at the 5.8 um pitch.
     - high
     - A twentieth, idle pair, 20 devices a side in A B B A order.
     - open, layout of the switch row
   * - R23
     - At every carry and at codes 0 and 255 the four binary segments switch together, so two binary drive lines swapped at the drivers leave those steps unchanged while DNL is +1 and -2 LSB.
     - medium
     - Codes 1, 2, 3, 4, 7 and 8 in the agreement set, and a copy of ``rdp_dac8.spice`` with the drive lines of ``B1`` and ``B0`` swapped, which must fail the row.
     - ``tests/test_dac_agree.py::test_swapped_binary_lines_fail_the_row`` (step errors of -2 and +1 LSB)
   * - P5
     - ``rdp::cascode_mirror`` with ``-ratios 1e400`` stopped on a bare Tcl message. A cell named ``rppd`` or ``sg13_lv_nmos`` was built into a netlist that ngspice refuses. A repeated option was taken silently. ``tools/dac_mc.py`` gave a traceback on a file that is not UTF-8, a failed ``make build/sizing/predicted.txt`` left a file that the next ``make`` took as up to date, and ``size_dac.tcl --measured`` took a row with an unbalanced quote.
     - medium
     - Each stops with one line naming the option or file and writes nothing. List options are checked as plain decimals in range before any arithmetic, a kit device's name is refused as a cell name, and the prediction is written to a temporary file first.
     - ``tests/test_generators.py`` (``test_repeated_option_rejected``, ``test_kit_device_name_rejected``, ``test_unreadable_kit_models``, ``test_bad_option_writes_nothing``), ``tests/test_cascode_mirror.py``, ``tests/test_dac_mc.py::test_input_not_utf8_fails_on_one_line``, ``tests/test_size_dac.py`` (``test_failed_prediction_leaves_no_file``, ``test_monte_carlo_row_that_does_not_parse``)

Segment edges and the carry glitch
----------------------------------

A review of the glitch at the midscale carry, with probes of the whole DAC at the switch bases, and the project's own trim of the decoder that followed. R15 to R17 are the findings of that review, and R25 came from the layout plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - In the decoder's output stage ON came from an inverter and OFF through a transmission gate. At slow OFF rose in 170 to 274 ps against 73 to 97 ps for ON, and at the 127 to 128 step the bases of ``T13`` crossed about 80 ps before those of ``B3`` and ``B0``, about 1 pV s of the 3.42 pV s glitch.
     - high
     - One line a segment from the decoder, and the complementary pair made at each driver by two matched inverters, one fed through an inverter and one through a transmission gate of equal delay. The skew at the switch bases is printed by the settle bench and held to 15 ps by a project row.
     - row ``skew`` (1.4 to 7.9 ps at the corners, at most 9.0 ps at the crossings), ``tests/test_dac_settle.py`` (``test_printed_skew_is_the_spread_of_the_crossings``, ``test_slowed_line_crosses_last_and_widens_the_skew``)
   * - R16
     - The 18 kohm base nodes took the decoder's edge through the pair's gate-drain capacitance. ``BP_T13`` rose to 2.189 V against its 2.070 V high level before it fell, ``BN_B0`` moved 0.1 V the wrong way, and held segments' bases moved by up to 122 mV at slow.
     - medium
     - A ``sg13_hv_nmos`` of half the pair's width with drain and source on the opposite base, from each pair gate, and no decoder pulse on a held line. The largest base excursion fell from 158 to 31 mV for a switching segment and from 122 to 3.4 mV for a held one at slow.
     - settle bench ``base_switching_mv`` and ``base_held_mv``, ``tests/test_dac_settle.py::test_kicked_bases_set_the_excursions_in_either_place``, ``tests/test_dac_driver.py`` (the neutralising devices removed, and their overlap against the pair's)
   * - R17
     - ``meas integ`` of the absolute error on solver steps up to 100 ps gave 2.44 pV s at tt against 1.95 pV s piecewise-linear on the same waveform, and 3.35 against 3.07 at slow. The slow figure agreed with a 10 ps run only because two errors cancelled.
     - medium
     - The error is resampled to a 1 ps grid before the integral, and the bench puts a time point every 10 ps for 2 ns after each carry edge.
     - ``tests/test_dac_settle.py`` (``test_slow_figures_agree_with_a_10_ps_step_run``, ``test_glitch_grows_by_the_planted_area``)
   * - R25
     - A 120 um line over the grounded shield adds about 13 fF against the driver gate's 10 fF. With ON and OFF as two lines the old drive's skew at slow grew from 80 to 183 to 228 ps and the glitch to 5.85 pV s with 13 fF on every line.
     - low
     - One line a segment, with the pair made at the driver, and 13 fF on every line in the settle and carry benches until the extracted route replaces it.
     - row ``skew``, open until it is judged after extraction
   * - P6
     - With the base crossings read on the solver's own steps of up to 100 ps, the skew and the glitch at ``slow_cold`` moved by 7 ps and 23 % against a run with 10 ps steps, in trial runs during the trim.
     - medium
     - The breakpoints every 10 ps after each carry edge in the settle bench, and 10 ps steps throughout the carry bench.
     - ``tests/test_dac_settle.py::test_slow_figures_agree_with_a_10_ps_step_run``
   * - P7
     - With the complementary pair made at the drivers, the line gates trimmed against the old output stage reached their segments' bases up to 32 ps after the binary segments at the steps down at ``slow_cold``, though the midscale carry met 15 ps.
     - high
     - The line gates' widths scaled and the load trim recomputed until every carry met 15 ps at tt, slow, fast and ``slow_cold``, with a bench of the whole DAC through every carry.
     - ``benches/dac/carry.sp`` through ``benches/dac/crossings.toml`` (row ``carry_skew``, outside CI), ``tests/test_dac_carry.py``
   * - P8
     - The thermometer switching order was written by hand in six places and the DAC's group list in four, so a change to the array could leave the decoder and the benches on another order.
     - medium
     - The array generator's order file is the source. One test compares the decoder netlist, the decoder, settle, carry and core benches, the core netlist and the design records with it, and the tests and the Makefile take the group list from the cell list.
     - ``tests/test_switching_order.py``
   * - P9
     - With the drivers' new front end the whole DAC's transient through all codes, a study outside CI, stops at slow on a time step too small at 20.3 ns, 0.3 ns after a code step, in the switch of ``B2``, in both of its benches. It still runs at tt and fast.
     - low
     - None yet. The study is not part of the sign-off, and its unit test runs at tt.
     - open, "rdp_dac8 schematic", section Transient through all codes
