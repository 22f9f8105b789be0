# Floating network

The top plate, `lsb`, `mid` and the plates of the trim bits that are off form one floating network through convert and share. Every device with a channel or a gate on it counts against the 50 pA leakage line at ff_hot, and every femtofarad on it that is not MIM moves the fine gain at the corners, where the line is 12 fF.

| Group | Devices | Terminals on the network |
|---|---|---|
| top-plate reset | XMrst_n, XMrst_p and the dummies XMrst_dn, XMrst_dp | top |
| lsb reset | XMrlsb_n, XMrlsb_p | lsb |
| sampling switch | XMsmp | top, mid |
| span trim | XMtie and XMground in each dac_trim_bit | top, and the plate of a bit that is off |
| demux side | XMsw0..3 and XMdm0..3 in hold_bank | mid |
| bottom plates | none | the bottom-plate switches touch only the driven plates |

## Sampling switch

The sampling switch is a single sg13_hv nMOS (W 2 um, L 0.45 um) from the top plate to `mid`. Its gate `smp_gate` comes from a level shifter in the `vpp` domain: hv nMOS pull-downs (0.6/0.45 um) driven by `smp` and `smpb`, and weak cross-coupled hv pMOS pull-ups (0.3/1.5 um). The timing still comes from `smp`. At ss_cold the gate rises 1.8 ns after `smp` and falls 0.7 ns after it, so the switch still opens after the reset switch. The shifter draws 39 fC a cycle from `vpp` at ss_cold (79 nA on average).

With its gate at 2.0 V an hv nMOS measures 24 kohm um at 1.0 V at ss_cold, and 12 kohm um with 2.1 V on the gate, so the switch is 12 kohm at the top code with `vpp` at 2.0 V and 9 kohm at 1.06 V with 2.1 V. The share τ at the top code at ss_cold, from a hand-run deck of ladder, tap mux, dac_core and hold_bank with `vpp` held by a source, is:

| `vpp` | W = 2 um | W = 1 um |
|---|---|---|
| 2.01 V | 31 to 36 ns | 39 to 45 ns |
| 1.90 V | 83 to 92 ns | 89 to 92 ns |

At 1.9 V the demux sets τ. W = 1 um would meet the 100 ns line and save 2.7 fF. We kept 2 um so that the switch stays at a few kohm at the top code when `vpp` is nominal.

A hand-run deck of the whole circuit at ss_cold, with static selects at code 0xFFF, the trim code 5, the real phase_gen and gate_pump, ran 12 us without a stop. At the end `vpp` sat between 2.047 and 2.067 V and the sampling gate reached 2.08 V. The same deck on the first cut gave 2.089 to 2.103 V, so the added level shifters take about 40 mV off `vpp`.

## Span trim

Each trim bit is a `dac_trim_bit` slice, instantiated once per bit next to its 1 to 16 trim cap_cmim units. A bit that is on closes XMground, which ties its plate to vss. A bit that is off closes XMtie, which ties its plate to the top plate, so no plate floats. Both are minimum hv nMOS (0.3/0.45 um), so the one that is off leaks little with the whole top-plate voltage across it. A static level shifter per bit (an lv inverter, hv pull-downs and weak hv pull-ups from `vpp`) drives both gates. XMground settles a 40 fF plate in under 1 ns. At ff_hot and 1 V an off device leaks 2.6 pA at L = 0.45 um and 0.2 pA at 0.7 um (attempt 2 below, which is not in the cells).

## Leakage bench

`scripts/leakage_bench.py` is the `leakage` command bench. It copies the netlist that signoff supplies, puts a 0 V source in every MOSFET terminal that sits on the network, and sums the sources of each group. A device with both terminals on the network adds its channel current in and out, so each group reads its gate, junction and off currents. Positive current leaves the network.

The deck holds the share state at fine code 255, with every bottom plate on vhi, the reset dummies on and channel 0 selected. `rst` is low and `rstb` is high, and sources hold the select latch nodes of hold_bank (channel 0 selected). `mid` and `lsb` are held at the settled level through 100 MH from a source, and the other three hold nodes at the opposite end of the range. `vpp` is 2·vdd − 0.15 V and the trim code is the committed one. The deck sets `rshunt` to 1e18, because the 1 Tohm shunt of the sign-off options would put 1 pA per volt on every ammeter node.

| Level | Segment | vlo (V) | vhi (V) | Network (V) |
|---|---|---|---|---|
| low | 0 | 0 | 0.066 | 0.062 |
| mid | 8 | 0.498 | 0.564 | 0.560 |
| high | 15 | 0.934 | 1.000 | 0.996 |

