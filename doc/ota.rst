gt_ota, fully differential OTA
==============================

``gt_ota`` is a fully differential folded-cascode OTA built only from the library's
thick-oxide devices (``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``).
An NMOS input pair folds into PMOS current sources with PMOS cascodes above and NMOS cascodes
with NMOS sinks below. The 2 pF load on each output compensates the single stage. Two
degenerated differential pairs compare each output with ``vcm``, and their output side sets the
gate of the NMOS sinks, which holds the output common mode at ``vcm``. A 10 uA reference into
``ibias`` biases everything.

The circuit is written by ``garland/blocks/ota.py`` as ten subcircuits, one for each group
that the layout draws as a tile, with the CMFB tile placed twice. The input pair is the
``gt_pair`` tile generator at the OTA's sizes, and every other group is a drawn tile of
``garland/cells/ota_tiles.py``, dummies included: the PMOS sources, PMOS cascodes, NMOS sinks,
NMOS cascodes and CMFB pairs in two matched rows, and the sink diode, the CMFB's degeneration
and the PMOS and NMOS bias in stacks of rows. ``garland/blocks/ota_layout.py`` places the
same tiles and routes them (see Layout below), and signoff judges every row on the netlist
that Magic extracts from that layout.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - ``vdd``
     - supply
     - 3.3 V (2.97 to 3.63 V over the corners)
   * - ``vss``
     - supply
     - Ground
   * - ``inp``, ``inn``
     - input
     - Differential input, common mode 1.2 to 2.0 V. ``inp`` rising drives ``outp`` up.
   * - ``outp``, ``outn``
     - output
     - Differential output for 2 pF on each side, common mode at ``vcm``
   * - ``vcm``
     - input
     - Output common-mode reference, a gate only. Every figure here is taken with ``vcm`` at
       vdd/2.
   * - ``ibias``
     - input
     - 10 uA reference current into the pin, which sits at one NMOS diode above ``vss``

Circuit
-------

Every current source, cascode and bias diode is a row of fingers that each carry 5 uA, half
the reference, so each mirror ratio is a finger count. The tail carries four times the
reference, 40 uA, and each PMOS source carries the whole tail current, so the cascode branch
keeps 20 uA at rest and never starves while the tail is steered to one side.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 34

   * - Group (subcircuit)
     - Finger W by L (um)
     - Fingers
     - Current
     - Role
   * - Input pair (``gt_ota_pair``)
     - 10 by 4
     - 16 a side
     - 20 uA a side
     - ``gt_pair`` generator: 640 um2 a side in common centroid, with its dummies
   * - PMOS sources (``gt_ota_sources``)
     - 8 by 8
     - 8 a side
     - 40 uA
     - Gate ``vbp``
   * - PMOS cascodes (``gt_ota_pcascodes``)
     - 10 by 1
     - 4 a side
     - 20 uA
     - Gate ``vcp``
   * - NMOS sinks (``gt_ota_sinks``)
     - 8 by 6
     - 4 a side
     - 20 uA
     - Gate ``cmfb``, set by the CMFB
   * - NMOS cascodes (``gt_ota_ncascodes``)
     - 10 by 1
     - 4 a side
     - 20 uA
     - Gate ``vcn``
   * - Sink diode (``gt_ota_diode``)
     - 8 by 6 under 10 by 1
     - 4 and 4
     - 20 uA
     - Cascoded diode on ``cmfb``, so it sees the sinks' drain voltage
   * - CMFB pairs (``gt_ota_sense``, twice)
     - 2 by 2
     - 4 a device
     - 5 uA
     - One output against ``vcm``, each device on its own tail
   * - Degeneration (``gt_ota_degen``)
     - 0.5 by 3.5
     - 1 a pair
     -
     - In triode (gate on ``vdd``) between the two sources of each CMFB pair
   * - CMFB loads (``gt_ota_pbias``)
     - 4 by 4
     - 2, 2 and 4
     - 10, 10 and 20 uA
     - ``cx`` and ``cy`` diodes, and the mirror of ``cx`` (1:2) into the sink diode
   * - PMOS bias (``gt_ota_pbias``)
     - 8 by 8, 10 by 1, 2 by 4.5
     - 1 each
     - 5 uA each
     - ``vbp`` as a cascoded source finger, ``vcp`` as a long diode, and the feed of ``vcn``
   * - NMOS bias (``gt_ota_nbias``)
     - 12 by 5
     - 2, 8, 4 and 2
     - 10, 40, 4 x 5, 2 x 5 uA
     - Reference diode, tail, CMFB tails, pull-downs of ``vbp`` and ``vcp``
   * - ``vcn`` diode (``gt_ota_nbias``)
     - 2 by 5
     - 1
     - 5 uA
     - Gate of the NMOS cascodes

