gt_vga, resistor-ladder VGA
===========================

``gt_vga`` is a fully differential variable-gain amplifier with four gains of 0, 6, 12 and
18 dB, built only from the library's thick-oxide devices and ``res_high_po`` units. The
differential input drives a ladder of 32 matched units between ``inp`` and ``inn``, tapped at
0, -6, -12 and -18 dB. Two NMOS switches for each select pin connect one tap pair to the signal
pair of a difference amplifier. The amplifier's feedback pair takes the outputs through a
divider of 1/8, so the amplifier holds a gain of 8, and the VGA's gain is 18 dB less the tap's
attenuation. The switches drive gates only and carry no DC current, so the 6 dB steps are set
by the ladder's unit ratios alone, and the loop gain, the switches and the corner act on every
setting alike.

The circuit and the layout are written by ``garland/blocks/vga.py`` from the same thirteen
tiles, one subcircuit and one GDS cell for each. Every tile is also signed off alone in
``signoff/tiles.toml`` (see the tile datasheets). ``signoff/vga.toml`` judges the whole block
after extraction, and every row of the specification is met there.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V and ground
   * - ``inp``, ``inn``
     - input
     - Differential input, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - Differential output. Every figure here is taken with 2 pF on each output.
   * - ``vcm``
     - input
     - Output common-mode reference. Every figure here is taken with ``vcm`` at vdd/2.
   * - ``ibias``
     - input
     - 10 uA reference current into the pin
   * - ``sel0`` to ``sel3``
     - input
     - One-hot gain select for 0, 6, 12 and 18 dB, 3.3 V logic

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Tile
     - Devices
     - Role
   * - ``gt_vga_ladder``
     - 32 units of 2.85 by 40 um (``res_high_po_2p85``), a dummy at each end
     - Sections of 8, 4, 2 and 2 units from each end to the centre, so that the tap pairs span
       32, 16, 8 and 4 units
   * - ``gt_vga_switches``
     - eight switches of two 3 by 0.5 um NMOS fingers, in one row in mirror order
     - ``sel0`` joins the -18 dB taps to ``xp`` and ``xn``, ``sel3`` joins ``inp`` and ``inn``
   * - ``gt_vga_pairs``
     - two pairs of four 10 by 1 um fingers a side, each on its own tail, in one two-row
       common centroid (ABCDDCBA over CDABBADC)
     - The signal pair's gates are ``xp`` and ``xn``. The feedback pair's ``fbp`` drain lands
       on the folding node of the signal pair's ``xn`` side, and its ``fbn`` drain on that of
       ``xp``, so the loop forces ``fbp - fbn`` to equal ``xp - xn``.
   * - ``gt_vga_divider``
     - two strings of eight 0.35 by 125 um units (``res_high_po_0p35``, 125.5 kOhm each), a
       dummy at each end
     - From each output to a common midpoint, tapped one unit above it (``fbp``, ``fbn``)
   * - ``gt_vga_sources`` to ``gt_vga_nbias``
     - the OTA's tiles at the VGA's sizes
     - PMOS sources and cascodes, NMOS sinks and cascodes, the sink diode, the CMFB pairs and
       their degeneration, and the PMOS and NMOS bias, with a second tail for the feedback
       pair in its own row of ``gt_vga_nbias``

The amplifier is the OTA's folded cascode, drawn by ``garland/blocks/ota.py`` with the sizes
of ``AmpSizes``, which take one or two input pairs and a source current apart from the tail.
Every current of the amplifier is a count of 5 uA fingers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Branch
     - Current
     - Fingers
   * - Signal pair and feedback pair, each side
     - 40 uA each
     - tails of 16 fingers (``tail_ratio`` 8)
   * - PMOS sources, each side
     - 120 uA
     - six fingers of 8 by 8 um a unit (``source_nf`` 6)
   * - Cascodes and sinks, each side
     - 40 uA
     - what the pairs leave of the source current
   * - CMFB, with the mirror into the sink diode
     - 60 uA
     - four 5 uA tails and a mirror of eight fingers
   * - Bias network with the reference
     - 25 uA
     - the reference and three 5 uA feeds

These currents add up to about 325 uA. The supply current is 327 to 328 uA at every corner in
CI run 38, printed by the ``gain`` bench as ``idd_ua``. No row judges it.

The pairs' gm is taken from current rather than width (fourth review, U3). Four fingers of
10 by 1 um a side keep the gate capacitance on the divider's 109 kOhm tap small, and 40 uA a
side gives the loop about 35 dB of gain at low frequency and a crossover of 3.7 to 5.9 MHz
over the corners in CI run 38.
The sources carry both pairs' share and the cascode branch, so ``AmpSizes`` takes them apart
from the tail (fourth review, U2).

Three sizes differ from the OTA's because of the common-mode loop. The pairs take two thirds
of the source current, so a small error in the tails' or the sources' current is a large
share of the sinks' current, and the common-mode loop must move the output to correct it. In
an operating point of the first sizing at ss_hot the tails carried 1.2 % under their nominal
current, because their drains sit far lower than their reference diode's. In sizing runs on the schematic (``signoff sim`` of the ``loop``,
``cmloop`` and ``startup`` benches at every corner, design runs that are not kept), the OTA's
sinks of 20 uA left the output common mode 50.8 mV over ``vcm`` at ss_hot, past the 50 mV
limit. Sinks of 40 uA at the OTA's 6 um length cut that to 30 mV, but put a pole at the sinks'
gates that left 35 degrees of common-mode phase margin at ff_cold. Sinks of 0.8 um move that
pole up, and a CMFB degeneration of 2 um rather than 3.5 um raises the common-mode loop gain,
which gives 19.6 mV and 55.4 degrees at the worst corners.

