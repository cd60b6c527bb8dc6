Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the
plan and the locked rows, and a second set of cases was found later by reading the plan and
the specification. Each finding below was worked as a concrete case. The table gives the
failing case, its severity, what was changed, and the row, test or run that shows it. A
finding whose part is not built yet names the part that will bring its test, and stands in
``signoff/pending`` until then. The figures in the failing cases and in R11's budget are the
plan's estimates, not simulated. The simulated figures are in the datasheet's results
table, with the run that made them and what was simulated.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - The model's access left out the clock-to-wordline path (clock buffer, flip-flops,
       delay chain), about 1.2 ns at ss, so it read about 35% low against a 15% row.
     - Serious
     - The decoder delay is CLK to RWL at 50% from ctrl and rowdec run together, the sense
       delay is RBL at the trip to Q at 50% with its real load, and I_read is net of the
       keeper at the trip.
     - ``model_access_error`` at every corner, and the unit test
       ``test_rowdec_alone_misses_the_clock_path`` in ``tests/test_model.py``: with the
       rowdec's RCLK to RWL in place of the decoder delay the prediction moves by 51% of the
       transistor access at tt, -40 C, 1.08 V.
   * - R2
     - The self-test's retention pause held every cell at 0 only, so a cell that loses a
       stored 1 first escaped.
     - Serious
     - The controller pauses after "down r0 w1" (all ones) and after "down r1 w0" (all
       zeros).
     - ``selftest_bench``: the self-test bench loses a 1 in the first pause and a 0 in the
       second, and expects TEST_FAIL with the first failing address of each
       (``doc/selftest.rst``).
   * - R3
     - The CI time budget counted 3,300 transistors at 156 timepoints a cycle and left 41
       whole-macro transients out, about 300 CPU minutes against a 30-minute aim.
     - Serious
     - Every run is counted. The checkerboard bench sets ``minutes = 60``, planted circuit
       faults aim at the hold and write benches, and the Q load is a kit gate with the
       flip-flop's input capacitance.
     - The first typical checkerboard run records its timepoints and CPU time in
       ``doc/notes/macro-run-time.md``, and ``.ci/run`` prints its total time.
   * - R4
     - The read-against-keeper ratio was set at ss only, but sf moves the PMOS keeper almost
       to fast while the NMOS read stack stays slow.
     - Minor
     - The keeper is sized against ss and sf at -40 C.
     - ``checkerboard_0v95_25mhz`` at sf, and ``read_access`` at sf, -40 C.
   * - R5
     - The keeper was never tested at its worst leakage: a read of 0 with the other 15 rows
       at 1, with the clock stopped high.
     - Minor
     - The access bench presets every other row of the read column to 1, and its last read
       of 0 holds the clock high for 1 us.
     - ``keeper_held_clock`` at ff and fs, 125 C, 1.32 V: Q stays at 0.
   * - R6
     - The write bench swept one side from a symmetric start, which can leave the latch
       metastable and read the best possible value.
     - Minor
     - Both sides are swept from a forced state. The row takes one fixed side (see C2), and
       a sweep with no flip or a flip at its first step fails.
     - ``write_margin_mean`` and ``write_margin_sigma``, and the unit tests of
       ``pharam/write.py``.
   * - R7
     - With the clock stopped high after a write, WWL and the write driver stayed on in
       power-down, and the written cells held VDDAV at about 0.65 V.
     - Minor
     - PD clears WCLK, RCLK and WEN_DRV at once, without a clock edge.
     - ``powerdown_cleared``, ``powerdown_collapse`` and ``powerdown_wake``.
   * - R8
     - The write bitlines and the control lines that cross all 16 columns had no wire load.
     - Minor
     - The macro and column netlists carry estimated loads until the blocks are drawn.
     - The netlist comments give each load and its length.
   * - R9
     - The power target was below the input flip-flops' own energy, and a pull-up fighting
       its write driver would add about 1.2 pJ a cycle.
     - Minor
     - The target is 2 pJ a cycle, and the write driver is a NAND2 on each bitline, so its
       pull-up is off while it pulls.
     - ``active_power``.
   * - R10
     - The paths between the self-test and the macro were untimed, because the macro has no
       Liberty view.
     - Minor
     - Input and output delays from the macro's simulated setup, hold and access times.
     - ``selftest_flow`` prints the worst setup and hold path at the mem_* and mem_q ports
       at each corner, and fails unless every one of those ports has a setup and a hold
       slack at both corners.
   * - R11
     - The clock-and-chain share of access was about 1.2 ns at slow, not 0.8 ns.
     - Minor
     - The budget is 3 ns at 1.08 V against the 5 ns limit, and 1.7 ns at typical.
     - ``read_access`` and ``read_access_typical``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - C1
     - A decoder slip that maps two addresses to one row passes a write-all, read-all
       checkerboard, since both words hold the same pattern.
     - Serious
     - The checkerboard reads each word just before writing its inverse, in the same 64
       cycles, and a rowdec bench checks that each address raises only its own wordlines.
     - ``rowdec_one_hot``, and the unit tests of ``pharam/checkerboard.py`` with two
       addresses on one row and with one address bit decoded.
   * - C2
     - The smaller of two lobes is a folded distribution whose sigma reads low, so a
       mean minus 4 sigma goal on it passes wrongly.
     - Serious
     - Every margin row takes one fixed side in every sample, the side with the worse
       nominal value, so a sample's sigma is not folded. The other side and the worse of
       the two are printed for the record. The model keeps both sides of each margin,
       each with its own mean and sigma, and counts both in the fail probability.
     - The hold, write and retention rows, the unit tests of their measurements, and
       ``test_both_sides_count_in_either_order`` in ``tests/test_model.py``.
   * - C3
     - A TEST_RESUME held high skips the second retention pause, or both.
     - Serious
     - The controller leaves a pause only after the synchronised TEST_RESUME has been seen
       low and then high within that pause.
     - ``selftest_bench``: cases with TEST_RESUME held high from the start and left high
       after the first pause, each held in both pauses until a low-high. The planted fault
       ``pause_ignores_resume_low`` must fail that row.