The input pair keeps the 640 um2 a side of ``gt_pair`` but in fingers of 10 by 4 um, where the
tile ``gt_pair`` has fingers of 10 by 1 um. The shorter fingers put four times the drain
capacitance on the fold nodes. The ``ac`` bench run at every corner on the netlist of
``OtaSizes(pair_l=1000, pair_nf=16)`` (a design run, not kept) gave 61.7 to 66.4 degrees of
phase margin, against the 70 degrees that the design aims for on the schematic. The longer
fingers give 70.8 to 72.9 degrees in schematic run 3, named below. They also raise the pair's gate-source voltage, which takes
headroom from the tail at 1.2 V of input common mode, where the output common mode moves most
(see the ``dc`` bench below). The tile ``gt_pair`` is not redrawn, so the OTA's pair is drawn
by the same generator at its own finger, as the tile ``gt_ota_pair``.

A plain pair in the CMFB steers its whole tail within about 0.2 V of input, so at a 1 V
differential output both pairs saturate and the sensed common mode stops moving. In a design
run with plain pairs of one 8 by 2 um finger a device (not kept) the output common mode rose
by about 0.3 V at ss_cold. The triode device between the two sources of each pair keeps the
pair linear over most of the swing. The generator takes every width, length and count as a
parameter of ``OtaSizes``, with the values above as defaults, and refuses a width or length
outside the array compiler's envelope, a count outside its range and a size off the 5 nm grid,
naming the parameter and its bound. The tail ratio is 4 or 8, since each side of the source,
sink and cascode tiles is four units of equal fingers.

Results after extraction
------------------------

The figures come from CI run 36: ``taskset -c 0,1 .ci/run`` on a clean clone of commit
``5ed37af``, with an empty ``HOME``, on 2026-12-25, on the layout whose tiles end their rows in
dummy fingers and have no dummy rows. In it ``signoff run signoff/ota.toml`` judged every row
on the netlist that Magic extracts from the layout with its wiring capacitance
(``parasitics = "c"``). Each row is the worst over the seven corners of the specification, and
the ``ac``, ``dc`` and ``tran`` rows are the worst over input common modes of 1.2, 1.6 and
2.0 V, all with ``vcm``, and so the output common mode, at vdd/2. The offset is the 3-sigma
value of 30 Monte Carlo samples at tt, ss_hot and ff_cold, with the worst of the three common
modes taken in each sample. The schematic column is schematic run 3, named in the next section.

Away from vdd/2 two figures worsen. Vcm run 1 ran copies of the ``startup`` and ``ac`` benches
with ``vcm`` as a parameter through ``signoff sim``, on the extracted layout of commit
``27a3586`` on 2026-12-26, and the copies give this table's figures at vdd/2. With ``vcm`` at
1.2 V the ``startup`` row fails, at 72.2 mV (fs), because the CMFB tails lose headroom. With
``vcm`` at 2.0 V and a 2.97 V supply the DC gain is 66.0 dB (ss_hot), well below the table's
worst though above its limit, because the PMOS sources and cascodes share the 0.97 V left above
the outputs.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 16 18

   * - Row
     - Extracted, worst (corner)
     - Schematic
     - Limit
     - Design target
   * - ``dc_gain``
     - 75.58 dB (ff_hot)
     - 75.6 dB
     - at least 60 dB
     - 70 dB
   * - ``gbw``
     - 17.30 MHz (ss_hot)
     - 18.3 MHz
     - at least 5 MHz
     - 10 MHz
   * - ``phase_margin``
     - 66.67 deg (ss_cold)
     - 70.8 deg
     - at least 60 deg
     - 70 deg
   * - ``offset``
     - 1.47 mV, 3 sigma (ss_hot)
     - 2.36 mV
     - within 4 mV
     - 2.4 mV
   * - ``supply_current``
     - 146.97 uA (ff_cold)
     - 147.0 uA
     - at most 250 uA
     - 150 uA
   * - ``slew_rate``
     - 21.10 V/us (ss_cold)
     - 22.15 V/us
     - at least 10 V/us
     - 15 V/us
   * - ``cm_phase_margin``
     - 58.37 deg (ff_cold)
     - 61.8 deg
     - at least 45 deg
     - 60 deg
   * - ``startup``
     - 18.16 mV (ss_hot)
     - 18.2 mV
     - within 50 mV
     - 20 mV
   * - ``input_noise`` (stretch)
     - 21.94 nV/rtHz (ss_hot), missed
     - 21.9 nV/rtHz
     - at most 20 nV/rtHz
     -
   * - ``area`` (stretch)
     - 28,912 um2, missed
     -
     - at most 20,000 um2
     -

