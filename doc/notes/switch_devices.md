# Switch devices

Every signal-path switch must conduct from 0.40 to 0.65 V at ss_cold (1.08 V, 0 C) and leak little at ff_hot (1.32 V, 70 C). We ran `scripts/switch_char.py` (`make switch-table`) before sizing anything. It gives the on-resistance of a 1 um wide device or stack at ss_cold with its gate at the rail, and the off current with 1 V across and Vgs = 0 at ff_hot.

| device | L (um) | stack | Ron ss_cold 0.40 V (kohm um) | 0.50 V | 0.65 V | Ioff ff_hot (pA/um) |
|---|---|---|---|---|---|---|
| lv_nmos | 0.13 | 1 | 7.71 | 43.9 | 7.06e+03 | 889 |
| lv_nmos | 0.13 | 2 | 15.4 | 87.7 | 1.41e+04 | 213 |
| lv_nmos | 0.13 | 3 | 23.1 | 132 | 2.12e+04 | 123 |
| lv_nmos | 0.2 | 1 | 4.73 | 14.3 | 955 | 2.58e+03 |
| lv_nmos | 0.2 | 2 | 9.45 | 28.5 | 1.91e+03 | 647 |
| lv_nmos | 0.2 | 3 | 14.2 | 42.7 | 2.86e+03 | 372 |
| lv_nmos | 0.3 | 1 | 4.37 | 9.81 | 238 | 4.85e+03 |
| lv_nmos | 0.3 | 2 | 8.73 | 19.6 | 476 | 1.33e+03 |
| lv_nmos | 0.3 | 3 | 13.1 | 29.4 | 714 | 770 |
| lv_nmos | 0.5 | 1 | 5.24 | 9.91 | 103 | 6.66e+03 |
| lv_nmos | 0.5 | 2 | 10.5 | 19.8 | 205 | 2e+03 |
| lv_nmos | 0.5 | 3 | 15.7 | 29.7 | 308 | 1.18e+03 |
| lv_nmos | 1.0 | 1 | 8.3 | 14.1 | 81.1 | 6.33e+03 |
| lv_nmos | 1.0 | 2 | 16.6 | 28.1 | 162 | 2.11e+03 |
| lv_nmos | 1.0 | 3 | 24.9 | 42.2 | 243 | 1.27e+03 |
| lv_nmos | 2.0 | 1 | 14.6 | 23.3 | 99.9 | 4.61e+03 |
| lv_nmos | 2.0 | 2 | 29.2 | 46.7 | 200 | 1.66e+03 |
| lv_nmos | 2.0 | 3 | 43.8 | 70 | 300 | 1.02e+03 |
| lv_pmos | 0.13 | 1 | 2.13e+04 | 647 | 20.2 | 1.98e+03 |
| lv_pmos | 0.13 | 2 | 4.26e+04 | 1.3e+03 | 40.5 | 643 |
| lv_pmos | 0.13 | 3 | 6.4e+04 | 1.95e+03 | 60.7 | 387 |
| lv_pmos | 0.2 | 1 | 1.05e+04 | 293 | 19.9 | 521 |
| lv_pmos | 0.2 | 2 | 2.11e+04 | 586 | 39.8 | 232 |
| lv_pmos | 0.2 | 3 | 3.17e+04 | 880 | 59.8 | 151 |
| lv_pmos | 0.3 | 1 | 8.53e+03 | 241 | 23.3 | 285 |
| lv_pmos | 0.3 | 2 | 1.71e+04 | 482 | 46.6 | 139 |
| lv_pmos | 0.3 | 3 | 2.57e+04 | 724 | 70 | 93 |
| lv_pmos | 0.5 | 1 | 8.63e+03 | 259 | 32 | 173 |
| lv_pmos | 0.5 | 2 | 1.73e+04 | 518 | 63.9 | 87.9 |
| lv_pmos | 0.5 | 3 | 2.6e+04 | 777 | 95.9 | 60 |
| lv_pmos | 1.0 | 1 | 1.15e+04 | 377 | 55.5 | 97.6 |
| lv_pmos | 1.0 | 2 | 2.31e+04 | 754 | 111 | 51.2 |
| lv_pmos | 1.0 | 3 | 3.47e+04 | 1.13e+03 | 167 | 35.8 |
| lv_pmos | 2.0 | 1 | 1.86e+04 | 650 | 104 | 55 |
| lv_pmos | 2.0 | 2 | 3.72e+04 | 1.3e+03 | 209 | 30 |
| lv_pmos | 2.0 | 3 | 5.59e+04 | 1.95e+03 | 313 | 21.7 |
| hv_nmos | 0.5 | 1 | 4.35e+03 | 2.46e+05 | 1.07e+08 | 1.88 |
| hv_nmos | 0.5 | 2 | 8.67e+03 | 4.91e+05 | 2.13e+08 | 0.775 |
| hv_nmos | 0.5 | 3 | 1.3e+04 | 7.37e+05 | 3.18e+08 | 0.491 |
| hv_nmos | 1.0 | 1 | 4.39e+03 | 2.96e+05 | 1.72e+08 | 0.662 |
| hv_nmos | 1.0 | 2 | 8.77e+03 | 5.91e+05 | 3.41e+08 | 0.313 |
| hv_nmos | 1.0 | 3 | 1.31e+04 | 8.86e+05 | 5.07e+08 | 0.206 |
| hv_nmos | 2.0 | 1 | 6.35e+03 | 4.09e+05 | 2.37e+08 | 0.532 |
| hv_nmos | 2.0 | 2 | 1.27e+04 | 8.18e+05 | 4.71e+08 | 0.263 |
| hv_nmos | 2.0 | 3 | 1.91e+04 | 1.23e+06 | 6.96e+08 | 0.176 |
| hv_pmos | 0.5 | 1 | 5.6e+09 | 8.03e+07 | 1.38e+05 | 4.08 |
| hv_pmos | 0.5 | 2 | 1.13e+10 | 1.6e+08 | 2.75e+05 | 1.96 |
| hv_pmos | 0.5 | 3 | 1.73e+10 | 2.4e+08 | 4.13e+05 | 1.3 |
| hv_pmos | 1.0 | 1 | 2.55e+10 | 3.67e+08 | 6.29e+05 | 1.06 |
| hv_pmos | 1.0 | 2 | 5.41e+10 | 7.35e+08 | 1.26e+06 | 0.545 |
| hv_pmos | 1.0 | 3 | 9.04e+10 | 1.1e+09 | 1.89e+06 | 0.376 |
| hv_pmos | 2.0 | 1 | 7.03e+10 | 1.02e+09 | 1.75e+06 | 0.411 |
| hv_pmos | 2.0 | 2 | 1.67e+11 | 2.05e+09 | 3.5e+06 | 0.223 |
| hv_pmos | 2.0 | 3 | 3.65e+11 | 3.09e+09 | 5.25e+06 | 0.161 |