Review of the first landing
---------------------------

The whole macro as it first landed was read as a design review would read it: the
netlists, the benches, the waveforms of a fresh-clone sign-off run and a few short runs of
single blocks. The figures in the failing cases come from those runs, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - L1
     - The fresh-clone sign-off used 374 CPU minutes, about 190 minutes on a 2-core CI
       machine against a 120-minute limit, before the drawn column, the model and the flow.
     - Serious
     - The keeper hold has a short bench of its own, every step cap is set where the edges
       need it, the checkerboard runs at reltol 2e-3, the operating point of the whole macro
       skips its plain Newton attempt, and ``.ci/run`` prints the CPU minutes of the run. The attempts and their figures are in
       ``doc/notes/ci-cpu-budget.md``.
     - The CPU minutes that ``.ci/run`` prints, against 250. With the model, the self-test
       and its flow in, the fresh-clone run took 368.9 CPU minutes and 3083 s on 8 cores,
       so the budget is not met and stands in ``signoff/pending`` as ``ci_cpu_budget``.
   * - L2
     - A CLK edge up to 150 ps after PD falls was lost at ss, -40 C, 1.08 V, because the CE
       flip-flop was still in reset recovery.
     - Serious
     - A power-down recovery time of 1 ns from PD falling to the next rising CLK edge is
       specified. The edge is lost at 0.1 ns and kept at 0.3 ns at ss, -40 C, 1.08 V, and
       VDDAV reaches 90% of VDDA within 0.43 ns at every corner of the wake bench (extracted
       column), so the circuit is unchanged.
     - The wake bench, whose first edge writes exactly 1 ns after PD falls: rows
       ``wake_recovery`` and ``wake_recovery_1v08``.
   * - L3
     - Q fell to 0 for 0.33 ns on a read of 1 that followed a read of 1, because LAT opens
       while RBL is still precharged.
     - Minor
     - Q is specified with an output hold time instead of being kept still, because a later
       LAT would add the slowest bitline fall to every access. The access bench reads word
       14 twice in a row and prints CLK to the first change of Q.
     - ``output_hold`` at every corner and ``output_hold_fast`` (ff, 1.32 V, -40 C), at least
       0.2 ns, and ``read_errors`` on the repeated read.
   * - L4
     - The standby array figure counted only the VDDA pin, while the cells' leakage from the
       bitlines is drawn from VDD.
     - Minor
     - The standby figure is the whole macro's current, VDD and VDDA together, and both pin
       currents are printed.
     - ``standby_leakage`` and ``standby_leakage_fast_hot``.
   * - L5
     - The one-hot check of the wordlines under the real control timing was held by no row.
     - Minor
     - A row on the ctrl bench's wrong lines.
     - ``ctrl_one_hot`` at every corner.
   * - L6
     - The power-down wake check read two bits, so a cell that powers up at 0 passed
       without a write.
     - Minor
     - After the wake, two words of opposite data are written and all 32 bits are read.
     - ``powerdown_wake`` at every corner.
   * - L7
     - No input setup or hold time was simulated, though the flow's port constraints and
       the datasheet need them.
     - Minor
     - A search on the control block and the decoder finds the setup and hold of A, D, WE
       and CE at ss (0.95 V and 1.08 V, -40 C) and ff (1.32 V, -40 and 125 C). The flow's
       output delays at the mem_* ports are the worst of them.
     - ``make input-timing``, outside CI, and ``doc/notes/input-timing.md``.

