# Primitives on sky130

This datasheet covers the library's cells on sky130. The MOS cells are three guard-ring cells, three common-centroid pairs and three cascoded mirrors, all built from one MOS row generator with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` fingers. The rings and pairs use W = 2 um and L = 0.5 um, the mirrors W = 2.5 um and L = 1 um, except the cascodes of `mirror_m`, which are 0.5 um long. Every cell is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its generated schematic in LVS, and is extracted with wiring resistance and capacitance (`parasitics = "rc"`) for the benches. The resistor arrays, MIM capacitor arrays, routed channels and bias cells have their own sections below, and the resistor and MIM arrays are the exceptions that are extracted with capacitance only. The runs named below are listed at the end.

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
| `mirror_m` | PMOS | 1:2, 2 + 4 units, cascodes W = 2.5 um, L = 0.5 um | n-tap in n-well | in out vc s vdd | 14.14 x 8.49 | 120.05 | 42.70 |
| `mirror_l` | NMOS | 1:4, 2 + 8 units, bias diode | p-tap | in out vc bd vss | 21.25 x 8.615 | 183.07 | 44.70 |

Sizes are from the build table that run C3 printed, and areas and wiring capacitance from run S2 (`CELL.area_um2`, `CELL.wiring_fF`). `ring_s` gained its source tie after run S1, which made it narrower, and the other ring and pair rows are unchanged between S1 and S2. The `mirror_m` row is from run M1, after its cascodes took a shorter unit of their own, which made the cell 1.12 um narrower.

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

A mirror is a low-voltage cascode. The reference units (r) and the output units (o) stand in one row, and each unit has a cascode above it in a second row, so the cascode row repeats the order of the mirror row. The cascodes are of the mirror's unit unless the cell table gives them one of their own (`cascode = {w = 2.5, l = 0.5}`), because a cascode only carries the current set below it and may be shorter. `mirror_m` takes that shorter unit, so its cascode row is narrower and is centred on the mirror row. The mirror gates are tied to the input `in`, which is the drain of the reference cascodes, and the cascode gate `vc` is a pin of its own. The block biases `vc` about one saturation voltage past the mirror gate, never from a stack of two gate voltages. The drains between the mirror and the cascodes (`xr`, `xo`) join the rows by short met2 trunks without a pin.

The order of the units is symmetric about the middle of the row, and units of one device share each drain, so the diffusion of the mirror row is not broken inside the array. That gives OORROO for 1:2, OOOORROOOO for 1:4 and ORRO for 1:1, where the two reference units share the middle drain. A cascode of r and one of o have no terminal in common, so the cascode row breaks its diffusion wherever the two meet. A dummy stands at each end of both rows.

`mirror_l` carries the unit option that the OTA's bias diode will use: one more unit of the array's shape in the mirror row, between two dummies, diode-connected and uncascoded, with drain and gate on the pin `bd` and its own instance in the schematic. The centroid check lists it as a single device and matches r with o and rc with oc.

The `prims` bench feeds 10 uA per reference unit into `in` and holds `out` at half the supply. The cascode gate follows the input at `vc = v(in) + 0.4 V` for NMOS and `v(in) - 0.4 V` for PMOS, the source pin of `mirror_m` is tied to the supply, and the bias diode of `mirror_l` takes 10 uA. The error is the output current against the drawn ratio times the input, in percent of the latter.

| cell | error at tt (%) | at ss_hot (%) | at ff_cold (%) | limit (%) |
|---|---|---|---|---|
| `mirror_s` | 0.060 | 0.057 | 0.064 | 2 |
| `mirror_m` | 0.310 | 0.195 | 0.387 | 2 |
| `mirror_l` | 0.339 | 0.266 | 0.411 | 2 |

All values are from run S2, except those of `mirror_m`, which are from run M1 with its cascodes at L = 0.5 um. With cascodes of the mirror unit it read 0.218, 0.050 and 0.343 % (run S2). Over the four other transistor corners of run M1 (ss, ff, sf and fs at 1.8 V and 27 C) it reads 0.288 to 0.333 %. The output of `mirror_l` under mismatch (`prims_mc` bench, the same bias) has a relative standard deviation of 1.72 % over 20 samples at tt (stretch row `mirror_sigma`, run S2). The centroids of r and o coincide to 0.000 nm in all three mirrors (run C3).

