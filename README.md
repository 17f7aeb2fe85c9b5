# tandemcells

tandemcells is a Python library that draws analog layout primitives with `klayout.db`, for the SKY130 and IHP SG13G2 process kits. A mixed-signal group that ships the same amplifier on both shuttles calls the same generator on either kit and gets a cell that is DRC and LVS clean and keeps its figures after extraction. The primitives are a common-centroid differential pair, a cascoded current mirror with dummies, resistor and MIM capacitor arrays, guard rings and a routed channel from our own channel router. They are proven on one fully differential OTA with common-mode feedback and a bias that tracks the process, laid out whole on both kits.

These cells are on both kits: the MOS row, the guard rings (`ring_s`, `ring_m`, `ring_l`), the common-centroid pair (`pair_s`, `pair_m`, `pair_l`), the cascoded mirror (`mirror_s`, `mirror_m`, `mirror_l`), the resistor array (`res_s`, `res_m`, `res_l`), the MIM capacitor array (`cap_s`, `cap_m`, `cap_l`) and the routed channel (`channel_s`, `channel_m`, `channel_l`), from the same calls on each. Their sizes, areas and measured figures are in [doc/primitives-sky130.md](doc/primitives-sky130.md) and [doc/primitives-sg13g2.md](doc/primitives-sg13g2.md), and the second also compares the two kits. The OTA's bias reference (`bias_track`) and its fixed-divider peer (`bias_divider`) are cells of both kits too, and [doc/bias-study.md](doc/bias-study.md) compares the two over every corner. The `array` primitive draws several devices of one unit in interleaved rows, for the OTA's matched families.

The sky130 OTA is a hand-written schematic, `blocks/ota/sky130/ota.spice`, whose every instance is a cell of `cells/sky130.toml` marked `block = "ota"` (the block's own sizes, not part of the library's test set). It is held to its specification on the schematic until the block assembler lays it out, and [doc/ota-sky130.md](doc/ota-sky130.md) is its datasheet. The `array` primitive draws several devices of one unit shape interleaved in rows between dummies, one cell for each of the OTA's matched families (the copies of the bias diode, the PMOS tops, the NMOS sinks, and the cascodes with their bias stacks).

## Use

```
make          # builds every netlist and layout of the cell tables, prints the cells with size and area and the router's report of each channel
make check    # the test command: unit tests, own checks on every cell, signoff on every configuration
make bench    # median build time of every cell over five builds, and the channel router on random channels
```

Both commands need only Python 3.11 or newer and the tools of the machine image (`signoff`, Magic, Netgen, ngspice, KLayout). On its first run `make` creates a virtual environment in `.venv` and installs the package into it with the `klayout` module from PyPI and pytest (`make venv` does only that step). `.ci/run` removes `.venv`, makes it again with `make venv` and calls `make check`.

A cell is described once, in the cell table `cells/<kit>.toml`. The generators draw its layout from that table, and `cells/netlists.py` types out its schematic from the same table into `cells/<kit>/<cell>.spice`, so LVS compares two independent readings of one intent. Built layouts go to `build/gds/<kit>/`, each with a `<cell>.units.json` that lists the gate of every unit and its owner, and which devices are matched at what drawn ratio.

```
python3 -m tandemcells build --kit sky130 pair_l      # one cell
python3 -m tandemcells.checks.centroid build/gds/sky130/pair_l.gds build/gds/sky130/pair_l.units.json
python3 -m tandemcells.checks.rings sky130 build/gds/sky130/mirror_l.gds
python3 -m tandemcells.checks.sg13g2_rules build/gds/sg13g2/*.gds
python3 -m tandemcells.checks.tracking sky130 blocks/ota/sky130/ota.spice
```

A block is laid out whole from its hand-written schematic and a floorplan of rows (`blocks/<block>/<kit>/`) by `python3 -m tandemcells block --kit KIT BLOCK`, which writes `build/gds/<kit>/<block>.gds` (`doc/blocks.md`).