With the demux open, the same deck reads C_T from Im(Z) at 100 kHz (1 MHz must agree within 1%) and the unit, bridge and trim cap_cmim from isolated probes. C_MIM is the array seen at the top plate with the LSB array behind the bridge. The rest of C_T is non-MIM. `gain_drift_pct` is the drift that the non-MIM share gives when the MIM moves as the unit probe does.

## Leakage

Schematic, `signoff sim signoff/toboggan_bias.toml leakage --corner ff_hot`, in pA:

| Group | low | mid | high |
|---|---|---|---|
| top-plate reset | 129.3 | −5.9 | 33.3 |
| lsb reset | 108.6 | −2.7 | 0.6 |
| sampling switch | 0.002 | 0.005 | 0.008 |
| span trim | 6.8 | 10.4 | 12.9 |
| demux side | −1.3 | 7.9 | 9.7 |
| total | 243.4 | 9.7 | 56.6 |

At tt the totals are −2.9, 0.22 and 8.9 pA, and at ss_cold −1.2, 0.10 and 2.3 pA. The top-plate reset sets them there too. The trim group stays under 0.08 pA and the sampling switch under 0.002 pA at both.

The same bench on the first cut (lv trim and sampling switches) at ff_hot read 888, 2221 and 3195 pA for the trim switches and −1970, −104 and 128 pA for the sampling switch, which matches the earlier review figures of 0.88 to 3.2 nA and about 2 nA of gate current.

## Capacitance

Schematic, `signoff sim signoff/toboggan_bias.toml leakage` at each corner. The MIM unit moves +9.83% at ss_cold and −9.82% at ff_hot. The gain change is k·C_T(tt)/C_T(corner) − 1 with the trim held, and is given in uV at fine code 255 of a 62.3 mV segment.

| Corner | Level | C_T (fF) | non-MIM (fF) | C_MIM/C_T | Gain against tt (%) | At fine code 255 (uV) |
|---|---|---|---|---|---|---|
| tt | low | 1049.3 | 37.4 | 0.9644 | | |
| tt | mid | 1048.6 | 36.7 | 0.9650 | | |
| tt | high | 1047.9 | 35.9 | 0.9657 | | |
| ss_cold | low | 1148.6 | 37.3 | 0.9675 | +0.34 | 208 |
| ss_cold | mid | 1147.4 | 36.1 | 0.9685 | +0.37 | 230 |
| ss_cold | high | 1145.8 | 34.5 | 0.9699 | +0.44 | 274 |
| ff_hot | low | 951.4 | 38.8 | 0.9592 | −0.54 | 335 |
| ff_hot | mid | 949.6 | 37.0 | 0.9610 | −0.42 | 262 |
| ff_hot | high | 948.9 | 36.3 | 0.9618 | −0.41 | 256 |

The first cut carried about 65 fF and drifted +0.57% and −0.77%. To split the 36.7 fF at tt and mid level, we ran the probe with one group at a time replaced by ideal switches, and the sampling switch at half width:

| Part | fF |
|---|---|
| wire estimates (top 6, `mid` 3 in dac_core and 5 in hold_bank) | 14 |
| demux side | 6.4 |
| top-plate and lsb reset | 5.5 |
| sampling switch (2.7 fF per um of width) | 5.5 |
| span trim, five slices | 4.0 |

## Attempt 1, hv reset switches on the first pump

We tried each reset switch as a minimum sg13_hv nMOS (0.3/0.45 um) gated from `vpp` through its
own level shifter, beside a short lv pMOS on rstb (0.7 um on the top plate, 0.5 um on `lsb`). The
design and its runs are kept on the branch `helper-leak2` (cells of c5fb00f, notes of 3029500).
Schematic, `signoff sim signoff/toboggan_bias.toml BENCH --corner C` on that branch:

| Figure | lv reset (575b68c) | hv reset (c5fb00f) |
|---|---|---|
| leakage at ff_hot, low / mid / high (pA) | 712.5 / 32.5 / 99.7 | -7.8 / 36.5 / 92.7 |
| reset groups at ff_hot and vlo = 0 V (pA) | 492.5 and 221.6 | -3.9 and -2.3 |
| non-MIM capacitance at mid level, tt (fF) | 48.0 | 45.4 |
| gap_rst_smp_ns, tt / ss_cold / ff_hot | 2.051 / 3.167 / 2.036 | 2.114 / 3.273 / 2.092 |
| charge bench at tt, fixed point vlo0 / mid / top (uV) | 205.8 / 288.8 / 408.4 | 75.2 / 680.4 / 376.8 |
| startup.vpp_ratio at ff_hot | 1.809 | 1.764 |

