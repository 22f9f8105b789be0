# hold_bank and gate_pump

## Design

`gate_pump` is a cross-coupled voltage doubler. A small lv buffer takes `clk` and drives two 0.49 pF cap_cmim pump capacitors in antiphase. Two hv nMOS refill the low side to vdd, two hv pMOS pass the high side to `vpp`, and 1.95 pF of cap_cmim stores it. There is no regulation, so `vpp` sits at 2·vdd less the drop from the load and the parasitics of the pump nodes.

`hold_bank` is four instances of the slice `hold_channel` and a little shared logic. Each slice contains:

- a static select latch, transparent only while `rst` is high
- the demux gating (`dmx` and the latched select) and a cross-coupled hv level shifter into the `vpp` domain
- the demux gate drive described below
- the demux, an sg13_hv_nmos (W 0.7 um, L 0.45 um) from `mid` to the hold node
- a 4.0 pF cap_cmim (51.6 um square) from the hold node to vss
- an off sense of the demux gate

The shared logic is a NOR latch that marks the time from the fall of `dmx` to the next reset (`postb` low), and a four-input NOR of the slices' `busy` outputs, which is `dmx_off`. There is no dummy on `mid`. A mid dummy returns its charge into the joined share system, which costs more than it saves once the demux charge itself returns to the share system.

### Demux gate drive

A charge that the demux leaves behind moves the held value by its weight over C_T. It weighs 1 on mid while mid floats before or during share, 1.25 on the hold node after the demux opens, and 0 on mid after the demux opens, because reset discards it. The drive is arranged so that the channel charge returns while the demux still joins both sides, and so that little of the gate swing happens while mid floats with the demux off.

| Phase | Demux gate (selected channel) | Reason |
|---|---|---|
| reset | tied to `mid`, which the reset switch holds at vlo | the gate starts share within one segment of the held voltage, so the overlap charge coupled onto mid before the channel forms is about C_ov·V_t and does not grow with the code |
| end of reset | the lv half of the tie opens with the reset switch, the hv half about 1 ns later | the lv half takes its gates from `rst` and `rstb`, so it opens on the slow reset ramp and its charge leaves through vlo, and the hv half leaves its charge on the gate |
| share | pulled to `vpp` by a 0.6 um hv pMOS in about 1 ns | |
| after share | pulled down by a 0.3/20 um hv nMOS with its gate on vdd, about 40 mV/ns at tt | the channel charge returns into the joined system and divides close to C_H : C_T |
| off | the same long device holds the gate at 0 V | an unselected channel sees mid anywhere from 0 to 1 V |

The gate of an unselected channel is never tied. A channel whose select changes in reset loses or gains its tie while mid is held at vlo, so the change costs nothing on mid.

`dmx_off` is high once every demux gate is below the off level. Each slice reads its gate through an hv nMOS with its gate on vdd into an lv inverter with a long nMOS (0.3/1 um) and a weak pMOS (0.15/2 um), which trips near 0.35 V, below the demux threshold at a held 0 V at every corner. A gate tied to mid counts as off (`busy` is the NOR of the sense and the tie), because the tied gate is at vlo, which may be 1 V. Without that, `dmx_off` fell as soon as the tie raised the gate, and the phase generator ended reset after 6 ns.

The drive needs a phase generator that starts reset from `dmx_off`, since the gate falls for 40 to 100 ns after `dmx`. The phase generator of this tree still starts reset a fixed 12 ns after the rising clock edge, so the figures below were taken with `phase_gen`, `dac_core` and `dac_drivers` from commit c19b5eb (reset from `dmx_off`, slow balanced top-plate reset), which is not merged here.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| gate_pump | clk | in | 2 MHz clock, 0/vdd |
| gate_pump | vpp | out | pumped rail for the demux gates |
| gate_pump | vdd, vss | supply | |
| hold_bank | mid | inout | DAC side of the four demux switches |
| hold_bank | ch_sel0..3 | in | one-hot channel select, 0/vdd, latched while rst is high |
| hold_bank | rst, rstb | in | reset phase and complement, which open the select latches and the tie |
| hold_bank | dmx, dmxb | in | demux phase and complement |
| hold_bank | dmx_off | out | high while every demux gate is off (below the sense level or tied to mid) |
| hold_bank | vpp | supply | from gate_pump |
| hold_bank | out0..3 | out | hold nodes, 4.0 pF each |
| hold_bank | vdd, vss | supply | |
| hold_channel | postb | in | low from the fall of dmx until reset, enables the slow pull-down |
| hold_channel | busy | out | high while this demux may conduct |
| hold_channel | hold | out | the channel's hold node |

