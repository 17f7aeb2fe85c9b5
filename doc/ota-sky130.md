# OTA on sky130

The OTA is a fully differential folded cascode with an NMOS input pair, continuous-time common-mode feedback through a replica branch, and a bias that follows the process. It runs from 1.8 V within 10 % and drives 2 pF on each output. Every instance of its schematic, `blocks/ota/sky130/ota.spice`, is a cell of `cells/sky130.toml` marked `block = "ota"`, drawn by the library's generators. The block is not laid out yet, so every figure below is from the schematic, and the rows are held to the extracted block in a later issue. The figures are from run O4 unless another run is named. Run O6, made after the bias diode became an instance of its own, gave every figure of O4 again to the last digit printed.

| pin | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode at 0.57 vdd |
| `outp`, `outn` | out | differential output, 2 pF each in every bench |
| `vcm` | in | output common-mode target, 0.57 vdd |
| `vdd`, `vss` | supply | 1.8 V within 10 % |

## Circuit

A resistor array from `vdd` into the bias diode sets the reference current, (VDD - VGS)/R, and every current of the block is a copy of it, so gm follows the process as in Bias That Follows the Process (section Hints). The diode is two units of the input pair's shape (W = 4 um, L = 2 um), uncascoded, and an instance of its own (`ota_ndiode`, one device between two dummies in its own ring), so that its length can differ from its copies' only where the schematic says so. The layout places it in the NMOS bias row. Every NMOS device that copies it (the tail, the four CMFB tails and the two feeds) is a device of `ota_nbias` in the same unit. The `tracking` check holds the diode to the length and finger width of the input pair and of each copy, and refuses a cascoded diode or one that shares its instance (`tandemcells/checks/tracking.py`, run by `make check` on every OTA schematic).

The input pair drives the folding nodes `fa` and `fb`, which the PMOS tops feed from `vdd`. PMOS cascodes carry the rest of each top's current to the outputs, and NMOS cascodes hand it to the sinks. The cascodes use a shorter unit of their own (W = 4 um, L = 1 um), because their gate capacitance sits at the folding node. Each cascode gate comes from a stack of six series elements of two cascode units, fed by an uncascoded copy of the reference (an NMOS feed for the PMOS stack, a PMOS feed for the NMOS stack), so no bias current depends on a gate that it sets itself. The stack acts as one long device of the cascode unit, and its gate sits about one saturation voltage past the gate of the device under the cascode, never two gate voltages from a rail.

The common-mode feedback compares each output with `vcm` in a pair whose sources are joined by a res_xhigh_po segment of 8 um, so the sense stays linear out to vod = 0.4 V. The devices at `vcm` draw their current from the drain of a replica top, which is a quarter-scale copy of one half of the main branch in the same units: six top units against 24, the two `vcm` devices' tails (four units) against the sixteen units of half the tail, and one replica sink against four main sinks. Whatever the replica top gives beyond the sense current flows through a replica cascode into the replica sink, whose gate (`rep`) is the gate of the main sinks. When the output common mode rises, the `vcm` devices take less, the replica sink more, and the main sinks pull the outputs down. Because the replica is built of the units it copies and sits at the same drain voltages, the balance holds over the corners, and only random error in the mirrors around the replica moves the common mode. The sinks share the input pair's shape (W = 4 um, L = 2 um). The 20 mismatch samples at tt give a CM error rms of 6.65 mV with these sinks (run D3), about what a sink unit of W = 8 um and L = 4 um gave (6.30 mV in run O1, with both levels at 0.6 vdd). The larger unit's gate capacitance on `rep`, though, put a pole under the CM loop's crossover and left it 40 to 44 deg of margin (run D3).

| instance | cell | devices (units) | unit W/L (um) | current a unit at tt (uA) |
|---|---|---|---|---|
| Xrref | `ota_rref` | reference, 8 segments of 0.35 x 5.5 um in series | | 3.63 |
| Xndiode | `ota_ndiode` | bias diode 2 | 4 / 2 | 1.81 |
| Xnbias | `ota_nbias` | tail 32, CMFB tails 4 x 2, PMOS diode feed 2, PMOS stack feed 4 | 4 / 2 | 1.75 to 1.81 |
| Xpair | `ota_pair` | input pair, 20 a side | 4 / 2 | 1.41 |
| Xptop | `ota_ptop` | PMOS diode 2, tops 24 a side, replica top 6, NMOS stack feed 6 | 4 / 2 | 1.75 to 1.81 |
| Xpcas | `ota_pcas` | PMOS cascodes 4 a side, replica cascode 1 | 4 / 1 | 3.47 |
| Xncas | `ota_ncas` | NMOS cascodes 4 a side, replica cascode 1 | 4 / 1 | 3.47 |
| Xpstack | `ota_pstack` | six series elements of 2 | 4 / 1 | 1.77 |
| Xnstack | `ota_nstack` | six series elements of 2 | 4 / 1 | 2.71 |
| Xsink | `ota_sink` | replica sink 1, main sinks 4 a side | 4 / 2 | 3.47 |
| Xsensep, Xsensen | `ota_sense` | output side 2, `vcm` side 2 | 4 / 2 | 1.75 |
| Xrdeg | `ota_rdeg` | one 0.35 x 8 um segment for each sense pair | | |