Every binding row is met after extraction. The wiring (1937 fF in all, 80.9 fF on each output)
takes 4.1 degrees of phase margin at ss_cold, 1.0 MHz of GBW at ss_hot and 3.4 degrees of
common-mode phase margin at ff_cold. Two figures miss their design targets while meeting their
limits: the phase margin is 66.7 degrees against 70, and the common-mode phase margin 58.4
degrees against 60. On the earlier layout with dummy units and dummy rows, CI run 29 (commit
``219c070``) gave 17.21 MHz, 66.52 degrees and 58.94 degrees for these rows, with 2307 fF of
wiring. The extraction does not move the operating point, so the offset moves only because the
extracted netlist lists its devices in another order and each draws other random numbers. It
was 2.50 mV in CI run 25 (commit ``e53be8d``, 37.6 % of margin, short of the 40 % that the
design review asks of a Monte Carlo row), 2.07 mV in CI run 29 and 1.47 mV here (63 %), the
spread that a 30-sample estimate carries (see the offset below). The faults ``undersized_tail``
and ``half_tail`` (every tail finger at half its width) were caught in the same run, at
3.62 V/us (ss_hot) and 8.38 V/us (ss_cold). In that run the fault ``missing_guard_ring`` could
not be built, because the layout found no ring to strap in a tile whose rows no longer end in a
tap strip. The layout now places a tile without any tap at its own box, and CI run 37
(``taskset -c 0,1 .ci/run`` on a clean clone of commit ``ceac15b``, with an empty ``HOME``, on
2026-12-25) caught the fault with the guard ring check, which exited with 1 and printed ``not
enclosed``. Its other figures equal those of CI run 36.

Three more figures check the extracted results by other means:

* The GBW against a hand figure: ``make extracted`` runs
  ``python -m garland.studies.ota_point gbw --corner tt --extracted NETLIST`` on the netlist
  that the CI run extracted, and fails beyond 15 %. In CI run 36, gm of one input side at the
  schematic's operating point was 312.9 uS and the extracted netlist held 80.9 fF of wiring on
  each output, so gm / (2 pi 2.0809 pF) = 23.93 MHz, against 23.39 MHz from the ``ac`` bench on
  the extracted netlist at 1.6 V (a ratio of 0.977).
* The phase margin against a second run: ``python -m garland.studies.bode --corner ss_cold
  --vicm 2.0 --extracted NETLIST`` on the netlist of CI run 36 gave 66.7 degrees at 29.63 MHz,
  the row's worst point, and drew ``doc/ota_bode_extracted.svg``.
* The offset statistic against a second computation:
  ``python -m garland.studies.offsets build/signoff/ota/spec/dc --svg doc/ota_offset.svg``
  reads the 90 Monte Carlo runs of CI run 36 and gives 3-sigma bounds about the mean of
  -1.468 to +1.465 mV at ss_hot, signoff's figure.

.. image:: ota_bode_extracted.svg

Extraction with wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``parasitics = "rc"`` the extracted netlist of commit ``5ed37af`` holds 32643 resistors,
against 71359 on the layout with dummy units and rows. RC run 1 ran the ``ac`` bench at ss_hot
on it, with ``signoff sim`` and a copy of ``signoff/ota.toml`` that asks for ``"rc"``, on one
core, on 2026-12-25: its three input common modes took 72.4 s, against 3.3 s on the ``"c"``
netlist with the same command. RC run 1 gave a GBW of 17.28 MHz and a phase margin of 68.28
degrees at worst, against 17.30 MHz and 68.61 degrees on ``"c"``, so the wire resistance costs
about 0.3 degrees, as on the earlier layout. A whole ``signoff run`` of that copy on two cores
was stopped after 8 minutes with 18 of the ``spec`` check's runs done, which puts the seven
corners of every bench and the 90 Monte Carlo runs far past the hour that CI has.
``signoff/ota.toml`` therefore extracts with ``"c"`` and says why.

Offset
~~~~~~

The ``dc`` bench without mismatch gives the offset of the layout alone. On the ``"c"`` netlist
of CI run 36 it is under 2e-5 uV at every corner, numerical noise, because that netlist carries
no wire resistance. On the ``"rc"`` netlist it is 0.57 uV at tt, 0.47 uV at ss_hot and 0.66 uV
at ff_cold, in RC run 2: ``signoff sim`` of the ``dc`` bench with ``--samples 0`` and the copy
of ``signoff/ota.toml`` that asks for ``"rc"``, on commit ``5ed37af``. The random offset has a
sigma of 0.48, 0.49 and 0.48 mV at tt, ss_hot and ff_cold in CI run 36, more than seven hundred
times more, so the layout's symmetry leaves the offset to mismatch alone. The histogram holds
the 90 samples of CI run 36.

.. image:: ota_offset.svg

Crossings
~~~~~~~~~