## Charge bench

The charge bench (`scripts/charge_bench.py`, bench `charge`) runs the whole circuit in three decks side by side, one for each level: code 0x0FF (vlo = 0 V), 0x7FF (mid-scale) and 0xF00 (top segment, fine code 0). Channel 0 is served every cycle with its code, tap and select held static. The hold node, the inner node of its cap_cmim and `vpp` start near their values with `.ic`, a bench switch holds `out0` at its start for the first two cycles, and channel 0 is selected from the third cycle. Each deck runs 12 cycles with a 2 ns maximum step.

The bench writes a copy of the sign-off netlist with a 0 V source in series with every drain or source on the floating network (top plate, lsb and mid in `dac_core`, mid and the hold node in `hold_channel`) and integrates the probe currents over windows set by the measured phase events. Side nodes count with weight 1 from the start of the reset ramp to the fall of `dmx` and with 0 after it, lsb with the bridge ratio (1/16), and the hold node with weight 1 except from the fall of `dmx` to the next reset, where it counts 1.25. The sum over all groups is exact for the charge that enters the network through device terminals. The demux is split into a channel part (from the gate crossing 0.45 V above the hold node until it falls below it again) and an overlap part (the rest).

Note that a probe also carries the charge of its device's own capacitance as the network moves within one segment, from vlo to the held value. That part belongs to C_T, not to injection. It vanishes at fine code 0 and is largest at fine code 255, where it is mostly in the sampling switch (about 15 fF of channel, overlap and junction) and in the top-plate reset. The weighted net therefore agrees with C_T times the error only at the top level.

The fixed-point error is the Aitken extrapolation of the last three held values (read just before reset, one cycle apart) against the ideal code on the unloaded reference ladder. It also contains the span trim residual at fine code 255 and the tap loading, so it is compared with the charge at the top level. `last_step_uv` shows how far the run still was from its fixed point.

The bench prints `charge_<group>_fc_<level>`, `charge_net_fc_<level>`, `error_uv_<level>`, `last_step_uv_<level>`, the worst `charge_net_fc`, `cpu_s` and `cpu_s_per_cycle`. It has no locked row.

## Results

Schematic, charge bench of commit 9f7ab48 run by hand on this `hold_bank` with `phase_gen`, `dac_core` and `dac_drivers` of commit c19b5eb, trim code 5, 12 cycles a deck, 22 December. Charges are weighted, per cycle and in fC. The levels are 0x0FF (vlo0), 0x7FF (mid) and 0xF00 (top).

| Figure | tt vlo0 | tt mid | tt top | ss_cold vlo0 | ss_cold mid | ss_cold top | ff_hot vlo0 | ff_hot mid | ff_hot top |
|---|---|---|---|---|---|---|---|---|---|
| demux, channel part (fC) | +0.309 | +0.270 | +0.490 | +0.306 | +0.397 | +0.428 | +0.291 | +0.229 | failed |
| demux, overlap part (fC) | -0.237 | -0.171 | -0.284 | -0.219 | -0.225 | -0.248 | -0.202 | -0.310 | failed |
| gate tie (fC) | -0.333 | -0.117 | -0.006 | -0.193 | -0.088 | -0.006 | -0.966 | -0.141 | failed |
| top-plate reset (fC) | -0.466 | -0.631 | +0.077 | -0.526 | -0.515 | +0.075 | -0.390 | -0.713 | failed |
| lsb reset (fC) | -0.028 | -0.021 | +0.002 | -0.025 | -0.016 | +0.002 | -0.034 | -0.025 | failed |
| sampling switch (fC) | -0.778 | -0.903 | -0.030 | -0.782 | -0.815 | +0.012 | -0.476 | -0.990 | failed |
| trim switches (fC) | -0.296 | -0.276 | -0.019 | -0.296 | -0.263 | -0.000 | -0.506 | -0.775 | failed |
| demux and tie (fC) | -0.261 | -0.017 | +0.199 | -0.106 | +0.084 | +0.174 | -0.878 | -0.221 | failed |
| weighted net (fC) | -1.829 | -1.848 | +0.228 | -1.735 | -1.527 | +0.262 | -2.284 | -2.726 | failed |
| fixed-point error (uV) | -660 | -472 | +220 | -158 | -29 | +224 | -1897 | -1662 | failed |
| last step (uV) | -22.8 | -16.4 | +8.8 | -5.4 | -12.2 | +7.3 | -63.7 | -56.6 | failed |
| CPU s per cycle | 20.1 | 19.7 | 13.8 | 16.8 | 20.0 | 17.2 | 14.7 | 14.7 | failed |

