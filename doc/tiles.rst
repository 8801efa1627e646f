Tile datasheets
===============

gt_pair, input pair
-------------------

``gt_pair`` is the input pair of the OTA: two matched groups of thick-oxide NMOS
(``sky130_fd_pr__nfet_g5v0d10v5``) with a common source. Each side has 640 um2 of gate, as
four units of 16 fingers, each finger 10 um wide and 1 um long. The units are placed in
common centroid in two rows, ABBA over BAAB, so the two group centroids coincide. Each
matched row has a dummy unit at both ends, and a full row of dummies lies above and below.
Every dummy has gate, source and drain tied to ``vss``. A ptap ring with a met1 strap
encloses the array, and ptap strips cross the gaps next to the dummy rows to keep every
diffusion within the latch-up spacing of a tap.

The gates run on two met2 tracks in the channel between the matched rows. Drains and the
source run on met2 tracks over each row and join in met3 columns over the end dummies.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Pin
     - Layer
     - Function
   * - ``ga``
     - met2
     - Gate of side A
   * - ``gb``
     - met2
     - Gate of side B
   * - ``da``
     - met3
     - Drain of side A
   * - ``db``
     - met3
     - Drain of side B
   * - ``s``
     - met3
     - Common source, to the tail current source
   * - ``vss``
     - met1
     - Ring, body of every device and the tie of every dummy

The cell holds 384 fingers (128 matched, 256 dummy) in 131.8 by 51.5 um. The finger count
was taken from the netlist and the size from the GDS bounding box of the build in CI run 3.

The finger is 10 um wide rather than the 16 um of a squarer split, because the array's
envelope stops at 12 um (see the next section). Sixteen fingers of 10 um give the same
640 um2 in the same pattern.

Results
~~~~~~~

The offset bench ``benches/pair.sp`` holds both drains at ``vdd`` minus 1.1 V, sets 1.6 V of
input common mode and a 40 uA tail, sweeps the differential input from -10 to 10 mV in 1 mV
steps and reports the input that balances the drain currents.

The runs that made the figures:

* CI run 3: ``taskset -c 0,1 .ci/run`` with an empty ``HOME``, on a clean clone of commit
  ``2795f36``, on 2026-12-25. It ran ``signoff run signoff/tiles.toml`` whole.
* Schematic run 2: ``signoff sim signoff/tiles.toml pair --schematic --samples 300`` on the
  ``gt_pair`` netlist that commit ``2795f36`` builds, on 2026-12-25. This is a design
  estimate, not a sign-off.
* Hand calculation: the kit models threshold mismatch only, with 8.2 mV um for this device.
  For 640 um2 a side that is 0.324 mV a side and 0.458 mV of offset sigma.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 30

   * - Figure
     - Value
     - Limit
     - Run
   * - DRC (Magic and KLayout)
     - no violation
     -
     - CI run 3
   * - LVS
     - 384 devices and 6 ports match
     -
     - CI run 3
   * - Cell area
     - 6784.8 um2
     -
     - CI run 3
   * - Extracted wiring
     - 447.1 fF, 39665 resistors
     -
     - CI run 3
   * - ``pair_offset``, 3 sigma, extracted, tt, 30 samples
     - -1.37 / +1.10 mV about a mean of -0.13 mV (sigma 0.41 mV)
     - 2.5 mV
     - CI run 3
   * - ``pair_systematic_offset``, extracted, worst of 7 corners
     - 4.8e-6 mV (ff_hot)
     - 0.2 mV
     - CI run 3
   * - Offset, 3 sigma, schematic, tt, 300 samples
     - -1.40 / +1.36 mV (sigma 0.459 mV)
     - 2.5 mV
     - Schematic run 2
   * - Offset, 3 sigma, by hand
     - 1.37 mV (sigma 0.458 mV)
     - 2.5 mV
     - Hand calculation

Margin is measured against the limit, as (limit - value) / limit. The 300-sample figure
leaves 44 % and the hand figure 45 %, so the pair meets the 40 % that the design review asks
of every Monte Carlo row. The 30-sample sigma of CI run 3 lies 10 % under the 300-sample
one, inside the 13 % sampling error of a 30-sample estimate, so another seed set can move the
sign-off figure by about 0.2 mV either way.

Using the tile
~~~~~~~~~~~~~~

Build the views of every cell with ``make cells``, or of this cell alone with
``python -m garland.build build gt_pair``. The GDS is written to ``build/gds/gt_pair.gds``
and the netlist to ``build/netlist/gt_pair.spice``. Both come from the same description in
``garland/cells/pair.py``, so the netlist always matches the layout.

Instantiate the cell by name, in the port order of the pin table::

    xpair inp inn outn outp tail 0 gt_pair

Feed ``s`` from a current source and tie ``vss`` to the lowest supply. The dummies and the
bodies are tied inside the cell, so no other connection is needed.