The specification's corners already hold four of the crossings (ss_cold at -40 C and 2.97 V,
ff_hot at 125 C and 2.97 V, sf and fs). The fifth, ss at -40 C and 3.63 V, was run once outside
CI with ``signoff sim signoff/ota.toml BENCH --corner ss_cold --at vdd=3.63 --samples 0`` for
the ``ac``, ``dc``, ``tran``, ``cmloop``, ``startup`` and ``noise`` benches, on the extracted
layout of commit ``5ed37af``. ``python -m garland.studies.crossings signoff/ota.limits.toml``
with the value tables of CI run 36 and of those runs gives the worst value of each row:

.. list-table::
   :header-rows: 1
   :widths: 22 15 17 15 15 15

   * - Row
     - ss, -40 C, 2.97 V
     - ss, -40 C, 3.63 V
     - ff, 125 C, 2.97 V
     - sf
     - fs
   * - ``dc_gain`` (dB)
     - 76.41
     - 78.38
     - 75.58
     - 78.29
     - 77.19
   * - ``gbw`` (MHz)
     - 26.59
     - 26.68
     - 17.58
     - 22.42
     - 21.63
   * - ``phase_margin`` (deg)
     - 66.67
     - 66.85
     - 68.66
     - 67.64
     - 67.85
   * - ``supply_current`` (uA)
     - 146.5
     - 147.3
     - 146.1
     - 146.3
     - 146.9
   * - ``slew_rate`` (V/us)
     - 21.10
     - 21.16
     - 21.24
     - 21.25
     - 21.31
   * - ``cm_phase_margin`` (deg)
     - 66.53
     - 61.58
     - 69.98
     - 65.13
     - 65.64
   * - ``startup`` (mV)
     - 13.71
     - 4.527
     - 12.22
     - 6.042
     - 9.017

Every row holds at every crossing, so no corner was added.

Results on the schematic
------------------------

These figures come from schematic run 3: ``signoff run signoff/ota.toml`` whole on commit
``101e683``, on 2026-12-25, on six cores, before the layout existed. CI run 20 (commit
``3a41848``, the same circuit) gave the same figures, since every simulation has a fixed seed.
Corners, common modes and samples are those of the extracted results above. Until the layout
existed, signoff held each row to the schematic in its item ``ROW/schematic``.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 14 30

   * - Row
     - Worst value
     - Corner
     - Limit
     - Design target
   * - ``dc_gain``
     - 75.6 dB
     - ff_hot
     - at least 60 dB
     - 70 dB
   * - ``gbw``
     - 18.3 MHz
     - ss_hot
     - at least 5 MHz
     - 10 MHz
   * - ``phase_margin``
     - 70.8 deg
     - ss_cold
     - at least 60 deg
     - 70 deg
   * - ``offset``
     - 2.36 mV (3 sigma)
     - ss_hot
     - within 4 mV
     - 2.4 mV
   * - ``supply_current``
     - 147.0 uA
     - ff_cold
     - at most 250 uA
     - 150 uA
   * - ``slew_rate``
     - 22.15 V/us
     - ss_cold
     - at least 10 V/us
     - 15 V/us
   * - ``cm_phase_margin``
     - 61.8 deg
     - ff_cold
     - at least 45 deg
     - 60 deg
   * - ``startup``
     - 18.2 mV
     - ss_hot
     - within 50 mV
     - 20 mV
   * - ``input_noise`` (stretch)
     - 21.9 nV/rtHz, missed
     - ss_hot
     - at most 20 nV/rtHz
     -

Four more figures back the table:

* Schematic run 2: ``signoff sim signoff/ota.toml dc --schematic --samples 300 --corner tt``
  on the netlist of commit ``101e683``, a design estimate. It gave an offset sigma of
  0.723 mV, so 3 sigma about the mean is 2.19 mV. The same run gave the output common-mode
  error a sigma of 14.0 mV. The 30-sample figure of the table moved from 2.16 mV in CI run 14
  (commit ``aa7204d``) to 2.35 mV in CI run 17 (commit ``166fd4b``) with no change of the
  design's sizes, because the tiles' dummies joined the netlist and every device now draws
  other random numbers. That is the spread that a 30-sample estimate carries.
* The GBW against a hand figure: ``python -m garland.studies.ota_point gbw --corner tt`` sums
  the gm of the 16 fingers of one input side at the operating point (312.9 uS) and gives
  gm / (2 pi 2 pF) = 24.90 MHz, against 24.70 MHz from the ``ac`` bench at 1.6 V, on commit
  ``101e683``. The test ``tests/test_ota_point.py`` holds the two within 15 %.
* The common-mode loop against a second method:
  ``python -m garland.studies.ota_point cmloop --corner ff_cold`` cuts the loop at the mirror
  that feeds the sink diode and reads the returned current. On commit ``101e683`` it gave 61.59
  degrees against the bench's 61.76. A test holds the two within 2 degrees.