- The ff_hot deck at 0xF00 stopped at 5.54 us with 'timestep too small' (ngspice names `code0`), so that column was not measured and the bench fails at ff_hot.
- The reset, sampling and trim groups at fine code 255 are mostly device capacitance moving with the network (see above). At the top level they are under 0.08 fC.
- The trim switches at ff_hot (-0.5 to -0.78 fC) are the lv span-trim leakage of the leakage line, not injection.
- CPU time was taken on a machine running four jobs at once.


### Corners

Weighted charge a cycle in fC, schematic, `signoff sim signoff/toboggan_bias.toml charge` at ss_cold on the cells of 27f76fd and at ff_hot on those of 6f2d9f0 (the same switches, with the wire-load fix in phase_gen). The first ff_hot run on 27f76fd stopped at 1.759 us with 'timestep too small' in the mid-scale deck.

| Group | ss_cold vlo0 | ss_cold mid | ss_cold top | ff_hot vlo0 | ff_hot mid | ff_hot top |
|---|---|---|---|---|---|---|
| reset | +0.07 | -0.33 | +0.52 | +1.48 | -0.24 | +0.53 |
| lsb_reset | -0.01 | -0.01 | +0.01 | -0.01 | -0.01 | +0.01 |
| sampling | -0.51 | -0.48 | -0.08 | -0.62 | -0.59 | -0.12 |
| trim | -0.29 | -0.28 | -0.03 | -0.31 | -0.30 | -0.05 |
| demux_channel | +0.41 | +0.44 | +0.37 | +0.41 | +0.38 | +0.42 |
| demux_overlap | -0.21 | -0.21 | -0.20 | -0.17 | -0.16 | -0.20 |
| tie | -0.20 | -0.07 | -0.00 | -1.10 | -0.10 | -0.03 |
| net | -0.74 | -0.93 | +0.59 | -0.33 | -1.01 | +0.56 |
| fixed-point error (uV) | +769 | +430 | +318 | +226 | -33 | +347 |

The net is 0.93 fC at ss_cold and 1.01 fC at ff_hot against 0.1 fC. The sampling, trim and demux groups move little across corners, while at ff_hot and vlo = 0 V the reset group (+1.48 fC) and the tie group (-1.10 fC) grow by about 1 fC each and largely cancel. At ss_cold and vlo = 0 V the fixed point is +769 uV, over the 490 uV function limit.

## Attempts

- **First cut, for reference.** Gate fall 0.3 ns, half-size dummy on mid, this tree's phase generator. The bench (with its first window set, so the group figures are not comparable) read fixed-point errors of -641, -375 and -248 uV at 0x0FF, 0x7FF and 0xF00 at tt.
- **Attempt 1, tie and slow fall (this cell).** Mid dummy removed, gate tied to mid in reset, fall through a 0.3/20 um device, off sense below 0.35 V. The table above is this attempt. The demux and the tie together leave -0.26, -0.02 and +0.21 fC at tt, and -0.11, +0.08 and +0.17 fC at ss_cold, against an aim of 0.1 fC for the whole network. At ff_hot the tie alone takes -0.97 fC at vlo = 0 V (see the failures below). The aim is missed.

At the top level, where the weighted net can be checked against the error, the whole network leaves +0.23 fC at tt and the error reads +220 uV, which is 0.23 fC on C_T. The demux channel part (+0.43 to +0.49 fC) is the largest term there. About 40 mV/ns is still too fast for the hold to take its 80% of the returned channel charge, most of all at the top of the range, where the threshold crossing comes latest. A slower last part of the fall, referred to the held voltage so that the whole fall still fits before reset, is the next step, with the tie made of hv devices. Both were tried in attempts 2 to 4 below, and neither is kept.

