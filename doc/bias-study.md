# Bias study

Every current of the OTA is a copy of one reference, a resistor array from `vdd` into a diode-connected NMOS unit of the OTA's own unit shape (Bias That Follows the Process, section Hints). The diode's gate voltage moves with the threshold voltage, so the reference holds the unit near one current density at every corner and the gm of each copy follows the process. The cell `bias_track` holds that array and diode and one copy unit, whose drain is the pin `iout`. Its peer `bias_divider` is where the same document starts (section Examples): the same array and copy unit, with the diode replaced by a second array to `vss`, so the copy's gate sits at a fixed fraction of the supply. The divider is tuned so that both cells deliver the same current at tt, 27 C and the nominal supply.

## Unit shape and reference current

| kit | unit W x L (um) | array from vdd | diode current at tt (uA) | copy current at tt (uA) | copy gm at tt (uS) | gm/Id (1/V) | units for 500 uS |
|---|---|---|---|---|---|---|---|
| sky130 | 2.5 x 1 | 8 x 0.35 x 6.4 um, 376 kohm by hand | 3.01 | 3.24 | 50.1 | 15.5 | 10 |
| sg13g2 | 2.5 x 2 | 16 x 0.5 x 34 um, 278 kohm by hand | 3.09 | 3.76 | 47.2 | 12.6 | 11 |

The currents and gm are from run T4 on sky130 and run T5 on sg13g2.

Both kits use W = 2.5 um, the finger of the mirrors, which is wide enough for the five straps of a mirror row with its bias diode (2.01 um on sky130, 2.29 um on sg13g2). The length is the one at which the plan's folded-cascode probes met their gain rows, 1 um on sky130 (single-finger units, which the sky130 models simulate where some multi-finger shapes stop) and 2 um on sg13g2. Every NMOS unit of the OTA takes this shape.

The reference is one unit's current, so every current of the OTA is a whole number of units and the reference branch costs one unit. The unit then runs in moderate inversion, where gm per current is high and the gate voltage low. An input device of 500 uS (35 MHz into 2.3 pF) takes the number of units in the last column.

The copy's drain sits higher than the diode's, so the copy carries more than the diode: 1.08 times at tt on sky130 (run T4) and 1.22 times at tt on sg13g2 (run T5). A copy in the OTA carries the diode's current only where a cascode holds its drain near the diode's gate voltage.

The `bias` bench holds the copy drain at the OTA's folding-node voltage (0.3 V under `vdd` on sky130, 0.25 V on sg13g2) and prints the copy current, and its gm from a small-signal run with an AC current into the gate node. Its stretch rows run at the five transistor corners with typical passives and at the two passive corners, each at -40, 27 and 125 C and at the nominal supply and 10 % either side. The passive corners are the configurations' `ss_hot` and `ff_cold` with the temperature and supply that each row sets, so they stand for ss_rhigh and ff_rlow here.

## Results

The spread set is that of the OTA's UGB spread goal: the five transistor corners with typical passives over temperature, at the nominal supply. The goal holds the UGB within 0.7 and 1.3 of its typical value, and the UGB follows the gm of the input devices, which run at the current density of the copy. The tables give the smallest and largest value of each figure over its value at tt, 27 C and the nominal supply, over all 63 points and over the spread set.

On sky130 (run T4), the tracking cell keeps gm within the window (0.847 to 1.159 of typical), and the divider does not keep gm within the window (0.368 to 1.510 of typical). Over the spread set the tracking cell's current stays within 0.946 to 1.061 of typical while its gm spans 0.847 to 1.159.

| cell | figure | at tt, 27 C | smallest / tt | largest / tt | spread set, smallest / tt | spread set, largest / tt | in 0.7 to 1.3 |
|---|---|---|---|---|---|---|---|
| track | current | 3.24 uA | 0.699 (ss_rhigh, -40 C, 1.62 V) | 1.407 (ff_rlow, 125 C, 1.98 V) | 0.946 (fs, -40 C, 1.8 V) | 1.061 (sf, 125 C, 1.8 V) | yes |
| track | gm | 50.1 uS | 0.679 (ss_rhigh, 125 C, 1.62 V) | 1.448 (ff_rlow, -40 C, 1.98 V) | 0.847 (fs, 125 C, 1.8 V) | 1.159 (sf, -40 C, 1.8 V) | yes |
| divider | current | 3.24 uA | 0.045 (fs, -40 C, 1.62 V) | 4.279 (sf, 125 C, 1.98 V) | 0.249 (fs, -40 C, 1.8 V) | 2.371 (sf, 125 C, 1.8 V) | no |
| divider | gm | 50.3 uS | 0.079 (fs, -40 C, 1.62 V) | 2.230 (sf, -40 C, 1.98 V) | 0.368 (fs, -40 C, 1.8 V) | 1.510 (sf, 125 C, 1.8 V) | no |

With the res_xhigh_po coefficient applied (run T4), the tracking cell keeps gm within the window (0.979 to 1.037 of typical), and the divider does not keep gm within the window (0.369 to 1.509 of typical). Over the spread set the tracking cell's current stays within 0.813 to 1.326 of typical while its gm spans 0.979 to 1.037.