## Resistor arrays

A resistor array is a row of equal `sky130_fd_pr__res_xhigh_po_0p35` segments (0.35 um wide, 2 kohm/sq) with a dummy segment at each end. Two resistors A and B take the segments in the order AB, ABBA or ABBAABBA, and each joins its own segments in series by U-shaped met1 straps above and below the row, nested so that none crosses another. Each end of A and B reaches a met2 trunk on the router grid. Both heads of each dummy are tied to the p-tap ring, which encloses the whole array. The segment length of 3.5 um puts A of `res_l` near 100 kohm, the order of the OTA's bias resistor.

![res_l on sky130](res_l-sky130.png)

`res_l` above: ten segments between the dummies, the straps that join them in series, and the four met2 trunks `a1 b1 b2 a2`.

| cell | segments (A + B) | segment (um) | order | pins | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `res_s` | 1 + 1 | 0.35 x 3.5 | AB | a1 a2 b1 b2 vss | 4.51 x 10.91 | 49.20 |
| `res_m` | 2 + 2 | 0.35 x 3.5 | ABBA | a1 a2 b1 b2 vss | 5.63 x 11.71 | 65.93 |
| `res_l` | 4 + 4 | 0.35 x 3.5 | ABBAABBA | a1 a2 b1 b2 vss | 7.87 x 12.11 | 95.31 |

Sizes are from the build table of run C5 and areas from run S5. Note that `res_s` has one segment a side, so its two centroids are one segment pitch apart. The larger two are common centroid.

The `prims` bench forces 10 uA through A and through B on the extracted netlist and prints their ratio against 1 (`res_ratio_error_pct`) and the A resistance (`res_X_a_ohm`).

| cell | A at tt (ohm) | at ss_hot (ohm) | at ff_cold (ohm) | ratio error at every corner (%) | limit (%) |
|---|---|---|---|---|---|
| `res_s` | 25 560 | 29 353 | 21 720 | 0 | 0.5 |
| `res_m` | 51 178 | 58 762 | 43 498 | 0 | 0.5 |
| `res_l` | 102 379 | 117 545 | 87 021 | 0 | 0.5 |

All values are from run S5. The ratio error reads 0 by construction. Magic's wire resistance extraction fails on a cell without a MOS device, so these cells are extracted with capacitance only (`parasitics = "c"`), and A and B are then the same segments in the netlist. The wiring is bounded by hand instead. For `res_l` we count squares at the sheet values of Magic's extraction rules (li 12.8 ohm/sq, met1 and met2 0.125 ohm/sq, mcon 9.3 ohm and via1 4.5 ohm a cut). All met1 straps add up to 233 squares (29 ohm), the two met2 trunks of one resistor to 93 squares (12 ohm), the eight heads with their li and six parallel mcons at most 30 ohm, and the two via1 cuts 9 ohm. That is at most 80 ohm, 0.08 % of A. The heads and cuts are the same for A and B, so only the straps and trunks can differ, and they bound the ratio's wiring part at 41 ohm (0.04 %) against the 0.5 % limit.

LVS does not compare resistor bodies, so the `segment_value` check holds A at tt against its hand value. One segment is 2000 ohm/sq x (3.5 - 0.0592) um / (0.35 - 0.0788) um plus two heads of 111.95 ohm, 25 603 ohm, from the typical parameters of the kit's continuous resistor models. A reads -0.17 %, -0.05 % and -0.03 % from it for `res_s`, `res_m` and `res_l` (run C5), against a tolerance of 5 %. `tests/test_segment_value.py` runs the bench on a copy with the segments drawn at half their length and shows that the check fails it.

Under mismatch the ratio of A to B in `res_l` has a standard deviation of 3.35 % over 20 samples at tt (`prims_mc` bench, stretch row `res_ratio_sigma`, run S5). In run K5, where the same bench also holds `cap_l` and so draws other samples, it is 2.49 %, which shows how loosely 20 samples fix a sigma. The segments are small, 3.5 um by 0.35 um, and no run with longer segments was made to see how far the spread falls.

The rings check finds the resistor bodies of all three cells inside their p-tap ring with no active area besides the ties (run C5).

## MIM capacitor arrays

