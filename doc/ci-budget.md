# CI time budget

CI must end within 60 minutes on a 2-core machine. With both kits and the resistor arrays it takes about a minute and a half (run C5), most of it the installation of the virtual environment and the two sign-off runs. With the MIM arrays it takes a little over three minutes on two cores (run K4), where the unit tests take 98 s. The slowest tests are the eight bench runs on copies of the project that the `segment_value` and `cap_value` tests make. Held to two cores, with the channel cells and their faults added, it took 2 minutes 45 s (run H5).

| what | time | run |
|---|---|---|
| `.ci/run` on a fresh clone, 8 cores | 23.9 s wall | C1 |
| `.ci/run` on a fresh clone, held to 2 cores with `taskset -c 0,1` | 30.1 s wall | C2 |
| `.ci/run` on a fresh clone with the mirrors and the rings check, 8 cores | 37.1 s wall | C3 |
| `.ci/run` on a fresh clone with both kits and the sg13g2_rules check, 8 cores | 73 s wall | C4 |
| `.ci/run` on a fresh clone with the resistor arrays, both kits, 8 cores | 87.2 s wall | C5 |
| `.ci/run` on a fresh clone with the MIM arrays, both kits, held to 2 cores with `taskset -c 0,1` | 187 s wall | K4 |
| `.ci/run` on a fresh clone with the channel cells and their faults, both kits, held to 2 cores with `taskset -c 0,1` | 165.2 s wall | H5 |
| `.ci/run` on a fresh clone with the bias cells and their 63-point rows on both kits, held to 2 cores with `taskset -c 0,1` | 212 s wall | T6 |
| `.ci/run` on a fresh clone with all twenty cells of each kit, 8 cores | 134.1 s wall | C8 |
| `.ci/run` on a fresh clone with the sky130 OTA's `ac` and `ac_tc` benches beside both prims configurations, 8 cores | 11 min 16 s wall, 36 min 27 s user | C12 |
| the same, at the end of the `ac` benches' work | 12 min 26 s wall, 34 min 24 s user | C13 |
| `.ci/run` on a fresh clone with the OTA's `mc` and `noise` benches and its two faults, the OTA with every core, 8 cores | 934 s wall | C18 |
| `.ci/run` on a fresh clone with the stage block and the block assembler, held to 2 cores with `taskset -c 0,1` | 2952 s wall | C23 |
| `signoff run signoff/prims_sky130.toml`, drc, lvs, pex and spec of six cells | about 5 s | S1 |
| `make bench`, all six sky130 cells drawn and written | 51.1 ms (sum of the medians of five builds) | B1 |

The six cells build in well under the 5 s asked for. Per cell, `make bench` in run B1 gave these medians:

| cell | median (ms) |
|---|---|
| ring_s | 5.6 |
| ring_m | 5.4 |
| ring_l | 9.5 |
| pair_s | 8.5 |
| pair_m | 9.8 |
| pair_l | 12.4 |

`make bench` is a benchmark and no test holds it to a time.

## The OTA's benches

Each of the sky130 OTA's benches runs in two ngspice set-ups, the supply ramp that starts the solve and then the operating point, the AC sweep and the held ramp. The time goes into the two transients, whose steps are held under 20 ns and 50 ns so that the res_xhigh_po model can't be stepped into its false state. A run that still lands there is made again with finer steps, which took 26 s for one point instead of 11 s, and four of the 419 runs of O4 did so.

| bench | runs a stage | one run at tt, 27 C, 1.8 V | run |
|---|---|---|---|
| `ac` | 63, and 20 mismatch samples | 11.2 s (4.2 s ramp, 7.0 s the rest) | O2 |
| `ac_tc` | 63 | about the same as `ac` | O4 |
| `swing` | 126 | 9.3 s | O5 |
| `swing_tc` | 84 | about the same as `swing` | O4 |
| `cmloop` | 63 | 9.2 s | O5 |
| `mc` | 20 mismatch samples | 3.3 s | O6 |
| `noise` | 1 | 3.4 s | O6 |
| fault `cmfb_polarity` | 63 `ac` runs on the patched copy | 273 s for all 63 at `-j 2` | O6 |