* The fault ``undersized_tail`` (every tail finger at a quarter of its width) failed the item
  ``slew_rate/schematic`` in the same run, at 3.94 V/us (ss_hot).

The ``dc`` bench also prints the output common-mode error at each input common mode
(``out_cm_error_mv``), which no row judges. In schematic run 3, without mismatch, it was 2.5
to 15.9 mV at 1.6 and 2.0 V over the corners, and 17.7 to 38.4 mV at 1.2 V (the most at
ss_cold), where the tail loses part of its current to the pair's higher gate-source voltage.
Over the 30 Monte Carlo samples and three common modes it spread with a sigma of 14.4 mV at
tt, 18.4 mV at ss_hot and 11.5 mV at ff_cold, up to 71.8 mV in one sample, because the
degenerated CMFB turns a load mismatch into a large common-mode offset. The ``startup`` row is
judged without mismatch, as the specification writes it.

Headroom
~~~~~~~~

``python -m garland.studies.ota_point headroom --corner CORNER`` forces a differential
output of -1, 0 and 1 V through the feedback of the bench, and prints for every device the
least of ``|vds| - |vdsat|`` over the three points. The degeneration devices, in triode by
design, and the dummies are left out. On the netlist of commit ``101e683``:

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Corner
     - Least margin
     - Devices nearest the edge
   * - ss_cold, 2.97 V
     - 0.021 V
     - CMFB tails of the pair whose output is low (0.021 V), PMOS sources (0.048 V),
       NMOS sinks (0.085 V)
   * - ff_hot, 2.97 V
     - 0.036 V
     - CMFB tails of the pair whose output is low (0.036 V), PMOS sources (0.080 V), PMOS
       cascodes (0.090 V)

The study also prints the output common mode against ``vcm`` at each point. At a 1 V
differential output it rises from 11.9 to 106.2 mV at ss_cold, from 10.5 to 60.0 mV at ff_hot
and from 7.9 to 47.5 mV at tt, because the NMOS device of the CMFB pair whose output is at
``vcm`` less 0.5 V has too little gate voltage to keep its tail in saturation. The margins of
the table are taken with that rise.

Bode plot
~~~~~~~~~

``python -m garland.studies.bode --corner ss_cold --vicm 2.0`` draws the open-loop
differential response at the corner and common mode of least phase margin into
``doc/ota_bode.svg``. On commit ``101e683`` it gave 78.5 dB at 1 Hz, unity gain at 31.43 MHz
and 70.8 degrees of phase margin, the ``ac`` bench's figures at that point.

.. image:: ota_bode.svg

Layout
------

The GDS keeps one cell for each tile, and the top cell ``gt_ota`` places them and draws only
the routing, the two supply rails and the port pins. Every tile keeps its own guard ring, and
the block draws no ring around a band. The tiles stand in three bands about a vertical axis,
with a routing channel between each two bands:

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - Band
     - Tiles, left to right
     - Rings
   * - Top
     - ``gt_ota_sources`` on the axis, over ``gt_ota_pcascodes`` on the axis and
       ``gt_ota_pbias`` to its right
     - ntap in nwell, ``vdd``
   * - Middle
     - ``gt_ota_sense`` (mirrored, for ``outn``), ``gt_ota_pair`` on the axis and
       ``gt_ota_sense`` (for ``outp``)
     - ptap, ``vss``
   * - Bottom
     - ``gt_ota_nbias``, ``gt_ota_ncascodes`` on the axis, ``gt_ota_diode`` and
       ``gt_ota_degen``, over ``gt_ota_sinks`` on the axis
     - ptap, ``vss``

.. image:: ota_floorplan.svg

The picture is drawn from the GDS by
``python -m garland.studies.floorplan build/gds/gt_ota.gds gt_ota doc/ota_floorplan.svg``,
which also prints the box of every tile. On commit ``5ed37af`` the cell is 162.44 by 177.99 um
(28,912 um2), which still misses the stretch row ``area`` of 20,000 um2. On commit ``219c070``,
with dummy units and dummy rows in the matched tiles, it was 166.94 by 272.01 um (45,409 um2).
The eleven tile instances hold 13,624 um2 together (the sum of their areas in CI run 36), so
more than half of the cell lies outside the tiles: in the two channels, the rails and the
bands' empty corners, such as the room left of the PMOS cascodes, where the top band holds
``gt_ota_pbias`` on the right only (see the boxes that the floorplan study prints).