A MIM array is a square grid of equal `sky130_fd_pr__cap_mim_m3_1` units, each 8 um x 8 um of capm on its own met3 bottom plate, with a 3 x 3 patch of via3 cuts up to met4 at its centre. The active units alternate between A and B as on a checkerboard, so the two centroids coincide at the middle of the array, and a ring of dummy units surrounds them. Each dummy's top plate reaches out past its capm to a via3 onto the met3 around it, and the dummy bottom plates form one met3 frame on `vss`, so no dummy floats and LVS drops them as shorted devices.

The wiring stays off the units. Every gap between two rows of units holds two met4 tracks, A's below and B's above, and a short met4 stub joins each unit's via patch to its own track. Every gap between two columns holds two met2 tracks, A's on the left and B's on the right, and each unit's bottom plate drops to its track through a column of via2 cuts beside its capm. Outside the dummy ring the tracks meet buses (A's top plates on the left, B's on the right, A's bottom plates along the bottom edge and B's along the top). The only metal over a unit is its own via patch and stub, the same for every A and B unit. Each terminal reaches a met2 pin on the 0.46 um router grid through a via stack, `ta`, `ba` and `vss` on the bottom edge and `tb` and `bb` on the top. The units stand on a 10.05 um pitch both ways.

![cap_m on sky130](cap_m-sky130.png)

`cap_m` above (run K7): the 4 x 4 active units inside the 20 dummies, the met4 top plate tracks in the row gaps and the met2 bottom plate tracks in the column gaps.

| cell | units (A + B) | dummies | unit (um) | pins | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `cap_s` | 2 + 2 | 12 | 8 x 8 | ta ba tb bb vss | 40.89 x 44.07 | 1802.02 |
| `cap_m` | 8 + 8 | 20 | 8 x 8 | ta ba tb bb vss | 60.99 x 64.17 | 3913.73 |
| `cap_l` | 18 + 18 | 28 | 8 x 8 | ta ba tb bb vss | 81.09 x 84.27 | 6833.45 |

Sizes are from the build table of run K4 and areas from run K5. The centroid check finds the capm centroids of A and B 0.000 nm apart in all three arrays (run K4).

The `prims` bench places each array twice. The first copy drives A's top plate with 1 V at 1 MHz and holds every other pin at 0 V, so the current in the source on A's bottom plate gives A. The second copy does the same for B. The bench prints A in fF (`cap_X_a_ff`) and the ratio error, A over B against 1 in percent (`cap_ratio_error_pct`), both from an AC run of the extracted netlist with its wiring capacitance.

| cell | A at tt (fF) | at ss_hot (fF) | at ff_cold (fF) | unit at tt (fF) | ratio error at every corner (%) | limit (%) |
|---|---|---|---|---|---|---|
| `cap_s` | 269.11 | 306.62 | 234.41 | 134.56 | 0 | 1 |
| `cap_m` | 1076.33 | 1226.33 | 937.50 | 134.54 | 0 | 1 |
| `cap_l` | 2421.64 | 2759.15 | 2109.29 | 134.54 | 0 | 1 |

All values are from run K5, and the unit is A over its number of units. The ratio error reads 0 because B's wiring is A's turned half a turn about the middle of the array, and the extraction gives each top plate exactly the same capacitance to its own bottom plate and to the other capacitor's plates. Only the bottom plates' capacitance to `vss` and to the substrate differs, by 0.011 fF (the `vss` riser stands below the array), and the bench holds `vss` and every bottom plate at 0 V. What the extracted netlist can't show is a gradient of the dielectric, which the common centroid cancels to first order, and random mismatch. Under mismatch the ratio of B to A in `cap_l` has a standard deviation of 0.020 % over 20 samples at tt (`prims_mc` bench, stretch row `cap_ratio_sigma`, run K5). By hand, the model's mismatch term of 0.47 % um over the side of 8.15 um gives 0.058 % a unit, 0.014 % for 18 units and 0.019 % for the ratio of two such groups.