Layout
------

``garland/blocks/vga_layout.py`` places the tiles in four bands mirrored about a vertical axis
and routes four channels between them with the OTA's channel router, sharing the OTA's band
placement and drop planning (``garland/blocks/amplifier_layout.py``, ``bands.py`` and
``drops.py``). The GDS holds one cell for each tile, and the top cell holds only the routing,
the rails and the pins.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Band
     - Tiles
   * - Top
     - The PMOS sources over the PMOS cascodes, with the PMOS bias to their right
   * - Middle
     - ``gt_vga_pairs`` on the axis between the two CMFB pairs, and the divider turned half
       round on the axis above them, so that each output reaches its own string and each
       divider tap drops straight onto its feedback gate track
   * - Bottom
     - The NMOS cascodes on the axis, the NMOS bias to their left and the sink diode and the
       degeneration to their right, over the sinks
   * - Fourth
     - The switches on the axis over the ladder, which is turned upside down so that its taps
       face the switches

The channels lie between the bands: the upper and lower ones as in the OTA, a bottom channel
between the sinks and the switches, and a tap channel between the switches and the ladder. The
switches' outputs ``xp`` and ``xn`` cross the sink band in two met3 feedthrough columns at
mirror images and rise through the lower channel onto the signal pair's gate tracks (fourth
review, U4). The sinks' drain columns lie under the cascodes' source columns, so each is joined
to its cascode column by a straight met3 run rather than through a channel. The supplies run
as met3 rails along the top and bottom edges. Every signal port is labelled on met3 at the left
or the right edge, clear of the rails: ``inp``, ``outn``, ``ibias`` and ``sel0`` to ``sel3`` on
the left, ``inn``, ``outp`` and ``vcm`` on the right. ``inp`` and ``inn`` are labelled at
opposite edges, rather than both on the left, because their routes then mirror each other.

.. image:: vga_floorplan.svg

The picture is drawn by ``python -m garland.studies.floorplan build/gds/gt_vga.gds gt_vga
doc/vga_floorplan.svg``, run on the GDS that CI run 49 built from commit ``00fe072`` (the same
file as in CI runs 46 to 48). The block is 269.07 by 410.09 um, 110,342 um2, which misses the
stretch row ``area`` of 60,000 um2. The sources' row of six 8 um fingers a unit sets the
width, and the divider's 125 um units on the middle axis add about 140 um of height.

The outputs, the inputs and every tap pair are routed over equal lengths, as printed by
``python -m garland.checks.twins build/gds/gt_vga.gds gt_vga outp outn inp inn p6 n6 p12 n12
p18 n18 xp xn`` on the same GDS. A net without a label in the top cell is measured from its
tiles' pins. ``xp`` and ``xn`` differ by 1 um, the pitch between the signal pair's two gate
tracks, which the drops into the pair must reach.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Twins
     - Routed length
     - Difference
   * - ``outp``, ``outn``
     - 528.640 um each
     - 0
   * - ``inp``, ``inn``
     - 141.280 um each
     - 0
   * - ``p6``, ``n6``
     - 33.820 um each
     - 0
   * - ``p12``, ``n12``
     - 21.190 um each
     - 0
   * - ``p18``, ``n18``
     - 15.960 um each
     - 0
   * - ``xp``, ``xn``
     - 115.510 and 116.510 um
     - 1.000 um

``python -m garland.checks.rings build/gds/gt_vga.gds gt_vga`` judges every placed tile and
passes, and the fault ``missing_guard_ring`` of ``signoff/vga.toml`` shows that it fails once
the array compiler draws no ring. The LEF abstract ``lef/gt_vga.lef`` is written with the
tiles' views and compared with the built one by the tiles' ``[[rebuilt]]`` check.

Results after extraction
------------------------