In each channel every net gets one horizontal met2 track, and reaches each of its pins with a
vertical met3 drop and via2 (``garland/route.py``). The router folds the right half onto the
left, gives a net and its mirror twin one track, assigns the tracks by the left-edge rule with
the vertical constraints of the drops, and gives each net that crosses the axis a track of its
own. It refuses a vertical-constraint cycle rather than break it with a dogleg, and refuses a
pin off the grid, a net with one pin and two drops closer than the met3 pitch. Seven met3
feedthroughs across the middle band carry ``outn``, ``outp``, ``vdd``, ``vbp``, ``vcn``,
``vcp`` and ``cmfb`` from one channel to the other. The middle band's rings reach ``vss``
through the lower channel and the ring of ``gt_ota_ncascodes``.

The x of every drop, feedthrough and strap is chosen before routing
(``DropPlanner`` in ``garland/blocks/drops.py``). A drop onto a tile's met3 column lies on
the column. A drop onto a met2 track, a ring pad, a feedthrough and a strap each take the free
point nearest a preferred one, which keeps the met3 spacing from every tile's met3 and from
every other net's wire, and the router's drop pitch from the other drops on its side of the
channel. It keeps that pitch from the drops on the other side too wherever it can, so that the
router needs few vertical constraints. The side tiles of the top and bottom bands move outwards
until their met3 clears the columns whose drops pass them. Where a column's drop runs into the
met3 of a tile that cannot move (the sources' columns over the PMOS cascodes, or the sinks'
under the NMOS cascodes), the layout refuses the sizes with an error that names both tiles and
the sizes of ``OtaSizes`` that place them.

``python -m garland.studies.ota_envelope --points N --out FOLDER`` lays the OTA out with each
size of ``OtaSizes`` at N points of its range (both bounds included) and the others at the
design's values, and writes a configuration for the DRC and LVS of every layout. Envelope
probe 1 ran it with ``--points 2`` on commit ``219c070``, outside CI, on the tiles with dummy
units and rows: every bound of every
size, and every value of each count. It laid out 88 sizes and refused two, ``source_l`` and
``sink_l`` at 0.5 um, where the sources' or sinks' columns fall in line with those of the
cascodes. All 88 layouts passed LVS, and the KLayout deck found nothing in them. Magic's DRC of
the 88 together was still running when this was written, so it is not claimed. Envelope
probe 2 ran it with ``--points 12`` on the same commit (310 sizes, layouts only, no DRC or LVS).
It laid out 306 and refused four, the two above and ``pcascode_l`` at 16.455 um and
``ncascode_l`` at 5.82 um, for the same reason. ``tests/test_ota_layout.py`` lays out every
bound and checks those two refusals by name.

``vdd`` and ``vss`` are 3 um met3 rails along the top and bottom edges, and the rings next to
them are strapped to them through a via stack. The ports are labelled in the top cell on met3:
``vdd`` and ``vss`` on the rails, ``inp`` and ``inn`` on stubs from the pair's gate tracks
(``inp`` down from the lower track and ``inn`` up from the upper one), ``outp`` and ``outn`` on
their feedthroughs, ``vcm`` on its drop to the right CMFB pair and ``ibias`` on the NMOS bias
stack's column.

``python -m garland.checks.twins build/gds/gt_ota.gds gt_ota outp outn inp inn`` measures the
routing of each net in the top cell as its met2 and met3 area over the 0.4 um wire width. On
commit ``5ed37af`` it gave 151.17 um for both ``outp`` and ``outn``, and 13.095 um for both
``inp`` and ``inn`` (230.35 um and 25.495 um on commit ``219c070``, before the tiles shrank).
The routing inside the tiles is not counted, and the tiles are mirror images.

Using the block
---------------

Build the GDS and the netlist with ``make`` (or ``python -m garland.build build gt_ota``),
which writes ``build/gds/gt_ota.gds`` and ``build/netlist/gt_ota.spice``, and instantiate the
subcircuit by its ports:

.. code-block:: spice

   .include build/netlist/gt_ota.spice
   xota vdd 0 inp inn outp outn vcm ibias gt_ota
   iref vdd ibias 10u
   vref vcm 0 {vdd / 2}

Feed ``ibias`` from a 10 uA source, hold ``vcm`` at vdd/2, where the figures of this datasheet
hold (Results after extraction gives what fails away from it), and load each output with about
2 pF, which sets both the GBW and the phase margin. The benches in ``benches/ota/`` show the
feedback used to measure each figure. Reach the ports from above the top cell: ``vdd`` and
``vss`` on the met3 rails, and the other ports on the met3 shapes that carry their labels. To
size another OTA, pass an ``OtaSizes`` to ``ota_views``, which returns the layout and the
circuit:

.. code-block:: python

   from garland.blocks.ota import OtaSizes, ota_views
   drawing, circuit = ota_views("my_ota", OtaSizes(tail_ratio=8))
   drawing.write("my_ota", "my_ota.gds")

Behavioural model
-----------------