- **Attempt 2, hv tie on mid.** The lv half of the tie was replaced by hv devices, which have no gate current. All figures are from the charge bench at tt on the cells of 575b68c with this `hold_bank`, run by hand.
  - 2a: one hv nMOS (0.3/0.45 um) from mid to the node between the halves, gated from `tieh`, with the tie NAND skewed (pMOS 0.6/0.13 um, nMOS 0.3/0.5 um) to open it early on the rst ramp.
  - 2b: one hv nMOS (0.6/0.45 um) straight from mid to the gate, the gate-side half removed, and a half-size hv dummy (0.3/0.45 um, drain and source on mid) gated from `tiehb`.
- **Attempt 3, bootstrapped gate.** The gate's pull-up to `vpp` and pull-down to 0 V were replaced by a 10 fF cap_cmim from the gate to a plate node. In reset the gate is tied to vlo and the plate sits at 0 V. In share an hv pMOS (0.6/0.45 um) lifts the plate to `vpp`, and the gate rises to about vlo + 0.7·vpp, so it keeps the same step over the held voltage at every code and its fall crosses the threshold at one plate level (about 0.8 to 1.2 V). After share two hv diodes take the plate fast to about 1.3 V, a long hv nMOS gated from `off` carries it through the crossing, and an hv nMOS from the plate sense pulls it to 0 V. `dmx_off` reads the plate, and an unselected gate is held at 0 V by the long device from `selb`. The variants below were run at tt in this order on the cells of 575b68c on 23 December, each by hand with `signoff sim signoff/toboggan_bias.toml charge --corner C`.
  - 3a: 10 fF plate capacitor, 0.3/30 um plate pull-down, tie as in attempt 1.
  - 3b: as 3a with a 0.3/60 um pull-down (gate slope about 9 mV/ns at the crossing against 18 mV/ns).
  - 3c: as 3a with a 0.3/15 um pull-down and the lv tie at 0.15 um.
  - 3d: 0.3/15 um pull-down, lv tie at 0.3 um, and a tie NAND with a weak pMOS (0.15/1 um) and a 0.6 um nMOS, so that the hv half opens after the lv half.
  - 3e: as 3d with a 7 fF plate capacitor (about 0.6·vpp of lift).
  - 3f: the weak-pMOS tie NAND of 3d alone on the attempt 1 drive.
  - 3g: as 3d with a 0.3/0.5 um NAND pMOS (run at ss_cold only).
  - 3h: as 3g with the tie's hv pMOS removed.
  - 3i: as 3d with the tie's hv pMOS removed, run at every corner (table below).

| Figure (tt) | 1 | 2a | 2b | 3a | 3b | 3c | 3d | 3e | 3f | 3h |
|---|---|---|---|---|---|---|---|---|---|---|
| demux channel part, vlo0 / mid / top (fC) | +0.38 / +0.35 / +0.39 | +0.36 / +0.36 / +0.39 | +0.47 / +0.42 / +0.46 | +0.45 / +0.40 / +0.38 | +0.51 / +0.46 / +0.41 | +0.41 / +0.38 / +0.37 | +0.43 / +0.39 / +0.39 | +0.45 / +0.42 / +0.41 | +0.44 / +0.40 / +0.42 | +0.43 / +0.39 / +0.37 |
| demux overlap part (fC) | -0.16 / -0.17 / -0.19 | -0.16 / -0.16 / -0.19 | -0.17 / -0.18 / -0.25 | -0.18 / -0.15 / -0.11 | -0.19 / -0.16 / -0.11 | -0.18 / -0.15 / -0.11 | -0.19 / -0.15 / -0.12 | -0.20 / -0.16 / -0.12 | -0.15 / -0.16 / -0.18 | -0.19 / -0.16 / -0.11 |
| gate tie (fC) | -0.65 / -0.08 / -0.00 | -1.56 / -0.99 / -0.52 | -0.97 / -0.60 / -0.22 | -0.61 / -0.08 / -0.01 | -0.60 / -0.08 / -0.01 | -0.50 / -0.03 / -0.02 | -0.23 / -0.08 / +0.04 | -0.23 / -0.09 / +0.00 | +9.22 / +6.10 / +3.59 | -0.36 / -0.08 / -0.00 |
| demux and tie (fC) | -0.44 / +0.11 / +0.19 | -1.36 / -0.80 / -0.32 | -0.66 / -0.35 / -0.01 | -0.34 / +0.17 / +0.26 | -0.29 / +0.22 / +0.29 | -0.27 / +0.20 / +0.24 | +0.01 / +0.16 / +0.31 | +0.02 / +0.17 / +0.29 | +9.52 / +6.34 / +3.83 | -0.12 / +0.15 / +0.26 |
| weighted net (fC) | -0.97 / -1.01 / +0.66 | -2.49 / -2.00 / +0.01 | -1.78 / -1.57 / +0.31 | -0.95 / -1.02 / +0.63 | -0.92 / -0.97 / +0.63 | -1.20 / -1.03 / +0.56 | -0.66 / -1.02 / +0.61 | -0.65 / -1.01 / +0.60 | +8.77 / +5.11 / +4.15 | -0.77 / -1.03 / +0.56 |
| fixed-point error (uV) | +206 / +289 / +408 | -513 / -341 / -173 | -93 / -195 / +88 | +127 / +199 / +364 | +163 / +251 / +368 | +271 / +395 / +295 | +486 / +196 / +369 | +491 / +195 / +351 | +10020 / +6595 / +3816 | +444 / +191 / +338 |
| CPU s per cycle | 13.88 | 13.56 | 14.08 | 13.94 | 15.91 | 16.62 | 15.99 | 16.45 | 14.57 | 14.11 |

