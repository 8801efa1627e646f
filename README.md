# garland-tiles

garland-tiles is a Python library of matched layout tiles for the SKY130 thick-oxide devices
(nfet_g5v0d10v5, pfet_g5v0d10v5 and res_high_po). An array compiler places the units of two
matched groups in common-centroid or interdigitated patterns with dummies and a guard ring,
and one Python description of each cell gives both its GDS (through klayout.db) and its
SPICE netlist. The tiles are the building blocks of a fully differential OTA and a
resistor-ladder VGA.

The tiles are the NMOS input pair `gt_pair`, the PMOS current mirror `gt_mirror` and the
unit-resistor array `gt_resarray`. The first block is the folded-cascode OTA `gt_ota`, whose
circuit and layout are built from the same tiles and which is signed off after extraction. Each
of its groups is a drawn tile (`gt_ota_pair`, `gt_ota_sources`, `gt_ota_pcascodes`,
`gt_ota_sinks`, `gt_ota_ncascodes`, `gt_ota_sense`, `gt_ota_diode`, `gt_ota_degen`,
`gt_ota_pbias` and `gt_ota_nbias`), and its datasheet is `doc/ota.rst`. The OTA also has a
Verilog-A behavioural view, `models/gt_ota_behavioural.va`, whose four-neuron tanh networks
are fitted to 300 simulated samples of the generator and which is judged against the extracted
OTA. The second block is the
resistor-ladder VGA `gt_vga`, whose circuit and layout are built from the OTA's tiles with a
second input pair, a ladder, switches and a feedback divider (`gt_vga_pairs`,
`gt_vga_ladder`, `gt_vga_switches` and `gt_vga_divider`), and which is signed off after
extraction; its datasheet is `doc/vga.rst`. The tiles' datasheets are in
`doc/tiles.rst`, which also gives the array patterns with their gradient study, the dummy
fingers, the guard ring check, the LEF views, the unit sigma study of the resistor, the sizes
that the array compiler accepts and the sweep cells that CI checks at each bound. The findings
of the design review and how each is covered are in `doc/design_review.rst`.

## Set-up

On a fresh machine with the SKY130 kit under `PDK_ROOT` and the tools below on the path, run
the main job with

    make

and the tests with

    make test

Both make a Python environment in `build/venv` first. `make` builds every cell into
`build/gds/CELL.gds`, `build/netlist/CELL.spice` and its LEF abstract `build/lef/CELL.lef`,
then runs `signoff run` on every configuration in `signoff/`. Before that it refits the OTA's
behavioural view from `models/ota_samples.csv`, fails when the committed
`models/gt_ota_behavioural.va` differs from the refit, and compiles the view with OpenVAF
(`make model` does this step alone). The LEF views are also committed under `lef/`, and
signoff fails when a committed view differs from the built one, so copy
`build/lef/*.lef` to `lef/` after a change to a layout. `python -m garland.lef GDS CELL NETLIST
OUT` writes one cell's view and refuses a layout whose pin shapes and labels do not agree.
`gt_ota` and `gt_vga` are written as hierarchical GDS, one cell for each tile. `make test`
also builds every tile and both blocks and runs the guard ring check (`python -m garland.checks.rings GDS
CELL`) on them, and runs the OTA's operating point study, which needs ngspice and the kit under
`PDK_ROOT`. `make gradient` prints the gradient study of the matched tiles, of
the VGA's pairs and of its ladder and divider (`python -m garland.checks.ladder_gradient GDS CELL`). `python -m
garland.studies.ota_point headroom --corner ss_cold` prints the saturation margin of every
device of the OTA over a 1 V differential output, and `python -m garland.studies.bode` redraws
the OTA's Bode plot. `python -m garland.checks.twins build/gds/gt_ota.gds gt_ota outp outn inp
inn` compares the routed lengths of the OTA's twin nets (and of the VGA's, with its cell and
nets), and `python -m garland.studies.floorplan build/gds/gt_ota.gds gt_ota
doc/ota_floorplan.svg` redraws its floorplan (and the VGA's, as `doc/vga_floorplan.svg`). `python -m garland.studies.vga_point STUDY --corner CORNER` runs the VGA's headroom
study (`headroom`), its checks by a second means (`gain`, `loop`, `steps`) and redraws its
loop's Bode plot (`bode`), and `loop` and `bode` take `--extracted NETLIST`. `python -m
garland.studies.vga_steps build/signoff/vga/spec/gain --report build/signoff/vga/report.json`
recomputes the VGA's 3-sigma step errors from a signoff run and compares them with its report.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the specification's rows over corners and Monte Carlo |
| Magic, Netgen, KLayout, ngspice | Run by `signoff` |
| OpenVAF | Compiles the OTA's behavioural view for ngspice |
| Python 3 with klayout | The library; scikit-learn for the OTA's metamodel; pytest for the tests |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending`, the one list of unmet rows, which CI prints.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, builds every cell from source, runs `signoff
run` whole on `signoff/tiles.toml` (with its two planted faults) and on `signoff/ota.toml`
(with its two tail faults and its guard ring fault) and on `signoff/vga.toml` (on the
extracted layout, with its ladder fault and its guard ring fault), prints the gradient study, compares the extracted OTA's GBW
at tt with gm over 2 pi C (`make extracted`, within 15 %), simulates three fixed rows of the
OTA's metamodel samples again (`make samples`, within 0.5 dB, 2 % and 1 degree), fails when any
of them fails, and prints `signoff/pending`. It must end within 60 minutes on two cores. The `spec` check grew
from run 2 to run 3 because the larger `gt_pair` extracts with 39665 wiring resistors in CI run
3, against 22449 in CI run 1, and each of its 37 ngspice runs slows with them. It fell in CI
run 36, when the matched tiles' rows came to end in dummy fingers without dummy rows: `gt_pair`
extracts there with 4055 resistors, and the tiles' `spec` check took 79 s against 583 s in CI
run 35.