One stage of the sky130 OTA is 419 runs, which took 9 min 47 s on seven cores with 65 min of CPU (run O4). That is the longest part of CI, ahead of the two prims configurations that run beside it. The `mc` and `noise` benches solve the operating point only, with no AC sweep and no second ramp, so a run takes about a third of an `ac` run. The `cmfb_polarity` fault reruns the `cm_error` row at its 63 points on the patched copy, and signoff gives it half the configuration's cores. With them a stage is 440 runs and the fault 63 more. In run O6 (`make check` in the work tree, 8 cores) the OTA's spec check took 1024 s at `-j 4` and the faults check 273 s after it, and the whole of `make check` took 24 min 48 s. That is about 77 min of CPU for the OTA alone, so on two cores, where half the cores is one job, it would run well past the hour. The OTA therefore takes every core from now on, while each prims configuration still takes a quarter for the few minutes that it runs beside it. Held to two cores with `taskset -c 0,1`, a fresh clone passed `.ci/run` in 49 min 12 s (run C23), of which the OTA's spec check took 2184 s and its faults check 554 s at `-j 2`. That leaves under 11 minutes of the hour for the extracted block, whose runs will be slower. The first thing to win back is the transients' step limit, which roughly halved the CPU time (25 against 55 min) when the steps were allowed 50 and 150 ns, but then four of 356 runs landed in the false state (run D4).

## Runs

| run | what was run | commit |
|---|---|---|
| C1 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | b16e9d1 |
| O6 | `make check` in the work tree, 8 cores (the run of `doc/ota-sky130.md`) | f95ca01 |
| C23 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it: both prims SIGNOFF PASS with the stage block, ota_sky130 SIGNOFF OPEN with every schematic item met and both faults caught | 447125d |
| C18 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores: OTA spec 578 s and faults 152 s, both prims SIGNOFF PASS, ota_sky130 SIGNOFF OPEN with every schematic item met | 051dce4 |
| C2 | the same under `taskset -c 0,1` | b16e9d1 |
| S1 | the `signoff run` inside C1 | b16e9d1 |
| B1 | `make bench` in the work tree | b16e9d1 |
| C3 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | 0b4aa3f |
| S2 | the `signoff run` inside C3 | 0b4aa3f |
| C4 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | 60d0277 |
| S3, S4 | the two `signoff run -j 4` inside C4, prims_sky130 and prims_sg13g2 side by side | 60d0277 |
| C5 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | f546348 |
| S5, S6 | the two `signoff run -j 4` inside C5, prims_sky130 and prims_sg13g2 side by side | f546348 |
| O1 | `signoff run -j 7 signoff/ota_sky130.toml` in the work tree | 7c696cb |
| O2 | `signoff sim signoff/ota_sky130.toml ac --corner tt --schematic --samples 0 --at temp=27 --at vdd=1.8` alone, then each ngspice step of its run folder timed by itself | 7c696cb |
| C12 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | 7c696cb |
| C13 | the same | 846ff7b |
| O4 | `signoff run -j 7 signoff/ota_sky130.toml` in the work tree, all five benches | d899485 |
| D4 | the `ac`, `ac_tc`, `swing` and `swing_tc` points and 20 mismatch samples through `benches/twostep.py` with signoff's ngspice settings, outside signoff, once with the deck's step limits of 20 and 50 ns and once with 50 and 150 ns | 86cb2b4 |
| O5 | `signoff sim -j 1 signoff/ota_sky130.toml BENCH --corner tt --schematic --samples 0 --at temp=27 --at vdd=1.8` for `cmloop` and `swing` (at vod = 0.4 V), each timed alone | 5a5729f |
| K4 | `env HOME=<empty folder> CI=true bash .ci/run` under `taskset -c 0,1` on a fresh clone with a copy of shared/ beside it | 0207bd3 |
| H4 | `make bench` in the work tree | 891993b |
| H5 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | 3fb55cb |
| T6 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | aa54503 |
| C8 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores, after the three branches were merged | 1cdfbba |
