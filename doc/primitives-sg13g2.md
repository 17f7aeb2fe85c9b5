# Primitives on sg13g2

This datasheet covers the library's cells on IHP SG13G2, drawn by the same calls as on sky130. The MOS cells are three guard-ring cells, three common-centroid pairs and three cascoded mirrors with `sg13_lv_nmos` and `sg13_lv_pmos` fingers. Every cell has the sizes, device types and pins of its sky130 namesake, so a block written against one kit's cells takes the other's unchanged. The rings and pairs use W = 2 um and L = 0.5 um, the mirrors W = 2.5 um and L = 1 um, except the cascodes of `mirror_m`, which are 0.5 um long. Every cell is DRC clean in the kit's KLayout decks (front end, back end and the extra rules, as the sign-off runs them), matches its generated schematic in LVS, and is extracted with wiring resistance and capacitance (`parasitics = "rc"`) for the benches. The resistor arrays, MIM capacitor arrays, routed channels and bias cells have their own sections below, and the resistor and MIM arrays are the exceptions that are extracted with capacitance only. The runs named below are listed at the end.

## How a cell is drawn

The library draws the MOS rows itself on both kits. The SG13_dev PCells draw one transistor with its own diffusion and contacts, and our rows need interdigitated fingers that share their diffusion and reach straps across the row, which no PCell gives. The generators are the ones of the sky130 datasheet and name layers by role. The kit module maps each role to an SG13G2 layer:

| role | sky130 | sg13g2 |
|---|---|---|
| diffusion and ties | diff, tap | Activ for both, a tie being active without a gate |
| implants | nsdm, psdm | pSD only, N+ being active outside pSD |
| contact stripe over a diffusion column | li1 | Metal1 |
| source, drain and gate straps across a row | met1 | Metal2 |
| pin trunks across the cell | met2 | Metal3, with a Metal2 stub and Via2 at both cell edges |
| ring metal | li1 and met1 | Metal1 |

SG13G2 has no local interconnect, which is why every metal moves up one level. The pins still end on Metal2, on the router's 0.48 um grid, so the channel router sees the same pin layer on both kits. Rule values and names come from the SG13G2 layout rules (Act.a, Gat.a1, Cnt.a to Cnt.f, M1.a to M1.d, Mn.a to Mn.d, V1 and Vn, pSD, NW, LU.a and LU.b) and live in `tandemcells/kits/sg13g2.py`.

![pair_l on sg13g2](pair_l-sg13g2.png)

`pair_l` above, drawn from the built GDS by `doc/tools/picture.py` with the kit's layer properties: two rows of eight units between dummies, the p-tap ring on Metal1, and the five Metal3 trunks `da ga s gb db` with their Metal2 pin stubs at the top and bottom edges.

## Cells

| cell | device | fingers | ring | pins | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| `ring_s` | NMOS | 2, source tied to vss | p-tap | d g vss | 5.74 x 4.695 | 26.95 | 3.97 |
| `ring_m` | PMOS | 2 | n-tap in n-well | d g s vdd | 7.92 x 5.375 | 42.57 | 7.77 |
| `ring_l` | NMOS | 4 | p-tap inside an n-tap ring in an n-well ring | d g s vss vdd | 11.12 x 7.295 | 81.12 | 12.23 |
| `pair_s` | NMOS | 2 a side | p-tap | da db ga gb s vss | 6.76 x 8.60 | 58.14 | 22.28 |
| `pair_m` | PMOS | 4 a side | n-tap in n-well | da db ga gb s vdd | 9.68 x 9.16 | 88.67 | 29.07 |
| `pair_l` | NMOS | 8 a side | p-tap | da db ga gb s vss | 12.04 x 8.60 | 103.54 | 38.97 |
| `mirror_s` | NMOS | 1:1, 2 + 2 units | p-tap | in out vc vss | 12.54 x 8.77 | 109.98 | 28.32 |
| `mirror_m` | PMOS | 1:2, 2 + 4 units, cascodes W = 2.5 um, L = 0.5 um | n-tap in n-well | in out vc s vdd | 15.44 x 9.57 | 147.76 | 35.67 |
| `mirror_l` | NMOS | 1:4, 2 + 8 units, bias diode | p-tap | in out vc bd vss | 22.05 x 9.185 | 202.53 | 61.41 |