The hv reset takes the reset groups off the leakage line, but it is not in the cells, for two
reasons:

- The shifters draw 45 fC a cycle from `vpp` at ff_hot, and the pump loses about 1.4 mV of `vpp`
  for each fC, so the start-up row falls to 1.764 against 1.8. Any reset gated from `vpp` needs a
  stronger gate_pump first.
- The mid-scale fixed point at tt rises to 680 uV, over the 490 uV function limit, partly from the
  new reset charge and partly from the smaller C_T under a trim code found for the old one.

Even with the hv reset, ff_hot misses the line at the high level, where the demux side in
hold_bank gives 63.8 pA and the span trim 23.9 pA. An lv-only reset cannot meet it either, since
the lv nMOS leaks about 0.25 nA per um at vlo = 0 V and a switch narrow enough would not finish
the reset at mid-scale at ss_cold. Note that the phase_gen bench measures gap_rst_smp_ns on rst,
rstb, smp and smpb, and with switch gates behind level shifters it no longer sees the switches
themselves. On the branch, a copy of the deck with the gates added read 2.51 to 4.66 ns.

Attempt 2 below traces most of the demux and span-trim figures at the high level to the bench.

## Attempt 2, hv reset switches on a stronger pump

Attempt 2 ran on a side branch (commit 5946cf8 of branch helper-leak3), which is not merged: its cells are not on main, for the charge figures below. It kept the hv reset of attempt 1 and gave the pump the charge it needs:

- The top-plate and lsb reset nMOS are minimum sg13_hv devices (0.3/0.45 um) with a shared gate `rst_gate` from a level shifter on `vpp`, beside lv pMOS on rstb (0.7 um on the top plate, 0.5 um on `lsb`).
- The shifter is released from `rst_early`, an inverter of rst that trips near the top of the rst ramp, so the hv gate falls well ahead of the sampling gate. Each shifter pull-up runs through a pMOS on the lv input of its own side, which starves it while that side is pulled down and so cuts the crowbar charge from `vpp`.
- A 1.5 um square cap_cmim on rstb stands in for the lv gate area taken off it, so the gap to the sampling switch, which the weak rstb pull-up in phase_gen sets through its load, stays at least 2 ns.
- The gate_pump capacitors go from 0.49 to 0.98 pF (25.5 um square).
- The span-trim switches go to L = 0.7 um.

### Leakage bench errors

On these cells the bench as it stood read 80.8 pA at ff_hot and the high level, 63.8 pA of it on the demux side. Most of that was the bench:

- It held rstb of hold_bank low to keep the select latches transparent. That turned on the lv pMOS of every gate tie, so the gate current of that pMOS with its channel 1 V above its gate (about 7 pA a slice at ff_hot) and the leakage of the tie node counted on `mid`. The four tie nodes also added about 16 fF to the capacitance probe at the mid and high levels, where the pMOS conducts. In share rstb is high and the pMOS is off.
- The 1 Tohm `rshunt` of the sign-off options adds 1 pA per volt on every ammeter node, trim plate and tie node, 33 to 35 pA at ff_hot and the high level. It made up nearly all of the 35 to 43 pA that tt and ss_cold read.

The bench of 938fa99 (on main as b7275d7) holds the select latch nodes with sources, keeps rst and rstb in their share state and sets `rshunt` to 1e18. Hand-run copies of the old bench deck at ff_hot and the high level, on the cells of 5946cf8, separate the two errors. For the share state the copies swept rstb of hold_bank from 0 V to vdd in a DC sweep, so that the latches closed on channel 0.

| rstb of hold_bank | `rshunt` (ohm) | Total (pA) |
|---|---|---|
| low, as in the old bench | 1e12 | 80.8 |
| low | 1e18 | 47.9 |
| swept to vdd | 1e12 | 44.1 |
| swept to vdd | 1e18 | 8.9 |

The bench of 938fa99 reads 8.94 pA at this point, the same as the last row.

### Results

