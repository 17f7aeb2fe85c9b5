# Design-review findings

The design review of the plan found twelve failing cases, DR-1 to DR-12. This table keeps each one with the test or run that shows it handled, or the part of the work that will handle it. A finding whose part is not built yet stays open, and that part has its own row in `signoff/pending`.

| id | finding | state | shown by, or handled in |
|---|---|---|---|
| DR-1 | A supply tie on a pin that is only a met2 stub facing a channel floats, since supplies never enter a channel. | partly | The bulk ties and the dummies of every MOS cell reach the ring through met1 rail straps inside the cell, and LVS matches all six sky130 cells in run S1. Pins that the cell table marks as rail ties, drawn as straps onto the row rail, come with the mirror issue (rail straps). |
| DR-2 | A bias whose cascode gates are fed through the cascodes they set can settle with every current at zero. | open | The OTA (`brief:block:ota_sky130`, `brief:block:ota_sg13g2`): a plain resistor into a plain diode, and the supply-ramp transient of the `ac` bench. |
| DR-3 | A CMFB sense pair at half the supply has no headroom at ss, -40 C and 1.08 V on sg13g2. | open | The OTA datasheets, which give `vcm` as a fixed fraction of `vdd` per kit. |
| DR-4 | The open-loop `ac` bench rails both outputs under mismatch. | open | The OTA's `ac` bench with its DC servo far below 1 Hz. |
| DR-5 | Swapping `outp` and `outn` at the sense inputs is no polarity fault, and `.op` finds the balanced point of an unstable loop. | open | `brief:fault:cmfb_polarity`: the patch exchanges the sensed common mode and `vcm`, read after the supply ramp. |
| DR-6 | A bias diode that is a unit of the mirror array always equals its neighbours, so the tracking check proves nothing. | open | The uncascoded unit option of the mirror issue, and the `tracking` check (`brief:check:tracking`). |
| DR-7 | Without `faults` rows in the pending list, a fault whose aimed row still fails would fail CI. | held | The `faults` rows of `prims_sg13g2`, `ota_sky130` and `ota_sg13g2` stay in `signoff/pending`. The `prims_sky130:faults` row was dropped because that configuration plants no fault yet, and its `faults` check is N/A in run S1. |
| DR-8 | Sized at typical, the supply current reaches about 244 uA at ff_rlow, 125 C, 1.98 V. | open | The OTA, sized at both extremes, with current and UGB at both points in its datasheet. |
| DR-9 | Cascode gates from stacks of two diodes do not fit in 1.62 V. | open | The cascode gate pin of the mirror (mirror issue), biased one saturation voltage above the mirror devices. |
| DR-10 | Magic's resistance extraction can fail on cells with no transistor, which would leave `pex` open for good. | partly | The MOS cells are extracted with `parasitics = "rc"` (`signoff/prims_sky130.toml`), and `pex` passes on all six sky130 cells in run S1. The resistor, capacitor and channel cells keep `"c"` when they are drawn (`brief:cell:res_*`, `cap_*`, `channel_*`). |
| DR-11 | Removing a floorplan ring around a row of pairs is caught by nothing. | open | The `rings` check (`brief:check:rings`) and `brief:fault:guard_ring_removed`, which removes the only ring around a row of mirror devices. |
| DR-12 | ngspice drops the temperature coefficient of the sky130 res_xhigh_po body. | open | The crossing study (`brief:study:crossings`) and the OTA budget, with the coefficient applied by hand. |

Runs S1 and C1 are named in [ci-budget.md](ci-budget.md).