Sizes are from the build table of run C4, and areas and wiring capacitance from run S4 (`CELL.area_um2`, `CELL.wiring_fF`). The `mirror_m` row is from run M2, after its cascodes took a shorter unit of their own.

The `rings` check finds every MOS active area of the nine cells inside a closed ring of its own ties, and the largest distance from an active area to its tie is 2.018 um in the ring cells, 3.050 to 3.225 um in the pairs and 3.725 um in the mirrors, against the 20 um of LU.a and LU.b (run C4). The own `sg13g2_rules` check measures LU.b and the spacing beside wide metal on the same nine cells and finds no violation (run C4). It is described in the design review table (`doc/design_review.rst`).

## Pair figures

The `prims` bench is the sky130 one with the sg13g2 supply: gates of the NMOS pairs at 0.6 vdd and drains at 0.8 vdd, gates and drains of the PMOS pair at 0.1 vdd, and an ideal tail of 10 uA per unit. The imbalance is the drain current difference over the mean.

| cell | imbalance at tt (%) | at ss_hot (%) | at ff_cold (%) | limit (%) |
|---|---|---|---|---|
| `pair_s` | 2.4e-4 | 2.2e-4 | 2.6e-4 | 0.2 |
| `pair_m` | 9.7e-5 | 8.4e-5 | 1.1e-4 | 0.2 |
| `pair_l` | 1.1e-3 | 9.6e-4 | 1.1e-3 | 0.2 |

The corners are those of the locked limits: tt at 1.2 V and 27 C, ss_hot at 1.08 V and 125 C, and ff_cold at 1.32 V and -40 C. All values are from run S4.

The offset of `pair_l` under mismatch has a standard deviation of 2.10 mV over 20 samples at tt (stretch row `pair_offset_sigma`, run S4). The `centroid` check finds the two devices' centroids 0.000 nm apart in all three pairs (run C4).

## Mirrors

The mirrors are drawn as on sky130: mirror units in one row in a symmetric order that shares drains, a cascode row above repeating it, the cascode gate `vc` as a pin of its own, and in `mirror_l` the uncascoded bias diode `bd` as its own instance between two dummies. As on sky130, `mirror_m` has cascodes of a unit of their own, W = 2.5 um and L = 0.5 um, over mirror units of L = 1 um. L = 0.5 um is the length of the rings and pairs on this kit, and the width stays at 2.5 um because the cascode row needs the same five straps as the mirror row.

The `prims` bench feeds 10 uA per reference unit into `in`, holds `out` at half the supply and sets `vc` at `v(in) + 0.25 V` for NMOS and `v(in) - 0.25 V` for PMOS. The shift is smaller than the 0.4 V used on sky130 to suit the 1.2 V supply. No other shift was run on sg13g2.

| cell | error at tt (%) | at ss_hot (%) | at ff_cold (%) | limit (%) |
|---|---|---|---|---|
| `mirror_s` | 0.474 | 0.568 | 0.615 | 2 |
| `mirror_m` | 0.066 | 0.491 | 0.072 | 2 |
| `mirror_l` | 0.467 | 0.515 | 0.622 | 2 |