The schematic holds 209 transistor instances, and the layout will add a dummy at each end of every row and of the diode, 22 in all, for 231, near the 250 that keeps a sky130 deck's set-up short. One `ac` run, both of its steps with two ngspice set-ups, took 11.2 s by itself (4.2 s for the ramp and 7.0 s for the rest, run O2), and the 419 runs of all five benches 9 min 47 s on seven cores (run O4).

## Levels

The input common mode and `vcm` are both 0.57 vdd. The level is a compromise between the two ends of the output range at the low supply. At the top, an output sits 0.2 V above `vcm`, and a PMOS top and its cascode must fit in what is left of the supply. At the bottom, the CMFB sense device whose gate is on that output leaves its tail a gate voltage below it. The table shows the two rows that bind, the gain with the coefficient at the top of the range at ff_rlow, 125 C and 1.62 V, and the CM error at the bottom of the range at ss, -40 C and 1.62 V (run D2).

| level | gain, vod = 0.4 V, ff_rlow, 125 C, 1.62 V, coefficient | CM error, vod = -0.4 V, ss, -40 C, 1.62 V |
|---|---|---|
| 0.55 vdd | 63.87 dB | 13.86 mV |
| 0.57 vdd | 59.13 dB | 7.77 mV |
| 0.60 vdd | 51.54 dB | 4.90 mV |

The input common mode equals `vcm` so that the pair's tail and the CMFB tails, which copy one diode, stand at nearly the same drain voltage.

## Operating points

The three columns are the typical point and the two ends the block is sized at: the highest current at ff_rlow, 125 C and 1.98 V with the res_xhigh_po coefficient applied, and the lowest UGB at ss_rhigh, 125 C and 1.62 V without it. Each is the operating point that the `ac` bench solved from the end of its ramp (run O4), read again with the devices' own figures.

| quantity | tt, 27 C, 1.8 V | ff_rlow, 125 C, 1.98 V, coefficient | ss_rhigh, 125 C, 1.62 V |
|---|---|---|---|
| supply current (uA) | 126.6 | 227.3 | 98.9 |
| UGB (MHz) | 38.57 | 50.56 | 25.01 |
| bias diode, a unit (uA) | 1.81 | 3.17 | 1.41 |
| input pair, a unit (uA) | 1.41 | 2.51 | 1.10 |
| cascode and sink, a unit (uA) | 3.47 | 6.35 | 2.72 |
| outputs (V) | 1.024 | 1.126 | 0.921 |
| folding node `fa` (V) | 1.579 | 1.652 | 1.390 |
| top, Vds and Vdsat (V) | 0.221, 0.154 | 0.327, 0.230 | 0.230, 0.165 |
| PMOS cascode, Vds and Vdsat (V) | 0.554, 0.160 | 0.526, 0.242 | 0.468, 0.172 |
| sink, Vds and Vdsat (V) | 0.175, 0.119 | 0.269, 0.193 | 0.195, 0.139 |
| replica sink gate `rep` (V) | 0.674 | 0.662 | 0.624 |
| tail node (V) | 0.338 | 0.454 | 0.301 |

## Figures