The hand value of one unit is ca (w + dw) (l + dw) = 2 fF/um2 x 8.15 um x 8.15 um = 132.85 fF, from the nominal parameters of the kit's MIM model: an area term of 128 fF, a perimeter term of 0.15 fF/um x 32 um and a corner term of 0.045 fF. The `cap_value` check holds A at tt to this value times the number of A units, within 5 %, and finds it +1.29 %, +1.28 % and +1.27 % above in `cap_s`, `cap_m` and `cap_l` (run K4). The excess is the wiring between each top plate and its own bottom plate (3.4 fF in `cap_s`, 13.6 fF in `cap_m` and 30.4 fF in `cap_l`). `tests/test_cap_value.py` runs the bench on a copy of the project with every unit drawn at half its area and shows that the check fails it, and `tests/test_caparray.py` simulates the generated schematic of `cap_s` and finds the unit terms of the kit module within 0.01 % of the model.

With capacitance-only extraction the wiring resistance is bounded by hand. In `cap_l` the longest path from a pin to a unit runs along a met4 bus of 71.59 um and a top plate track of 76.02 um, both 0.3 um wide, and along a met2 feed track of 81.23 um at 0.37 um and its bus of 60.67 um at 0.83 um (lengths read off the GDS built in run C7). At the highest sheet resistances of the kit's Magic extraction styles, 56 mohm/sq on met4 and 145 mohm/sq on met2, that is at most 27.6 ohm and 42.4 ohm, 70 ohm in all. With A at 2.42 pF, 2 pi f R C at the bench's 1 MHz is 1.1e-3, which lowers the measured A by a relative 6e-7 at most. B's path is A's turned, so the ratio does not move at all.

The two capacitors couple through their tracks, which run side by side at the minimum space. A circuit that needs A and B apart should count these capacitances (run K5):

| cell | ta to tb (fF) | ba to bb (fF) | ta to bb and tb to ba (fF) | all wiring (fF) |
|---|---|---|---|---|
| `cap_s` | 9.2 | 17.3 | 1.5 | 120.1 |
| `cap_m` | 25.3 | 53.0 | 6.0 | 284.6 |
| `cap_l` | 49.4 | 109.1 | 13.5 | 518.3 |

The bottom plate tracks are the largest part, 4.5 % of A in `cap_l` (run K5). A `vss` track between the two tracks of each gap would turn this coupling into capacitance to ground, at about 0.5 um more column pitch for the bottom plate tracks and 0.7 um more row pitch for the top plate tracks. The generator draws no such shield.

## Routed channels

A channel cell tries the router on real pins before any block relies on it. It holds a row of NMOS devices below and a row of PMOS devices above, each device one finger of W = 2 um and L = 0.5 um between two dummies in a ring of its own ties, with its drain, gate and source trunks in three neighbouring columns of the 0.46 um grid. NMOS k and PMOS k share a slot, so their trunks stand in the same three columns, and the columns between slots are free. Neighbouring rings in a row are merged into one band of ties. The router joins the trunk ends that face the channel with met2 branches and met3 trunks on tracks 0.68 um apart and grows the channel by one track pitch for each track. Each net is labelled once, on a trunk end at the outer edge of a row, and its terminals on different devices meet only in the channel, so an open or a short in the channel fails LVS.

The cell table gives each device by its drain, gate and source nets, and `cells/netlists.py` types out the schematic from the same lists with one instance per finger. In `channel_s`, net1 and net3 each have an NMOS and a PMOS terminal in one column, so each gets a straight branch with no track. `channel_s` and `channel_m` have no cycle in their vertical constraint graph. In `channel_l`, net10 must lie above net9, net9 above net7 and net7 above net10 in three columns, and net9 and net11 each lie above the other in two more, so the graph has two cycles. The router breaks them with a dogleg of net9 and one of net11, each in a free column between two slots.

![channel_l on sky130](channel_l-sky130.png)

`channel_l` above: eight NMOS devices below, eight PMOS devices above, and the seven tracks of the channel between them. The picture is drawn from the GDS of run H1.

| cell | slots | nets | tracks | density | doglegs | channel height (um) | wire, all nets (um) | longest net (um) | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `channel_s` | 2 | 4 | 4 | 4 | 0 | 3.40 | 42.06 | 11.20 (net4) | 12.23 x 12.26 | 149.94 | 31.59 |
| `channel_m` | 4 | 8 | 5 | 5 | 0 | 4.08 | 98.76 | 19.66 (net6) | 24.19 x 12.94 | 313.02 | 62.95 |
| `channel_l` | 8 | 16 | 7 | 6 | 2 (net9, net11) | 5.44 | 259.16 | 23.30 (net3) | 48.11 x 14.30 | 687.97 | 131.56 |