## Reading the table

- The lv nMOS shows the strong reverse short-channel effect of the kit. At L = 0.13 um it is fine at 0.40 V but useless at 0.65 V (7 Mohm um), while L = 0.3 to 0.5 um conducts through mid-rail and leaks 5 to 7 nA/um.
- The lv pMOS takes over above about 0.6 V. Long or stacked pMOS leaks less but is far too resistive at 0.50 V.
- No lv stack gives a demux under about 40 kohm from 0 to 1.0 V at ss_cold together with under 40 pA off at ff_hot. A stacked minimum TG at 0.5 V is several hundred kohm, and a TG that conducts leaks nA.
- sg13_hv devices leak about 0.2 to 2 pA/um off, but with a 1.08 V gate they do not conduct at all.

## Choice

- Demux: an sg13_hv nMOS whose gate is driven between 0 and a pumped rail `vpp` of about 2 vdd (`gate_pump`, with sg13_hv devices in the vpp domain). A 1/0.45 um device with 2.16 V on its gate measured 2.0 kohm at 0 V and 9.2 kohm at 1.0 V at ss_cold (25 kohm with 2.0 V on the gate), and about 2 pA/um off at ff_hot.
- Top-plate reset: an lv TG of short devices (nMOS 1/0.13 um, pMOS 2/0.13 um) with half-size dummies on the top plate. It sees at most one segment (about 62 mV) across it when off, so its leakage is far below the 1 V figure of the table, and a short channel keeps its charge per conductance low. It is not boosted in this first cut. Its leakage at ff_hot in segment 0 is checked by the function row at ff_hot.
- Bottom-plate gates and the mid taps of the tap mux: lv TGs with an L = 0.3 um nMOS and an L = 0.2 um pMOS, which stay under about 20 kohm um over 0.40 to 0.65 V at ss_cold.
- Sampling switch and span-trim switches: sg13_hv nMOS gated from `vpp` through level shifters inside dac_core, because they sit on the floating network (see `floating_network.md`). With its gate at 2.0 V an hv nMOS measured 24 kohm um at 1.0 V and 58 kohm um at 1.06 V at ss_cold, and 12 and 18.5 kohm um with 2.1 V on the gate.
- Tap mux: the taps under 0.38 V use a short nMOS only and those over 0.68 V a short pMOS only, which keeps the off leakage on each bus down where the level allows.