All values are from run S4, except those of `mirror_m`, which are from run M2 with its cascodes at L = 0.5 um. With cascodes of the mirror unit it read 0.194, 1.120 and 0.069 % (run S4), and its schematic 1.046 % at ss_hot (run P3), so the shorter cascodes take its error at ss_hot to less than half. Over the four other transistor corners of run M2 (ss, ff, sf and fs at 1.2 V and 27 C) it reads at most 0.116 %. The largest error is now `mirror_l` at ff_cold, at 0.622 % against the 2 % limit. The NMOS mirrors read about eight times their sky130 error at tt. The schematics alone give nearly the same figures (0.467 % for `mirror_s` and `mirror_l` at tt in run P2), so the wiring adds little and the error comes from the devices at this bias. The cause within the device was not traced here, and it is worth a look before the OTA sets its currents from these mirrors. The output of `mirror_l` under mismatch has a relative standard deviation of 1.97 % over 20 samples at tt (stretch row `mirror_sigma`, run S4).

## Resistor arrays

The arrays are drawn as on sky130, with `rppd` segments (260 ohm/sq) that the library draws as the SG13_dev PCell draws one: GatPoly heads around a PolyRes body under SalBlock, with EXTBlock over the segment so that Magic finds the device. The series straps are Metal2 and the pin trunks Metal3 with Metal2 stubs at the cell edges, as in the MOS cells. The segment is 0.5 um wide and 19.5 um long, which puts A of `res_l` near 40 kohm, the order of the OTA's bias resistor on this kit.

| cell | segments (A + B) | segment (um) | order | pins | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `res_s` | 1 + 1 | 0.5 x 19.5 | AB | a1 a2 b1 b2 vss | 4.86 x 23.50 | 114.21 |
| `res_m` | 2 + 2 | 0.5 x 19.5 | ABBA | a1 a2 b1 b2 vss | 6.22 x 24.32 | 151.27 |
| `res_l` | 4 + 4 | 0.5 x 19.5 | ABBAABBA | a1 a2 b1 b2 vss | 8.94 x 25.14 | 224.75 |

Sizes are from the build table of run C5 and areas from run S6.

| cell | A at tt (ohm) | at ss_hot (ohm) | at ff_cold (ohm) | ratio error at every corner (%) | limit (%) |
|---|---|---|---|---|---|
| `res_s` | 10 042 | 11 243 | 8 976 | 0 | 0.5 |
| `res_m` | 20 085 | 22 486 | 17 951 | 0 | 0.5 |
| `res_l` | 40 169 | 44 972 | 35 902 | 0 | 0.5 |

All values are from run S6. As on sky130, the cells are extracted with capacitance only, so the ratio error reads 0 by construction and the wiring is bounded by hand. For `res_l` we take the high-end sheet values of Magic's extraction rules for the kit (Metal1 0.135 ohm/sq, Metal2 and Metal3 0.103 ohm/sq, 20 ohm for each Cont, Via1 and Via2 cut). The Metal2 straps add up to 205 squares (21 ohm), the Metal3 trunks to 251 squares (26 ohm), the eight heads, each with one Cont and one Via1 and its Metal1, at most 322 ohm, and the two Via2 cuts 40 ohm. That is at most 409 ohm, 1.0 % of A. The heads and cuts are the same for A and B, so the ratio's wiring part is bounded by the straps and trunks at 47 ohm (0.12 %) against the 0.5 % limit. The head contacts are the largest part of the wiring.

The hand value of one segment is 260 ohm/sq x 19.5 um / 0.512 um plus two heads of 35 ohm um / 0.5 um, 10 042 ohm, from the typical rppd parameters of the kit's models. The `segment_value` check finds A within 0.00 % of it in all three cells (run C5), against a tolerance of 5 %.

Under mismatch the ratio of A to B in `res_l` has a standard deviation of 0.48 % over 20 samples at tt (stretch row `res_ratio_sigma`, run S6), seven times less than on sky130, where a segment has an eighth of the area.

## MIM capacitor arrays