| cell | figure | at tt, 27 C | smallest / tt | largest / tt | spread set, smallest / tt | spread set, largest / tt | in 0.7 to 1.3 |
|---|---|---|---|---|---|---|---|
| track | current | 3.25 uA | 0.596 (ss_rhigh, -40 C, 1.62 V) | 1.729 (ff_rlow, 125 C, 1.98 V) | 0.813 (fs, -40 C, 1.8 V) | 1.326 (sf, 125 C, 1.8 V) | no |
| track | gm | 50.3 uS | 0.770 (ss_rhigh, -40 C, 1.62 V) | 1.306 (ff_rlow, -40 C, 1.98 V) | 0.979 (fs, 27 C, 1.8 V) | 1.037 (ff, 125 C, 1.8 V) | yes |
| divider | current | 3.24 uA | 0.045 (fs, -40 C, 1.62 V) | 4.276 (sf, 125 C, 1.98 V) | 0.249 (fs, -40 C, 1.8 V) | 2.369 (sf, 125 C, 1.8 V) | no |
| divider | gm | 50.3 uS | 0.079 (fs, -40 C, 1.62 V) | 2.231 (sf, -40 C, 1.98 V) | 0.369 (fs, -40 C, 1.8 V) | 1.509 (sf, 125 C, 1.8 V) | no |

On sg13g2 (run T5), the tracking cell does not keep gm within the window (0.718 to 1.305 of typical), and the divider does not keep gm within the window (0.533 to 1.487 of typical). Over the spread set the tracking cell's current stays within 0.937 to 1.058 of typical while its gm spans 0.718 to 1.305.

| cell | figure | at tt, 27 C | smallest / tt | largest / tt | spread set, smallest / tt | spread set, largest / tt | in 0.7 to 1.3 |
|---|---|---|---|---|---|---|---|
| track | current | 3.76 uA | 0.728 (ss_rhigh, -40 C, 1.08 V) | 1.323 (ff_rlow, -40 C, 1.32 V) | 0.937 (ss, -40 C, 1.2 V) | 1.058 (ff, 125 C, 1.2 V) | yes |
| track | gm | 47.2 uS | 0.622 (ss_rhigh, 125 C, 1.08 V) | 1.500 (ff_rlow, -40 C, 1.32 V) | 0.718 (ss, 125 C, 1.2 V) | 1.305 (ff, -40 C, 1.2 V) | no |
| divider | current | 3.76 uA | 0.104 (ss_rhigh, -40 C, 1.08 V) | 2.543 (ff_rlow, 125 C, 1.32 V) | 0.278 (ss, -40 C, 1.2 V) | 1.976 (ff, 125 C, 1.2 V) | no |
| divider | gm | 47.3 uS | 0.257 (ss_rhigh, -40 C, 1.08 V) | 1.970 (ff_rlow, -40 C, 1.32 V) | 0.533 (ss, -40 C, 1.2 V) | 1.487 (ff, -40 C, 1.2 V) | no |

![gm over the corners, both cells and kits](bias-study-gm.svg)

The plot gives the gm of both cells over its typical value at every point, grouped by corner, with the window of the UGB spread shaded. On sky130 the tracking cell is also shown with the resistor coefficient applied.

## Hand check of gm

One bare unit of the copy's shape, with its drain at the bench's voltage, is swept in gate voltage with the models of the tt run. Where it carries the copy's current, its gm/Id is the slope of ln Id over 10 mV, and the current times that gm/Id is the hand figure of gm. The study fails where the bench's gm differs from it by more than 15 %.

| kit | copy current at tt (uA) | unit's gate voltage (V) | gm/Id (1/V) | hand gm (uS) | bench gm (uS) | bench / hand |
|---|---|---|---|---|---|---|
| sky130 | 3.237 | 0.6687 | 15.63 | 50.6 | 50.08 | 0.990 |
| sg13g2 | 3.763 | 0.3362 | 12.59 | 47.38 | 47.22 | 0.997 |

## Every corner

### sky130

From run T4.