Review of the drawn column, the model, the self-test and the datasheet
----------------------------------------------------------------------

A fresh-clone run, the rebuilt layout, the rule script on small layouts of known answer, the
self-test on fault cases of known outcome and the model's parts recomputed by hand were read
together. The failing cases are the review's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - M1
     - The wide-line space read +1.000 um of slack for two 0.5 um Metal1 lines 0.20 um
       apart over a 1.01 um run (true -0.020 um), and for a 0.20 um notch in one polygon.
     - Serious
     - The space is measured on the metal layer itself, and a pair is kept when either edge
       lies on the wide part over more than the rule's run
       (``doc/notes/wide-line-space.md``).
     - ``tests/test_layout_rules.py``: a wide pair and a notch just inside and just beyond
       the rule on Metal1 and Metal4, and the review's two cases, which read -0.020 um.
       ``wide_line_space`` in ``pharam_column.toml``.
   * - M2
     - The cell margin rows ran on the schematic bitcell, because on the extracted cell the
       write ramp stopped at the flip and the retention script refused a 1 mV leakage rise.
     - Serious
     - The write bench is a DC sweep from vdd to -0.3 V that follows the held state, so a
       cell that can't be written reads a low or negative flip voltage
       (``doc/notes/write-sweep.md``). A rise of up to 5 mV with a gain under 0.25 is taken
       as leakage, a rise with gain as a fold (``doc/notes/retention-cost.md``). The bitcell
       has its layout key in ``signoff/pharam.toml``.
     - ``hold_snm_*``, ``write_margin_*`` and ``retention_*`` on the extracted bitcell at every
       corner, and the tests of a negative flip, an unflipped cell, a leakage rise and a
       small fold in ``tests/test_margins.py`` and ``tests/test_butterfly.py``. The planted
       fault ``pullup_width_slip`` must fail ``write_margin_mean``.
   * - M3
     - The model's 15% row cannot catch an error in its bitline term.
     - Serious
     - Not built yet: a row that holds the bitline term against the column's own bitline
       time, and a wordline term in the model.
     - Stands in ``signoff/pending`` as ``M3``.
   * - M4
     - The bit-fail figure has no interval, misses the worst corner and takes a NaN as 0.
     - Serious
     - Not built yet: z and an interval for each margin side, the worst corners swept, and
       non-finite input refused.
     - Stands in ``signoff/pending`` as ``M4``.
   * - M5
     - CI can't land on a 2-core machine, and the tolerances that would cut it move the
       internal edges.
     - Serious
     - Every whole-macro preset sets ``.ic`` on Q alone. The settings measured and not kept
       are recorded with their edge errors, and the retention bench takes a quarter of its
       points (``doc/notes/ci-cpu-budget.md``, ``doc/notes/retention-cost.md``).
     - The CPU minutes that ``.ci/run`` prints. The 250-minute budget stays in
       ``signoff/pending`` as ``ci_cpu_budget``.
   * - M6
     - The tie distance was sampled on a 0.05 um grid, so a bar whose far point is 20.015 um
       from two ties read 19.990 um.
     - Minor
     - The N+ area is split until the figure is within 1 nm above the true distance
       (``doc/notes/tie-distance.md``).
     - ``tests/test_layout_rules.py``: the 20.015 um bar reads 20.016 um.
   * - M7
     - The latch halves differed in their surroundings (pull-down gate pads 0.07 and 0.41 um
       from their channels, Q 1.12 fF of wire against 0.86 fF on QB).
     - Minor
     - The poly is mirror-symmetric: both pull-down pads sit 0.07 um from their channels and
       both pull-up pads 0.145 um, and Q and QB carry 1.047 and 1.025 fF. Contacts 0.2 um
       from the channels need a cell about 0.26 um taller (``doc/notes/latch-symmetry.md``).
     - ``signoff run signoff/pharam_column.toml`` (DRC, LVS, extraction). The 0.2 um
       clearance stands in ``signoff/pending`` as ``M7``.
   * - M8
     - The bitcell's label Q has the column port's name, no block has a boundary, and ports
       are labels without pin shapes.
     - Minor
     - Every block and the macro carry their outline on the boundary layer (189/4) and a pin
       shape under each port's label (``layout/layers.py``). The bitcell keeps its label Q,
       which is its own port in its LVS. Magic keeps a subcell's labels under the
       instance's name, so the label does not join the column's Q.
     - ``signoff run`` on the column, decoder, header, control block and macro
       configurations: LVS matches in each, the macro's with 16 bitcell labels Q in every
       column.
   * - M9
     - The self-test passes an unknown read.
     - Minor
     - Not built yet: ``!==`` in the compare and an unknown-read case.
     - Stands in ``signoff/pending`` as ``M9``.
   * - M10
     - The behavioural macro model checks no setup, hold or period, and the self-test guide
       lacks the 0.95 V cycle and the clock relation.
     - Minor
     - Not built yet.
     - Stands in ``signoff/pending`` as ``M10``.
   * - M11
     - The datasheet gives no minimum CLK high and low time, and the first cycle after
       power-up is undefined.
     - Minor
     - Not built yet.
     - Stands in ``signoff/pending`` as ``M11``.
   * - M12
     - The bitcell is 10.24 um2, 3.4 times the kit's 6T cell.
     - Minor
     - Left as drawn for 256 bits, since a smaller cell matters once the array grows.
     - Stands in ``signoff/pending`` as ``M12``.
   * - M13
     - The active power named no data, and D kept the 0.199 ns hold found before the clock
       gates.
     - Serious
     - The Power table names checkerboard words; D's hold has its own row, not yet measured.
     - Stands in ``signoff/pending`` as ``input_timing``.

