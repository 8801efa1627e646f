Design review
=============

This table keeps every finding of the design review of the plan, in the terms of this
repository. Each row gives the case that would fail, how much it matters, the fix that the
design carries, and the test or sign-off run that keeps it fixed. Where that test belongs to a
part that is not built yet, the row names the part, and the row of ``signoff/pending`` that
holds it open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The VGA's gain-of-8 amplifier, loaded by a 1/8 divider of low-value units, has a loop
       gain under 1 and a feedback pole below its crossover, so the 18 dB step reads 6 to 9 dB.
     - high
     - Two small identical input pairs and a divider of narrow units, for about 31 dB of
       loop gain. The divider was first planned at 2.4 MOhm a side; cases S2 and F4 bring it
       to about 1 MOhm a side.
     - ``vga`` rows ``gain_error`` and ``loop_phase_margin`` at every corner, met after
       extraction in CI run 46 (-0.176 dB and 56.9 degrees at worst), as on the schematic in CI
       run 38 (-0.176 dB and 60.6 degrees, the 18 dB setting at 17.89 to 17.93 dB). At the
       crossings of the VGA datasheet the loop keeps 45.8 degrees at worst (ff, -40 C, 3.63 V,
       passives high).
   * - R2
     - In the VGA's amplifier the second pair takes all of each fold node's current, so the
       cascode branch starves.
     - medium
     - The VGA amplifier has its own current budget. The plan first gave sources of about
       60 uA; the circuit has 120 uA a side, of which the two pairs take 80 uA.
     - The row ``gain_error``, met after extraction in CI run 46, and the headroom print of
       ``python -m garland.studies.vga_point headroom``, which keeps every group in saturation
       at ss_cold, ff_hot and ss_hot with about 1 V of differential output. The cascode branch
       carries 40 uA a side (see U2).
   * - R3
     - The behavioural view is fitted at tt on sizing alone, so it cannot follow the OTA's
       gain and GBW over the extreme corners.
     - high
     - The six ``model_*`` rows are judged at tt only, with the reason written in each row.
     - ``ota`` rows ``model_*`` at tt, met in CI run 48 (see U1 and U5), each with the reason
       that the model takes no corner.
   * - R4
     - A short resistor unit (2.85 by 10 um) has 0.49 % sigma because of its heads, so two
       8-unit groups miss the 0.6 % ratio row.
     - high
     - The matched unit is 2.85 by 40 um (0.21 % sigma).
     - ``tiles`` row ``resistor_ratio_mismatch``, met for ``gt_resarray`` in the CI run
       named in its datasheet. The unit sigma formula of the datasheet against a 200-unit
       ngspice study at tt, named there (0.215 % measured, 0.209 % by the formula), and a
       test of the formula against a hand calculation in CI.
   * - R5
     - A pair of 250 um2 a side has only 12 % margin on the offset row, less than the 13 %
       error of a 30-sample sigma.
     - medium
     - Every Monte Carlo row is sized for 40 % margin on its 3-sigma value, measured against
       the limit. ``gt_pair`` first had 400 um2 of gate a side, which F6 showed short of that
       margin, and now has 640 um2 a side.
     - ``tiles`` row ``pair_offset``, met in the CI run named in the tile datasheet, and the
       300-sample schematic run named there (1.40 mV, a margin of 44 %). ``tiles`` row
       ``mirror_mismatch``, met for ``gt_mirror`` with a margin of 58 % in CI and 59 % in a
       300-sample schematic run, both named in its datasheet. The ``ota`` row ``offset`` is
       met on the schematic at 2.36 mV (a margin of 41 %) in schematic run 3, named in the
       OTA datasheet, and after extraction at 1.47 mV (a margin of 63 %) in CI run 48.
   * - R6
     - A tail cut to half its width still slews at about 10 V/us, so the undersized-tail fault
       is caught only by a few percent.
     - medium
     - The fault patch cuts the tail to a quarter of its width (about 5 V/us); a half-width
       patch stays as a listed miss if it passes.
     - ``ota`` faults ``undersized_tail`` and ``half_tail`` (every tail finger at half its
       width), both caught on ``slew_rate`` after extraction in CI run 29, at 3.60 and
       8.35 V/us.
   * - R7
     - The CI budget counted the tile Monte Carlo rows at one corner while planning three.
     - medium
     - The tile Monte Carlo rows run at tt, faults name rows without samples, and
       ``.ci/run`` is timed on two cores each time a configuration lands.
     - The two-core time of ``.ci/run`` in the README, with the run that measured it.
   * - R8
     - With ``parasitics = "c"`` every extracted resistor unit is identical, so the systematic
       ratio row cannot see unequal routing.
     - medium
     - The array is extracted with ``"rc"``. If Magic's resistance extraction fails on a cell
       without MOS, the row stays open with a ``tool:`` reason and an own check of each
       group's wiring resistance stands in.
     - ``tiles`` row ``resistor_systematic_ratio``, met for ``gt_resarray`` extracted with
       ``"rc"``, which Magic extracts without fault. A probe with unequal risers, named in
       the datasheet, shows the row seeing 3.2 Ohm of routing (-0.0085 %, as a count of
       squares gives). The fault ``missing_resistor_unit`` is caught by this row.
   * - R9
     - The OTA's current table counted the tail beside the sources it flows through, and its
       sum disagreed with its text.
     - low
     - The table counts the sources only (about 130 uA against the 250 uA limit).
     - ``ota`` row ``supply_current``, met on the schematic at 147 uA at most (ff_cold) in
       schematic run 3, named in the OTA datasheet, and after extraction at 147.0 uA (ff_cold)
       in CI run 48.