| corner | temp (C) | vdd (V) | track current (uA) | / tt | track gm (uS) | / tt | divider current (uA) | / tt | divider gm (uS) | / tt |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 2.63 | 0.812 | 49.5 | 0.988 | 0.329 | 0.102 | 8.31 | 0.165 |
| tt | -40 | 1.8 | 3.15 | 0.975 | 56.8 | 1.134 | 1.59 | 0.490 | 33.1 | 0.658 |
| tt | -40 | 1.98 | 3.69 | 1.141 | 63.8 | 1.273 | 5.45 | 1.683 | 84.4 | 1.676 |
| tt | 27 | 1.62 | 2.72 | 0.841 | 44 | 0.879 | 0.975 | 0.301 | 19.2 | 0.382 |
| tt | 27 | 1.8 | 3.24 | 1.000 | 50.1 | 1.000 | 3.24 | 1.000 | 50.3 | 1.000 |
| tt | 27 | 1.98 | 3.76 | 1.163 | 55.8 | 1.115 | 8.06 | 2.488 | 92.5 | 1.838 |
| tt | 125 | 1.62 | 2.84 | 0.876 | 38.3 | 0.765 | 2.35 | 0.724 | 33.2 | 0.660 |
| tt | 125 | 1.8 | 3.34 | 1.033 | 43.3 | 0.865 | 5.54 | 1.711 | 61.8 | 1.229 |
| tt | 125 | 1.98 | 3.86 | 1.193 | 48.1 | 0.961 | 10.8 | 3.329 | 92.1 | 1.831 |
| ss | -40 | 1.62 | 2.57 | 0.795 | 48.3 | 0.965 | 0.206 | 0.064 | 5.42 | 0.108 |
| ss | -40 | 1.8 | 3.1 | 0.957 | 55.6 | 1.109 | 1.07 | 0.331 | 23.7 | 0.470 |
| ss | -40 | 1.98 | 3.63 | 1.122 | 62.5 | 1.247 | 4.03 | 1.243 | 67.7 | 1.345 |
| ss | 27 | 1.62 | 2.67 | 0.823 | 43.1 | 0.860 | 0.675 | 0.209 | 13.9 | 0.276 |
| ss | 27 | 1.8 | 3.18 | 0.982 | 49 | 0.979 | 2.4 | 0.742 | 39.9 | 0.794 |
| ss | 27 | 1.98 | 3.7 | 1.144 | 54.7 | 1.092 | 6.4 | 1.978 | 79.4 | 1.577 |
| ss | 125 | 1.62 | 2.78 | 0.859 | 37.5 | 0.748 | 1.79 | 0.554 | 26.6 | 0.529 |
| ss | 125 | 1.8 | 3.29 | 1.015 | 42.4 | 0.847 | 4.45 | 1.373 | 52.8 | 1.049 |
| ss | 125 | 1.98 | 3.8 | 1.174 | 47.1 | 0.941 | 9.04 | 2.792 | 82.4 | 1.638 |
| ff | -40 | 1.62 | 2.69 | 0.830 | 50.6 | 1.011 | 0.515 | 0.159 | 12.5 | 0.248 |
| ff | -40 | 1.8 | 3.21 | 0.993 | 58 | 1.158 | 2.3 | 0.710 | 45 | 0.894 |
| ff | -40 | 1.98 | 3.75 | 1.160 | 65.1 | 1.299 | 7.21 | 2.227 | 103 | 2.039 |
| ff | 27 | 1.62 | 2.78 | 0.858 | 45 | 0.899 | 1.38 | 0.428 | 26 | 0.517 |
| ff | 27 | 1.8 | 3.3 | 1.018 | 51.1 | 1.021 | 4.28 | 1.323 | 62 | 1.232 |
| ff | 27 | 1.98 | 3.82 | 1.182 | 57 | 1.137 | 9.98 | 3.084 | 106 | 2.112 |
| ff | 125 | 1.62 | 2.89 | 0.894 | 39.2 | 0.782 | 3.03 | 0.936 | 40.8 | 0.810 |
| ff | 125 | 1.8 | 3.4 | 1.051 | 44.3 | 0.884 | 6.82 | 2.106 | 71.4 | 1.419 |
| ff | 125 | 1.98 | 3.92 | 1.212 | 49.1 | 0.980 | 12.7 | 3.932 | 102 | 2.029 |
| sf | -40 | 1.62 | 2.72 | 0.840 | 50.8 | 1.014 | 0.696 | 0.215 | 16.3 | 0.324 |
| sf | -40 | 1.8 | 3.25 | 1.004 | 58 | 1.159 | 2.91 | 0.898 | 53.7 | 1.066 |
| sf | -40 | 1.98 | 3.79 | 1.170 | 65 | 1.297 | 8.47 | 2.616 | 112 | 2.230 |
| sf | 27 | 1.62 | 2.81 | 0.868 | 45.1 | 0.901 | 1.74 | 0.538 | 31.2 | 0.620 |
| sf | 27 | 1.8 | 3.33 | 1.029 | 51.1 | 1.021 | 5.07 | 1.566 | 68.9 | 1.370 |
| sf | 27 | 1.98 | 3.86 | 1.192 | 56.8 | 1.135 | 11.2 | 3.464 | 112 | 2.228 |
| sf | 125 | 1.62 | 2.93 | 0.904 | 39.3 | 0.784 | 3.56 | 1.100 | 45.6 | 0.906 |
| sf | 125 | 1.8 | 3.44 | 1.061 | 44.3 | 0.884 | 7.68 | 2.371 | 76 | 1.510 |
| sf | 125 | 1.98 | 3.95 | 1.222 | 49 | 0.978 | 13.9 | 4.279 | 105 | 2.089 |
| fs | -40 | 1.62 | 2.54 | 0.784 | 48.1 | 0.961 | 0.147 | 0.045 | 3.98 | 0.079 |
| fs | -40 | 1.8 | 3.06 | 0.946 | 55.5 | 1.108 | 0.806 | 0.249 | 18.5 | 0.368 |
| fs | -40 | 1.98 | 3.6 | 1.111 | 62.5 | 1.248 | 3.25 | 1.005 | 58.4 | 1.160 |
| fs | 27 | 1.62 | 2.63 | 0.813 | 42.9 | 0.857 | 0.518 | 0.160 | 11 | 0.218 |
| fs | 27 | 1.8 | 3.14 | 0.972 | 49 | 0.979 | 1.94 | 0.600 | 34.1 | 0.677 |
| fs | 27 | 1.98 | 3.67 | 1.134 | 54.8 | 1.094 | 5.5 | 1.699 | 72.7 | 1.444 |
| fs | 125 | 1.62 | 2.75 | 0.849 | 37.4 | 0.746 | 1.48 | 0.458 | 22.8 | 0.454 |
| fs | 125 | 1.8 | 3.25 | 1.005 | 42.4 | 0.847 | 3.83 | 1.184 | 48 | 0.954 |
| fs | 125 | 1.98 | 3.77 | 1.164 | 47.2 | 0.943 | 8.12 | 2.507 | 78.4 | 1.557 |
| ss_rhigh | -40 | 1.62 | 2.26 | 0.699 | 43.7 | 0.873 | 0.207 | 0.064 | 5.43 | 0.108 |
| ss_rhigh | -40 | 1.8 | 2.72 | 0.840 | 50.4 | 1.006 | 1.07 | 0.331 | 23.7 | 0.470 |
| ss_rhigh | -40 | 1.98 | 3.19 | 0.985 | 56.8 | 1.134 | 4.03 | 1.244 | 67.7 | 1.345 |
| ss_rhigh | 27 | 1.62 | 2.34 | 0.724 | 39.1 | 0.780 | 0.675 | 0.209 | 13.9 | 0.276 |
| ss_rhigh | 27 | 1.8 | 2.79 | 0.863 | 44.6 | 0.890 | 2.4 | 0.742 | 40 | 0.794 |
| ss_rhigh | 27 | 1.98 | 3.25 | 1.005 | 49.9 | 0.996 | 6.4 | 1.978 | 79.4 | 1.577 |
| ss_rhigh | 125 | 1.62 | 2.45 | 0.756 | 34 | 0.679 | 1.79 | 0.554 | 26.6 | 0.529 |
| ss_rhigh | 125 | 1.8 | 2.89 | 0.893 | 38.6 | 0.770 | 4.45 | 1.373 | 52.8 | 1.050 |
| ss_rhigh | 125 | 1.98 | 3.34 | 1.032 | 43 | 0.858 | 9.04 | 2.792 | 82.4 | 1.638 |
| ff_rlow | -40 | 1.62 | 3.12 | 0.964 | 56.8 | 1.133 | 0.515 | 0.159 | 12.5 | 0.248 |
| ff_rlow | -40 | 1.8 | 3.74 | 1.155 | 64.8 | 1.295 | 2.3 | 0.710 | 45 | 0.894 |
| ff_rlow | -40 | 1.98 | 4.37 | 1.349 | 72.5 | 1.448 | 7.21 | 2.227 | 103 | 2.038 |
| ff_rlow | 27 | 1.62 | 3.22 | 0.996 | 50.3 | 1.005 | 1.38 | 0.428 | 26 | 0.516 |
| ff_rlow | 27 | 1.8 | 3.83 | 1.183 | 57 | 1.138 | 4.28 | 1.323 | 62 | 1.232 |
| ff_rlow | 27 | 1.98 | 4.45 | 1.374 | 63.3 | 1.263 | 9.98 | 3.083 | 106 | 2.112 |
| ff_rlow | 125 | 1.62 | 3.36 | 1.037 | 43.8 | 0.874 | 3.03 | 0.936 | 40.7 | 0.810 |
| ff_rlow | 125 | 1.8 | 3.95 | 1.221 | 49.3 | 0.984 | 6.82 | 2.106 | 71.4 | 1.419 |
| ff_rlow | 125 | 1.98 | 4.56 | 1.407 | 54.5 | 1.089 | 12.7 | 3.932 | 102 | 2.029 |