The figures come from CI run 46: ``taskset -c 0,1 .ci/run`` on a clean clone of the commit
that adds this table, with an empty ``HOME``. In it ``signoff run signoff/vga.toml`` judged
every row on the netlist that Magic extracted from the layout with the wiring capacitance
(``"c"``). Each row is the worst over the seven corners, with ``vcm`` at vdd/2 and 2 pF on each
output, and the step rows with Monte Carlo are the 3-sigma value of 30 samples at tt, ss_hot
and ff_cold. The schematic column is CI run 38, before the layout. Using the block with gt_ota
gives the rows that fail with ``vcm`` at 1.2 or 2.0 V and without the 2 pF.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 14 16

   * - Row
     - Extracted, worst (corner)
     - Schematic, worst (corner)
     - Limit
     - Design target
   * - ``step_0_6``
     - 0.0238 dB, 3 sigma (ff_cold)
     - 0.0225 dB (ff_cold)
     - within 0.1 dB
     - 0.06 dB
   * - ``step_6_12``
     - 0.0121 dB, 3 sigma (ff_cold)
     - 0.0138 dB (ff_cold)
     - within 0.1 dB
     - 0.06 dB
   * - ``step_12_18``
     - 0.0112 dB, 3 sigma (ff_cold)
     - 0.0102 dB (ff_cold)
     - within 0.1 dB
     - 0.06 dB
   * - ``step_0_6_corners``
     - 6.9e-7 dB (ss_hot)
     - 7.1e-7 dB (ff_hot)
     - within 0.1 dB
     -
   * - ``step_6_12_corners``
     - 4.1e-6 dB (sf)
     - 5.1e-6 dB (fs)
     - within 0.1 dB
     -
   * - ``step_12_18_corners``
     - 1.0e-5 dB (ss_hot)
     - 1.0e-5 dB (ff_cold)
     - within 0.1 dB
     -
   * - ``gain_error``
     - -0.176 dB (ss_hot)
     - -0.176 dB (ss_hot)
     - within 1 dB
     - 0.25 dB
   * - ``loop_phase_margin``
     - 56.9 deg (ff_cold)
     - 60.6 deg (ff_cold)
     - at least 45 deg
     - 55 deg
   * - ``cm_phase_margin``
     - 51.1 deg (ff_cold)
     - 55.4 deg (ff_cold)
     - at least 45 deg
     - 55 deg
   * - ``startup``
     - 19.5 mV (ss_hot)
     - 19.6 mV (ss_hot)
     - within 50 mV
     - 20 mV
   * - ``gain_error_tight`` (stretch)
     - -0.176 dB (ss_hot), met
     - -0.176 dB (ss_hot), met
     - within 0.25 dB
     -
   * - ``bandwidth`` (stretch)
     - 7.34 MHz (ss_hot), met
     - 7.68 MHz (ss_hot), met
     - at least 1 MHz
     - 1 MHz
   * - ``area`` (stretch)
     - 110,342 um2, missed
     - no layout
     - at most 60,000 um2
     -

The block is extracted with the wiring capacitance alone. A trial of both extractions at tt
chose it: the netlist with the wiring resistance holds 51473 resistors and ran over a hundred
times slower, and its figures differed by at most 0.9 degrees of margin and 0.0012 dB of step
(``signoff/vga.toml`` gives both sets).

Every binding row is met after extraction. The extracted netlist holds 3.30 pF of wiring
capacitance in all (``gt_vga.wiring_fF``), and against the schematic the loop's phase margin
is 3.7 degrees lower and the common-mode loop's 4.3 degrees lower. The common-mode margin of
51.1 degrees at ff_cold is under its design target of 55 degrees. The step rows with Monte
Carlo drew new samples for the extracted netlist, and with 30 samples their 3-sigma figures
scatter about the hand values below (0.0238 against 0.0192 dB for the step of 4 units). The
fault ``missing_ladder_unit`` now draws the ladder one unit short as well as netlisting it so,
and was caught in the same run: ``step_12_18_corners`` read -0.27576 dB at every corner.

Crossings
~~~~~~~~~

The specification's ranges allow 16 crossings of process (ss, ff), supply (2.97 V, 3.63 V),
temperature (-40 C, 125 C) and passives (res and cap, both low or both high). Four of them are
already corners: ``ss_cold``, ``ss_hot``, ``ff_cold`` and ``ff_hot``. The last of these is ff
at 125 C and 2.97 V with the passives high, against the transistors. The other twelve are
corners of ``signoff/vga_crossings.toml``, which includes ``signoff/vga.toml`` and is not run
in CI. Every crossing could be expressed, because a project configuration may add a
``[[corner]]`` with ``res`` and ``cap`` beside the included limits. The process stays at ss and
ff here, and tt, sf and fs keep their 3.3 V and 27 C corners.

The four benches were run once outside CI at all 16 crossings, on the extracted layout of
commit ``daf7bca``, and the crossings study took the worst value of each binding row from the
value table that the run left::

    corners=ss_cold,ss_cold_3v63_low,ss_cold_2v97_high,ss_cold_3v63_high,ss_hot_2v97_low
    corners=$corners,ss_hot_3v63_low,ss_hot,ss_hot_3v63_high,ff_cold_2v97_low,ff_cold
    corners=$corners,ff_cold_2v97_high,ff_cold_3v63_high,ff_hot_2v97_low,ff_hot_3v63_low
    corners=$corners,ff_hot,ff_hot_3v63_high
    signoff sim signoff/vga_crossings.toml gain loop cmloop startup --corner $corners \
        --samples 0 -j 2 --out build/crossings
    python -m garland.studies.crossings signoff/vga.limits.toml build/crossings/spec/values.csv \
        --corners $(echo $corners | tr , ' ')