Every row below holds at every point of the locked corners (tt, ss, ff, sf, fs with typical passives, ss_rhigh and ff_rlow, each at -40, 27 and 125 C and at 1.62, 1.8 and 1.98 V, the output-range rows at vod = -0.4 and 0.4 V, and the rows with the coefficient at -40 and 125 C where the specification says so), and the mismatch row in each of 20 samples at tt, on the schematic (run O4). The margin is the distance from the worst value to the limit.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| `gain` | at least 50 dB | 71.43 dB | ff_rlow, 125 C, 1.62 V | 21.4 dB |
| `ugb` | at least 20 MHz | 25.01 MHz | ss_rhigh, 125 C, 1.62 V | 25.1 % |
| `pm` | at least 55 deg | 67.28 deg | sf, -40 C, 1.62 V | 12.3 deg |
| `cm_error` | at most 25 mV | 2.40 mV | ff_rlow, 125 C, 1.98 V | 22.6 mV |
| `idd` | at most 250 uA | 183.5 uA | ff_rlow, 125 C, 1.98 V | 66.5 uA |
| `cm_error_mismatch` | at most 25 mV in each of 20 samples | 11.43 mV | tt, sample 6 | 13.6 mV |
| `ugb_typ` | at least 20 MHz | 38.57 MHz | tt, 27 C, 1.8 V | |
| `cm_loop_pm` | at least 45 deg | 65.49 deg | ff_rlow, 125 C, 1.62 V | 20.5 deg |
| `gain_swing` | at least 50 dB | 64.19 dB | ff_rlow, 125 C, 1.62 V, vod = -0.4 V | 14.2 dB |
| `cm_error_swing` | at most 25 mV | 9.23 mV | fs, -40 C, 1.62 V, vod = 0.4 V | 15.8 mV |
| `gain_tc` | at least 50 dB | 70.61 dB | ff_rlow, 125 C, 1.62 V | 20.6 dB |
| `ugb_tc` | at least 20 MHz | 27.95 MHz | ss_rhigh, -40 C, 1.62 V | 39.8 % |
| `pm_tc` | at least 55 deg | 67.49 deg | sf, -40 C, 1.62 V | 12.5 deg |
| `cm_error_tc` | at most 25 mV | 2.51 mV | ff_rlow, 125 C, 1.98 V | 22.5 mV |
| `idd_tc` | at most 250 uA | 227.3 uA | ff_rlow, 125 C, 1.98 V | 22.7 uA |
| `gain_swing_tc` | at least 50 dB | 59.13 dB | ff_rlow, 125 C, 1.62 V, vod = -0.4 V | 9.1 dB |
| `cm_error_swing_tc` | at most 25 mV | 7.98 mV | fs, -40 C, 1.62 V, vod = 0.4 V | 17.0 mV |

Over the five transistor corners and temperature at 1.8 V the UGB spans 32.14 to 44.23 MHz, 0.833 to 1.147 of its typical value, and with the coefficient 36.88 to 40.87 MHz, 0.956 to 1.060. The spread goals are judged on the extracted block, so they stay open until the layout exists. Across the 20 mismatch samples the CM error has an rms of 6.65 mV, against the 10 mV that the design aims at, the gain stays within 72.68 to 77.65 dB, the UGB within 37.00 to 39.64 MHz and the phase margin within 68.80 to 70.15 deg, and the offset that the servo applies has a standard deviation of 0.775 mV, the same as the `mc` bench's (see Offset and noise).

The supply current and UGB pull against each other at the two ends. The coefficient raises the current at ff_rlow, 125 C and 1.98 V from 183.5 to 227.3 uA, 1.79 times the typical 126.6 uA, which is why the typical current sits near 127 uA. Extraction is expected to take about a tenth off the UGB, which would leave about 22.5 MHz at the slowest point.

### Output range

With the servo holding vod at -0.4 or 0.4 V, the gain falls most at the fast, hot corner and the low supply, where the larger current raises the saturation voltages of the PMOS top and its cascode at the upper output. It keeps 64.19 dB there, and 59.13 dB with the coefficient, which raises the current further. The CM error at the ends of the range is largest at the cold fs and ss corners and the low supply, where the sense device on the lower output leaves its tail the least voltage, and stays at 9.23 mV. The two numbers pull against each other through the level of `vcm` (see Levels).

### Common-mode loop