Review of the plan for the whole macro drawn
--------------------------------------------

The plan for drawing the rest of the macro was read against the cells, the layout scripts,
the sign-off rules and the stock flow's scripts. The failing cases are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - P1
     - The area budget of 6,500 um2 could not be met (about 7,650 um2 before straps).
     - Serious
     - The budget is 8,000 um2. The decoder is drawn in 1,134 um2, the header strip in
       440 um2 and the control block, placed in seven rows, in 1,918 um2. The macro is
       66.83 x 119.08 um.
     - ``signoff run signoff/pharam_macro.toml`` records ``pharam.area_um2``, 7,958.1 um2, and
       ``layout/pharam.py`` prints it with each block's share.
   * - P2
     - The stock flow removes the delay chain's buffers and buffers clk_buf, so the control
       block would not match its schematic.
     - Serious
     - ``layout/pharam_ctrl.tcl`` drives OpenROAD directly: every cell placed at a fixed
       site by the script, every instance dont_touch, no repair, buffering or clock tree,
       fillers only, and five tie cells that ``cells/pharam_ctrl.sp`` holds too.
     - ``signoff run signoff/pharam_ctrl.toml``: DRC clean, LVS match against
       ``cells/pharam_ctrl.sp``, ``ctrl_order`` on the extraction, and ``ctrl_chain_margin``
       in ``signoff/pharam.toml`` on the extracted block.
   * - P3
     - The header drop row read 18.8 mV against 20 mV and could not see the drawn rail.
     - Serious
     - The header is 128 um in 64 fingers, the row runs at 27 and 125 C, and the rail
       resistance is computed from the drawn straps and rails with metal's rise at 125 C
       (``doc/notes/rail-resistance.md``, ``doc/notes/header-layout.md``).
     - ``header_drop`` (power bench, 1.32 V, tt and ff, 27 and 125 C) plus the rail drop
       that ``make rail-drop`` computes from the drawn straps and rails
       (``layout/rail_resistance.py``), in the datasheet's power section.
   * - P4
     - Q has no way out of the macro past the control block.
     - Serious
     - Q climbs to Metal5 at each column's foot and runs straight down across the control
       block, which routes on Metal2 to Metal4 only, to the macro's bottom edge.
     - ``signoff run signoff/pharam_macro.toml``: LVS of the whole macro, the LEF check with
       every Q on Metal5, and ``read_access_macro`` on the whole extraction.
   * - P5
     - The drawn macro adds 15 to 20 CPU minutes to a run that can't land on 2 cores.
     - Serious
     - ``.ic`` on Q alone in every whole-macro preset, the retention bench cut to a quarter
       of its points, and the macro's own row to run at ss only. The run still grew with
       the drawn control block: 447.6 CPU minutes against 330.3, most of it in the
       checkerboards (``doc/notes/ci-cpu-budget.md``).
     - The CPU minutes that ``.ci/run`` prints. Not met: the growth stands in
       ``signoff/pending`` under ``ci_cpu_budget``.