Cases of the second review
--------------------------

These cases and the kit-model run of case S2 are those of the section Second review cases of
the Design review of the architecture. The VGA is laid out, and its rows are met after
extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - S1
     - No row checks the VGA's own common-mode loop or its start-up. The AC benches
       linearise around a balanced solution, so a VGA whose outputs oscillate together or
       never settle after the supply ramp passes every row.
     - high
     - The VGA has its own rows ``cm_phase_margin`` (45 degrees) and ``startup`` (50 mV) at
       every corner, judged by decks of its own (see F3).
     - ``vga`` rows ``cm_phase_margin`` and ``startup``, judged by ``benches/vga/cmloop.sp`` and
       ``benches/vga/startup.sp``: met after extraction in CI run 46 with 51.1 degrees
       (ff_cold) and 19.5 mV (ss_hot) at worst, against 55.4 degrees and 19.6 mV on the
       schematic in CI run 38.
   * - S2
     - The feedback divider carries its own capacitance to substrate, which takes loop phase.
       Held only in part. The case estimated 85 degrees of lag at 2 MHz for 2.4 MOhm a side. A
       kit-model run of eight 0.35 um units gave 27 degrees for 2.24 MOhm a side, and 4 degrees
       for 0.75 MOhm.
     - medium
     - The divider is about 1 MOhm a side, where it adds 4 to 8 degrees of lag at 2 MHz over
       the corners. The crossover follows from F4.
     - ``vga`` row ``loop_phase_margin``, met after extraction in CI run 46 with 56.9 degrees
       (ff_cold) at worst, where the divider's capacitance to substrate counts, against 60.6
       degrees on the schematic in CI run 38. The loop bench runs on the extracted netlist.
   * - S3
     - The OTA's port table allows 1.2 to 2.0 V of input common mode, but its benches set
       one common mode. At 1.2 V and ss, -40 C the tail may leave saturation unseen.
     - medium
     - The ``ac``, ``dc`` and ``tran`` benches of the OTA run at 1.2, 1.6 and 2.0 V of input
       common mode, and each row takes the worst value.
     - ``ota`` rows ``dc_gain``, ``gbw``, ``offset`` and ``slew_rate``. The OTA's ``ac``,
       ``dc`` and ``tran`` benches loop over the three common modes; the offset bench prints
       the offset of largest magnitude once, since a Monte Carlo statistic takes one value a
       sample.