The `cmloop` bench breaks the loop at the drains of the `vcm`-side sense devices, which are high-impedance current sources into the low-impedance replica node `rt`, and combines a voltage injection and a current injection there (Middlebrook's double injection). The loop crosses 0 dB between 4.15 MHz (ss_rhigh, 125 C, 1.62 V) and 6.25 MHz (ff_rlow, 125 C, 1.98 V) of the three plotted points, with 65.5 deg or more of margin at every point. Its dominant pole is at the outputs, and the next one at `rep`, the sink gates driven by the replica sink.

A second reading at tt steps `vcm` by 5 mV with the loop closed, reads the overshoot of the output common mode (1.7 %) and maps it through the second-order relation to a margin of 69.5 deg, against the bench's 68.2 deg (`studies/ota/cm_step.py`, held within 10 deg in CI). The step is in `vcm` rather than a current into the outputs, because a current step reaches the common mode through the output impedance over 1 + T, where the loop's poles past the outputs act as zeros, so the second-order relation does not hold for it.

### Bode plots

![differential gain at tt and the two sizing ends](ota-sky130-bode-ac.svg)

![CM loop gain at tt, ff_rlow and ss_rhigh](ota-sky130-bode-cmloop.svg)

`studies/ota/bode.py` draws both from the `bode.txt` and `cmloop.txt` that the benches write in their run folders of run O4. The differential gain at ff_rlow is the `ac_tc` run, with the coefficient, and the CM loop there the `cmloop` run, without it.

### UGB by hand

A second reading of the UGB at tt takes gm of one side of the input pair (537.1 uS, 20 units) over the capacitance at `outn` (2093.7 fF: the 2 pF load, 3.9 fF of PMOS and 6.1 fF of NMOS cascode drains, and 83.7 fF of the two sense gates) from the bench's own operating point. It gives 40.83 MHz against the bench's 38.57 MHz, a ratio of 1.059, because the folding-node pole and the sense devices' source follow take a little off the single-pole figure (`studies/ota/ugb_hand.py`). CI holds that ratio within 25 %, which a factor of 2 either way or a lost load would fail.

### Offset and noise

| row | figure | where | run |
|---|---|---|---|
| `offset_sigma` | 0.775 mV | tt, standard deviation over 20 mismatch samples | O6 |
| `noise` | 23.85 nV/rtHz | tt, 27 C, 1.8 V, at 100 kHz | O6 |
| `cm_error_mismatch` | 11.43 mV worst, 6.65 mV rms | tt, 20 mismatch samples | O6 |

Both offset and noise are stretch rows, printed without a limit. The offset is the input difference that the servo of the `mc` bench applies to balance the outputs in each sample. The same 20 samples give the CM error of `cm_error_mismatch`, because signoff draws each sample from its own fixed seed.

The input-referred noise falls from 133 nV/rtHz at 1 kHz to 51.9 at 10 kHz, 23.85 at 100 kHz, 16.3 at 1 MHz and 14.9 at 10 MHz (the spectrum that the `noise` bench writes, run O6). At 100 kHz about 60 % of the noise power is still flicker noise, most of it from the input pair and the sinks, so this row is set more by the units' gate area than by their current.

We check both figures against a second reading built from the units (`studies/ota/noise_hand.py` and `studies/ota/offset_hand.py`, run by `make check` after the signoff runs). One unit each of the input pair, the PMOS tops and the main sinks is held alone at the terminal voltages of the `ac` bench's operating point, so it draws the OTA's own unit current. Its drain noise density at 100 kHz and, over 200 instances with mismatch, the standard deviation of its current are then combined by hand over the unit counts of each side (20, 24 and 4) and referred to the input through gm of one side of the pair (537.1 uS). The cascodes, the bias and the CMFB add under 1 % of the differential noise at 3 MHz, where the pair gives 49 %, the sinks 22 % and the tops 20 % of the power (run N2), and only common-mode errors, so they are left out. The table gives the units as the two scripts printed them in run O6.

| unit | count a side | current (uA) | gm (uS) | drain noise at 100 kHz (A2/Hz) | gamma at 10 MHz | current sigma (nA) |
|---|---|---|---|---|---|---|
| input pair | 20 | 1.405 | 26.85 | 2.340e-24 | 1.95 | 35.9 |
| PMOS top | 24 | 1.750 | 18.77 | 3.508e-25 | 0.91 | 42.3 |
| sink | 4 | 3.472 | 50.70 | 6.055e-24 | 2.14 | 65.4 |

The sum gives 23.47 nV/rtHz against the bench's 23.85, 1.6 % below, and an offset sigma of 0.772 mV against the bench's 0.775 (run O6). CI holds the noise within 20 % and the offset within 40 %, because 20 samples leave the bench's sigma a standard error near 16 %, and both limits still fail a factor of 2. Note that the kit's NMOS units read a thermal noise factor near 2 rather than the 2/3 of a long channel, so a hand figure of 4kT(2/3)gm would come out at about two thirds of the bench's thermal floor. The PMOS tops carry the largest current error a unit (2.25 mV referred to their own gate against the pair's 1.34 mV), and they add about half of the offset variance, the pair 30 % and the sinks 20 %.

## Benches