The arrays are drawn by the same generator as on sky130, with `cap_cmim` units of 8 um x 8 um of MIM on a Metal5 bottom plate. The library draws each unit as the SG13_dev cmim PCell draws one, with a full array of Vmim cuts (0.42 um at 0.84 um space, 6 x 6 in a unit) under a TopMetal1 patch. The top plate tracks are TopMetal1, the bottom plate tracks Metal4 with Via4 cuts 0.81 um from the MIM (MIM.i of the kit's Magic rules), and each dummy reaches its bottom plate through a TopVia1. The pin stacks go from Metal2 up through Metal3 and Metal4. TopMetal1 must be 1.64 um wide and 1.64 um apart (TM1.a, TM1.b), so the row gaps that hold two top plate tracks are wide, and the units stand on a pitch of 10.92 um across and 15.76 um up. The rules come from SG13G2 Layout Rules section 6.11 MIM, with 5.21 TopVia1 and 5.22 TopMetal1.

| cell | units (A + B) | dummies | unit (um) | pins | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `cap_s` | 2 + 2 | 12 | 8 x 8 | ta ba tb bb vss | 50.06 x 66.02 | 3304.96 |
| `cap_m` | 8 + 8 | 20 | 8 x 8 | ta ba tb bb vss | 71.90 x 97.54 | 7013.13 |
| `cap_l` | 18 + 18 | 28 | 8 x 8 | ta ba tb bb vss | 93.74 x 129.06 | 12098.08 |

Sizes are from the build table of run K4 and areas from run K6. The centroid check finds the MIM centroids of A and B 0.000 nm apart in all three arrays (run K4).

| cell | A at tt (fF) | at ss_hot (fF) | at ff_cold (fF) | unit at tt (fF) | ratio error at every corner (%) | limit (%) |
|---|---|---|---|---|---|---|
| `cap_s` | 197.91 | 217.19 | 178.67 | 98.95 | 0 | 1 |
| `cap_m` | 791.25 | 868.37 | 714.29 | 98.91 | 0 | 1 |
| `cap_l` | 1780.05 | 1953.56 | 1606.88 | 98.89 | 0 | 1 |

All values are from run K6, with the bench of the sky130 datasheet. The slow and fast corners take the kit's worst and best case capacitance (1.1 and 0.9 times the typical). As on sky130, B's wiring is A's turned half a turn, so the extracted ratio error reads 0. Under mismatch the ratio of B to A in `cap_l` has a standard deviation of 0.041 % over 20 samples at tt (stretch row `cap_ratio_sigma`, run K6). By hand, the mismatch model's 1 % um over the side of 8 um gives 0.125 % a unit, 0.029 % for 18 units and 0.042 % for the ratio.

The hand value of one unit is 1.5 fF/um2 x 64 um2 plus 0.04 fF/um x 32 um, 97.28 fF, from the typical cmim_core model of the kit. The `cap_value` check finds A +1.72 %, +1.67 % and +1.66 % above it times the number of A units (run K4), against a tolerance of 5 %. The excess is again the wiring between each top plate and its own bottom plate.

The wiring resistance is bounded by hand as on sky130. In `cap_l` the longest path from a pin to a unit runs along a TopMetal1 bus of 110.27 um and a track of 88.87 um, both 1.64 um wide, and along a Metal4 feed track of 124.02 um at 0.29 um and its bus of 65.81 um at 1.64 um (lengths read off the GDS built in run C7). At the highest sheet resistances of the kit's Magic extraction styles, 21 mohm/sq on TopMetal1 and 103 mohm/sq on Metal4, that is at most 2.6 ohm and 48.2 ohm. With A at 1.78 pF, 2 pi f R C at 1 MHz is 5.7e-4, which lowers the measured A by a relative 1.6e-7 at most.

| cell | ta to tb (fF) | ba to bb (fF) | ta to bb and tb to ba (fF) | all wiring (fF) |
|---|---|---|---|---|
| `cap_s` | 13.3 | 39.4 | 1.6 | 170.7 |
| `cap_m` | 39.9 | 110.0 | 6.2 | 395.0 |
| `cap_l` | 81.3 | 217.1 | 13.9 | 710.3 |

The coupling between the two bottom plates is 12.2 % of A in `cap_l` (run K6), against 4.5 % on sky130. The Metal4 tracks are longer, since the rows stand 15.76 um apart, and a unit of the same size holds less capacitance. The cause was not broken down further.

## Routed channels

The channel cells are those of the sky130 datasheet, with the same nets and devices of W = 2 um and L = 0.5 um. The router draws its branches on Metal2, the layer of the cells' pin stubs, and its trunks on Metal3 with Via2 between them, on a grid of 0.48 um both ways. The cells' own Metal3 trunks end at the row edges, 0.62 um from the centre of the nearest channel track. The router gives the same tracks, density and doglegs on both kits, and `channel_l` again splits net9 and net11 in free columns.

![channel_l on sg13g2](channel_l-sg13g2.png)

`channel_l` above, drawn from the GDS of run H1: the NMOS row in its merged p-tap band below, the PMOS row in its n-well above, and seven Metal3 tracks between them.

| cell | slots | nets | tracks | density | doglegs | channel height (um) | wire, all nets (um) | longest net (um) | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `channel_s` | 2 | 4 | 4 | 4 | 0 | 2.68 | 41.52 | 10.98 (net4) | 13.76 x 12.75 | 175.44 | 31.01 |
| `channel_m` | 4 | 8 | 5 | 5 | 0 | 3.16 | 97.44 | 19.28 (net6) | 27.20 x 13.23 | 359.86 | 61.18 |
| `channel_l` | 8 | 16 | 7 | 6 | 2 (net9, net11) | 4.12 | 250.56 | 22.16 (net3) | 54.08 x 14.19 | 767.40 | 127.75 |

The router's report and the sizes are from the build of run H1, and areas and wiring capacitance from run H3. The channel is lower than on sky130 because the track pitch is 0.48 um against 0.68 um, and the cells are wider because the column pitch is 0.48 um against 0.46 um and the rings are wider. As on sky130 the cells are extracted with wiring resistance, and `drc`, `lvs` and `pex` pass on all three in run H3. The `sg13g2_rules` check finds no LU.b distance over 2.018 um and no wide Metal1 spaced too close in any of them (run H5).

The two channel faults of the sky130 datasheet are planted here too, from `signoff/prims_sg13g2.toml`. The gap in the middle trunk of `channel_l` leaves net4 in two pieces, the bar between the two lowest overlapping trunks shorts net3 to net6, and LVS fails on each, so the `faults` check passes on both (run H3).

## The two kits side by side

| cell | area sky130 (um2) | area sg13g2 (um2) | worst pair imbalance or mirror error, sky130 (%) | sg13g2 (%) |
|---|---|---|---|---|
| `ring_s` | 23.63 | 26.95 | not benched | not benched |
| `ring_m` | 31.25 | 42.57 | not benched | not benched |
| `ring_l` | 67.47 | 81.12 | not benched | not benched |
| `pair_s` | 52.81 | 58.14 | 5.0e-5 | 2.6e-4 |
| `pair_m` | 70.04 | 88.67 | 7.2e-5 | 1.1e-4 |
| `pair_l` | 92.12 | 103.54 | 2.5e-4 | 1.1e-3 |
| `mirror_s` | 101.93 | 109.98 | 0.064 | 0.615 |
| `mirror_m` | 120.05 | 147.76 | 0.387 | 0.491 |
| `mirror_l` | 183.07 | 202.53 | 0.411 | 0.622 |
| `res_s` | 49.20 | 114.21 | 0 | 0 |
| `res_m` | 65.93 | 151.27 | 0 | 0 |
| `res_l` | 95.31 | 224.75 | 0 | 0 |
| `cap_s` | 1802.02 | 3304.96 | 0 | 0 |
| `cap_m` | 3913.73 | 7013.13 | 0 | 0 |
| `cap_l` | 6833.45 | 12098.08 | 0 | 0 |
| `channel_s` | 149.94 | 175.44 | not benched | not benched |
| `channel_m` | 313.02 | 359.86 | not benched | not benched |
| `channel_l` | 687.97 | 767.40 | not benched | not benched |
| `bias_track` | 180.98 | 665.36 | no such row | no such row |
| `bias_divider` | 292.30 | 1103.66 | no such row | no such row |
| `res_l` ratio sigma (%) | | | 3.35 | 0.48 |
| `cap_l` ratio sigma (%) | | | 0.020 | 0.041 |
| `pair_l` offset sigma (mV) | | | 2.16 | 2.10 |
| `mirror_l` sigma (%) | | | 1.72 | 1.97 |

The worst is taken over tt, ss_hot and ff_cold, and for the resistor and MIM arrays it is the ratio error. The MOS rows of the sky130 column are from run S3 and those of the sg13g2 column from run S4 (`mirror_m` from runs M1 and M2), the resistor rows from runs S5 and S6, the MIM rows from runs K5 and K6, the channel rows from runs H2 and H3, and the bias rows from runs T4 and T5. An sg13g2 MIM array takes about 1.8 times the area of its sky130 namesake, because the wide TopMetal1 tracks set a pitch of 10.92 um x 15.76 um against 10.05 um x 10.05 um, and its units of the same size hold 27 % less capacitance (97.3 fF against 132.8 fF by hand). The sg13g2 resistor arrays are more than twice as large, because a 40 kohm resistor of 260 ohm/sq needs long segments. The sg13g2 cells are 8 to 36 % larger, and the PMOS cells grow most (23 to 36 %). The cause was not broken down.

## Limits of the generator on sg13g2

- A pair with dummies needs four Metal2 straps over its diffusion, so its finger must be at least 1.79 um wide. A ring cell needs three (1.29 um), and a mirror five (2.29 um) in both rows, so a cascode unit of its own must be 2.29 um wide too. A finger of 1.6 um, which holds four straps on sky130, is refused on sg13g2 with a message that says how many straps fit.
- A finger under 0.15 um is refused with the name of the rule (Act.a), and a gate under 0.13 um with Gat.a1.
- A resistor segment under 0.5 um wide or long is refused, as is an odd number of segments.
- A MIM unit under 1.145 um a side is refused, since a square must hold the 1.3 um2 of MIM.f, which is more than the 1.14 um width of MIM.a asks.
- A channel cell is refused for the same reasons as on sky130.

## Bias cells

`bias_track` and `bias_divider` are drawn as on sky130: an rppd array from `vdd` into a diode unit with one copy unit, and its peer whose copy gate sits on a second array to `vss`, tuned so that both deliver the same current at tt, 27 C and 1.2 V. The comparison over every corner is in [the bias study](bias-study.md).

| cell | contents | pins | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `bias_track` | 16 rppd segments, 0.5 x 34 um, in series from `vdd` to `ref`; diode unit `d` and copy unit `c`, W = 2.5 um, L = 2 um | vdd ref iout vss | 14.86 x 44.775 | 665.36 | 121.06 |
| `bias_divider` | the same array to `ref`, then 8 segments of 26.395 um to `vss`; copy unit `c` | vdd ref iout vss | 14.38 x 76.75 | 1103.66 | 173.23 |

At 260 ohm per square the rppd array takes about twenty times the body area of the sky130 array per ohm, which makes these the largest cells of the library. The series bridge of the array is on Metal3. Sizes are from the build table, and areas and wiring capacitance from run T5.

![bias_track on sg13g2](bias_track-sg13g2.png)

The unit shape is W = 2.5 um and L = 2 um, the length at which the plan's sg13g2 probe held its gain at the ends of the output range. The diode carries 3.09 uA at tt, 27 C and 1.2 V, and the copy, with its drain 0.25 V under `vdd`, carries 3.76 uA at a gm/Id of 12.6 per V (run T5). The copy carries 1.22 times the diode's current because its drain sits 0.6 V higher, so a copy in the OTA carries the diode's current only where a cascode holds its drain near the diode's gate voltage. An input device of 500 uS takes eleven units. The divider is tuned to the layout: at tt its copy carries 3.763 uA against 3.763 uA from `bias_track` (3.76344 and 3.76267 uA, run T5).

Over the five transistor corners and temperature at 1.2 V, the copy gm of `bias_track` spans 0.718 to 1.305 of its typical value, and that of `bias_divider` 0.533 to 1.487 (run T5). The tracking cell holds its current within 0.937 and 1.058 of typical there, so its spread is the unit's gm/Id over temperature (1.24 at -40 C and 0.75 at 125 C at tt), and it leaves the 0.7 to 1.3 window of the UGB spread at ff and -40 C by 0.005. A schematic probe of the tracking cell over the same set (`studies/bias/shapes.py`, run T3) gave the same spread at every unit shape and current that was tried, from 0.706 to 1.313 at 11.8 uA and L = 2 um to 0.721 to 1.297 at 7.6 uA and L = 1 um. An array of rhigh segments in place of rppd (8 segments of 0.5 x 12 um, 3.42 uA) gave 0.817 to 1.200, because its resistance falls with temperature and the current rises to make up for the falling gm/Id, as the res_xhigh_po array does on sky130. The `resarray` primitive draws rppd only, so this is left for the OTA's issue to decide.

The `bias_ramp` bench ramps the supply from zero to 1.08 V in 10 us at ss and ss_hot, both at -40 C. The copy reaches 90 % of its final current at 9.37 us, while the ramp is still rising, and ends at 2.969 uA (ss) and 2.740 uA (ss_hot), the currents of the DC operating point at those corners (run T5).

The `rings` check and the own `sg13g2_rules` check pass on both cells, with every active area and resistor body at most 2.268 um from a substrate tie (run T6).

## Runs

| run | what was run | commit |
|---|---|---|
| C4 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores | 60d0277 |
| S3 | `signoff run -j 4 signoff/prims_sky130.toml`, as called by `.ci/run` in run C4 | 60d0277 |
| S4 | `signoff run -j 4 signoff/prims_sg13g2.toml`, beside S3 in run C4 | 60d0277 |
| P2 | `signoff sim signoff/prims_sg13g2.toml prims --corner tt --schematic` | 08aaa87 |
| P3 | the same at `--corner ss_hot` | 08aaa87 |
| C5 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores | f546348 |
| S5 | `signoff run -j 4 signoff/prims_sky130.toml`, as called by `.ci/run` in run C5 | f546348 |
| S6 | `signoff run -j 4 signoff/prims_sg13g2.toml`, beside S5 in run C5 | f546348 |
| K4 | `.ci/run` on a fresh clone, HOME an empty folder, held to 2 cores with `taskset -c 0,1` | 0207bd3 |
| K6 | `signoff run -j 1 signoff/prims_sg13g2.toml`, beside K5 in run K4 | 0207bd3 |
| H1 | `make built`, then `python3 -m tandemcells build --kit sky130` and `--kit sg13g2`, which print the build tables and the router's reports | af62917 |
| H3 | `signoff run -j 2 signoff/prims_sg13g2.toml`, after H2 | af62917 |
| H5 | `.ci/run` on a fresh clone, HOME an empty folder, held to 2 cores with `taskset -c 0,1` | 3fb55cb |
| T3 | `python3 studies/bias/shapes.py KIT W L SEGMENTS SEGMENT_L [MODEL]` on the tt to fs decks of run T5 (and T4 for sky130), the shapes named above | 7e20f4c |
| T5 | `signoff run -j 2 signoff/prims_sg13g2.toml` in the work tree | 0126d96 |
| T6 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | aa54503 |
| C7 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores, after the three branches were merged | a765aaa |
| M1 | `make`, then `signoff run -j 4 signoff/prims_sky130.toml` in the work tree, a full sign-off run of the prims configuration (SIGNOFF PASS) | 3338d71 |
| M2 | `signoff run -j 4 signoff/prims_sg13g2.toml`, beside M1, a full sign-off run of the prims configuration (SIGNOFF PASS) | 3338d71 |