Pair array, size envelope
-------------------------

``garland.array.mos_pair_array`` draws any two-row common-centroid pair (ABBA over BAAB,
dummies, ptap ring) whose sizes lie in the envelope below, and refuses any other size with an
error that names the parameter and the bound it passes. ``gt_pair`` is one such array.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Parameter
     - Least
     - Most
     - What sets the bound
   * - Finger width ``w``
     - 0.42 um
     - 12 um
     - The least is the model's. The most keeps the far edge of each matched row within 15 um
       of a tap contact (LU.2), since that edge lies ``w`` plus 1.2 um from the tap strip
       beside the row.
   * - Gate length ``l``
     - 0.5 um
     - 20 um
     - The least is the thick-oxide gate (poly.13). The most is the longest length that the
       sweep signs off.
   * - Finger count ``nf``
     - 1
     - 32
     - The most is the largest count that the sweep signs off.
   * - Units a group
     - 4
     - 16
     - ABBA over BAAB takes four units a group for each repeat, so the count is a multiple
       of 4. Both groups have equal counts.

Every size is on the 5 nm grid. The layout follows the size in the ways below. The widths and
lengths in this list are the generator's own values, computed from the rule values in
``garland/tech.py``, and not measured.

* Each matched row has three met2 tracks (``s``, ``da`` and ``db``). On a finger of 2.13 um
  or more they are 500 nm wide at 0.2, 0.5 and 0.8 of the width. On a narrower finger they
  are packed, 280 nm wide at a 420 nm pitch about the middle.
* Under 1.12 um the outer vias of the packed tracks come nearer the diffusion edge than the
  strips reach, so the source and drain met1 is drawn out to hold them. Under 1.1 um it
  passes the diffusion edge (by 340 nm at 0.42 um). The gate heads move out with it to keep
  140 nm of met1 between the gate bars and the strips, and the gate channel grows from 3.5 um
  to 4.2 um.
* In a single-finger unit, the upper row's gate bar is widened to 820 nm, so that the gate
  stubs of the two rows keep met1 spacing where they pass in one column.
* The drain and source columns in met3 lie 1 um and 3 um in from each outer edge, so the left
  and right sets stay apart down to the smallest array (9.48 um wide).
* A gate length that is an odd multiple of 5 nm puts the gate contact on the grid below the
  middle of the gate.

The sweep cells in ``signoff/tiles.toml`` take their sizes from the bounds of the envelope
(``garland/cells/sweep.py``), so CI draws and checks each bound on every landing. Their
ports are those of ``gt_pair``.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 8 8 44

   * - Cell
     - ``w``
     - ``l``
     - ``nf``
     - Units
     - What it covers
   * - ``gt_sweep_narrow``
     - 0.42 um
     - 0.5 um
     - 2
     - 4
     - Narrowest finger and shortest gate
   * - ``gt_sweep_wide``
     - 12 um
     - 0.5 um
     - 1
     - 4
     - Widest finger, with a single finger
   * - ``gt_sweep_long``
     - 0.42 um
     - 20 um
     - 1
     - 4
     - Longest gate
   * - ``gt_sweep_fingers``
     - 0.42 um
     - 0.5 um
     - 32
     - 4
     - Most fingers
   * - ``gt_sweep_units``
     - 0.42 um
     - 0.5 um
     - 1
     - 16
     - Most units, with a single finger
   * - ``gt_sweep_odd``
     - 0.425 um
     - 0.505 um
     - 3
     - 8
     - Sizes that are odd multiples of 5 nm
   * - ``gt_sweep_packed``
     - 2.125 um
     - 0.8 um
     - 2
     - 4
     - Widest finger with packed tracks
   * - ``gt_sweep_spread``
     - 2.13 um
     - 0.8 um
     - 2
     - 4
     - Narrowest finger with spread tracks

In CI run 3 every sweep cell passed DRC (Magic and KLayout) and LVS, and was extracted.

The sweep takes each bound with the other sizes small. It does not draw the far corner of the
whole envelope (12 um, 20 um, 32 fingers and 16 units), which the generator's pitches make an
array about 11.7 mm wide, because its DRC would take much of the CI budget. The probe below
draws sizes over the whole envelope at once, with several large parameters together.

The probe is a score, not a gate, and is not run in CI::

    python -m garland.probe build/probe 1 40
    signoff run build/probe/probe.toml --only drc,lvs -v

Probe run 1 drew 40 sizes with seed 1, on 2026-12-25. Its cells are byte-identical to those
that ``python -m garland.probe`` builds at commit ``4a7e121``, but for the first line of each
netlist, which named the module's earlier place. All 40 cells passed DRC (Magic and KLayout)
and LVS. They ranged from 24 to 2304 fingers and from 532 to 244,840 um2, the largest with
10.225 um fingers of 15.25 um length, 30 fingers a unit and 8 units a group. The run took
22 min on four cores, most of it in Magic.