Column 1 is the unchanged cell of attempt 1 on the same tree. The same bench at ss_cold, on the same cells:

| Figure (ss_cold) | 3d | 3g | 3h |
|---|---|---|---|
| demux channel part, vlo0 / mid / top (fC) | +0.52 / +0.56 / +0.35 | +0.52 / +0.56 / +0.35 | +0.52 / +0.56 / +0.25 |
| demux overlap part (fC) | -0.18 / -0.15 / -0.16 | -0.18 / -0.15 / -0.16 | -0.18 / -0.16 / -0.14 |
| gate tie (fC) | -0.19 / -0.06 / +0.53 | -0.19 / -0.06 / +0.54 | -0.19 / -0.06 / +0.02 |
| demux and tie (fC) | +0.16 / +0.35 / +0.73 | +0.16 / +0.35 / +0.73 | +0.16 / +0.35 / +0.13 |
| weighted net (fC) | -1.13 / -1.18 / +0.91 | -1.14 / -1.18 / +0.91 | -1.13 / -1.18 / +0.31 |
| fixed-point error (uV) | +401 / +71 / +1248 | +416 / +77 / +1308 | +388 / +78 / +572 |

Variant 3i at the three corners, same bench and cells:

| Figure | tt vlo0 | tt mid | tt top | ss_cold vlo0 | ss_cold mid | ss_cold top | ff_hot vlo0 | ff_hot mid | ff_hot top |
|---|---|---|---|---|---|---|---|---|---|
| top-plate reset (fC) | +0.240 | -0.296 | +0.494 | +0.010 | -0.331 | +0.370 | +0.444 | -0.255 | +0.433 |
| lsb reset (fC) | -0.014 | -0.012 | +0.014 | -0.014 | -0.011 | +0.012 | -0.045 | -0.013 | +0.014 |
| sampling switch (fC) | -0.581 | -0.568 | -0.138 | -0.848 | -0.794 | -0.164 | -0.590 | -0.577 | -0.151 |
| trim switches (fC) | -0.319 | -0.308 | -0.064 | -0.425 | -0.400 | -0.033 | -0.325 | -0.318 | -0.074 |
| demux, channel part (fC) | +0.434 | +0.379 | +0.369 | +0.525 | +0.565 | +0.247 | +0.585 | +0.488 | +0.452 |
| demux, overlap part (fC) | -0.184 | -0.145 | -0.106 | -0.181 | -0.155 | -0.138 | -0.251 | -0.153 | -0.099 |
| gate tie (fC) | -0.235 | -0.083 | -0.003 | -0.190 | -0.056 | +0.023 | -0.373 | -0.116 | +0.002 |
| demux and tie (fC) | +0.015 | +0.151 | +0.260 | +0.155 | +0.353 | +0.132 | -0.040 | +0.219 | +0.356 |
| weighted net (fC) | -0.658 | -1.034 | +0.567 | -1.122 | -1.183 | +0.317 | -0.555 | -0.944 | +0.578 |
| fixed-point error (uV) | +478 | +189 | +341 | +400 | +73 | +501 | -550 | -74 | +354 |
| last step (uV) | +20.4 | +10.2 | +13.4 | +18.1 | +6.9 | +39.4 | -14.1 | +1.8 | +14.4 |