The Monte Carlo rows ``step_0_6``, ``step_6_12`` and ``step_12_18`` are left out by
``--samples 0``, and their rows without mismatch stand in for them. A second run gave the same
value table.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Crossing (process, temperature, supply, passives)
     - ``step_0_6_corners`` (dB)
     - ``step_6_12_corners`` (dB)
     - ``step_12_18_corners`` (dB)
     - ``gain_error`` (dB)
     - ``loop_phase_margin`` (deg)
     - ``cm_phase_margin`` (deg)
     - ``startup`` (mV)
   * - ss, -40 C, 2.97 V, low (``ss_cold``)
     - -4.133e-07
     - 3.087e-06
     - 8.672e-08
     - -0.1604
     - 59.53
     - 58.55
     - 14.97
   * - ss, -40 C, 3.63 V, low
     - -6.133e-07
     - 8.672e-08
     - 8.672e-08
     - -0.1428
     - 58.82
     - 53.49
     - 6.033
   * - ss, -40 C, 2.97 V, high
     - -7.133e-07
     - 8.672e-08
     - 8.672e-08
     - -0.1275
     - 48.57
     - 57.91
     - 14.97
   * - ss, -40 C, 3.63 V, high
     - -6.133e-07
     - 3.087e-06
     - 8.672e-08
     - -0.1108
     - 47.73
     - 53.13
     - 6.033
   * - ss, 125 C, 2.97 V, low
     - 1.867e-07
     - -1.913e-06
     - 1.009e-05
     - -0.223
     - 68.67
     - 66.58
     - 19.54
   * - ss, 125 C, 3.63 V, low
     - 8.672e-08
     - -1.913e-06
     - 1.009e-05
     - -0.2034
     - 68.17
     - 61.81
     - 7.048
   * - ss, 125 C, 2.97 V, high (``ss_hot``)
     - 6.867e-07
     - -1.913e-06
     - 1.009e-05
     - -0.1756
     - 59.54
     - 65.39
     - 19.54
   * - ss, 125 C, 3.63 V, high
     - 1.867e-07
     - 5.087e-06
     - 8.672e-08
     - -0.157
     - 58.91
     - 61.08
     - 7.048
   * - ff, -40 C, 2.97 V, low
     - 2.867e-07
     - 3.087e-06
     - 8.672e-08
     - -0.145
     - 57.57
     - 55.16
     - 10.56
   * - ff, -40 C, 3.63 V, low (``ff_cold``)
     - -5.133e-07
     - -3.913e-06
     - 1.009e-05
     - -0.1325
     - 56.9
     - 51.1
     - 4.482
   * - ff, -40 C, 2.97 V, high
     - -5.133e-07
     - 4.087e-06
     - 8.672e-08
     - -0.1148
     - 46.55
     - 54.8
     - 10.56
   * - ff, -40 C, 3.63 V, high
     - -6.133e-07
     - 5.087e-06
     - 8.672e-08
     - -0.1031
     - 45.77
     - 50.86
     - 4.482
   * - ff, 125 C, 2.97 V, low
     - 8.867e-07
     - 4.087e-06
     - 8.672e-08
     - -0.2036
     - 66.97
     - 62.52
     - 13.08
   * - ff, 125 C, 3.63 V, low
     - 2.867e-07
     - -3.913e-06
     - 1.009e-05
     - -0.1885
     - 66.48
     - 58.67
     - 4.415
   * - ff, 125 C, 2.97 V, high (``ff_hot``)
     - 6.867e-07
     - -9.133e-07
     - 1.009e-05
     - -0.1601
     - 57.64
     - 61.77
     - 13.08
   * - ff, 125 C, 3.63 V, high
     - -1.133e-07
     - -1.913e-06
     - 1.009e-05
     - -0.1458
     - 57.03
     - 58.14
     - 4.415

Every binding row holds at every crossing, so no corner was added and no row was listed in
``signoff/pending``. The smallest margin is the loop's phase margin of 45.77 degrees at ff,
-40 C and 3.63 V with the passives high, 0.77 degrees over its limit and well under its design
target of 55 degrees. The high passives cost the loop about 11 degrees at -40 C and about
9 degrees at 125 C, at either process and supply. Against ``ff_cold`` the loop gain at low
frequency rises from 35.3 to 37.6 dB and the phase at crossover falls from -123.1 to
-134.2 degrees. The largest gain error is
-0.223 dB at ss, 125 C and 2.97 V with the passives low, which also meets the stretch row
``gain_error_tight`` (0.25 dB). The bandwidth is 6.73 MHz there, the least of the run.

Checks after extraction
~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/vga.toml -j 2`` on commit ``7de6030``, run
after ``python -m garland.build build gt_vga``. That run gave the step, loop and common-mode
figures of CI run 46 in the table above. The studies were run on its folders with commit
``6d0909d``.

The step rows are recomputed from the run logs with::

    python -m garland.studies.vga_steps build/signoff/vga/spec/gain --report build/signoff/vga/report.json --svg doc/vga_steps.svg

The study reads ``step1_err_db``, ``step2_err_db`` and ``step3_err_db`` from the ``gain`` run
of every sample at tt, ss_hot and ff_cold. As signoff does, it takes the mean and the sample
sigma (with n - 1) of each corner's 30 values, and reports the 3-sigma bound about the mean
that lies nearest a limit. It fails when a run log, a figure or a sample folder is missing or
garbled, and when its worst bound differs from the figure in ``report.json`` by more than
1e-6 relative. All three rows agreed with signoff's figures exactly, with a relative
difference of 0.

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 20 18

   * - Row
     - Mean at the three corners
     - Sigma at tt, ss_hot, ff_cold
     - Worst 3-sigma bound
     - Signoff's figure
   * - ``step_0_6``
     - -0.00078 to -0.00081 dB
     - 0.00759, 0.00751, 0.00766 dB
     - -0.02377983 dB (ff_cold)
     - -0.02377983 dB
   * - ``step_6_12``
     - -0.00027 dB
     - 0.00392, 0.00389, 0.00396 dB
     - -0.01213107 dB (ff_cold)
     - -0.01213107 dB
   * - ``step_12_18``
     - +0.00016 dB
     - 0.00366, 0.00362, 0.00369 dB
     - +0.01124397 dB (ff_cold)
     - +0.01124397 dB

