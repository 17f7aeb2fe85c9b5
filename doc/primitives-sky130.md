# Primitives on sky130

These are the MOS cells of the library on sky130: three guard-ring cells, three common-centroid pairs and three cascoded mirrors, all built from one MOS row generator with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` fingers. The rings and pairs use W = 2 um and L = 0.5 um, the mirrors W = 2.5 um and L = 1 um. Every cell is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its generated schematic in LVS, and is extracted with wiring resistance and capacitance (`parasitics = "rc"`) for the benches. The runs named below are listed at the end.

## How a cell is drawn

A MOS row places fingers side by side with vertical gates. Neighbouring fingers share a diffusion where their facing nets agree. Each source and drain net runs as a horizontal met1 strap across the row over the diffusion, and each diffusion column has an li stripe with an mcon onto the strap of its net. The gate contacts of one device sit above the diffusion and those of the other below it, each on a met1 gate strap. The row-end dummies stand on their own diffusion with gate, source and drain tied to the bulk rail, so LVS drops them. The rail strap runs out to the ring's met1 on both sides.

A cell stacks its rows inside a closed ring of ties (p-tap for NMOS, n-tap in the n-well for PMOS). Every signal pin is a met2 trunk on the 0.46 um router grid that crosses the whole cell, with a via onto each strap of its net and a pin at the top and at the bottom edge. The supply pin is the ring's met1, labelled at its lower left corner.

The pair interdigitates its units in two rows, ABBA over BAAB (AB over BA for two units a side), so both devices share one centroid and each has the same number of units at a row end.

A pin that the cell table lists under `straps` may be tied to the cell's rail (`ties`). The generator then draws it onto the rail strap of its rows, which runs out to the ring, and it is no longer a met2 pin. A tie on a pin with no strap, or onto the other rail, is refused with one line and no file is written. `ring_s` and the two NMOS mirrors have their source tied to `vss` this way.

![pair_l on sky130](pair_l-sky130.png)

`pair_l` above, drawn from the built GDS by `doc/tools/picture.py` in `klayout -zz`: two rows of eight units between dummies, the p-tap ring, and the five met2 trunks `da ga s gb db` from left to right.

## Cells

| cell | device | fingers | ring | pins | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| `ring_s` | NMOS | 2, source tied to vss | p-tap | d g vss | 5.49 x 4.305 | 23.63 | 3.27 |
| `ring_m` | PMOS | 2 | n-tap in n-well | d g s vdd | 6.86 x 4.555 | 31.25 | 10.36 |
| `ring_l` | NMOS | 4 | p-tap inside an n-tap ring in an n-well ring | d g s vss vdd | 10.42 x 6.475 | 67.47 | 16.04 |
| `pair_s` | NMOS | 2 a side | p-tap | da db ga gb s vss | 6.61 x 7.99 | 52.81 | 16.09 |
| `pair_m` | PMOS | 4 a side | n-tap in n-well | da db ga gb s vdd | 8.50 x 8.24 | 70.04 | 30.48 |
| `pair_l` | NMOS | 8 a side | p-tap | da db ga gb s vss | 11.53 x 7.99 | 92.12 | 27.64 |
| `mirror_s` | NMOS | 1:1, 2 + 2 units | p-tap | in out vc vss | 12.37 x 8.24 | 101.93 | 21.15 |
| `mirror_m` | PMOS | 1:2, 2 + 4 units | n-tap in n-well | in out vc s vdd | 15.26 x 8.49 | 129.56 | 47.30 |
| `mirror_l` | NMOS | 1:4, 2 + 8 units, bias diode | p-tap | in out vc bd vss | 21.25 x 8.615 | 183.07 | 44.70 |

Sizes are from the build table that run C3 printed, and areas and wiring capacitance from run S2 (`CELL.area_um2`, `CELL.wiring_fF`). `ring_s` gained its source tie after run S1, which made it narrower, and the other ring and pair rows are unchanged between S1 and S2.

The `rings` check finds every MOS active area of all nine cells inside a closed ring of its own ties (p-tap for NMOS, n-tap in the same n-well for PMOS), and the largest distance from an active area to its tie is 1.618 um in the ring cells, 2.770 to 2.805 um in the pairs and 3.305 um in the mirrors, against the 15 um of LU.2 and LU.3 (run C3). Its distance is compared with a hand calculation on a 3.7 um case in `tests/test_rings.py`.

## Pair figures

The `prims` bench drives both gates of a pair from one source and holds both drains at one voltage, with an ideal tail current of 10 uA per unit. The NMOS pairs have their gates at 0.6 vdd and drains at 0.8 vdd, and the PMOS pair has gates and drains at 0.1 vdd. The imbalance is the drain current difference over the mean, so on the extracted netlist it shows only what the wiring adds.

| cell | imbalance at tt (%) | at ss_hot (%) | at ff_cold (%) | limit (%) |
|---|---|---|---|---|
| `pair_s` | 4.3e-5 | 3.9e-5 | 5.0e-5 | 0.2 |
| `pair_m` | 6.7e-5 | 7.2e-5 | 5.2e-5 | 0.2 |
| `pair_l` | 2.2e-4 | 1.9e-4 | 2.5e-4 | 0.2 |

The corners are those of the locked limits: tt at 1.8 V and 27 C, ss_hot (ss, slow passives) at 1.62 V and 125 C, and ff_cold (ff, fast passives) at 1.98 V and -40 C. All values are from run S1.

The offset of `pair_l` under mismatch (`prims_mc` bench, a sweep of the gate difference to the point where the drain currents are equal) has a standard deviation of 2.16 mV over 20 samples at tt in run S1. This is a stretch row with no limit.

The `centroid` check finds the gate-area centroids of the two devices 0.000 nm apart in all three pairs (run C1). The check's distance is compared with a hand calculation on a two-unit case in `tests/test_centroid.py`.

## Mirrors

A mirror is a low-voltage cascode. The reference units (r) and the output units (o) stand in one row, and each unit has a cascode of the same shape directly above it in a second row, so the cascode row repeats the order of the mirror row. The mirror gates are tied to the input `in`, which is the drain of the reference cascodes, and the cascode gate `vc` is a pin of its own. The block biases `vc` about one saturation voltage past the mirror gate, never from a stack of two gate voltages. The drains between the mirror and the cascodes (`xr`, `xo`) join the rows by short met2 trunks without a pin.

The order of the units is symmetric about the middle of the row, and units of one device share each drain, so the diffusion of the mirror row is not broken inside the array. That gives OORROO for 1:2, OOOORROOOO for 1:4 and ORRO for 1:1, where the two reference units share the middle drain. A cascode of r and one of o have no terminal in common, so the cascode row breaks its diffusion wherever the two meet. A dummy stands at each end of both rows.

`mirror_l` carries the unit option that the OTA's bias diode will use: one more unit of the array's shape in the mirror row, between two dummies, diode-connected and uncascoded, with drain and gate on the pin `bd` and its own instance in the schematic. The centroid check lists it as a single device and matches r with o and rc with oc.

The `prims` bench feeds 10 uA per reference unit into `in` and holds `out` at half the supply. The cascode gate follows the input at `vc = v(in) + 0.4 V` for NMOS and `v(in) - 0.4 V` for PMOS, the source pin of `mirror_m` is tied to the supply, and the bias diode of `mirror_l` takes 10 uA. The error is the output current against the drawn ratio times the input, in percent of the latter.

| cell | error at tt (%) | at ss_hot (%) | at ff_cold (%) | limit (%) |
|---|---|---|---|---|
| `mirror_s` | 0.060 | 0.057 | 0.064 | 2 |
| `mirror_m` | 0.218 | 0.050 | 0.343 | 2 |
| `mirror_l` | 0.339 | 0.266 | 0.411 | 2 |

All values are from run S2. The output of `mirror_l` under mismatch (`prims_mc` bench, the same bias) has a relative standard deviation of 1.72 % over 20 samples at tt (stretch row `mirror_sigma`, run S2). The centroids of r and o coincide to 0.000 nm in all three mirrors (run C3).

## Limits of the generator

- A row carries one met1 strap per source or drain net over its diffusion, plus the rail strap where it has dummies. A pair with dummies needs four straps, so its finger width must be at least 1.58 um; a ring cell needs three (1.15 um). A narrower finger is refused with a message that says how many straps fit.
- The dummies stand on their own diffusion, so the outer units of a row sit at a diffusion edge. Both devices of a pair have the same number of such units.
- The gate contacts of device a are above the row and those of device b below it, so the gate poly of the two devices runs to opposite sides.
- A mirror row holds one met1 strap for each of the rail, the source (unless tied), the two mirror drains and the bias diode, and the cascode row one each for the rail, `in`, `out` and the two mirror drains. At five straps the finger must be 2.01 um wide or more, which is why the mirrors use W = 2.5 um.
- A mirror whose units admit no symmetric order that shares every drain is refused, for example a 1:1 mirror of one unit each.

## Bias cells

The OTA takes every current from one reference, a resistor array from `vdd` into a diode-connected unit of its NMOS unit shape, so that the reference follows the threshold voltage (Bias That Follows the Process, section Hints). `bias_track` is that reference with one copy unit. `bias_divider` is its peer from the same document (section Examples): the same array and copy unit, with the diode replaced by a second array to `vss`, tuned so that both cells deliver the same current at tt, 27 C and 1.8 V. The comparison of the two over every corner is in [the bias study](bias-study.md).

| cell | contents | pins | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `bias_track` | 8 segments of res_xhigh_po_0p35, 6.4 um, in series from `vdd` to `ref`; diode unit `d` and copy unit `c`, W = 2.5 um, L = 1 um | vdd ref iout vss | 9.25 x 19.565 | 180.98 | 22.51 |
| `bias_divider` | the same array to `ref`, then 4 segments of 7.565 um to `vss`; copy unit `c` | vdd ref iout vss | 8.33 x 35.09 | 292.30 | 31.74 |

The array is a `resarray` in its own p-tap ring, with its two halves joined in series by a met2 bridge. The MOS row stands above it in a second ring, the diode and the copy between two dummies, and the two rings merge where they meet. `ref` is a pin at both ends of the cell, `vdd` at the bottom and `iout` at the top. In the divider the second array stands between the first and the MOS row, and its far end goes down onto the ring. Sizes are from the build table, and areas and wiring capacitance from run T4.

![bias_track on sky130](bias_track-sky130.png)

`bias_track` above, drawn by `doc/tools/picture.py`: the array of eight segments with a dummy at each end below, and the MOS row with its dummies at the top.

The unit shape is W = 2.5 um and L = 1 um, the shape of the mirrors and of every NMOS unit of the OTA. The reference is one unit's current, 3.01 uA in the diode at tt, 27 C and 1.8 V, and the copy carries 3.24 uA with its drain at 1.5 V, at a gm/Id of 15.5 per V (run T4). An input device of 500 uS then takes ten units. The divider is tuned to the layout: at tt its copy carries 3.238 uA against 3.237 uA from `bias_track` (run T4).

The `bias` bench holds the copy drain 0.3 V under `vdd` and prints the copy current and its gm (stretch rows `track_iout`, `track_gm`, `divider_iout`, `divider_gm`, with the diode current in `track_ref`), at tt, ss, ff, sf and fs with typical passives and at ss_hot and ff_cold, each at -40, 27 and 125 C and at 1.62, 1.8 and 1.98 V. Over the five transistor corners and temperature at 1.8 V, the copy gm of `bias_track` stays within 0.847 and 1.159 of its typical value, and that of `bias_divider` spans 0.368 to 1.510 (run T4). With the res_xhigh_po coefficient applied by the `bias_tc` bench, the tracking cell's gm stays within 0.979 and 1.037, because the array's fall with temperature makes up for the unit's falling gm/Id.

The `bias_ramp` bench ramps the supply from zero to 1.62 V in 10 us at ss and at ss_hot, both at -40 C, with every node starting at zero. The copy reaches 90 % of its final current at 9.43 us, while the ramp is still rising, and ends at 2.573 uA (ss) and 2.261 uA (ss_hot), the currents of the DC operating point at those corners (stretch rows `track_start` and `track_end`, run T4). The reference is a plain resistor into a plain diode, so it has no second operating point at zero current.

The `rings` check finds the three NMOS units and ten resistor bodies of `bias_track`, and the two units and sixteen bodies of `bias_divider`, each in a ring of their own ties, at most 1.868 um from a tie (run T6).

## Runs

| run | what was run | commit |
|---|---|---|
| S1 | `signoff run signoff/prims_sky130.toml`, as called by `.ci/run` in run C1 | b16e9d1 |
| C1 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores | b16e9d1 |
| S2 | `signoff run signoff/prims_sky130.toml`, as called by `.ci/run` in run C3 | 0b4aa3f |
| C3 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores | 0b4aa3f |
| T4 | `signoff run -j 2 signoff/prims_sky130.toml` in the work tree | 0126d96 |
| T6 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | aa54503 |
