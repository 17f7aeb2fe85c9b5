# CI time budget

CI must end within 60 minutes on a 2-core machine. With both kits it takes about a minute and a quarter, most of it the installation of the virtual environment and the two sign-off runs.

| what | time | run |
|---|---|---|
| `.ci/run` on a fresh clone, 8 cores | 23.9 s wall | C1 |
| `.ci/run` on a fresh clone, held to 2 cores with `taskset -c 0,1` | 30.1 s wall | C2 |
| `.ci/run` on a fresh clone with the mirrors and the rings check, 8 cores | 37.1 s wall | C3 |
| `.ci/run` on a fresh clone with both kits and the sg13g2_rules check, 8 cores | 73 s wall | C4 |
| `signoff run signoff/prims_sky130.toml`, drc, lvs, pex and spec of six cells | about 5 s | S1 |
| `make bench`, all six sky130 cells drawn and written | 51.1 ms (sum of the medians of five builds) | B1 |
| `.ci/run` on a fresh clone with the bias cells and their 63-point rows on both kits, held to 2 cores with `taskset -c 0,1` | 212 s wall | T6 |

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

## Runs

| run | what was run | commit |
|---|---|---|
| C1 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | b16e9d1 |
| C2 | the same under `taskset -c 0,1` | b16e9d1 |
| S1 | the `signoff run` inside C1 | b16e9d1 |
| B1 | `make bench` in the work tree | b16e9d1 |
| C3 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | 0b4aa3f |
| S2 | the `signoff run` inside C3 | 0b4aa3f |
| C4 | `env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone with a copy of shared/ beside it, 8 cores | 60d0277 |
| S3, S4 | the two `signoff run -j 4` inside C4, prims_sky130 and prims_sg13g2 side by side | 60d0277 |
| T6 | `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a copy of shared/ beside it | aa54503 |