The histogram holds the 90 samples of each step, the three corners together, in bins of
0.002 dB. Note that signoff draws the same 30 seeds at every corner, and a sample's step
error moves by at most 0.0006 dB from tt to ss_hot or ff_cold, under a third of a bin, so the
histogram is close to three copies of 30 draws.

.. image:: vga_steps.svg

The loop's phase margin on the extracted netlist is checked by Middlebrook's double injection,
as on the schematic::

    python -m garland.studies.vga_point bode --corner ff_cold --extracted build/signoff/vga/netlists/gt_vga.spice --out doc/vga_loop_bode_extracted.svg

With ``--extracted`` the study moves the gates of the feedback pair's eight fingers in the
extracted netlist from ``fbp`` and ``fbn`` onto nets of their own, and injects at that break
with ``sel3`` high. It refuses a netlist whose taps do not feed gates alone, or that has no
gate or unequal counts of gates on the two taps. The plot reads a phase margin of 57.3 degrees
at 5.49 MHz, against 60.6 degrees at 5.9 MHz on the schematic. The ``loop`` bench of the same
signoff run gave 57.05 degrees with ``sel3`` high at ff_cold, and 56.90 degrees with ``sel0``
high, the row's figure. The two methods agree within 0.4 degrees, well inside the 3 degrees
of the study's check. ``python -m garland.studies.vga_point loop --corner ff_cold --extracted
build/signoff/vga/netlists/gt_vga.spice`` makes that check and gave 56.90 against 57.27
degrees.

.. image:: vga_loop_bode_extracted.svg

The ladder's wiring resistance was checked on two netlists of the layout of commit
``7de6030`` that ``signoff sim CONFIG gain loop cmloop startup --corner tt --samples 0 -j 2``
wrote, the trial that chose the extraction (see ``signoff/vga.toml``). One has the wiring
capacitance alone, as ``signoff/vga.toml`` extracts it, with ``--out build/vga_c_sim``. The
other has the wiring resistance too, from ``build/vga_rc.toml``, a copy of ``signoff/vga.toml``
with ``parasitics = "rc"`` and no faults, with ``--out build/vga_rc_sim``. The resistance
moves the step errors from under 1.1e-6 dB to -0.00106, +0.00115 and +0.00068 dB.

By hand, the wiring outside the kit's model of a unit is counted from the drawn ladder with the
values of the kit's ``libs.tech/combined/rescap/res_typical__cap_typical.spice``. The poly
contacts are left out, because the model's head term holds them. Each link between two heads
holds 0.772 Ohm, and each tap's riser lands on the head of the inner unit, so one mcon array of
each tap lies inside its span. The ``sel3`` switches take ``inp`` and ``inn`` from the tap
channel, from which the ladder's current runs down to the end unit.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Piece
     - As drawn, at the kit's values
     - Resistance
   * - met1 link between two heads
     - 3.85 um from head centre to head centre, 2 um wide, 0.125 Ohm a square
     - 0.241 Ohm
   * - mcon array of one head
     - 35 cuts of 9.3 Ohm
     - 0.266 Ohm
   * - Tap channel to an end unit
     - two via2 cuts of 3.41 Ohm, 5.98 um of 0.4 um met3 at 0.047 Ohm a square, nine via1 cuts
       of 4.5 Ohm, the met1 riser and the mcon array
     - 8.51 Ohm

The span of n units then holds n - 1 links and an mcon array at each end, and the top span
holds 31 links and the route to each end unit. At each lower step the outer span holds twice
the inner span's wiring and one met1 link more, so by hand the lower steps are +5.55e-5 and
+2.78e-5 dB, and the route sets the top step at +9.65e-4 dB.

The second figure is a DC solve of the ladder alone in the extracted netlist::

    python -m garland.studies.ladder_wiring build/vga_rc_sim/netlists/gt_vga.spice --bench build/vga_rc_sim/spec/gain/tt/run.log --baseline build/vga_c_sim/spec/gain/tt/run.log

The study takes the units and the wiring resistors on their nets, drives 1 A from ``inp`` to
``inn`` with every switch open, and reads each tap at its switches' terminals. It fails when the
netlist is missing or garbled, when a wiring resistor leaves the ladder's nets, and when a node
has no path to ``inn``. The figures below were printed on commit ``40fe4be``.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - Tap pair
     - Units
     - Wiring by hand
     - Wiring, extracted
   * - ``p18``, ``n18``
     - 4
     - 2.85 Ohm
     - 24.33 Ohm
   * - ``p12``, ``n12``
     - 8
     - 5.94 Ohm
     - 44.06 Ohm
   * - ``p6``, ``n6``
     - 16
     - 12.11 Ohm
     - 98.06 Ohm
   * - ``inp``, ``inn``
     - 32
     - 40.96 Ohm
     - 208.00 Ohm

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Step
     - By hand
     - DC solve of the extracted ladder
     - Bench, rc less c
   * - ``step1_err_db`` (0 to 6 dB)
     - +0.0000555 dB
     - -0.00106208 dB
     - -0.00106320 dB
   * - ``step2_err_db`` (6 to 12 dB)
     - +0.0000278 dB
     - +0.00114530 dB
     - +0.00115000 dB
   * - ``step3_err_db`` (12 to 18 dB)
     - +0.000965 dB
     - +0.00068418 dB
     - +0.00068000 dB