Findings of the review of the changes
-------------------------------------

These findings come from the section Review of the changes of the Design review of the
architecture, written after the cases above and the block layout section came into the plan.
The figures of F1 to F5 and the hand figure of F6 are that document's, from its hand
calculations and kit-model runs, and nothing here has simulated them. F6 concerns a part that
is built, and F1 and F5 concern the OTA's layout, which is built. Their rows name the tests and
runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A ring drawn around a whole band of the OTA encloses every gate of ``gt_pair``, so
       the guard ring check passes when the pair's own ring is removed.
     - high
     - The block draws no band ring, and every tile keeps its own. The ring check judges
       each tile instance: the loop must lie in the same tile cell and enclose no device of
       another tile.
     - Tests of the ring check in ``tests/test_rings.py``: a block whose tile has no ring,
       placed inside its neighbour's loop or the block's, and a ringed tile placed inside
       another tile's ring or a ring of the block. The ``tiles`` and ``ota`` faults
       ``missing_guard_ring`` are caught by the check, the ``ota`` one on ``gt_ota`` in
       CI runs 25 and 29.
   * - F2
     - On a clean checkout the behavioural model is never compiled, so the ``behaviour``
       bench finds no .osdi and the ``model_*`` rows cannot run.
     - medium
     - The default ``make`` target fits from the committed table, writes the Verilog-A and
       compiles it before any ``signoff run``.
     - ``.ci/run`` on a clean clone with an empty ``HOME``, CI run 48: ``make`` refits the
       view from ``models/ota_samples.csv``, refuses a committed view that differs, compiles it
       with OpenVAF into ``build/models/`` before any ``signoff run``, and the ``behaviour``
       bench loads it (``model_gain_match`` -0.28 dB, ``model_gbw_match`` +5.7 %).
   * - F3
     - The OTA's ``cmloop`` and ``startup`` decks cannot run on ``gt_vga``, which has ``sel``
       pins and no amplifier inputs as ports. The select gates would float and turn every
       switch off.
     - medium
     - The VGA has its own decks. They drive ``sel0`` or ``sel3`` high, feed the inputs at
       ``vcm`` through the ladder, measure from the ports and report the worst of the two.
     - ``benches/vga/cmloop.sp`` and ``benches/vga/startup.sp``, run whole in CI run 46 on the
       extracted layout (see S1).
   * - F4
     - A single-pole loop has T0 = 2 pi f_c R_L C_L, so a 2 MHz crossover with 1 MOhm and
       2 pF allows about 28 dB of loop gain, short of the 31 dB that the stretch row
       ``gain_error_tight`` needs.
     - low
     - The crossover is set by ``loop_phase_margin`` rather than a fixed frequency. The
       pairs' gm is doubled, which gives about 4 MHz at ff_cold (77 degrees) and about 31 dB
       at ss_hot.
     - ``vga`` rows ``gain_error``, ``loop_phase_margin`` and ``gain_error_tight``, met after
       extraction in CI run 46: -0.176 dB (ss_hot), 56.9 degrees (ff_cold), and the stretch row
       met. On the schematic in CI run 38 the crossovers were 3.7 to 5.9 MHz. The loop's margin
       agrees with Middlebrook's double injection within 0.1 degrees at every corner on the
       schematic, and within 0.4 degrees at ff_cold on the extracted netlist
       (``garland.studies.vga_point``).
   * - F5
     - Left-edge assignment of a mirrored channel gives twin nets different tracks, so their
       lengths differ by a track pitch. It also ignores vertical constraints, so two met3
       drops can overlap.
     - low
     - The left half is routed with its vertical constraints and mirrored, and nets that
       cross the axis get a centred track of their own.
     - ``tests/test_route.py`` and the twin-length tests of ``tests/test_ota_layout.py``.
       ``gt_ota`` passed DRC and LVS in CI run 29, with ``outp`` and ``outn`` routed over
       230.35 um each on its commit ``219c070``.
   * - F6
     - A pair of 400 um2 a side gives 1.74 mV at 3 sigma by hand, a margin of 30 % against the
       2.5 mV limit, short of 40 %.
     - low
     - Margin is measured against the limit. ``gt_pair`` has 640 um2 of gate a side, as four
       units a side of 16 fingers of 10 um by 1 um (1.37 mV at 3 sigma by hand, 45 %).
     - ``tiles`` row ``pair_offset``, and the 300-sample schematic run named in the tile
       datasheet (1.40 mV, 44 %).

