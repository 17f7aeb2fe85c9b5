# Primitives on sky130

These are the first cells of the library on sky130: three guard-ring cells and three common-centroid pairs, all built from one MOS row generator with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` fingers of W = 2 um and L = 0.5 um. Every cell is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its generated schematic in LVS, and is extracted with wiring resistance and capacitance (`parasitics = "rc"`) for the benches. The runs named below are listed at the end.

## How a cell is drawn

A MOS row places fingers side by side with vertical gates. Neighbouring fingers share a diffusion where their facing nets agree. Each source and drain net runs as a horizontal met1 strap across the row over the diffusion, and each diffusion column has an li stripe with an mcon onto the strap of its net. The gate contacts of one device sit above the diffusion and those of the other below it, each on a met1 gate strap. The row-end dummies stand on their own diffusion with gate, source and drain tied to the bulk rail, so LVS drops them. The rail strap runs out to the ring's met1 on both sides.

A cell stacks its rows inside a closed ring of ties (p-tap for NMOS, n-tap in the n-well for PMOS). Every signal pin is a met2 trunk on the 0.46 um router grid that crosses the whole cell, with a via onto each strap of its net and a pin at the top and at the bottom edge. The supply pin is the ring's met1, labelled at its lower left corner.

The pair interdigitates its units in two rows, ABBA over BAAB (AB over BA for two units a side), so both devices share one centroid and each has the same number of units at a row end.

![pair_l on sky130](pair_l-sky130.png)

`pair_l` above, drawn from the built GDS by `doc/tools/picture.py` in `klayout -zz`: two rows of eight units between dummies, the p-tap ring, and the five met2 trunks `da ga s gb db` from left to right.

## Cells

| cell | device | fingers | ring | pins | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| `ring_s` | NMOS | 2 | p-tap | d g s vss | 6.61 x 4.305 | 28.46 | 5.24 |
| `ring_m` | PMOS | 2 | n-tap in n-well | d g s vdd | 6.86 x 4.555 | 31.25 | 10.36 |
| `ring_l` | NMOS | 4 | p-tap inside an n-tap ring in an n-well ring | d g s vss vdd | 10.42 x 6.475 | 67.47 | 16.04 |
| `pair_s` | NMOS | 2 a side | p-tap | da db ga gb s vss | 6.61 x 7.99 | 52.81 | 16.09 |
| `pair_m` | PMOS | 4 a side | n-tap in n-well | da db ga gb s vdd | 8.50 x 8.24 | 70.04 | 30.48 |
| `pair_l` | NMOS | 8 a side | p-tap | da db ga gb s vss | 11.53 x 7.99 | 92.12 | 27.64 |

Sizes are from the build table that run C1 printed, and areas and wiring capacitance from run S1 (`CELL.area_um2`, `CELL.wiring_fF`).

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

## Limits of the generator

- A row carries one met1 strap per source or drain net over its diffusion, plus the rail strap where it has dummies. A pair with dummies needs four straps, so its finger width must be at least 1.58 um; a ring cell needs three (1.15 um). A narrower finger is refused with a message that says how many straps fit.
- The dummies stand on their own diffusion, so the outer units of a row sit at a diffusion edge. Both devices of a pair have the same number of such units.
- The gate contacts of device a are above the row and those of device b below it, so the gate poly of the two devices runs to opposite sides.

## Runs

| run | what was run | commit |
|---|---|---|
| S1 | `signoff run signoff/prims_sky130.toml`, as called by `.ci/run` in run C1 | b16e9d1 |
| C1 | `.ci/run` on a fresh clone, HOME an empty folder, 8 cores | b16e9d1 |