Schematic, cells of 5946cf8 against those of 600984f (main). The figures of 5946cf8 come from `signoff sim signoff/toboggan_bias.toml BENCH --corner C` unless marked "hand", which means the bench script of this branch run by hand on the netlist and corner header that signoff writes. Those of 600984f are from the CI run of 0c352f0 unless marked "hand". For the hand runs on 600984f we took the netlist that signoff wrote for 5946cf8 and put in the dac_core and gate_pump of 600984f, stripped of comments as signoff strips them.

| Figure | Bench | Corner | 600984f | 5946cf8 |
|---|---|---|---|---|
| worst leakage total (pA), bench of 5946cf8 | leakage | tt / ss_cold / ff_hot | 42.8 / 35.3 / 712.5 | 41.3 / 35.0 / 80.8 |
| worst leakage total (pA), bench of 938fa99 | leakage | tt / ss_cold / ff_hot | 14.4 / 0.44 / 697.8 (hand) | 2.78 / 0.33 / 28.5 |
| non-MIM capacitance, worst level (fF), bench of 5946cf8 | leakage | tt / ss_cold / ff_hot | 48.0 / 47.8 / 48.1 | 46.5 / 46.2 / 46.7 |
| non-MIM capacitance, worst level (fF), bench of 938fa99 | leakage | tt / ss_cold / ff_hot | 32.7 / 32.8 / 33.4 (hand) | 31.2 / 31.2 / 31.9 |
| vpp_ratio | startup | ss_cold / ff_hot | 1.869 / 1.810 | 1.923 / 1.857 |
| vpp at 20.1 us (V) | startup | ss_cold / ff_hot | | 2.077 / 2.452 |
| share_tau_ns | startup | ss_cold / ff_hot | | 18.5 / 7.9 |
| gap_dmx_rst_ns | phase_gen | tt / ss_cold / ff_hot | 23 to 28, met | 23.25 / 26.54 / 23.87 |
| gap_dmx_plate_ns | phase_gen | tt / ss_cold / ff_hot | 23 to 28, met | 23.79 / 27.48 / 24.23 |
| gap_rst_smp_ns | phase_gen | tt / ss_cold / ff_hot | 2.04 to 3.17, met | 2.111 / 3.271 / 2.093 |
| charge_net_fc, worst level | charge | tt | 1.000 | 1.268 (hand) |

The leakage groups at ff_hot on the bench of 938fa99, in pA:

| Group | low | mid | high |
|---|---|---|---|
| top-plate reset | −4.02 | −2.04 | −0.63 |
| lsb reset | −2.42 | −1.43 | −0.41 |
| sampling switch | 0.001 | 0.005 | 0.008 |
| span trim | 0.67 | 0.90 | 1.02 |
| demux side | −22.75 | 1.43 | 8.95 |
| total | −28.52 | −1.13 | 8.94 |

At the low level the demux side is mostly the tie of channel 0, whose lv nMOS puts −9.6 pA into `mid`. We read it as leakage from the demux gate at `vpp` through the hv half of the tie into the tie node, which sat at 1.14 V at the high level in a hand-run copy of the deck. Each lv tie pMOS adds about −2.2 pA with its gate at vdd over `mid` at 0.06 V. At the high level the three demux switches that are off give 3.2 pA each. On the cells of 600984f the lv reset switches still give 492.4 and 221.5 pA at ff_hot and the low level, so the hv reset, not the bench, is what brings ff_hot under the line. We made no device smaller or larger for the leakage, because the corrected bench meets the line at every corner and level with 21 pA to spare.

The phase_gen bench reads gap_rst_smp_ns on rst, rstb, smp and smpb. A hand-run copy of its deck on the cells of 5946cf8 also read the gates, each taken as off at half its own swing (`vpp`/2 for the hv gates, vdd/2 for rstb). The sampling gate falls 2.60, 4.16 and 2.43 ns after rstb rises at tt, ss_cold and ff_hot (first cycle of the two, which is the smaller), and `rst_gate` falls 4.37, 5.75 and 4.01 ns ahead of the sampling gate, so the lv pMOS on rstb sets the gap.

Charge bench at tt, weighted charge a cycle in fC. `scripts/charge_bench.py` starts its three decks at once, so we ran it by hand through a wrapper that runs two at a time, on the netlist that signoff writes for these cells and the tt header. On the cells of 600984f the same run reproduces the CI figures (1.000 fC, −399 to +393 uV).

