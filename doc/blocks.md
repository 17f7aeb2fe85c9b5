# Blocks

A block is laid out whole from two files: its schematic, a `.subckt` of our cells written by hand, and a floorplan that says where each instance goes. `tandemcells.block` draws every distinct cell once with the library's generators, places the rows from the bottom up, routes every signal net of the schematic through the channels between the rows with our channel router, and labels the block's pins in the top cell. Because the connections come from the schematic, a change of a net there changes the layout on the next build.

```
python3 -m tandemcells block --kit sky130 stage      # blocks/stage/sky130/{stage.spice,floorplan.toml} -> build/gds/sky130/stage.gds
```

`make` builds every block that has a floorplan on a kit, after the cells.

## The stage

The smallest block that needs the assembler is `stage`, a common-source NMOS into a diode-connected PMOS load. The load's drain and gate are one net, which no cell joins by itself, and both sources tie to their rails.

```
.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xp out out vdd vdd stage_p
.ends
```

Both cells are `ring` cells of four fingers, W = 4 um and L = 2 um, the unit of the sky130 OTA's input pair and of its PMOS tops, each between two dummies in its own guard ring. Its floorplan puts the NMOS in the lower row and the PMOS above it.

```toml
block = "stage"

[[row]]
instances = ["Xn"]
orientation = "R0"

[[row]]
instances = ["Xp"]
orientation = "R0"
```

![stage on sky130](stage-sky130.png)

![stage on sg13g2](stage-sg13g2.png)

Each cell brings its drain and gate up as met2 trunks with a stub at either end (on sg13g2 the trunks are Metal3 and the stubs Metal2). The channel between the rows carries `out` on one track, from the NMOS drain below to the PMOS drain and gate above, and the PMOS gate and drain are joined by that trunk. `in` meets one terminal, so it stays out of the channel and is labelled on the lower stub of the NMOS gate. The sources have no trunk, because the table marks a strap on `s` and the schematic ties it to the rail, so the generator draws it onto the ring.

The layouts of runs A1 and A2 measure as follows, as the `block` command printed them.

| kit | block (um) | channel | wire |
|---|---|---|---|
| sky130 | 16.38 x 14.22 | 1 track, 1.36 um | 2.50 um |
| sg13g2 | 17.66 x 15.31 | 1 track, 1.24 um | 2.82 um |

## Floorplan

| key | meaning |
|---|---|
| `block` | the block's name, which must be the one the command is given |
| `[[row]]` | one row, from the bottom up |
| `row.instances` | the instances of the row from left to right, by their names in the schematic |
| `row.orientation` | `R0` as drawn, or `MX` mirrored about the horizontal axis |
| `[[rail]]` | `instances` that share one rail segment, which must stand side by side in one row |

Every instance of the schematic stands in exactly one row. The cells of a row are placed on the router's column grid with each ring at or past its neighbour's, and the gap between neighbouring rings is filled with a band of ties, so neighbours share one rail. This is why a `[[rail]]` group must be one run of neighbours. A stage with two input devices side by side in the lower row (`tests/cases/block_two_in_a_row.spice` and its floorplan) passed DRC and LVS on both kits in run A3, its lower ring band shared and `in` joined through the channel. The row's height is that of its tallest cell, and the stubs of a lower cell are carried out to the row's edge where they face a channel.

## Nets

A net with terminals in two rows is routed through every channel between them. Where a row in between holds no pin of it, the net leaves the channel below that row at its right end, climbs past the row in a side column on the branch layer right of every cell, and enters the channel above in the same column. Each such net has a column of its own, one router pitch apart. A net with two or more terminals in one row goes through the channel above the row, or below it for the top row. A net with one terminal must be a block pin, unless the cell itself joins two of its devices there, as at a node of a series stack (`ota_nstack` beside the input device in `tests/cases/block_stack.spice` passed DRC and LVS on sky130 in run A4). Supplies never enter a channel. A cell pin that the schematic ties to `vdd` or `vss` must carry a strap in the cell table, and the assembler draws the cell again with that tie, as a variant of its own. Each drawn variant takes the block's name as a prefix (`stage_stage_n_s` is `stage_n` with its `s` strapped), so LVS does not match it against the schematic's subcircuit of the same cell and compares the devices themselves.

Each row's rail is the band of its rings. Where one rail runs in several rows, a spine of the rings' top metal joins them beside the block, `vss` on the left and `vdd` on the right beyond the side columns, with a stub onto the outermost ring of each of its rows. The spines lie outside every cell, so the rows of the other rail keep clear of them, and no supply enters a channel.

![a test block of three rows on sky130](block-three-rows-sky130.png)

The picture is the test block `tests/cases/block_three_rows.spice`: `out` runs from the lower NMOS drain past the middle row in a side column to the PMOS load, and the `vss` rings of the two lower rows meet on a spine at the left. It passed DRC and LVS on both kits, and so did `block_two_loads`, whose two PMOS rows meet on a `vdd` spine at the right (run A5), and `block_wide_loads`, which adds a second input device to the lower row (run A6).

A signal pin is labelled on an outer stub (the bottom of the lowest row or the top of the highest) where it has one, and a supply on the ring metal of a cell on that rail.

## Refusals

The assembler stops with one line and writes no GDS on each of the following, and `tests/test_block.py` holds a case of each.

