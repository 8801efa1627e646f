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
     - Two small identical input pairs and a divider of narrow units of about 300 kOhm
       (2.4 MOhm a side), for about 33 dB of loop gain.
     - ``vga`` rows ``gain_error`` and ``loop_phase_margin`` at every corner. Comes with the
       VGA; open as ``vga:spec:gain_error`` and ``vga:spec:loop_phase_margin``.
   * - R2
     - In the VGA's amplifier the second pair takes all of each fold node's current, so the
       cascode branch starves.
     - medium
     - The VGA amplifier has its own current budget, with sources of about 60 uA.
     - The operating-point print of the ``vga`` bench ``loop`` and the row ``gain_error``.
       Comes with the VGA.
   * - R3
     - The behavioural view is fitted at tt on sizing alone, so it cannot follow the OTA's
       gain and GBW over the extreme corners.
     - high
     - The six ``model_*`` rows are judged at tt only, with the reason written in each row.
     - ``ota`` rows ``model_*`` at tt. Comes with the behavioural view; open as
       ``ota:spec:model_*``.
   * - R4
     - A short resistor unit (2.85 by 10 um) has 0.49 % sigma because of its heads, so two
       8-unit groups miss the 0.6 % ratio row.
     - high
     - The matched unit is 2.85 by 40 um (0.21 % sigma).
     - ``tiles`` row ``resistor_ratio_mismatch``, and a test of the unit sigma formula
       against a 200-sample ngspice run. Comes with ``gt_resarray``; open as
       ``tiles:spec:resistor_ratio_mismatch``.
   * - R5
     - A pair of 250 um2 a side has only 12 % margin on the offset row, less than the 13 %
       error of a 30-sample sigma.
     - medium
     - ``gt_pair`` has 400 um2 of gate a side (1.74 mV at 3 sigma by hand), and every Monte
       Carlo row is to be sized for 40 % margin on its 3-sigma value.
     - ``tiles`` row ``pair_offset``, met in the run named in the tile datasheet. The
       300-sample schematic run gives 1.86 mV, which leaves the limit 1.34 times the value,
       short of the 40 % margin. The tile datasheet gives the figures. The ``ota`` row ``offset``
       comes with the OTA.
   * - R6
     - A tail cut to half its width still slews at about 10 V/us, so the undersized-tail fault
       is caught only by a few percent.
     - medium
     - The fault patch cuts the tail to a quarter of its width (about 5 V/us); a half-width
       patch stays as a listed miss if it passes.
     - ``ota`` fault ``undersized_tail``. Comes with the OTA; open as ``ota:faults``.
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
     - ``tiles`` row ``resistor_systematic_ratio``. Comes with ``gt_resarray``. The pair
       tile is already extracted with ``"rc"`` for ``pair_systematic_offset``.
   * - R9
     - The OTA's current table counted the tail beside the sources it flows through, and its
       sum disagreed with its text.
     - low
     - The table counts the sources only (about 130 uA against the 250 uA limit).
     - ``ota`` row ``supply_current``. Comes with the OTA; open as
       ``ota:spec:supply_current``.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. None of the parts they
concern is built yet, so none has been simulated here. Each is held open in
``signoff/pending`` until the part that it concerns is built and its run passes.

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
     - The OTA's ``cmloop`` and ``startup`` benches also run on ``gt_vga`` at all seven
       corners, held to the OTA's limits, as a project check that gates CI.
     - Comes with the VGA; held in the reason of ``vga:spec:loop_phase_margin``.
   * - S2
     - The 2.4 MOhm feedback divider carries its own capacitance to substrate (about
       360 fF a side), whose distributed pole near 2 MHz leaves about 5 degrees of loop phase
       margin.
     - high
     - The loop budget counts the string's distributed capacitance, and a small metal
       capacitor from each output to its tap sets the 1/8 ratio at high frequency.
     - ``vga`` row ``loop_phase_margin`` on the extracted netlist. Comes with the VGA; held in
       the reason of ``vga:spec:loop_phase_margin``.
   * - S3
     - The OTA's port table allows 1.2 to 2.0 V of input common mode, but its benches set
       one common mode. At 1.2 V and ss, -40 C the tail may leave saturation unseen.
     - medium
     - The ``ac``, ``dc`` and ``tran`` benches of the OTA run at 1.2 V, mid-range and 2.0 V of
       input common mode, and each row takes the worst value.
     - ``ota`` rows ``dc_gain``, ``gbw``, ``offset`` and ``slew_rate``. Comes with the OTA;
       held in the reasons of those rows in ``signoff/pending``.