The charge bench cost 12.58, 12.87 and 12.89 CPU s a cycle on 3i at tt, ss_cold and ff_hot, against 13.88 s on the unchanged cells at tt, on a machine shared with other simulations. No deck stopped. On 3i the phase_gen bench read gap_dmx_rst_ns of -0.62 ns at tt and -1.62 ns at ss_cold (the ff_hot run did not start, see the failures), and the startup bench at ff_hot read vpp_ratio 0.673 (vpp 0.89 V) and share_tau_ns 109.9. Both are failures of 3i, fixed in attempt 4.

- **Attempt 4, bootstrapped gate pulled to 0 V.** As 3i, with the gate pulled to 0 V by two hv nMOS in series (plate sense and `sink`) once the plate is sensed low, the off sense back on the gate, the gate's long pull-down (0.3/20 um from `selb`) removed, and the plate's final pull-down also gated from `sink`. It is commit 98ad878, undone in the commit after it, so this tree keeps the cell of attempt 1.

Attempt 4 on the cells of 575b68c, by hand on commit 98ad878:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_dmx_rst_ns (phase_gen bench) | 5.63 | 7.22 | 28.92 |
| gap_dmx_plate_ns (phase_gen bench) | 6.14 | 8.11 | 29.25 |
| vpp_ratio (startup bench) | not run | not run | 1.793 |
| share_tau_ns, top code (startup bench) | not run | not run | 7.8 |

The charge bench on attempt 4 at tt only (ss_cold and ff_hot not run), same cells:

| Figure (tt) | vlo0 | mid | top |
|---|---|---|---|
| demux, channel part (fC) | +0.473 | +0.374 | +0.345 |
| demux, overlap part (fC) | -0.266 | -0.177 | -0.189 |
| gate tie (fC) | -0.241 | -0.065 | -0.008 |
| demux and tie (fC) | -0.034 | +0.132 | +0.148 |
| weighted net (fC) | -0.661 | -1.023 | +0.505 |
| fixed-point error (uV) | +496 | +217 | +305 |
| last step (uV) | +18.7 | +10.9 | +13.5 |

The other groups read as in 3i within 0.03 fC. The bench cost 21.79 CPU s a cycle, on a machine shared with other simulations, so we cannot say how much of the rise is the cell. No deck stopped.

The other phase_gen gaps read as in CI (gap_rst_smp_ns 2.04 and 3.15 ns at tt and ss_cold, the three short gaps still missed). The demux gaps are met at every corner, but vpp_ratio misses its 1.8 row at ff_hot (1.809 in CI on attempt 1), which we put down to the plate driver, charging about 7 fF (estimated) from `vpp` each share where the pull-up of attempt 1 charged about 4.5 fF. Attempt 4 would make the start-up row fail, so it is not kept.

Attempt 2 failed. An hv tie opens on the rst ramp together with the reset switch, so its larger charge stays on mid, and `hold_bank` has no earlier phase to open it from. Attempt 3 (3i) moved the tie group at vlo = 0 V from -0.65 to -0.24 fC at tt and to -0.37 fC at ff_hot (-1.10 fC in the attempt 1 corner table), and the overlap part at the top level from -0.19 to -0.11 fC at tt. It did not lower the demux channel part, which stays at +0.25 to +0.59 fC, and slowing the crossing raised it (see Failures met). Its worst net was 1.03, 1.18 and 0.94 fC at tt, ss_cold and ff_hot, much as in attempt 1, and it failed the demux gap and the start-up of vpp. Attempt 4 cured both, brought the demux and the tie to -0.03, +0.13 and +0.15 fC at tt, and left the worst net at 1.02 fC and vpp_ratio at 1.793 at ff_hot. This tree therefore keeps the cell of attempt 1.