The DC solve agrees with the bench within 0.6 %, so the whole shift comes from the ladder's
extracted wiring. The switches, the gate routes, the bias (the supply current fell from 327.5 to
321.4 uA) and the loop add at most 5e-6 dB to any step. The hand count misses the factor of 2 at
the two lower steps. It gives the wrong sign for ``step1_err_db`` and a 41st of the bench's
shift for ``step2_err_db``. Only ``step3_err_db``, which the route to the end units sets,
agrees, at 1.42 times the bench's shift.

The miss lies in the extracted link, which holds 6.144 Ohm against 0.772 Ohm by hand. Its met1
part is the same 0.241 Ohm. On each tap net Magic splits the rest between the two heads, 5.38
and 0.53 Ohm. At ``p18`` and ``p6`` the 5.38 Ohm part lies between the tap and the inner unit,
inside the span, and at the other four taps it lies beyond the tap. The span of 4 units then
holds 24.33 Ohm of wiring, 2.30 Ohm more than half the 44.06 Ohm of the span of 8, which gives
the negative ``step1_err_db``. With ``--extract`` the study runs Magic on a layout with
signoff's commands, and ``--li-sheet`` sets the li sheet resistance of Magic's tech file,
12.8 Ohm a square as shipped::

    python -m garland.studies.ladder_wiring --extract build/gds/gt_vga_ladder.gds --cell gt_vga_ladder
    python -m garland.studies.ladder_wiring --extract build/gds/gt_vga_ladder.gds --cell gt_vga_ladder --li-sheet 0.001

On ``gt_vga_ladder`` alone the untapped links are again 6.144 Ohm, but each tapped link holds
5.4 Ohm on both sides of its tap, 11.0 Ohm in all, and the steps read +0.00117, -0.00053 and
-0.00073 dB, of other signs than in the block. With li at 0.001 Ohm a square a link falls to
1.293 Ohm, and the lower steps read +5.57e-5 and +2.76e-5 dB, within 0.5 % of the hand count.
Magic therefore lumps about 4.85 Ohm of li resistance into each link, and where it puts the
lump beside a tap differs between the block and the tile alone. On the drawn heads the li
carries the current less than 0.3 um sideways, from each contact slot to the mcon cuts over and
beside it, which adds well under an Ohm. The hand count is taken as the layout's figure, and the
extracted shifts, at most 1.2 % of the step rows' 0.1 dB limit, as an artefact of the
extraction.

Results on the schematic
------------------------

On the schematic, in CI run 38 (commit ``f81039a``), the gains were -0.146, 5.874, 11.895 and
17.915 dB at tt. Each lies about 0.15 dB under 20 log10 of 1, 2, 4 and 8, the loss of a loop
gain of about 36 dB, and the ideal 18.06 dB of a gain of 8 puts the largest error at the 0 dB
setting. The checks below were made on the schematic.

Checks by a second means
~~~~~~~~~~~~~~~~~~~~~~~~

* The step error against a hand figure. A step from a tap pair of n units to one of 2n is the
  ratio of two unit sums, so its sigma is the unit's over the square root of 2n. With the
  kit's coefficients the unit of 2.85 by 40 um has 0.209 % sigma, which gives 0.0192, 0.0136
  and 0.0096 dB at 3 sigma for the steps of 4, 8 and 16 units
  (``python -m garland.studies.vga_point steps``). VGA MC run 1, ``signoff sim
  signoff/vga.toml gain --schematic --samples 300 --corner tt`` on commit ``f81039a``'s
  circuit on 2026-12-25, a design estimate and not a sign-off, gave -0.0193 / +0.0190,
  -0.0129 / +0.0135 and -0.0092 / +0.0097 dB.
* Each gain against 8 times the tap's share of the ladder times T / (1 + T), with T from the
  ``loop`` bench (``python -m garland.studies.vga_point gain --corner tt``, on commit
  ``2da2555``). The four gains lie 0.014 dB over the hand figures. The loop bench kills the
  loop by shorting the taps, which leaves seven of the divider's eight units on each output at
  low frequency, so its loop gain of 34.6 dB reads about 1 dB low and the hand gains 0.014 dB
  low. The check fails beyond 0.05 dB, which a halved or doubled loop gain passes (0.16 and
  0.08 dB).
* The loop's phase margin against Middlebrook's double injection at a break between the
  divider's taps and the feedback pair's gates, on the schematic with that break
  (``python -m garland.studies.vga_point loop --corner CORNER``, on commit ``2da2555``). The
  two agree within 0.1 degrees at all seven corners, 60.61 against 60.61 degrees at ff_cold
  and 61.14 against 61.11 degrees at tt. The check fails beyond 3 degrees.
* The fault's step against 20 log10(31/32) = -0.2758 dB, which the fault run of CI run 38
  gave to four digits.

The Bode plot is the loop gain by Middlebrook's double injection at ff_cold, the corner of the
smallest margin, drawn by ``python -m garland.studies.vga_point bode --corner ff_cold``:

.. image:: vga_loop_bode.svg

Headroom
~~~~~~~~