| case | example of the message |
|---|---|
| a supply tie to a pin without a strap (DR-1) | `Xn ties pin d of stage_n to vss, and the table marks no strap on d (DR-1)` |
| a tie onto the other rail | `Xn ties pin s to vdd, and a strap reaches only the vss ring of stage_n` |
| an instance that no row holds, or two rows | `no row holds Xp`, `Xn is named twice, in rows 1 and 2` |
| a row name that the schematic lacks | `row 2 names Xq, which the schematic does not hold` |
| a net that the router can't route | `the channel between rows 1 and 2: nets a, b constrain each other in a cycle that no dogleg column breaks` |
| an unknown cell, or a wrong count of nets | `Xp: unknown cell stage_q`, `Xn gives 3 nets, cell stage_n has 4 ports` |
| a net of one terminal that is no pin | `net loose meets pin g of Xn alone and is no block pin` |
| a cell without a guard ring (the resistor and MIM arrays, `channel`, `bias`) | `res_s: a resarray cell reports no guard ring, and the assembler places ringed cells only` |
| a missing or garbled floorplan | `no floorplan`, `is not valid TOML`, `unknown key spacing`, `orientation 'R90'` |

The cycle case crosses two nets between the rows: `a` is the NMOS drain and the PMOS gate, `b` the NMOS gate and the PMOS drain. Their trunks must each lie above the other, and the two columns are neighbours, so no dogleg fits.

## Not drawn yet

The assembler places ringed cells only, so the resistor and MIM arrays, `channel` and `bias` cells are refused. A supply reaches a cell only through its ring or a strap onto it, so a pin tied to the other supply (the OTA's sense devices have their NMOS drains on `vdd`, and its reference array its top on `vdd`) has no way in yet. Rows that share one guard ring and the wide `vss` segment that DR-18 asks for in the OTA are left for the OTA's layout too.

## Sign-off

`stage` is a cell of `prims_sky130` and `prims_sg13g2`, with DRC, LVS with its pins and device sizes, and extraction with wiring resistance, and both configurations end SIGNOFF PASS with it (runs A1 and A2). LVS compares the devices of the drawn variants against the schematic's cells, since the variants carry names of their own. `make check` runs the `rings` check on every block as on the cells, so each MOS body of the block must sit in a closed ring of its own ties and within the kit's latch-up distance of one. Its bench (`benches/stage.py`) finds the input level at which the supply current is 10 uA from two sweeps of the input (5 mV steps, then 0.05 mV steps around the crossing), and prints the gain at 1 kHz with `out` unloaded and, from the same operating point, gm of the NMOS fingers over gm of the PMOS fingers. After extraction the transistors carry Magic's names, so the bench finds them by reading the extracted netlist.

The gain of a diode-loaded stage is gm_n / (gm_p + gds_p + gds_n), so it lies a little under the gm ratio, by the load's and the input device's output conductance over gm_p. At tt the extracted gain is 0.990 of the gm ratio on sky130 and 0.961 on sg13g2 (runs A1 and A2), where the output conductance of the units at L = 2 um is larger against their gm. A goal in each configuration holds that quotient between 0.9 and 1.0 at tt, which a factor of 2 or a ratio turned upside down would leave.

| corner | sky130 gain | sky130 gm ratio | sg13g2 gain | sg13g2 gm ratio |
|---|---|---|---|---|
| tt | 1.701 | 1.718 | 1.576 | 1.641 |
| ss | 1.705 | 1.722 | 1.566 | 1.633 |
| ff | 1.698 | 1.715 | 1.587 | 1.649 |
| sf | 1.709 | 1.726 | 1.559 | 1.622 |
| fs | 1.694 | 1.711 | 1.593 | 1.659 |
| ss_hot | 1.652 | 1.670 | 1.401 | 1.468 |
| ff_cold | 1.707 | 1.724 | 1.741 | 1.802 |

The figures are from the extracted blocks of runs A1 and A2 at 1.8 V (sky130) and 1.2 V (sg13g2), with the input near 0.65 V and 0.27 V at tt, where the input device runs in weak inversion. Both devices carry the same current, so the gm ratio is the ratio of their gm/Id. It moves little over the corners on sky130 and spans 1.47 (ss_hot) to 1.80 (ff_cold) on sg13g2.

## Runs

| run | what was run | commit |
|---|---|---|
| A1 | `signoff run -j 3 signoff/prims_sky130.toml` in the work tree, SIGNOFF PASS with the stage block | 22b5dd0 |
| A2 | `signoff run -j 3 signoff/prims_sg13g2.toml` in the work tree, SIGNOFF PASS with the stage block | 22b5dd0 |
| A3 | `signoff run --only drc,lvs` of a scratch configuration on each kit, holding the block built from `tests/cases/block_two_in_a_row.spice` and `block_two_in_a_row.toml`, both items passed | 80339d8 |
| A4 | `signoff run --only drc,lvs` of a scratch configuration on sky130, holding the block built from `tests/cases/block_stack.spice` and `block_stack.toml`, both items passed | 82d13b9 |
| A5 | `signoff run --only drc,lvs` of a scratch configuration on each kit, holding the blocks built from `tests/cases/block_three_rows.*` and from `block_two_loads.*`, all items passed | cc5223e |
| A6 | the same for `tests/cases/block_wide_loads.*`, two input devices in the lower row and a `vdd` spine, both items passed on each kit | 24f03ec |