Findings of the third review
----------------------------

These findings come from the section Third review of the Design review of the architecture.
That review measured the landed tiles from their own build and drew 24 single-shape layout
mutants of ``gt_pair``, ``gt_mirror`` and ``gt_resarray``, of which 5 survived signoff's DRC
and LVS and the ring check. The counts of T1 are that review's, and the rows name the runs and
tests that now cover each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Whole dummy units at the row ends and a dummy row above and below leave ``gt_pair`` with
       128 matched fingers of 384, 19 % of its 6785 um2 in matched gate, and 39665 resistors
       in its ``"rc"`` extraction. The OTA's tiles, drawn by the same compiler, would be most
       of their area in dummies.
     - medium
     - Each MOS row ends in dummy fingers (two by default, 0 to 4), as a finger group of its
       own beside the outermost unit, and dummy rows are drawn only where a tile asks for them.
       ``gt_pair``, ``gt_mirror`` and the OTA's tiles have no dummy rows.
     - CI run 36 (commit ``5ed37af``): ``gt_pair`` has 50.1 % of its 2552.9 um2 in matched
       gate and 4055 resistors, every ``tiles`` row is met after extraction, and the tiles'
       ``spec`` check took 79 s against 583 s in CI run 35. The sweep cells
       ``gt_sweep_bare``, ``gt_sweep_ends``, ``gt_sweep_dummy_rows``, their PMOS twins and the
       stack cells ``gt_sweep_stack_bare`` and ``gt_sweep_stack_ends`` pass DRC and LVS on
       every landing. The dummy bounds are tested in ``tests/test_array.py`` and
       ``tests/test_stack.py``.
   * - T2
     - The ptap ring of ``gt_pair`` moved 100 nm against its psdm leaves 25 nm of implant
       where psd.5b asks for 125 nm, and a ring without contacts counts, yet the ring check
       finds a closed loop and neither kit deck flags the tap.
     - medium
     - A loop counts as a guard ring only where its implant passes its tap by 125 nm all
       round, its met1 strap is unbroken and its contacts leave at most 0.51 um of bare tap
       between neighbours.
     - ``tests/test_rings.py``: the tap of a built ``gt_pair`` and ``gt_mirror`` moved 100 nm
       against its implant fails with exit 1, the unchanged tiles pass, an implant margin of
       120 nm fails and one of 125 nm passes in both ring kinds, and rings with their contacts
       removed, or a contact gap past 0.51 um along one side, fail. The listed miss of
       a ring without a contact is now a passing test.
   * - T3
     - The ``ga`` met2 pin shape of ``gt_pair`` moved 100 nm past its metal, and the ``vdd``
       met3 pin shape of ``gt_mirror`` deleted with its label kept, are clean in DRC and LVS,
       because LVS takes a port from its label.
     - medium
     - Every cell gets a LEF abstract written from its built pin shapes and labels, committed
       under ``lef/``, rebuilt in CI and listed in ``signoff/tiles.toml`` and
       ``signoff/ota.toml``. The writer refuses a port with no pin shape, a label outside its
       pin and a pin shape with no label, naming the port.
     - ``tests/test_lef.py``: the deleted ``vdd`` pin of a built ``gt_mirror``, a label 10 nm
       outside its pin and an unlabelled pin are refused with the port's name, and a label
       inside its pin or on its edge passes. In CI run 36 signoff's ``lef`` check passed on
       all 61 cells of ``signoff/tiles.toml`` (183 items) and on ``gt_ota``, and the rebuilt
       comparison passed on 62 views. The pin moved past its metal is left to signoff's lef
       check, which judges it on every landing.