### sky130 with the res_xhigh_po coefficient

ngspice drops the temperature coefficient of the res_xhigh_po body, so the `bias_tc` bench reruns the `bias` deck on a copy of the extracted cells in which every body carries tc1 = -1.47e-3 - 5e-7 x rs per K (rs the corner's sheet resistance) and tc2 = 2.7e-6 per K2 about 25 C, applied by scaling each body's length at the run's temperature. The divider keeps its ratio, so its copy current hardly moves, while the tracking cell's array falls with temperature and its current rises.

From run T4.

| corner | temp (C) | vdd (V) | track current (uA) | / tt | track gm (uS) | / tt | divider current (uA) | / tt | divider gm (uS) | / tt |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 2.27 | 0.698 | 44.1 | 0.879 | 0.33 | 0.102 | 8.32 | 0.165 |
| tt | -40 | 1.8 | 2.72 | 0.838 | 50.8 | 1.011 | 1.59 | 0.491 | 33.1 | 0.659 |
| tt | -40 | 1.98 | 3.19 | 0.980 | 57.2 | 1.138 | 5.45 | 1.684 | 84.4 | 1.677 |
| tt | 27 | 1.62 | 2.73 | 0.841 | 44.2 | 0.879 | 0.975 | 0.301 | 19.2 | 0.382 |
| tt | 27 | 1.8 | 3.25 | 1.000 | 50.3 | 1.000 | 3.24 | 1.000 | 50.3 | 1.000 |
| tt | 27 | 1.98 | 3.78 | 1.163 | 56 | 1.115 | 8.06 | 2.488 | 92.5 | 1.838 |
| tt | 125 | 1.62 | 3.56 | 1.094 | 45.3 | 0.901 | 2.34 | 0.724 | 33.2 | 0.659 |
| tt | 125 | 1.8 | 4.2 | 1.291 | 51 | 1.015 | 5.53 | 1.709 | 61.8 | 1.228 |
| tt | 125 | 1.98 | 4.85 | 1.491 | 56.4 | 1.122 | 10.8 | 3.326 | 92.1 | 1.830 |
| ss | -40 | 1.62 | 2.22 | 0.684 | 43.1 | 0.859 | 0.207 | 0.064 | 5.43 | 0.108 |
| ss | -40 | 1.8 | 2.67 | 0.822 | 49.7 | 0.990 | 1.07 | 0.331 | 23.7 | 0.471 |
| ss | -40 | 1.98 | 3.13 | 0.964 | 56.1 | 1.116 | 4.03 | 1.245 | 67.7 | 1.346 |
| ss | 27 | 1.62 | 2.68 | 0.823 | 43.2 | 0.860 | 0.675 | 0.209 | 13.9 | 0.276 |
| ss | 27 | 1.8 | 3.19 | 0.982 | 49.2 | 0.979 | 2.4 | 0.742 | 39.9 | 0.794 |
| ss | 27 | 1.98 | 3.72 | 1.144 | 54.9 | 1.092 | 6.4 | 1.978 | 79.4 | 1.577 |
| ss | 125 | 1.62 | 3.49 | 1.072 | 44.3 | 0.881 | 1.79 | 0.553 | 26.6 | 0.528 |
| ss | 125 | 1.8 | 4.12 | 1.268 | 49.9 | 0.993 | 4.44 | 1.372 | 52.8 | 1.049 |
| ss | 125 | 1.98 | 4.77 | 1.468 | 55.2 | 1.098 | 9.03 | 2.789 | 82.4 | 1.637 |
| ff | -40 | 1.62 | 2.32 | 0.713 | 45.2 | 0.899 | 0.516 | 0.159 | 12.5 | 0.248 |
| ff | -40 | 1.8 | 2.78 | 0.854 | 51.9 | 1.033 | 2.3 | 0.711 | 45 | 0.895 |
| ff | -40 | 1.98 | 3.24 | 0.997 | 58.4 | 1.161 | 7.22 | 2.229 | 103 | 2.040 |
| ff | 27 | 1.62 | 2.79 | 0.858 | 45.2 | 0.899 | 1.38 | 0.428 | 26 | 0.517 |
| ff | 27 | 1.8 | 3.31 | 1.018 | 51.3 | 1.021 | 4.28 | 1.323 | 62 | 1.232 |
| ff | 27 | 1.98 | 3.84 | 1.182 | 57.1 | 1.137 | 9.98 | 3.084 | 106 | 2.112 |
| ff | 125 | 1.62 | 3.63 | 1.115 | 46.3 | 0.922 | 3.03 | 0.935 | 40.7 | 0.809 |
| ff | 125 | 1.8 | 4.27 | 1.314 | 52.1 | 1.037 | 6.81 | 2.104 | 71.4 | 1.418 |
| ff | 125 | 1.98 | 4.93 | 1.515 | 57.5 | 1.145 | 12.7 | 3.929 | 102 | 2.028 |
| sf | -40 | 1.62 | 2.35 | 0.722 | 45.3 | 0.902 | 0.697 | 0.215 | 16.3 | 0.324 |
| sf | -40 | 1.8 | 2.8 | 0.863 | 52 | 1.034 | 2.91 | 0.898 | 53.7 | 1.067 |
| sf | -40 | 1.98 | 3.27 | 1.006 | 58.3 | 1.161 | 8.48 | 2.618 | 112 | 2.231 |
| sf | 27 | 1.62 | 2.82 | 0.868 | 45.3 | 0.901 | 1.74 | 0.538 | 31.2 | 0.620 |
| sf | 27 | 1.8 | 3.34 | 1.029 | 51.3 | 1.021 | 5.07 | 1.566 | 68.9 | 1.370 |
| sf | 27 | 1.98 | 3.88 | 1.192 | 57 | 1.135 | 11.2 | 3.464 | 112 | 2.228 |
| sf | 125 | 1.62 | 3.67 | 1.128 | 46.4 | 0.923 | 3.56 | 1.099 | 45.5 | 0.905 |
| sf | 125 | 1.8 | 4.31 | 1.326 | 52 | 1.035 | 7.67 | 2.369 | 76 | 1.509 |
| sf | 125 | 1.98 | 4.97 | 1.528 | 57.4 | 1.141 | 13.8 | 4.276 | 105 | 2.089 |
| fs | -40 | 1.62 | 2.19 | 0.675 | 42.9 | 0.854 | 0.147 | 0.045 | 3.99 | 0.079 |
| fs | -40 | 1.8 | 2.64 | 0.813 | 49.6 | 0.988 | 0.807 | 0.249 | 18.6 | 0.369 |
| fs | -40 | 1.98 | 3.1 | 0.955 | 56.1 | 1.116 | 3.26 | 1.006 | 58.4 | 1.161 |
| fs | 27 | 1.62 | 2.64 | 0.813 | 43.1 | 0.857 | 0.518 | 0.160 | 11 | 0.218 |
| fs | 27 | 1.8 | 3.16 | 0.972 | 49.2 | 0.979 | 1.94 | 0.600 | 34.1 | 0.677 |
| fs | 27 | 1.98 | 3.69 | 1.134 | 55 | 1.094 | 5.5 | 1.699 | 72.7 | 1.444 |
| fs | 125 | 1.62 | 3.44 | 1.059 | 44.2 | 0.880 | 1.48 | 0.458 | 22.8 | 0.453 |
| fs | 125 | 1.8 | 4.08 | 1.255 | 49.9 | 0.994 | 3.83 | 1.183 | 48 | 0.953 |
| fs | 125 | 1.98 | 4.73 | 1.455 | 55.3 | 1.101 | 8.11 | 2.505 | 78.3 | 1.557 |
| ss_rhigh | -40 | 1.62 | 1.94 | 0.596 | 38.7 | 0.770 | 0.207 | 0.064 | 5.43 | 0.108 |
| ss_rhigh | -40 | 1.8 | 2.33 | 0.717 | 44.7 | 0.890 | 1.07 | 0.331 | 23.7 | 0.471 |
| ss_rhigh | -40 | 1.98 | 2.73 | 0.840 | 50.5 | 1.006 | 4.03 | 1.245 | 67.7 | 1.346 |
| ss_rhigh | 27 | 1.62 | 2.35 | 0.724 | 39.2 | 0.780 | 0.675 | 0.209 | 13.9 | 0.276 |
| ss_rhigh | 27 | 1.8 | 2.81 | 0.863 | 44.8 | 0.891 | 2.4 | 0.742 | 40 | 0.794 |
| ss_rhigh | 27 | 1.98 | 3.27 | 1.005 | 50 | 0.996 | 6.4 | 1.978 | 79.4 | 1.577 |
| ss_rhigh | 125 | 1.62 | 3.12 | 0.961 | 40.9 | 0.813 | 1.79 | 0.553 | 26.6 | 0.528 |
| ss_rhigh | 125 | 1.8 | 3.69 | 1.136 | 46.2 | 0.919 | 4.44 | 1.372 | 52.8 | 1.049 |
| ss_rhigh | 125 | 1.98 | 4.27 | 1.314 | 51.2 | 1.019 | 9.03 | 2.789 | 82.4 | 1.637 |
| ff_rlow | -40 | 1.62 | 2.72 | 0.836 | 51.1 | 1.017 | 0.516 | 0.159 | 12.5 | 0.248 |
| ff_rlow | -40 | 1.8 | 3.25 | 1.000 | 58.5 | 1.165 | 2.3 | 0.710 | 45 | 0.894 |
| ff_rlow | -40 | 1.98 | 3.8 | 1.168 | 65.6 | 1.306 | 7.21 | 2.228 | 103 | 2.039 |
| ff_rlow | 27 | 1.62 | 3.24 | 0.996 | 50.5 | 1.004 | 1.38 | 0.428 | 26 | 0.516 |
| ff_rlow | 27 | 1.8 | 3.85 | 1.183 | 57.1 | 1.137 | 4.28 | 1.323 | 62 | 1.232 |
| ff_rlow | 27 | 1.98 | 4.47 | 1.373 | 63.5 | 1.263 | 9.98 | 3.083 | 106 | 2.112 |
| ff_rlow | 125 | 1.62 | 4.13 | 1.271 | 50.9 | 1.012 | 3.03 | 0.935 | 40.7 | 0.809 |
| ff_rlow | 125 | 1.8 | 4.87 | 1.498 | 57 | 1.135 | 6.81 | 2.104 | 71.4 | 1.418 |
| ff_rlow | 125 | 1.98 | 5.62 | 1.729 | 62.8 | 1.250 | 12.7 | 3.929 | 102 | 2.028 |

### sg13g2

From run T5.

| corner | temp (C) | vdd (V) | track current (uA) | / tt | track gm (uS) | / tt | divider current (uA) | / tt | divider gm (uS) | / tt |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.08 | 3.18 | 0.846 | 52.7 | 1.115 | 1.22 | 0.325 | 28.3 | 0.597 |
| tt | -40 | 1.2 | 3.75 | 0.997 | 58.4 | 1.237 | 2.53 | 0.674 | 45.8 | 0.968 |
| tt | -40 | 1.32 | 4.33 | 1.150 | 63.9 | 1.352 | 4.51 | 1.199 | 65.7 | 1.388 |
| tt | 27 | 1.08 | 3.23 | 0.857 | 42.8 | 0.907 | 2.3 | 0.610 | 34.4 | 0.728 |
| tt | 27 | 1.2 | 3.76 | 1.000 | 47.2 | 1.000 | 3.76 | 1.000 | 47.3 | 1.000 |
| tt | 27 | 1.32 | 4.31 | 1.145 | 51.4 | 1.088 | 5.7 | 1.515 | 61.2 | 1.294 |
| tt | 125 | 1.08 | 3.29 | 0.875 | 32.5 | 0.689 | 3.87 | 1.028 | 36.1 | 0.763 |
| tt | 125 | 1.2 | 3.79 | 1.007 | 35.5 | 0.753 | 5.32 | 1.414 | 44 | 0.931 |
| tt | 125 | 1.32 | 4.29 | 1.140 | 38.4 | 0.814 | 7.05 | 1.874 | 52.3 | 1.105 |
| ss | -40 | 1.08 | 2.97 | 0.789 | 49.7 | 1.051 | 0.393 | 0.104 | 12.2 | 0.258 |
| ss | -40 | 1.2 | 3.53 | 0.937 | 55.3 | 1.172 | 1.04 | 0.278 | 25.2 | 0.533 |
| ss | -40 | 1.32 | 4.09 | 1.088 | 60.7 | 1.286 | 2.22 | 0.591 | 41.6 | 0.879 |
| ss | 27 | 1.08 | 3.02 | 0.803 | 40.5 | 0.858 | 1.12 | 0.299 | 21 | 0.443 |
| ss | 27 | 1.2 | 3.55 | 0.944 | 44.9 | 0.950 | 2.07 | 0.549 | 31.7 | 0.670 |
| ss | 27 | 1.32 | 4.09 | 1.086 | 49 | 1.037 | 3.42 | 0.908 | 43.8 | 0.927 |
| ss | 125 | 1.08 | 3.1 | 0.824 | 30.9 | 0.654 | 2.49 | 0.662 | 26.8 | 0.567 |
| ss | 125 | 1.2 | 3.59 | 0.954 | 33.9 | 0.718 | 3.59 | 0.955 | 34 | 0.718 |
| ss | 125 | 1.32 | 4.08 | 1.086 | 36.7 | 0.778 | 4.95 | 1.316 | 41.5 | 0.877 |
| ff | -40 | 1.08 | 3.39 | 0.902 | 55.8 | 1.182 | 2.78 | 0.739 | 49.3 | 1.042 |
| ff | -40 | 1.2 | 3.97 | 1.056 | 61.6 | 1.305 | 4.91 | 1.305 | 70.4 | 1.487 |
| ff | -40 | 1.32 | 4.56 | 1.212 | 67.2 | 1.422 | 7.82 | 2.077 | 93.1 | 1.968 |
| ff | 27 | 1.08 | 3.42 | 0.910 | 45.2 | 0.958 | 4.03 | 1.072 | 50.2 | 1.062 |
| ff | 27 | 1.2 | 3.97 | 1.055 | 49.7 | 1.052 | 6.1 | 1.621 | 64.9 | 1.371 |
| ff | 27 | 1.32 | 4.52 | 1.202 | 53.9 | 1.141 | 8.69 | 2.309 | 80.2 | 1.695 |
| ff | 125 | 1.08 | 3.48 | 0.925 | 34.2 | 0.725 | 5.61 | 1.491 | 46.2 | 0.977 |
| ff | 125 | 1.2 | 3.98 | 1.058 | 37.3 | 0.789 | 7.44 | 1.976 | 54.8 | 1.159 |
| ff | 125 | 1.32 | 4.49 | 1.193 | 40.2 | 0.851 | 9.57 | 2.542 | 63.7 | 1.346 |
| sf | -40 | 1.08 | 3.07 | 0.817 | 51.1 | 1.083 | 0.722 | 0.192 | 19.4 | 0.410 |
| sf | -40 | 1.2 | 3.64 | 0.967 | 56.9 | 1.204 | 1.68 | 0.446 | 34.9 | 0.737 |
| sf | -40 | 1.32 | 4.21 | 1.119 | 62.3 | 1.319 | 3.24 | 0.860 | 53.1 | 1.121 |
| sf | 27 | 1.08 | 3.12 | 0.830 | 41.7 | 0.882 | 1.64 | 0.435 | 27.3 | 0.577 |
| sf | 27 | 1.2 | 3.66 | 0.972 | 46 | 0.975 | 2.83 | 0.752 | 39.2 | 0.828 |
| sf | 27 | 1.32 | 4.2 | 1.115 | 50.2 | 1.063 | 4.46 | 1.185 | 52.2 | 1.104 |
| sf | 125 | 1.08 | 3.2 | 0.849 | 31.7 | 0.671 | 3.13 | 0.831 | 31.3 | 0.662 |
| sf | 125 | 1.2 | 3.69 | 0.980 | 34.7 | 0.735 | 4.4 | 1.169 | 38.9 | 0.821 |
| sf | 125 | 1.32 | 4.19 | 1.113 | 37.6 | 0.796 | 5.94 | 1.579 | 46.8 | 0.989 |
| fs | -40 | 1.08 | 3.29 | 0.874 | 54.2 | 1.148 | 1.89 | 0.502 | 38.1 | 0.806 |
| fs | -40 | 1.2 | 3.86 | 1.026 | 60 | 1.271 | 3.59 | 0.954 | 57.5 | 1.215 |
| fs | -40 | 1.32 | 4.44 | 1.181 | 65.5 | 1.387 | 6.01 | 1.598 | 78.9 | 1.667 |
| fs | 27 | 1.08 | 3.32 | 0.883 | 44 | 0.932 | 3.08 | 0.819 | 42 | 0.888 |
| fs | 27 | 1.2 | 3.87 | 1.027 | 48.4 | 1.026 | 4.83 | 1.285 | 55.8 | 1.179 |
| fs | 27 | 1.32 | 4.41 | 1.173 | 52.6 | 1.115 | 7.09 | 1.884 | 70.4 | 1.489 |
| fs | 125 | 1.08 | 3.38 | 0.900 | 33.4 | 0.706 | 4.68 | 1.244 | 41 | 0.867 |
| fs | 125 | 1.2 | 3.88 | 1.032 | 36.4 | 0.771 | 6.32 | 1.678 | 49.3 | 1.042 |
| fs | 125 | 1.32 | 4.39 | 1.166 | 39.3 | 0.832 | 8.24 | 2.190 | 57.9 | 1.223 |
| ss_rhigh | -40 | 1.08 | 2.74 | 0.728 | 47.2 | 1.000 | 0.392 | 0.104 | 12.2 | 0.257 |
| ss_rhigh | -40 | 1.2 | 3.25 | 0.865 | 52.7 | 1.115 | 1.04 | 0.277 | 25.2 | 0.532 |
| ss_rhigh | -40 | 1.32 | 3.78 | 1.004 | 57.8 | 1.225 | 2.22 | 0.590 | 41.6 | 0.878 |
| ss_rhigh | 27 | 1.08 | 2.79 | 0.742 | 38.5 | 0.815 | 1.12 | 0.298 | 21 | 0.443 |
| ss_rhigh | 27 | 1.2 | 3.28 | 0.872 | 42.7 | 0.904 | 2.06 | 0.549 | 31.7 | 0.670 |
| ss_rhigh | 27 | 1.32 | 3.78 | 1.004 | 46.6 | 0.988 | 3.41 | 0.907 | 43.8 | 0.926 |
| ss_rhigh | 125 | 1.08 | 2.87 | 0.763 | 29.4 | 0.622 | 2.49 | 0.662 | 26.8 | 0.567 |
| ss_rhigh | 125 | 1.2 | 3.32 | 0.884 | 32.3 | 0.683 | 3.59 | 0.954 | 33.9 | 0.717 |
| ss_rhigh | 125 | 1.32 | 3.78 | 1.005 | 35 | 0.741 | 4.95 | 1.315 | 41.5 | 0.877 |
| ff_rlow | -40 | 1.08 | 3.71 | 0.985 | 59 | 1.249 | 2.78 | 0.740 | 49.4 | 1.043 |
| ff_rlow | -40 | 1.2 | 4.34 | 1.153 | 65.1 | 1.378 | 4.92 | 1.307 | 70.4 | 1.489 |
| ff_rlow | -40 | 1.32 | 4.98 | 1.323 | 70.8 | 1.500 | 7.83 | 2.080 | 93.2 | 1.970 |
| ff_rlow | 27 | 1.08 | 3.74 | 0.993 | 47.8 | 1.012 | 4.04 | 1.073 | 50.3 | 1.063 |
| ff_rlow | 27 | 1.2 | 4.33 | 1.151 | 52.5 | 1.111 | 6.1 | 1.622 | 64.9 | 1.372 |
| ff_rlow | 27 | 1.32 | 4.93 | 1.311 | 56.9 | 1.204 | 8.7 | 2.311 | 80.3 | 1.696 |
| ff_rlow | 125 | 1.08 | 3.79 | 1.007 | 36.1 | 0.765 | 5.61 | 1.491 | 46.2 | 0.977 |
| ff_rlow | 125 | 1.2 | 4.34 | 1.152 | 39.3 | 0.833 | 7.44 | 1.977 | 54.9 | 1.159 |
| ff_rlow | 125 | 1.32 | 4.89 | 1.299 | 42.4 | 0.897 | 9.57 | 2.543 | 63.7 | 1.346 |

## Runs

| run | what was run |
|---|---|
| T4 | `signoff run -j 2 signoff/prims_sky130.toml` at commit 0126d96 |
| T5 | `signoff run -j 2 signoff/prims_sg13g2.toml` at commit 0126d96 |

This file is written by `studies/bias/study.py` from the values of the signoff runs above.
