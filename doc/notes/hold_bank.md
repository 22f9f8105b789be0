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

At the top level, where the weighted net can be checked against the error, the whole network leaves +0.23 fC at tt and the error reads +220 uV, which is 0.23 fC on C_T. The demux channel part (+0.43 to +0.49 fC) is the largest term there. About 40 mV/ns is still too fast for the hold to take its 80% of the returned channel charge, most of all at the top of the range, where the threshold crossing comes latest. A slower last part of the fall, referred to the held voltage so that the whole fall still fits before reset, is the next step, with the tie made of hv devices. Neither has been tried.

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

## hold_bank bench

`benches/hold_bank.sp` runs gate_pump and hold_bank together from a supply ramp, with `mid` driven from 10 kΩ, and reads vpp, pump power, gate edges, on-resistance at 0 to 1.0 V, injection and droop. Its reset now starts 150 ns into the cycle, after the slow gate fall. It has not been rerun on the new drive. On the first cut it read vpp_min_v 2.314, 2.086 and 2.535 V, pump power 0.39, 0.32 and 0.52 uW, and leak_pa 3.1, 0.06 and 3.3 pA at tt, ss_cold and ff_hot, and demux_ron_kohm 18.2 at ss_cold at 1.0 V. The demux device and the off gate level are unchanged, so the on-resistance and the off leakage should stand, but the gate now also carries the off sense and the tie, and the tie's lv half adds two junctions on mid.