| Run | Command | Time |
|---|---|---|
| CI run 1: clean clone of commit `f421697`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 2 min 35 s, of which 144 s in the `spec` check |
| CI run 2: clean clone of commit `fae1ecd`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 3 min 11 s, of which 178 s in the `spec` check |
| CI run 3: clean clone of commit `2795f36`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 9 min 32 s, of which 556 s in the `spec` check |
| CI run 6: clean clone of commit `fc89040`, empty `HOME`, 2026-12-25 | `taskset -c 4,5 .ci/run` | 8 min 45 s, of which 503 s in the `spec` check |
| CI run 9: clean clone of commit `2e26fa0`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 11 min 11 s, of which 624 s in the `spec` check |
| CI run 14: clean clone of commit `aa7204d`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 12 min 3 s, of which 557 s in the tiles' `spec` check and 121 s in the OTA's `spec` and `faults` checks |
| CI run 17: clean clone of commit `166fd4b`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 13 min 36 s, of which 578 s in the tiles' `spec` check and 163 s in the OTA's `spec` and `faults` checks |
| CI run 20: clean clone of commit `3a41848`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 15 min 39 s, of which 660 s in the tiles' `spec` check and 215 s in the OTA's `spec` and `faults` checks |
| CI run 24: clean clone of commit `468abd5`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 17 min 24 s, of which 703 s in the tiles' `spec` check and 257 s in the OTA's `spec` and `faults` checks |
| CI run 25: clean clone of commit `e53be8d`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 19 min 40 s, of which 724 s in the tiles' `spec` check, 208 s in the OTA's `spec` check on its extracted layout and 153 s in its three faults |
| CI run 29: clean clone of commit `219c070`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 15 min 44 s, of which 553 s in the tiles' `spec` check, 171 s in the OTA's `spec` check on its extracted layout and 99 s in its three faults |
| CI run 35: clean clone of commit `8e9e7f7`, empty `HOME`, 2026-12-25 | `taskset -c 2,3 .ci/run` | 16 min 15 s, of which 583 s in the tiles' `spec` check, 165 s in the OTA's `spec` check and 116 s in its three faults |
| CI run 36: clean clone of commit `5ed37af`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 5 min 59 s, of which 79 s in the tiles' `spec` check, 105 s in the OTA's `spec` check and 69 s in its three faults; it failed, because the OTA's `missing_guard_ring` fault did not build |
| CI run 37: clean clone of commit `ceac15b`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 5 min 31 s, of which 71 s in the tiles' `spec` check, 98 s in the OTA's `spec` check and 65 s in its three faults |
| CI run 38: clean clone of commit `f81039a`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 8 min 9 s, of which 72 s in the tiles' `spec` check, 98 s in the OTA's `spec` check, 66 s in its three faults and 133 s in the VGA's `spec` check on its schematic |
| CI run 39: clean clone of commit `c8034e3`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 7 min 52 s, of which 72 s in the tiles' `spec` check, 97 s in the OTA's `spec` check, 65 s in its three faults and 128 s in the VGA's `spec` check |
| CI run 41: clean clone of commit `5a08a7e`, empty `HOME`, 2026-12-25 | `taskset -c 2,3 .ci/run` | 9 min 2 s, with the VGA's drawn tiles among the 75 tiles, while another run shared the machine; 104 s in the tiles' `spec` check and 140 s in the VGA's |
| CI run 42: clean clone of commit `5497871`, empty `HOME`, 2026-12-25 | `taskset -c 4,5 .ci/run` | failed after 1 min 36 s in `make test`: the ladder fault's patch no longer applied |
| CI run 43: clean clone of commit `31e5679`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 9 min 0 s, of which 96 s in the tiles' `spec` check, 102 s in the OTA's `spec` check, 66 s in its three faults and 149 s in the VGA's `spec` check |
| CI run 45: clean clone of commit `424f3cb`, empty `HOME`, 2026-12-25 | `taskset -c 0,1 .ci/run` | 8 min 45 s |
| CI run 46: clean clone of commit `7de6030`, empty `HOME`, 2026-12-26 | `taskset -c 2,3 .ci/run` | 10 min 44 s, while other runs shared the machine; 120 s in the tiles' `spec` check, 108 s in the OTA's `spec` check, 68 s in its three faults, 164 s in the VGA's `spec` check on its extracted layout and 24 s in its two faults |
| CI run 47: clean clone of commit `7b980be`, empty `HOME`, 2026-12-26 | `taskset -c 0,1 .ci/run` | 9 min 59 s, of which 103 s in the tiles' `spec` check, 102 s in the OTA's `spec` check, 69 s in its three faults, 153 s in the VGA's `spec` check on its extracted layout and 20 s in its two faults |
| CI run 48: clean clone of commit `b6e1ed0`, empty `HOME`, 2026-12-26 | `taskset -c 0,1 .ci/run` | 10 min 57 s, with the OTA's behavioural view: 104 s in the tiles' `spec` check, 107 s in the OTA's `spec` check with its `metamodel` and `behaviour` benches, 69 s in its three faults, 155 s in the VGA's `spec` check and 22 s in its two faults; all three configurations end in `SIGNOFF PASS` |

The files under `signoff/` named `*.limits.toml` are copies of the locked specification; keep
them equal to the lock with `rsync -rl --exclude pending ../shared/lock/ .`.