``python -m garland.studies.vga_point headroom --corner CORNER`` sets each select pin in turn,
drives the input for about 1 V of differential output (0.94 to 0.97 V, with the gain error and
the compression at full swing), and prints the least saturation margin of every device group
and the gate overdrive of the selected switches. On commit ``2da2555``'s circuit every group
stays in saturation at ss_cold, ff_hot and ss_hot (2.97 V). The least margins are 46 mV for
the PMOS sources at ss_cold and 26 mV for the CMFB tail feeds at ss_hot. The selected switches
keep 0.157 V of gate over threshold at ss_cold with the select pin at the supply, and 0.33 V at
ss_hot. The output common mode rises with the swing, by up to 174 mV at ss_cold at full swing,
where the CMFB's degenerated pairs leave their linear range.

Gradient study
--------------

The 6 dB steps are ratios of unit counts, so a linear gradient of sheet resistance across
``gt_vga_ladder`` must leave every step at exactly 2. The ladder check reads each unit's body
centre and end nets from the GDS alone, rebuilds the string between the pins, and prints each
tap pair's span and each step's error under 1 %/mm, first along x and then along y::

    python -m garland.checks.ladder_gradient build/gds/gt_vga_ladder.gds gt_vga_ladder

A step's error is 20 log10 of the ratio of the outer span to the inner one, less 20 log10 of
their unit count ratio. The gradient scales the body term of the kit's model for each unit
(4591.18 of 4706.27 Ohm) and holds the heads' term, which the contacts set. The check fails
when the cell holds no resistor, when the string branches, breaks, closes in a loop or ends
off a pin, and when a tap has no pin at its mirror node.

The check also takes the drawn unit positions in a side-by-side order, which is not drawn: the
sections from the left are ``inp``-``p6``, ``n6``-``inn``, ``p6``-``p12``, ``n12``-``n6``,
``p12``-``p18``, ``n18``-``n12`` and ``p18``-``n18``, so each section lies beside its twin.
Its figures carry the prefix ``side.``. The table below is the output of ``make gradient`` in CI run 49,
which runs the check on the ladder and on ``gt_vga_divider``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Step
     - Drawn, x and y
     - Side by side, x
     - Side by side, y
   * - ``inp-inn/p6-n6`` (12 to 18 dB)
     - 0 dB
     - -0.002609 dB
     - 0 dB
   * - ``p6-n6/p12-n12`` (6 to 12 dB)
     - 0 dB
     - -0.001304 dB
     - 0 dB
   * - ``p12-n12/p18-n18`` (0 to 6 dB)
     - 0 dB
     - -0.000652 dB
     - 0 dB
   * - ``outp-outn/fbp-fbn`` (divider)
     - 0 dB
     - -0.000816 dB
     - 0 dB

The drawn spans read their nominal 150600.8, 75300.4, 37650.2 and 18825.1 Ohm under both
gradients. In the side-by-side order the inner spans move right of the row's centre and read
high along x, by 22.6, 17.0 and 9.9 Ohm, so every step reads under 2. All units stand in one
row, so no order has an error along y. By hand, ``p6-n6`` of the side-by-side order holds the
right half of the 32 units, 8 pitches of 3.85 um from the centre, so its bodies read
30.8 um times 1e-5 per um high and the span 3.0047e-4 high, which gives 20 log10(1 / 1.00030047)
= -0.0026094 dB.

The loop holds the feedback pair's input at the signal pair's input times the ratio of their
gm, so a gm ratio error moves all four gains alike. With ``--tails`` the gradient check takes
the two pairs by their tail nets and prints the gm of the signal pair over that of the feedback
pair, less 1, under a gradient of 1 %/mm in the transconductance parameter (KP)::

    python -m garland.checks.gradient build/gds/gt_vga_pairs.gds gt_vga_pairs --tails ts tf

At a fixed tail current a pair's gm goes with the square root of its mean KP, so the ratio error
is about half the KP difference at the two pairs' centroids. ``gt_vga_pairs_side`` is a pattern
variant for this study only, drawn by the same generator with the signal pair on the left half
and the feedback pair on the right, each pair in its own common centroid. It is built and
checked with the tiles. ``make gradient`` printed the figures below in CI run 49.

.. list-table::
   :header-rows: 1
   :widths: 24 28 16 16 16

   * - Cell
     - Pattern
     - Centroids apart in x
     - gm ratio, x gradient
     - gm ratio, y gradient
   * - ``gt_vga_pairs``
     - ABCDDCBA over CDABBADC
     - 0 um
     - 0 %
     - 0 %
   * - ``gt_vga_pairs_side``
     - ABBACDDC over BAABDCCD
     - 8.72 um
     - -0.004360 %
     - 0 %

A and B are the signal pair's gates ``sp`` and ``sn``, C and D the feedback pair's ``fp`` and
``fn``. By hand, the side-by-side pairs' centroids lie 4 unit pitches of 2.18 um apart, and
8.72 um at 1 %/mm is a KP difference of 0.00872 %, half of which is the table's 0.00436 %.

Sizes
-----

The VGA's own sizes are the fields of ``VgaSizes`` other than ``amplifier``, which takes the
OTA's sizes (see the OTA's datasheet). ``VgaSizes`` refuses a size outside its range, a length
off the 5 nm grid and an odd ``switch_nf``, each by name.