The net is set mostly outside `hold_bank`. In 3i the sampling switch (-0.57 to -0.85 fC) and the trim switches (-0.31 to -0.43 fC) at vlo0 and mid would leave about -0.5 to -1.5 fC even with the demux and the tie at zero, so the charge_injection row cannot be met in `hold_bank` alone. 3a to 3c point to a faster crossing rather than a slower one, which we have not tried beyond the 15 um pull-down, and an hv tie needs a phase from `phase_gen` that ends before rst starts to fall. A bootstrapped gate must also leave `vpp` its margin, for example with a smaller plate capacitor or a plate driver from vdd.

## Failures met

- **Charge bench start-up jolt.** With every node starting at 0 V, the first cycles opened the demux onto a discharged mid and pulled the hold 70 mV below its start, which 12 cycles do not recover. A bench switch now holds `out0` until the DAC has been through two resets, and channel 0 is selected after it.
- **Windows at fixed offsets.** The first windows started 1 ns before `rst` crossed vdd/2. With the slow reset ramp the reset switch is already off by then, and its overlap charge after cut-off was missed. Windows now start at the start of the ramp (0.9·vdd), while the reset switch still conducts, so charge that leaves through it is counted as leaving.
- **lsb counted at weight 1.** A charge on lsb reaches the top plate only through the bridge, 1/16 of its value. The first table overstated the lsb reset by 16 times.
- **Held values rounded.** `meas` prints six or seven digits, which left the extrapolated fixed point uncertain by tens of uV. Held values are now read against the start voltage of the deck.
- **Reset cut short by the tie.** The first tied drive raised the gate to vlo in reset, the off sense read the gate as high, `dmx_off` fell and the phase generator ended reset after 6 ns. A tied gate now counts as off.
- **Gate current of the lv tie at ff_hot.** The lv half of the tie sits on mid in all four slices, with `rstb` (1.32 V) on the pMOS gates and `rst` low on the nMOS gates through convert and share. At ff_hot its gate current into mid read -0.97 fC a cycle at vlo = 0 V (about 4 nA) and -0.14 fC at mid-scale. The fix is an hv tie on mid, which has no gate current, opened from its own phase while the reset switch still conducts. It is not made yet.
- **hv pMOS below minimum width.** A 0.2 um pull-up was tried and is under the kit minimum of 0.3 um for hv devices.
- **Operating point failed with the supplies at 0 V.** The hold nodes and the pump nodes have no DC path there, and the PSP devices give them no conductance. `benches/hold_bank.sp` sets `rshunt=1e14`, which moves a droop reading by under 0.1 uV.
- **False hold-node current.** The kit places 55 mΩ in series with every cap_cmim. On a floating node this makes a 0.2 ps time constant, and the solver carried about 3 pA of false current at tt. An ideal capacitor, or 1 kΩ in the netlist, removes it. We keep the kit device and read droop with this floor in mind.
- **hv off current.** We measured 4.3 pA/um for sg13_hv_nmos at L 0.45 um, ff_hot and 1 V, about twice the earlier table. It still leaves ample margin on the droop budget.
- **Half of the demux charge lost to reset.** With a 0.3 ns gate fall the demux returned about half of its channel charge to mid, which reset then discarded, and the first whole-circuit run held every channel about 1 mV high. A mid dummy moved that to about -0.2 mV but could not reach the charge left on the hold (-1.7 fC at 0x0FF in the whole circuit, where a bench with mid driven from 10 kΩ read +0.006 fC). The slow fall and the tie replace both.
- **hv tie opening with the reset switch (attempt 2).** Every tie signal in `hold_bank` comes from the fall of rst, and the tie NAND tripped late on the rst ramp even when skewed. At tt and vlo = 0 V the hv tie of 2a opened at about rst = 0.45 V, where the reset nMOS is itself nearly off, so its channel and overlap charge, with its 2.25 V gate swing, stayed on mid: -1.56 fC at vlo = 0 V. The half-size dummy of 2b took back only part of it (-0.97 fC). Nothing in `hold_bank` moves ahead of rst, so an hv tie that opens while the reset switch still conducts well needs an earlier phase from `phase_gen`. Unfixed, and the lv half stays.
- **hv half of the tie opening before the lv half.** In the cell of attempt 1 the tie NAND tripped near rst = 0.55 V, so `tieh` fell before the lv nMOS of the tie turned off near 0.4 V, and mid refilled the gate side of the tie through it (0.7 fC into the lv nMOS in the window after the reset ramp at vlo = 0 V, tt). The note's earlier order (lv half first) did not hold. A NAND with a weak pMOS (0.15/1 um) and a 0.6 um nMOS moved the tie group at tt and vlo = 0 V from -0.61 to -0.23 fC (3a to 3d). A 0.3/0.5 um pMOS gave -0.36 fC (3h).
- **Weak tie NAND on the attempt 1 drive (3f).** The same NAND on the cell of attempt 1 put +9.2, +6.1 and +3.6 fC a cycle into mid through the tie at tt. We did not find the cause. After it the NAND was tried only with the bootstrapped drive, where the gate is not pulled to `vpp`.
- **Gate above vpp (3d at ss_cold).** At the top level the bootstrapped gate rises to about 2.3 V at ss_cold, where `vpp` is 1.95 V. Through the tie's hv pMOS it lifted the node between the tie halves above vdd, the lv pMOS of the tie then conducted from that side, and the tie group read +0.53 fC with a fixed point of +1248 uV. Removing the hv pMOS brought the tie group to +0.02 fC at ss_cold (3h). The hv nMOS half alone must now pass vlo up to 1.06 V from a gate at `vpp`. We did not check the tied gate level at ss_cold.
- **A slower fall raises the demux channel part.** Against the premise of the next step in attempt 1, slowing the part of the fall around the crossing made the channel part larger: +0.41, +0.45 and +0.51 fC at tt and vlo = 0 V for pull-downs of 15, 30 and 60 um (3c, 3a, 3b), and +0.45 fC with less lift (3e against 3d). In the window from the fall of `dmx` to the crossing, the hold took 58% of the channel charge in 3a and 56% in 3b, against 69% with the 40 mV/ns fall of attempt 1. We have not found why, and the pull-down was left at 15 um.
- **Slow end of the plate fall.** Below about 0.5 V the plate pull-down leaves saturation, and the plate creeps to the 0.35 V sense level. With the 60 um pull-down the fall took 146 ns from `dmx` to reset at tt (3b). This costs reset time, not charge.
- **Demux gap negative with the gate ending near vlo (3i).** The phase_gen bench takes the demux as off when its gate falls through 0.5·vdd. At tap 8 (vlo about 0.5 V) the gate of 3i reached that level only as the plate was pulled to 0 V, after reset had started, so gap_dmx_rst_ns read -0.62 ns at tt and -1.62 ns at ss_cold. The demux was off by its own Vgs, but a figure that needs the gate at an absolute level cannot show it. Fixed in attempt 4 by pulling the gate to 0 V once the plate is low and sensing the gate again.
- **vpp did not start (3i).** The startup bench at ff_hot read vpp_ratio 0.673. We read the cause as the plate's final pull-down, gated from the plate sense alone. While vpp is too low to lift the plate past the sense level, the pull-down stays on in share against the plate pull-up, so the plate driver draws from vpp in every share and vpp cannot rise. The charge bench starts vpp from `.ic`, so it did not show this. Attempt 4 gates the pull-down from `sink` as well, and vpp then started (vpp_ratio 1.793 at ff_hot), just short of the 1.8 row.
- **Two phase_gen runs at once.** A second `signoff sim ... phase_gen` on the same output folder stops with 'another run is using build/signoff/toboggan_bias.sim.phase_gen'. Runs side by side need their own `--out`.

## hold_bank bench

`benches/hold_bank.sp` runs gate_pump and hold_bank together from a supply ramp, with `mid` driven from 10 kΩ, and reads vpp, pump power, gate edges, on-resistance at 0 to 1.0 V, injection and droop. Its reset now starts 150 ns into the cycle, after the slow gate fall. It has not been rerun on the new drive. On the first cut it read vpp_min_v 2.314, 2.086 and 2.535 V, pump power 0.39, 0.32 and 0.52 uW, and leak_pa 3.1, 0.06 and 3.3 pA at tt, ss_cold and ff_hot, and demux_ron_kohm 18.2 at ss_cold at 1.0 V. The demux device and the off gate level are unchanged, so the on-resistance and the off leakage should stand, but the gate now also carries the off sense and the tie, and the tie's lv half adds two junctions on mid.