| Group | 600984f vlo0 | 600984f mid | 600984f top | 5946cf8 vlo0 | 5946cf8 mid | 5946cf8 top |
|---|---|---|---|---|---|---|
| reset | +0.321 | −0.293 | +0.569 | +0.075 | +0.071 | +0.369 |
| lsb_reset | −0.014 | −0.012 | +0.014 | −0.022 | −0.013 | +0.003 |
| sampling | −0.539 | −0.536 | −0.087 | −0.529 | −0.524 | −0.079 |
| trim | −0.293 | −0.282 | −0.040 | −0.366 | −0.349 | −0.040 |
| demux_channel | +0.377 | +0.367 | +0.395 | +0.401 | +0.345 | +0.386 |
| demux_overlap | −0.164 | −0.165 | −0.192 | −0.167 | −0.167 | −0.194 |
| tie | −0.651 | −0.079 | −0.003 | −0.660 | −0.120 | +0.010 |
| net | −0.964 | −1.000 | +0.656 | −1.268 | −0.758 | +0.454 |
| fixed-point error (uV) | −399.3 | −337.4 | +393.1 | −745.3 | −71.1 | +321.9 |
| last step (uV) | −10.5 | −8.8 | +14.9 | −23.6 | −1.3 | +11.6 |

The hv reset leaves +0.07 fC at vlo = 0 V and at mid-scale, where the lv reset left +0.32 and −0.29 fC, so the reset charge no longer depends on the code below the top segment. On the lv reset the +0.32 fC at vlo = 0 V happened to offset part of the sampling, trim and tie groups. Without it the net there grows from −0.96 to −1.27 fC, and the fixed point at 0x0FF moves from −399 to −745 uV, over the 490 uV function limit. The trim group at fine code 255 grows by about 0.07 fC with the longer trim switches, which we take to be their larger capacitance moving with the network. The trim code was not searched again for these cells.

We have not run the function, static, settle, droop, power or noise rows on these cells, the start-up bench at tt, the charge bench at ss_cold and ff_hot, or any bench on an extracted netlist.

## Failures met

- The first capacitance probe let the network float on 1 Tohm. At ff_hot the top plate settled where its leakage balanced (0.43 V instead of 0.996 V at the high level), and the low level read 44.8 fF of non-MIM capacitance instead of 38.8 fF. The network is now held through 100 MH, which is a short at DC and open at the probe frequencies.
- The level-shifter latches made the operating point fall back to a transient one. Every latch node now gets a `.nodeset` from its input, and the operating point converges by gmin stepping at every corner.
- At ff_hot and the low level the off switches' conductance moved Im(Z) at 10 kHz by 1.7% against 100 kHz, so the bench stopped on its own flatness check. It now reads at 100 kHz and 1 MHz. The tt figures did not move (47.96 fF of non-MIM capacitance at mid-scale either way).
- In the first hand-run τ deck the hold_bank select latches were closed (rst low) at the operating point, which left them in an arbitrary state, and the top plate shared with every hold node. A static bench must keep those latches open.
- The leakage bench held rstb of hold_bank low to keep its select latches open. After the gate tie was added to hold_bank, this turned on the lv pMOS of every tie, whose gate current and tie node then counted on `mid` (37 to 39 pA at ff_hot and the high level, and about 16 fF of non-MIM capacitance at tt). Sources on the latch nodes now keep channel 0 selected with rstb high.
- The bench counted the 1 Tohm `rshunt` of the sign-off options on each of its 29 ammeter nodes and on the trim plates and tie nodes, 33 to 35 pA at ff_hot and the high level. The deck now sets `rshunt` to 1e18, and its operating point still converges at every corner.

## Open

- The cells on main keep the lv reset switches. On them the corrected bench reads 14.4, 0.44 and 697.8 pA at tt, ss_cold and ff_hot (worst level; at ff_hot the low level, 492.4 pA from the top-plate reset and 221.5 pA from the lsb reset), and 32.7, 32.8 and 33.4 fF of non-MIM capacitance (`signoff sim signoff/toboggan_bias.toml leakage --corner tt,ss_cold,ff_hot` on b7275d7, schematic). The leakage line stays missed at ff_hot after two recorded attempts, and the non-MIM line at every corner.
- Attempt 2 meets the leakage line (28.5 pA at ff_hot, side branch, schematic), but on its cells the charge bench at tt reads a worst net of 1.268 fC and a fixed point of −745 uV at 0x0FF, over the 490 uV function limit, against 1.000 fC and −399 uV on the lv reset. The hv reset would need a charge balance of its own before it can go into the cells. The trim code was not searched again for it.
- The function, static, settle, droop, power and noise rows have not been run on the cells of attempt 2, nor the start-up bench at tt and the charge bench at ss_cold and ff_hot.