Findings of the fourth review
-----------------------------

These findings come from the section Fourth review of the Design review of the architecture.
They are listed here with the runs and tests that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The tail is no continuous input of the generator: each side of the source, sink and
       cascode tiles is four units of equal fingers, so the tail is 4 or 8 times the
       reference, and a Latin-hypercube input with two values fits nothing.
     - medium
     - The fifth input of the metamodel is the reference current into ``ibias``, 6 to 14 uA,
       which scales every current of the OTA.
     - ``tests/test_metamodel_sample.py`` (bounds held, fixed seeds, a point just past each
       bound refused by name) and the ``ota`` rows ``model_r2_*``, met in CI run 48 with
       held-out R-squared of 0.995 (gain), 0.9996 (GBW), 0.9997 (phase margin) and 1.0000
       (supply current).
   * - U2
     - With the source current tied to the tail, the VGA's sources leave the cascode branch no
       current at rest, or, widened, drop the common-mode phase margin to about 23 degrees.
     - high
     - ``AmpSizes`` takes the source current apart from the tail, in whole 5 uA fingers a
       unit, and sizes the sinks and cascodes for what the pairs leave: 40 uA a side of 120 uA.
       The sinks are 0.8 um long to keep the pole at their gates high.
     - ``vga`` rows ``cm_phase_margin`` and ``gain_error`` at every corner, met on the
       schematic in CI run 38 (55.4 degrees, -0.176 dB) and after extraction in CI run 46
       (51.1 degrees, -0.176 dB). ``tests/test_vga.py`` refuses a source
       current that leaves the sinks less than four fingers, and checks ``gt_ota`` and its
       tiles file by file against a recorded build.
   * - U3
     - A 10 by 1 um pair at 20 uA gives 150 to 175 uS, about 26 dB of loop gain, and reaching
       400 uS by width puts a pole near the crossover on the divider's tap.
     - medium
     - The gm comes from current: four 10 by 1 um fingers a side at 40 uA a side.
     - ``vga`` rows ``loop_phase_margin``, ``gain_error`` and the stretch row
       ``gain_error_tight``, met on the schematic in CI run 38 and after extraction in CI run
       46, with the loop of about 35 dB
       named in the VGA datasheet.
   * - U4
     - The rails run on met3 along the top and bottom edges, so ports labelled on met3 there
       touch a supply, and the switches' outputs must cross the sink band, which the router
       does not reach.
     - medium
     - Every signal port of ``gt_vga`` is labelled on met3 at the left or the right edge, clear
       of the rails. ``xp`` and ``xn`` cross the sink band in two met3 feedthrough columns at
       mirror images, from a channel under the sinks to the lower channel.
     - ``vga`` lvs (12 ports and 342 devices match) and the lef check of ``gt_vga``, in CI run
       46. ``tests/test_vga_layout.py`` checks that every signal port lies within 4 um of a side
       edge and at least 300 nm from both rails.
   * - U5
     - Two R-squared rows test only the reference current: the supply current is about 14.7
       times the reference whatever the sizes, and GBW follows the reference, so a network
       that ignored the sizes would meet ``model_r2_idd`` and nearly ``model_r2_gbw``.
     - medium
     - The ``metamodel`` bench also prints the held-out R-squared of a straight line in the
       reference alone, and its script fails unless the network beats that line for GBW. The
       OTA datasheet says that no size input moves the supply current.
     - The ``metamodel`` bench in CI run 48: 0.9996 against 0.72 for GBW, 1.0000 against
       1.0000 for the supply current. ``tests/test_metamodel_fit.py`` fits a table whose
       output follows the reference alone and finds the baseline equal to the network.

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Every figure holds with ``vcm`` at vdd/2, the VGA's with 2 pF on each output, and
       neither datasheet said so.
     - medium
     - Both datasheets give the conditions and the rows that fail without them.
     - Vcm runs 1 and 2 of the datasheets.