``python -m garland.studies.vga_envelope --points N --out FOLDER`` lays the block out with each
of its own sizes at N points of its range, both bounds included, and at every even count of
``switch_nf``, with the other sizes at the design's values. It writes each layout and netlist
under the folder with a configuration for their DRC and LVS. The table comes from
``python -m garland.studies.vga_envelope --points 5 --out build/vga_envelope`` and
``signoff run build/vga_envelope/vga_envelope.toml -j 2 --only drc,lvs`` on commit
``fdb0db5``, outside CI. All 24 layouts passed DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Size
     - Range
     - At the bounds
   * - ``ladder_l``
     - 1 to 100 um
     - Clean at both
   * - ``divider_l``
     - 1 to 130 um
     - Clean at both. The ladder generator, which draws the divider, refuses units over 130 um.
   * - ``switch_w``
     - 0.42 to 12 um
     - Clean at both
   * - ``switch_l``
     - 0.5 to 20 um
     - Clean at both. At 20 um the block grows to 172,676 um2.
   * - ``switch_nf``
     - 2 to 8, even
     - Clean at 2, 4, 6 and 8. One finger cannot be routed, because the ``p6`` and ``n6``
       drops find no room between the switches' other metals.

Odd finger counts are refused although 3, 5 and 7 fingers passed DRC and LVS in a run of the
same scan before the range was narrowed. At an odd count each switch's drain strip lies at its
right end on both sides of the centre, so the twin switches are not mirror images.

Using the block
---------------

Build the block with ``python -m garland.build build gt_vga``, which writes
``build/gds/gt_vga.gds``, ``build/netlist/gt_vga.spice`` and ``build/lef/gt_vga.lef``, and
instantiate the subcircuit by its ports:

.. code-block:: spice

   .include build/netlist/gt_vga.spice
   xvga vdd 0 inp inn outp outn vcm ibias sel0 sel1 sel2 sel3 gt_vga
   iref vdd ibias 10u
   vref vcm 0 {vdd / 2}

Feed ``ibias`` from a 10 uA source, hold ``vcm`` at vdd/2, drive the inputs about ``vcm``, and
set exactly one select pin at the supply with the others at ground. Load each output with
2 pF, which compensates the amplifier. Another sizing is a ``VgaSizes`` passed to
``vga_circuit`` for the circuit, or to ``vga_views`` for the layout and the circuit, which
refuse a size outside its range by name:

.. code-block:: python

   from garland.blocks.vga import VgaSizes, vga_circuit, vga_views
   circuit = vga_circuit("my_vga", VgaSizes(switch_nf=4))
   layout, circuit = vga_views("my_vga", VgaSizes(switch_nf=4))

Only the default sizes are laid out and signed off in CI. The layout of another sizing must
pass DRC and LVS in its own configuration before use.

Using the block with gt_ota
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VGA's outputs can drive ``gt_ota``'s inputs, for example ahead of a filter built around
the OTA, with 2 pF still on each VGA output and with both blocks sharing ``vcm`` at vdd/2, the
conditions of both datasheets. Give each block its own 10 uA reference:

.. code-block:: spice

   .include build/netlist/gt_vga.spice
   .include build/netlist/gt_ota.spice
   xvga vdd 0 inp inn vp vn vcm ibias_vga sel0 sel1 sel2 sel3 gt_vga
   xota vdd 0 vp vn outp outn vcm ibias_ota gt_ota
   cvp vp 0 2p
   cvn vn 0 2p
   iref_vga vdd ibias_vga 10u
   iref_ota vdd ibias_ota 10u
   vref vcm 0 {vdd / 2}

Each condition is needed, and the table gives the row that fails without it. The figures come
from vcm run 2, copies of the ``startup``, ``gain`` and ``cmloop`` benches with ``vcm`` as a
parameter and, in the ``cmloop`` copy, ``gt_ota`` on the VGA's outputs, run by ``signoff sim``
on the extracted layouts of commit ``27a3586`` on 2026-12-26. At vdd/2 the copies give this
datasheet's figures. The OTA's figure is from vcm run 1 of its datasheet.

.. list-table::
   :header-rows: 1
   :widths: 26 20 30 24

   * - Case
     - Row that fails
     - Worst (corner)
     - Limit
   * - ``vcm`` at 2.0 V
     - ``gain_error``
     - -1.03 dB (ss_cold)
     - within 1 dB
   * - ``vcm`` at 1.2 V
     - ``startup`` of both blocks
     - VGA 88.5 mV, OTA 72.2 mV (fs)
     - within 50 mV
   * - ``gt_ota``'s inputs without the 2 pF
     - ``cm_phase_margin``
     - 28.4 deg (ff_cold)
     - at least 45 deg

At 2.0 V the NMOS select switches have their gates at 2.97 V and their channels at 2.0 V, so
at ss_cold they barely conduct. The gains at 1 kHz are -1.03, 4.99, 11.01 and 17.01 dB and the
-3 dB bandwidth at 18 dB falls to 6.4 kHz, though the steps still hold. At 1.2 V the VGA's CMFB
tails lose headroom, as the OTA's do. Without the capacitors the common-mode margin is under
45 degrees at every corner, because the VGA's loops rely on their load for compensation. With
the capacitors and the OTA it is 56.5 degrees at worst (ff_cold).

``python -m garland.studies.vga_chain --corner CORNER`` runs the VGA on its schematic with 2 pF
on each output, alone and with the OTA's schematic on its outputs, and compares the gains at
1 kHz. It fails when the OTA moves a gain by more than 0.01 dB. On commit ``c3817c4``, at
tt, ss_hot, ss_cold and ff_cold, the OTA moved every gain by 0.3 to 0.9 mdB, and the VGA's output
common mode was 1.659, 1.505, 1.500 and 1.820 V.