Tracks, density, doglegs, channel height and wire lengths are the router's report, and sizes the build table, both printed by the build of run H1. Areas and wiring capacitance are from run H2. The density counts, at each column, the trunks that can't share a track there, with the spacing a trunk keeps past its end, so no router on this grid can use fewer tracks. The split in `channel_l` costs one track over its density.

These cells hold transistors, so unlike the resistor arrays they are extracted with wiring resistance (`parasitics = "rc"`), and `pex` passes on all three in run H2. They pass `drc` and `lvs` in the same run, and the `rings` check finds all 24 NMOS and 24 PMOS active areas of `channel_l` inside rings of their own ties, at most 1.618 um from them (run H5). No bench measures a channel cell.

Two faults in `signoff/prims_sky130.toml` show that LVS sees the channel. `tests/faults/channel_fault.py` breaks the built `channel_l` in signoff's copy of the project. A gap of 0.6 um cut into the middle trunk leaves net4 in two pieces, and LVS finds 19 nets in the layout against 18 in the schematic. A bar that joins the lowest trunk to the one above shorts net3 to net6, and LVS fails on the shorted ports. The `faults` check passes on both in run H2, so every sign-off run plants them again.

## Limits of the generator

- A row carries one met1 strap per source or drain net over its diffusion, plus the rail strap where it has dummies. A pair with dummies needs four straps, so its finger width must be at least 1.58 um; a ring cell needs three (1.15 um). A narrower finger is refused with a message that says how many straps fit.
- The dummies stand on their own diffusion, so the outer units of a row sit at a diffusion edge. Both devices of a pair have the same number of such units.
- The gate contacts of device a are above the row and those of device b below it, so the gate poly of the two devices runs to opposite sides.
- A mirror row holds one met1 strap for each of the rail, the source (unless tied), the two mirror drains and the bias diode, and the cascode row one each for the rail, `in`, `out` and the two mirror drains. At five straps the finger must be 2.01 um wide or more, which is why the mirrors use W = 2.5 um. A cascode unit of its own must be as wide, so `mirror_m` shortens its cascodes and keeps their width, and a W = 2 um cascode is refused.
- A mirror whose units admit no symmetric order that shares every drain is refused, for example a 1:1 mirror of one unit each.
- A resistor array is refused for an odd number of segments, a segment narrower or wider than 0.35 um (the only width of `res_xhigh_po_0p35`), or a segment shorter than 0.5 um.
- A MIM array is refused for an odd number of units a side, since such a grid can't give A and B equal counts on one centroid, for a unit under the 1 um of capm.1, and for a unit off the 5 nm grid.
- A channel cell is refused, with one line, for rows of unequal length, a device with two terminals on one net, a supply net in a row, a net with a single terminal, and a constraint cycle that no dogleg breaks. The last happens when the two columns of a cycle lie in one slot, because the column between them holds pins on both sides and the router does not try a jog between two other nets' branches (the listed miss in `tests/test_channel.py`).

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
| C5 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores | f546348 |
| S5 | `signoff run -j 4 signoff/prims_sky130.toml`, as called by `.ci/run` in run C5 | f546348 |
| K4 | `.ci/run` on a fresh clone, HOME an empty folder, held to 2 cores with `taskset -c 0,1` | 0207bd3 |
| K5 | `signoff run -j 1 signoff/prims_sky130.toml`, as called by `.ci/run` in run K4 | 0207bd3 |
| K7 | `klayout -zz -r doc/tools/picture.py` on the built `cap_m`, as `make picture` calls it | 0207bd3 |
| H1 | `make built`, then `python3 -m tandemcells build --kit sky130` and `--kit sg13g2`, which print the build tables and the router's reports | af62917 |
| H2 | `signoff run -j 2 signoff/prims_sky130.toml` | af62917 |
| H5 | `.ci/run` on a fresh clone, HOME an empty folder, held to 2 cores with `taskset -c 0,1` | 3fb55cb |
| T4 | `signoff run -j 2 signoff/prims_sky130.toml` in the work tree | 0126d96 |
| T6 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | aa54503 |
| C7 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores, after the three branches were merged | a765aaa |
| M1 | `make`, then `signoff run -j 4 signoff/prims_sky130.toml` in the work tree, a full sign-off run of the prims configuration (SIGNOFF PASS) | 3338d71 |