The `ac` bench is `benches/sky130/ota_ac.sp`, run by `benches/twostep.py`. Its first step ramps the supply, `vcm` and the input level from zero in 20 us with the servo in unity feedback, and writes every node at the end, the models' internal resistor nodes included, as a `.nodeset`. The second step solves the operating point from that start with the servo (an integrator with a DC gain of 1e6) holding vod at its target, then holds the servo at that value, reads gain, UGB and phase margin from an AC sweep, and ramps the supply again from zero to read the CM error and the supply current 200 us later. A run in which any node of the block lies more than 0.3 V outside the rails, or whose vod ends more than 3 mV from its target, prints no figure, so its rows fail.

The `swing` bench is the same deck with vod from the rows, and the `ac` bench passes vod = 0 on its command line. The `mc` and `noise` benches run measurement blocks of their own (`benches/sky130/ota_mc.sp` and `ota_noise.sp`) on the circuit and ramp of the `ac` deck (`benches/twostep.py --circuit`). Each solves the balanced operating point from the ramp's end. `mc` prints the servo's input difference, and `noise` holds the servo, takes `vacp` alone as the input (it moves inp - inn one for one) and prints the input-referred density of a noise analysis at 100 kHz, with the spectrum from 1 kHz to 10 MHz written beside it. The `ac_tc` and `swing_tc` benches run the deck through `benches/sky130/xhigh_tc.py --twostep` on a copy of the netlist whose res_xhigh_po bodies are scaled to the coefficient at the run's temperature and resistor corner. The `cmloop` bench (`benches/cmloop.py`) breaks the CM loop on its own copy of the netlist and runs the measurement block of `benches/sky130/ota_cmloop.sp` on the circuit and ramp of the `ac` deck, through the same two steps.

The res_xhigh_po model has a second solution with a body more than 100 V across, and a ramp can step into it. Both ramps therefore hold their time steps under 50 ns (20 ns in the first), and a run that still ends there, with a degeneration node near 140 V, is made again with the ramps' steps at 0.4 and then 0.16 of that. Four runs of O4 took the second try, all at ss_rhigh, -40 C and 1.8 V (`ac`, `cmloop` and both `swing` runs), and none needed the third. A run that lands there every time prints no figure.

## Runs

| run | what was run | commit |
|---|---|---|
| O1 | `signoff run -j 7 signoff/ota_sky130.toml` in the work tree: `ac` and `ac_tc` at 63 points and `ac` in 20 mismatch samples at tt, on the schematic, with W = 8, L = 4 um sinks and both levels at 0.6 vdd, SIGNOFF OPEN with every schematic item met | 7c696cb |
| O4 | `signoff run -j 7 signoff/ota_sky130.toml` in the work tree: `ac`, `ac_tc`, `cmloop`, `swing` and `swing_tc` at their points and `ac` in 20 mismatch samples at tt, on the schematic, SIGNOFF OPEN with every schematic item met; then `studies/ota/ugb_hand.py`, `studies/ota/cm_step.py` and `studies/ota/bode.py` on its values and run folders | d899485 |
| D2 | the `ac` deck with vod = 0.4 V on the coefficient's netlist copy at ff_rlow, 125 C and 1.62 V, and with vod = -0.4 V at ss, -40 C and 1.62 V, with both levels at 0.55, 0.57 and 0.60 vdd, through `benches/twostep.py` with signoff's ngspice settings, outside signoff | d899485 |
| D3 | the `cmloop` bench at tt, ss, ss_rhigh and ff_rlow on the design of 86cb2b4 with W = 8, L = 4 um sinks and again with W = 4, L = 2 um, and the `ac` bench in 20 mismatch samples at tt with W = 4, L = 2 um sinks, through the benches' drivers with signoff's ngspice settings, outside signoff | 86cb2b4 |
| O2 | `signoff sim signoff/ota_sky130.toml ac --corner tt --schematic --samples 0 --at temp=27 --at vdd=1.8` alone, then each ngspice step of its run folder timed by itself | 7c696cb |
| N2 | the measure deck of a `noise` run at tt, its analysis moved to 3 MHz alone, and the noise of every device printed and summed by device, outside signoff | 5d296eb |
| O6 | `make check` in the work tree: `ac`, `ac_tc`, `cmloop`, `swing` and `swing_tc` at their points, `ac` and `mc` in 20 mismatch samples at tt and `noise` at tt, on the schematic with the bias diode as its own instance, SIGNOFF OPEN with every schematic item met and both faults caught; then `studies/ota/ugb_hand.py`, `cm_step.py`, `noise_hand.py` and `offset_hand.py` on its values | f95ca01 |