``gt_ota_behavioural`` is a Verilog-A view of the OTA for fast system simulation at tt. It has
the OTA's pins in the same order, takes four sizes as instance parameters and reads the
reference current at ``ibias``. Each of four figures (DC gain in dB, GBW, phase margin and
supply current) is a network of four tanh neurons of the five inputs, in the form
y = b2 + sum_j w2_j tanh(b1_j + sum_i w1_ij x_i) of the iVAMS poster (section
Meta-Macromodel Construction). Each input is scaled onto -1 to 1 by its range, and each figure
is restored from the training set's mean and standard deviation. The module then places two
poles so that, with ``cload`` on each output, the differential response has the predicted
DC gain, unity-gain frequency and phase margin. An output common-mode servo holds the outputs
at ``vcm``, and the supply draws the predicted current less what flows in at ``ibias``, so
the source feeding the reference from ``vdd`` completes the supply current.

.. list-table::
   :header-rows: 1
   :widths: 18 12 22 48

   * - Parameter
     - Default
     - Range
     - Meaning
   * - ``pair_w``
     - 10000
     - 6000 to 12000 nm
     - Input pair finger width
   * - ``pair_l``
     - 4000
     - 2000 to 6000 nm
     - Input pair length
   * - ``source_l``
     - 8000
     - 4000 to 12000 nm
     - PMOS source length
   * - ``ncascode_l``
     - 1000
     - 500 to 2000 nm
     - NMOS cascode length
   * - ``cload``
     - 2 pF
     - above 0
     - Load on each output, for which the poles are placed
   * - ``r_bias``
     - 100 kOhm
     - above 0
     - Resistance of ``ibias`` to ``vss``, through which the reference current is read
   * - ``g_cm``
     - 10 mS
     - above 0
     - Conductance of the output common-mode servo

The reference current is read as V(ibias, vss) / ``r_bias``, so the pin sits at 1 V at 10 uA,
and the networks hold it inside the fitted range of 6 to 14 uA. Outside that range the
figures stay at those of the nearest bound while the supply current still follows the pin.

The view is made in four steps:

#. ``python -m garland.metamodel.sample`` simulates the OTA's ``ac`` and ``dc`` benches at tt
   on 200 training and 100 held-out Latin-hypercube points and writes
   ``models/ota_samples.csv``.
#. ``python -m garland.metamodel.fit`` fits one scikit-learn ``MLPRegressor`` for each figure
   (four tanh neurons, lbfgs, a fixed seed and iteration count) on the training rows whose
   status is ok, and prints the R-squared on both sets.
#. ``python -m garland.metamodel.verilog`` writes the weights into
   ``models/gt_ota_behavioural.va``.
#. ``make`` refits from the committed table, fails when the committed view differs from the
   refit by more than 1e-6 relative in any number, and compiles the view with OpenVAF into
   ``build/models/gt_ota_behavioural.osdi`` before any ``signoff run``.

After a change to the table or the fit, run step 3 and commit the view with the table.

Results
~~~~~~~

``python -m garland.metamodel.fit`` prints the R-squared of each network on both sets, from
its weights. The poster's networks of four neurons, fitted on 500 samples of 16 design
variables, reached 0.901 (phase margin) to 0.996 (power) on their verification set.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Training (200)
     - Held out (100)
     - Poster, held out
   * - DC gain
     - 0.9983
     - 0.9954
     - 0.959
   * - GBW
     - 0.9999
     - 0.9996
     - 0.987 (bandwidth)
   * - Phase margin
     - 0.9998
     - 0.9998
     - 0.901
   * - Supply current
     - 1.0000
     - 1.0000
     - 0.996 (power)

These networks take five inputs over moderate ranges, against the poster's sixteen design
variables, which is a likely reason for their closer fit; no run here tests that reason.

The ``metamodel`` bench simulates the compiled view in the ``ac`` bench's fixture at each of
the 100 held-out points and takes the gain at 10 Hz, the unity-gain frequency, the phase
margin there and the supply current from that response, not from the weights. Beside each
R-squared it prints that of a straight line in ``ibias_ua`` alone, fitted on the training rows,
and it fails unless the view beats that line for GBW. The ``behaviour`` bench places the view
and the extracted ``gt_ota`` in the same fixture at the signed-off sizes. The figures below are
from ``signoff sim signoff/ota.toml metamodel behaviour --corner tt`` on the committed table
and view, and CI run 48 (commit ``b6e1ed0``) printed the same.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - View
     - Line in ``ibias_ua``
     - Row and limit
   * - R-squared of DC gain, held out
     - 0.9954
     - 0.0082
     - ``model_r2_gain``, at least 0.9
   * - R-squared of GBW, held out
     - 0.9996
     - 0.7197
     - ``model_r2_gbw``, at least 0.9
   * - R-squared of phase margin, held out
     - 0.9997
     - -0.0002
     - ``model_r2_pm``, at least 0.9
   * - R-squared of supply current, held out
     - 1.0000
     - 1.0000
     - ``model_r2_idd``, at least 0.9
   * - DC gain against extracted
     - 78.73 dB against 79.01 dB (-0.28 dB)
     -
     - ``model_gain_match``, within 1 dB
   * - GBW against extracted
     - 24.73 MHz against 23.39 MHz (+5.7 %)
     -
     - ``model_gbw_match``, within 10 %

