Tile datasheets
===============

gt_pair, input pair
-------------------

``gt_pair`` is the input pair of the OTA: two matched groups of thick-oxide NMOS
(``sky130_fd_pr__nfet_g5v0d10v5``) with a common source. Each side has 400 um2 of gate, as
four units of ten fingers, each finger 10 um wide and 1 um long. The units are placed in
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

The cell holds 240 fingers (80 matched, 160 dummy) in 85.3 by 51.5 um, counted from the
netlist and measured on the GDS bounding box of the build in CI run 1.

Results
~~~~~~~

The offset bench ``benches/pair.sp`` holds both drains at ``vdd`` minus 1.1 V, sets 1.6 V of
input common mode and a 40 uA tail, sweeps the differential input from -10 to 10 mV in 1 mV
steps and reports the input that balances the drain currents.

The runs that made the figures:

* CI run 1: ``taskset -c 0,1 .ci/run`` with an empty ``HOME``, on a clean clone of commit
  ``f421697``, on 2026-12-25. It ran ``signoff run signoff/tiles.toml`` whole.
* Schematic run 1: ``signoff sim signoff/tiles.toml pair --schematic --samples 300`` on the
  netlist of the same commit, on 2026-12-25. This is a design estimate, not a sign-off.
* Hand calculation: the kit models threshold mismatch only, with 8.2 mV um for this device.
  For 400 um2 a side that is 0.41 mV a side and 0.58 mV of offset sigma.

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
     - CI run 1
   * - LVS
     - 240 devices and 6 ports match
     -
     - CI run 1
   * - Cell area
     - 4393.6 um2
     -
     - CI run 1
   * - Extracted wiring
     - 290.8 fF, 22449 resistors
     -
     - CI run 1
   * - ``pair_offset``, 3 sigma, extracted, tt, 30 samples
     - 2.09 mV (sigma 0.675 mV)
     - 2.5 mV
     - CI run 1
   * - ``pair_systematic_offset``, extracted, worst of 7 corners
     - 6.3e-6 mV (ff_hot)
     - 0.2 mV
     - CI run 1
   * - Offset, 3 sigma, schematic, tt, 300 samples
     - 1.86 mV (sigma 0.617 mV)
     - 2.5 mV
     - Schematic run 1
   * - Offset, 3 sigma, by hand
     - 1.74 mV (sigma 0.58 mV)
     - 2.5 mV
     - Hand calculation

The 300-sample sigma lies 6 % above the hand figure, which is about 1.5 times the 4 %
standard error of a 300-sample estimate. The simulated 3-sigma value leaves the limit 1.34
times the value, short of the 40 % margin that the design review asks of every Monte Carlo
row, while the hand figure gives 1.44. Read as a share of the limit instead, the margin is
26 % simulated and 30 % by hand, so neither meets 40 % in that reading. The 30-sample figure
of CI run 1 carries about 13 % of sampling error, so a different seed set can move it by
about 0.25 mV. Scaling the simulated sigma as one over the square root of the gate area,
the 40 % margin would take about 430 um2 a side read as a ratio, and about 610 um2 a side
read as a share of the limit. The ABBA over BAAB pattern of four units cannot give either
without a change of unit size.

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
