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

Each trim bit is a `dac_trim_bit` slice, instantiated once per bit next to its 1 to 16 trim cap_cmim units. A bit that is on closes XMground, which ties its plate to vss. A bit that is off closes XMtie, which ties its plate to the top plate, so no plate floats. Both are minimum hv nMOS (0.3/0.45 um), so the one that is off leaks little with the whole top-plate voltage across it. A static level shifter per bit (an lv inverter, hv pull-downs and weak hv pull-ups from `vpp`) drives both gates. XMground settles a 40 fF plate in under 1 ns.

## Leakage bench

`scripts/leakage_bench.py` is the `leakage` command bench. It copies the netlist that signoff supplies, puts a 0 V source in every MOSFET terminal that sits on the network, and sums the sources of each group. A device with both terminals on the network adds its channel current in and out, so each group reads its gate, junction and off currents. Positive current leaves the network.

The deck holds the share state at fine code 255, with every bottom plate on vhi, the reset dummies on and channel 0 selected. `mid` and `lsb` are held at the settled level through 100 MH from a source, and the other three hold nodes at the opposite end of the range. `vpp` is 2·vdd − 0.15 V and the trim code is the committed one.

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

## Attempt with hv reset switches, not in the cells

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

## Failures met

- The first capacitance probe let the network float on 1 Tohm. At ff_hot the top plate settled where its leakage balanced (0.43 V instead of 0.996 V at the high level), and the low level read 44.8 fF of non-MIM capacitance instead of 38.8 fF. The network is now held through 100 MH, which is a short at DC and open at the probe frequencies.
- The level-shifter latches made the operating point fall back to a transient one. Every latch node now gets a `.nodeset` from its input, and the operating point converges by gmin stepping at every corner.
- At ff_hot and the low level the off switches' conductance moved Im(Z) at 10 kHz by 1.7% against 100 kHz, so the bench stopped on its own flatness check. It now reads at 100 kHz and 1 MHz. The tt figures did not move (47.96 fF of non-MIM capacitance at mid-scale either way).
- In the first hand-run τ deck the hold_bank select latches were closed (rst low) at the operating point, which left them in an arbitrary state, and the top plate shared with every hold node. A static bench must keep those latches open.

## Open

- The total at ff_hot and the low level is 712.5 pA against 50 pA (`signoff sim ... leakage`, cells of 27f76fd, schematic), from the lv top-plate and lsb reset switches. At tt and ss_cold the worst totals are 42.8 and 35.3 pA.
- The non-MIM capacitance is 33 to 48 fF against 12 fF at every corner (same runs). The wire estimates alone are 14 fF.
- `vpp` at ss_cold falls about 40 mV with the new level shifters, to 2.05 to 2.07 V after 12 us, below the 2.1 V that the share τ at the top code assumes. The start-up row has not been run with this load.
- The function, static, settle, droop and power rows have not been run with these switches.