The `tracking` check reads an OTA schematic and the cell table, and holds the bias diode to the length and finger width of the input pair and of every device that copies its current. It refuses a diode that is cascoded or that shares its instance with other devices.

A generator refuses a parameter that it can't draw (a finger under the kit's minimum width, a MIM unit under the kit's minimum size, an odd unit count for a common centroid, an unknown kit) with one line on standard error, and writes no file.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It runs the kit's DRC and LVS, extracts every cell with parasitics and simulates our benches over the corners of the locked specification (`signoff/*.limits.toml`). Its last line is its verdict, and only `SIGNOFF PASS` is signed off. Anything that is not met or not built yet is a row in `signoff/pending`, which `make check` prints.

| configuration | kit | cells |
|---|---|---|
| `signoff/prims_sky130.toml` | sky130 | ring_s, ring_m, ring_l, pair_s, pair_m, pair_l, mirror_s, mirror_m, mirror_l, res_s, res_m, res_l, cap_s, cap_m, cap_l, channel_s, channel_m, channel_l, bias_track, bias_divider |
| `signoff/prims_sg13g2.toml` | sg13g2 | ring_s, ring_m, ring_l, pair_s, pair_m, pair_l, mirror_s, mirror_m, mirror_l, res_s, res_m, res_l, cap_s, cap_m, cap_l, channel_s, channel_m, channel_l, bias_track, bias_divider |
| `signoff/ota_sky130.toml` | sky130 | ota, on its schematic (benches `ac`, `ac_tc`, `swing`, `swing_tc` and `cmloop` over the locked points, and `ac` in 20 mismatch samples) |

`make check` runs the three configurations side by side, the OTA with every core and each prims configuration with a quarter beside it (`signoff run -j`), and fails when any fails. The OTA benches are command benches: `benches/twostep.py` runs a deck's supply ramp first and solves the operating point from the ramp's end, because a plain operating point of the res_xhigh_po model can land on a false state, and `benches/sky130/xhigh_tc.py --twostep` does the same on a copy of the netlist whose res_xhigh_po bodies carry their temperature coefficient. The `cmloop` bench (`benches/cmloop.py`) breaks the common-mode loop at the drains of the CMFB sense devices on a copy of the netlist and combines a voltage and a current injection into the loop gain. The `mc` and `noise` benches run a measurement block of their own on the `ac` deck's circuit and ramp (`benches/twostep.py --circuit`): the servo's input difference in each mismatch sample is the offset, and the input-referred noise is read at 100 kHz. After the runs, `studies/ota/ugb_hand.py` holds the bench's UGB at tt to gm over the output capacitance, `studies/ota/cm_step.py` holds the CM loop's margin to the overshoot of a step in `vcm`, and `studies/ota/noise_hand.py` and `studies/ota/offset_hand.py` hold the noise and the offset sigma to figures combined from the input pair, top and sink units, each held alone at the OTA's operating point. `studies/ota/bode.py` draws the datasheet's Bode plots from a run's folders.

## Layout of the repository

| path | contents |
|---|---|
| `tandemcells/` | the package: `kits/`, `draw.py`, `devices/`, `primitives/`, `route/`, `checks/`, `block.py`, `cli.py` |
| `cells/` | cell tables per kit, `netlists.py` and the generated schematics |
| `blocks/<block>/<kit>/` | block schematics and floorplans: the OTA, and the `stage` that proves the assembler |
| `benches/<kit>/` | ngspice decks that signoff runs, and `benches/twostep.py`, the two-step driver of the OTA benches |
| `signoff/` | configurations, locked limits and the pending list |
| `studies/bias/` | the bias study: `study.py` writes `doc/bias-study.md` from the values of the two `prims` runs |
| `studies/ota/` | the second readings of the OTA's UGB and CM loop margin, and its Bode plots |
| `tests/` | unit tests, `cases/` for inputs we wrote, `fixtures/` for files from elsewhere, `faults/` for planted patches |
| `doc/` | datasheets, the design-review table and the CI time budget |
