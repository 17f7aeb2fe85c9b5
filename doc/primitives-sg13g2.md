# Primitives on sg13g2

These are the MOS cells of the library on IHP SG13G2, drawn by the same calls as on sky130: three guard-ring cells, three common-centroid pairs and three cascoded mirrors with `sg13_lv_nmos` and `sg13_lv_pmos` fingers. Every cell has the sizes, device types and pins of its sky130 namesake, so a block written against one kit's cells takes the other's unchanged. The rings and pairs use W = 2 um and L = 0.5 um, the mirrors W = 2.5 um and L = 1 um. Every cell is DRC clean in the kit's KLayout decks (front end, back end and the extra rules, as the sign-off runs them), matches its generated schematic in LVS, and is extracted with wiring resistance and capacitance (`parasitics = "rc"`) for the benches. The runs named below are listed at the end.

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
| `mirror_m` | PMOS | 1:2, 2 + 4 units | n-tap in n-well | in out vc s vdd | 16.46 x 9.57 | 157.52 | 40.77 |
| `mirror_l` | NMOS | 1:4, 2 + 8 units, bias diode | p-tap | in out vc bd vss | 22.05 x 9.185 | 202.53 | 61.41 |

Sizes are from the build table of run C4, and areas and wiring capacitance from run S4 (`CELL.area_um2`, `CELL.wiring_fF`).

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

The mirrors are drawn as on sky130: mirror units in one row in a symmetric order that shares drains, a cascode row above repeating it, the cascode gate `vc` as a pin of its own, and in `mirror_l` the uncascoded bias diode `bd` as its own instance between two dummies.

The `prims` bench feeds 10 uA per reference unit into `in`, holds `out` at half the supply and sets `vc` at `v(in) + 0.25 V` for NMOS and `v(in) - 0.25 V` for PMOS. The shift is smaller than the 0.4 V used on sky130 to suit the 1.2 V supply. No other shift was run on sg13g2.

| cell | error at tt (%) | at ss_hot (%) | at ff_cold (%) | limit (%) |
|---|---|---|---|---|
| `mirror_s` | 0.474 | 0.568 | 0.615 | 2 |
| `mirror_m` | 0.194 | 1.120 | 0.069 | 2 |
| `mirror_l` | 0.467 | 0.515 | 0.622 | 2 |

All values are from run S4. The largest error is the PMOS mirror at ss_hot, at 1.12 % against the 2 % limit. The NMOS mirrors read about eight times their sky130 error at tt. The schematics alone give nearly the same figures (0.467 % for `mirror_s` and `mirror_l` at tt in run P2, 1.046 % for `mirror_m` at ss_hot in run P3), so the wiring adds little and the error comes from the devices at this bias. The cause within the device was not traced here, and it is worth a look before the OTA sets its currents from these mirrors. The output of `mirror_l` under mismatch has a relative standard deviation of 1.97 % over 20 samples at tt (stretch row `mirror_sigma`, run S4).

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
| `mirror_m` | 129.56 | 157.52 | 0.343 | 1.120 |
| `mirror_l` | 183.07 | 202.53 | 0.411 | 0.622 |
| `pair_l` offset sigma (mV) | | | 2.16 | 2.10 |
| `mirror_l` sigma (%) | | | 1.72 | 1.97 |

The worst is taken over tt, ss_hot and ff_cold. The sky130 column is from run S3 and the sg13g2 column from run S4. The sg13g2 cells are 8 to 36 % larger, and the PMOS cells grow most (22 to 36 %). The cause was not broken down.

## Limits of the generator on sg13g2

- A pair with dummies needs four Metal2 straps over its diffusion, so its finger must be at least 1.79 um wide. A ring cell needs three (1.29 um), and a mirror five (2.29 um). A finger of 1.6 um, which holds four straps on sky130, is refused on sg13g2 with a message that says how many straps fit.
- A finger under 0.15 um is refused with the name of the rule (Act.a), and a gate under 0.13 um with Gat.a1.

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
| T3 | `python3 studies/bias/shapes.py KIT W L SEGMENTS SEGMENT_L [MODEL]` on the tt to fs decks of run T5 (and T4 for sky130), the shapes named above | 7e20f4c |
| T5 | `signoff run -j 2 signoff/prims_sg13g2.toml` in the work tree | 0126d96 |
| T6 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | aa54503 |