No size input moves the supply current. Every current of the OTA is a mirror of the
reference, so over the 300 samples the supply current lies between 14.54 and 14.61 times the
reference whatever the sizes, and the straight line scores as well as the network on it. The
GBW also follows the reference, but the input pair's width and length move it enough that the
line reaches only 0.72. The samples were simulated on the schematic, so the view leaves out
the wiring capacitance of the layout (80.9 fF on each output). For that reason its GBW is above
the extracted one, and its phase margin is 71.8 degrees against the extracted 68.0 degrees.

The view runs the OTA's ``ac`` deck about six times faster than the extracted OTA. Speed
benchmark 1 timed the whole ngspice process on one core, ten runs each after a warm-up, in
turn: the ``ac`` deck of CI run 47 at tt on the extracted netlist, and the same deck with the
view in place of ``gt_ota``, with the view's OSDI file loaded by both. The median wall times
were 1.031 s and 0.172 s, a ratio of 0.167, and most of the view's time goes to reading the
kit's model files that the deck includes. Without those includes the view's deck took 0.012 s,
a ratio of 0.012 against 0.978 s for the extracted OTA in the same pairing. This is a benchmark
on a shared machine, not a timed test.

The view has no corner, temperature or supply input, so its rows are judged at tt only. It
does not model the input common mode, offset, noise, slew or the common-mode loop's own
dynamics. Load it in ngspice with ``osdi build/models/gt_ota_behavioural.osdi`` in
``.spiceinit`` (or ``pre_osdi`` in the deck), and instantiate it with an ``N`` line:

.. code-block:: spice

   .model gt_ota_model gt_ota_behavioural
   nota vdd 0 inp inn outp outn vcm ibias gt_ota_model pair_l=3000 cload=2p
   iref vdd ibias 10u

Held-out plot
~~~~~~~~~~~~~

Each panel places the view's figure at a held-out point, as the ``metamodel`` bench printed
it, against the figure simulated on the schematic at the same point in
``models/ota_samples.csv``. The dashed line is the diagonal, and the R-squared in each title
is the one that the bench printed. The plot was drawn from the run of
``signoff run signoff/ota.toml -j 2`` on commit ``813ce77`` with:

.. code-block:: shell

   python -m garland.metamodel.plot build/signoff/ota/spec/metamodel/tt \
       --table models/ota_samples.csv --svg doc/ota_metamodel.svg

.. image:: ota_metamodel.svg

The study reads two files of the run folder, the bench's own output (``command.log``) and the
ngspice log of the held-out deck (``heldout.log``), in which point n is the n-th ok held-out
row of the table. It exits with an error when either file is missing or garbled, when a figure
of any point is missing, or when the bench names a different number of held-out points than
the table holds.

Checks by a second means
~~~~~~~~~~~~~~~~~~~~~~~~

The plot study also recomputes every held-out R-squared with numpy from the table and the
figures of ``heldout.log``, and fails unless each is within 1e-6 of the figure that the bench
printed. The bench prints six significant digits, so a difference of up to 5e-7 is expected.
On the run above it gave:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - numpy
     - Bench
     - Difference
   * - DC gain
     - 0.995427301
     - 0.995427
     - +3.0e-7
   * - GBW
     - 0.999551454
     - 0.999551
     - +4.5e-7
   * - Phase margin
     - 0.999740795
     - 0.999741
     - -2.1e-7
   * - Supply current
     - 0.999965805
     - 0.999966
     - -2.0e-7

The view's GBW at the signed-off sizes was also compared with gm over 2 pi C of the OTA at
tt. On commit ``813ce77``, ``python -m garland.studies.ota_point gbw --corner tt`` read a gm
of 312.9 uS for one side of the input pair at the schematic's operating point, which gives
24.90 MHz with the 2 pF load. The ``behaviour`` bench of the run above printed 24.731 MHz for
the view (``model_gbw_mhz``), which is 0.993 times the hand figure. In the same study the
schematic's ``ac`` bench gave 24.70 MHz, 0.992 times the hand figure. The view is compared with
the schematic because it was fitted on schematic samples. With the extracted netlist
(``make extracted``) the hand figure counts 80.9 fF of wiring on each output and falls to
23.93 MHz, which the view exceeds by a factor of 1.033.
