# phase_gen and dac_drivers

## Design

Every phase edge is taken from a clock edge through a few ordinary gates. Every gap between two switches starts from the sensed gate of the first one; the length of the convert, share and break-before-make gaps comes from the cnv ramp between two trip levels (Gap attempt 2). There is no RC one-shot, no delay capacitor and no current-starved stage. The only slow nodes are rst, rstb and cnv, whose last drivers are deliberately weak.

| Phase | Starts when | Ends when |
|---|---|---|
| reset (rst, rstb) | clock high, `dmx_off` high (every demux gate sensed off) and cnv sensed low | clock low; rst then falls over a few ns |
| sampling switch off (smp, smpb) | clock low and both reset gates sensed off | share starts |
| convert (cnv, cnvb) | both sampling gates sensed off (a set-reset latch); cnv then ramps over several ns | the next reset request (clock high and `dmx_off` high) |
| share (smp, then dmx) | cnv sensed near the top of its ramp | the rising clock edge (dmx falls first) |
| dummy reset (rstd, rstdb) | both reset gates sensed off | reset gates sensed on |

A gate is sensed off by a skewed inverter on the switch's own gate net. `phase_sense_low` has a 1 um nMOS against a 0.15 um pMOS, so its output rises only once an nMOS gate is near an lv threshold, which is where an nMOS switch with its source at 0 V turns off. `phase_sense_high` is its mirror for a pMOS gate. `rstdb` is the sensed "reset off" signal and also enables the sampling switch drop.

The reset drivers have a strong pull-up on rst and a strong pull-down on rstb, so reset starts quickly. The pull-down of rst (0.15/5 um) and the pull-up of rstb (0.45/5 um) are weak, so the reset switch turns off over about 5 ns (80% to 20% of rst) and the sense waits for the end of that ramp. Like the cnv driver below, this pair is an output stage, not a delay stage.

The last stage of cnv is weak both ways (a 0.15/1.2 um pMOS and a 0.15/8 um nMOS), so cnv ramps over several ns after the convert latch switches. Its ramp sets the three short gaps. Share waits for a sense of cnv near the top (a 2 um pMOS against a 0.15/0.5 um nMOS), and the driver slices switch their lo gates near mid-rail and their hi gates near the top. At the end of convert the reset waits for cnv sensed low, so the code latches open only once every bottom plate is back on vlo (see Gap attempt 2).

`hold_bank` reports `dmx_off` from a NOR of the four demux gates built from sg13_hv devices (four 0.6/0.45 um nMOS in parallel, four minimum hv pMOS in series), because the gates swing to `vpp`. It trips near an hv nMOS threshold. This replaces the inverter from `dmx` that stood in before. The demux gate drive of `hold_bank` is being redesigned on its own, and that design will bring its own sense.

`dac_drivers` is eight instances of `driver_slice`, one a bit. A slice holds the code latch (transparent while rst is high), a NAND of cnv and the latched bit (`go_n`, tripping just above mid-rail) for the lo gates, and a skewed NAND3 of cnv, the latched bit and the lo sense that drives `hib`. The NAND3 has a 1 um pMOS on cnv against a stack with a 0.15/3 um nMOS, so `hib` falls only near the top of the cnv ramp, and then slowly. The hi gates can still turn on only once `lo` is sensed below an nMOS threshold, and the lo gates only once `hi` is, so the order holds whatever the ramp. The sense watches the nMOS gate because it is the last of each pair to turn off (the pMOS gate is driven one inverter earlier). The starved delay (XM5, XM6 with L of 4 and 10 um) is gone.

`dac_core` has equal 2 um nMOS and pMOS reset devices on the top plate and equal 1 um devices on the lsb node, to balance the two overlaps after cut-off. The half-size reset dummies are removed (see below), so `rstd` and `rstdb` have no load in `dac_core`. The ports stay.

## Gaps

`benches/phase_gen.sp` runs the whole circuit (every block as transistors, each block with its own instance so that phase_gen and dac_drivers have their own supplies) for 2.3 us with code 0xC3 on tap 8 and channel 0 selected. The holds, `vpp` and their cap_cmim inner nodes start near their levels. The clock comes through 1 kΩ with 2 ns edges. The bench measures two cycles and prints the smaller value of each gap.

Every gap is taken between 50% crossings of the switch gates (0.5·vdd, also for the demux gate). The first switch counts as off when the later of its two gates crosses, the next as on when the earlier of its two gates crosses.

| Figure | Meaning |
|---|---|
| gap_dmx_rst_ns | demux gate of channel 0 falling to the first of rst and rstb moving |
| latch_margin_ns | the same edge pair, since the select and code latches open with rst |
| gap_dmx_plate_ns | demux gate falling to the first bottom-plate gate of bits 0 and 7 moving |
| gap_rst_smp_ns | last reset gate off to first sampling gate off |
| gap_rst_dummy_ns | last reset gate off to the first of rstd and rstdb |
| gap_smp_cnv_ns | last sampling gate off to cnv rising |
| gap_cnv_share_ns | cnv rising to the first sampling gate on |
| gap_hi_lo_ns | break-before-make between the lo and hi gates of bits 0 and 7, both convert edges |
| rst_ramp_ns | rst from 80% to 20% at the end of reset |

Schematic, the CI run of commit af47451 (cells with 3 fF of wire on the phase_gen sense nodes and outputs). The run shared the machine with about twelve other simulations, so the CPU seconds are high.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_dmx_rst_ns | 22.17 | 26.66 | 22.74 |
| latch_margin_ns | 22.17 | 26.66 | 22.74 |
| gap_dmx_plate_ns | 22.71 | 27.60 | 23.09 |
| gap_rst_smp_ns | 2.05 | 3.17 | 2.03 |
| gap_rst_dummy_ns | 1.78 | 2.72 | 1.84 |
| gap_smp_cnv_ns | 0.57 | 0.97 | 0.40 |
| gap_cnv_share_ns | 0.53 | 0.90 | 0.37 |
| gap_hi_lo_ns | 0.20 | 0.35 | 0.14 |
| rst_ramp_ns | 6.65 | 7.46 | 6.99 |
| cpu_s (2.3 us) | 149.4 | 147.4 | 134.8 |

The gaps are rows of `signoff/toboggan_bias.toml` (gap_dmx_rst, gap_dmx_plate, gap_rst_smp, gap_smp_cnv, gap_cnv_share and gap_hi_lo, at least 2 ns each). gap_dmx_rst, gap_dmx_plate and gap_rst_smp are met at every corner, gap_rst_smp by only 34 ps at ff_hot. gap_smp_cnv_ns, gap_cnv_share_ns and gap_hi_lo_ns miss at every corner. On 27f76fd, before the wire load on the phase_gen outputs, gap_rst_smp_ns read 1.70 and 1.83 ns at tt and ff_hot. gap_rst_dummy_ns is printed only, because the reset dummies were taken out.

The demux gaps come from the hv NOR, whose series pMOS stack rises slowly, and the reset-to-sampling gap from the weak rst ramp. The other three gaps are a sense gate and one or two gates into small loads, 0.1 to 0.6 ns. Note that the sampling switch and the bottom-plate switches share no node, so only gap_rst_smp_ns and gap_hi_lo_ns are non-overlap of switches on one node. We tried weak output stages on smp and smpb (0.15/6 um and 0.45/6 um), which brought gap_rst_smp_ns to 7.4 ns and gap_cnv_share_ns to 4.2 ns at tt, but gap_smp_cnv_ns stayed at 1.2 ns, the cycle cost rose by about half and the ff_hot run stopped with 'timestep too small' (see below). Getting 2 ns at ff_hot from ordinary gates takes about 150 minimum inverters (12 ps each at ff_hot), so the remaining gaps need either slow output stages, which cost simulation time, or a looser rule for switches that share no node.

## Top-plate residue

A quick deck per tap (not committed) runs the same whole circuit with code 0x00 and no channel selected, so the top plate, lsb and mid float from the end of reset through share while every bottom plate stays on vlo. The residue is V(top) − V(vlo) 20 ns and 200 ns after rst falls through 0.3 V, extrapolated back to that time, since leakage moves the floating top plate by up to 0.5 mV in 180 ns at ff_hot. A variant with the sampling switch held on gave the same figure within 1 uV at tt, so the sampling switch adds nothing here and the figure is the reset's own.

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| vlo = 0 V (tap 0) | −184 | −195 | −148 |
| mid-scale (tap 8) | −226 | −206 | −257 |
| top segment (tap 15) | +289 | +205 | +354 |

Residue in uV, schematic, whole circuit with the weak reset drivers as committed, second measured cycle. At ff_hot the two reads 180 ns apart differ by 0.4 to 0.6 mV, so its figures rest on the extrapolation.

This is far above the 10 uV line for residual charge after reset. The sign follows the carrier of the conducting device (electrons at tap 0, holes at tap 15), so channel charge reaches the top plate. A slower ramp does not cure it. Read 200 ns after reset at tt, the weak devices at L = 15 um (about 14 ns from 90% to 10%) moved tap 0 from −116 to −22 uV but tap 15 from +288 to +400 uV, and with rstb matched to rst at L = 15 um tap 0 read −254 uV. A 1 um pull-down (about 1 ns) read −335 uV at tap 8 against −254 uV at 5 um. The likely cause is that vlo is not stiff on this time scale: during reset the top plate and vlo are tied together through the whole DAC, so both ends of the switch see only the small capacitance to ground (about 80 fF) behind the ladder tap. The channel charge lifts both, and whatever has not drained through the tap when the switch opens stays on the floating network. This is not solved.

## Simulation time

The 2.3 us bench costs 56 to 61 CPU s at tt and ff_hot (`cpu_s`), with the first 0.5 us spent in power-up. Per steady cycle we counted Newton iterations with `rusage` from two runs of different length (schematic, tt, on a shared machine):

| Design | Iterations a cycle | CPU s a cycle |
|---|---|---|
| previous phase_gen and dac_drivers (one-shot, starved delays) | 2930 | 13.0 |
| sensed phases, rst pull-down L = 1 um | 2000 | 10.3 |
| sensed phases, rst pull-down L = 5 um (as committed) | 2310 | 15.1 |

The last CPU figure was taken while another simulation shared the core, so it reads high.

Almost every time point sits in the 10 ns after each clock edge (about 130 points each), and the rest of the cycle costs about 20. The 4 s a cycle target is not met. The cost of one iteration on this machine was about 5 ms, against about 2.6 ms in the earlier record, so the iteration count is the fairer comparison.

## Power

Average supply power over two cycles, schematic, from the same runs as the gaps:

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_gen | 0.62 uW | 0.42 uW | 1.17 uW |
| dac_drivers | 0.38 uW | 0.29 uW | 0.58 uW |

The previous phase_gen took 1.23 uW at tt in the same bench. Much of the remaining power is crowbar current in the sense gates while rst and rstb ramp.

## Design failures

### Share chain of the wrong polarity

In the first draft the share signal came through an odd number of inverters from cnv, so `share_n` was low outside convert and smp never fell. The chain now has three inverters to `share_n` and four to `share`.

### The bench ran at a 0.1 ns maximum step

`tran 0.1n 2.3u` limits the step to 0.1 ns in ngspice, and the first run crawled at about 55 s a cycle. The bench now uses `tran 10n`, as the other whole-circuit decks do.

### Dummies on the top plate with a slow reset

With the half-size dummies of the previous design (0.5 um nMOS on rstdb, 1 um pMOS on rstd), switched only after both reset gates were sensed off, V(top) − V(vlo) at tap 8 fell by 1.4 mV in the 0.2 ns in which the dummies turned on, with the sampling switch still on. Once the slow reset sends most of the channel charge to vlo, a dummy sized for half of it takes charge that is no longer there. The dummies are removed.

### rstb slower than rst

With the rst pull-down at 0.15/1 um and the rstb pull-up at 0.3/1 um, rstb was still at 0.67 V when rst had fallen to 0.14 V, so the pMOS overlap kept pushing the top plate up after the nMOS had cut off. The pMOS is now 0.45 um wide. rstb still lags (by 8 ns at mid-rail with both devices at L = 15 um), but matching the ramps exactly with a 0.9 um pMOS at L = 5 um made tap 0 worse (−200 against −116 uV, read 200 ns after reset at tt) and tap 15 no better (+320 against +288 uV), so the balance is not settled.

### A residue read in the middle of the vlo recovery

The first residue deck read V(top) − V(vlo) just before the sampling switch moved, about 0.6 ns after rst crossed mid-rail. vlo was still recovering from the reset charge (−3 mV at tap 8), so the reading mixed that recovery in and moved by several hundred uV from cycle to cycle. The deck now reads the residue in share with the bottom plates on vlo.

### Weak sampling-switch drivers

Output stages of L = 6 um on smp and smpb gave the wide gaps listed above, but the bench cost 16.7 s a cycle at tt against 10.9 s, phase_gen power rose to 0.93 uW at tt and 2.7 uW at ff_hot (crowbar in the sense gates on the slow edges), and the ff_hot run stopped with 'timestep too small' at 1.76 us. They were taken out again.

### 'timestep too small' on trim0

After the reset devices were resized, the whole-circuit decks stopped during power-up at tt (72 ns) and the bench stopped at ss_cold (1.01 us), both naming `trim0`, as the function and static decks do. A 150 ns supply ramp carried the power-up, and `rshunt=1e12` carries the ss_cold run. Neither is a fix, because the cause is not found yet.

### A long-channel sense device

To push gap_rst_smp_ns past 2 ns we gave the nMOS of `phase_sense_low` L = 1 um, for a lower threshold. At 1/1 um it no longer overpowered the 0.15 um pMOS, so the sense reported the sampling gate off while it was still on, cnv rose before the reset gates were off and smp never fell. Its 1 um² gate also slowed the rst ramp from 4.7 to 6.6 ns at tt. The change was taken out. Note that in a run by hand the failed measures kept their previous values and the bench still printed plausible gaps. Under `signoff` a failed measure that later lines use voids the run.

### The bench ran at 27 C at every corner

The deck carried its own `.temp 27` from its first hand runs, so its ss_cold and ff_hot figures were taken at 27 C, and the table of the slow-convert design below was too. Once the gaps became rows, `signoff sim` refused the figures at ss_cold and ff_hot for that reason. The line is gone, and the table above is from runs at 0 C and 70 C.

### Reset cut short at a slot change

Reset was `ck` AND `dmx_off`, so it ended whenever `dmx_off` fell. At a slot change the select latches open in reset, and the channel that is deselected leaves its tie with its gate at vlo, above the off-sense level, until its long pull-down takes it below. At ff_hot that made `dmx_off` fall about 4 ns into reset and ended reset after about 10 ns. `mid` and the top plate then sat 5.6 mV under vlo when the sampling switch opened (492.5 against 498.1 mV at tap 8), the new channel's gate stopped at 0.386 V instead of `mid`, and the first share of every slot pulled both the new channel and the one before it down (by 556 and 494 uV). At tt the same cycle ended reset 18 uV under vlo. We found it in a 12 us copy of the static ff_hot above deck with the hold nodes, `mid` and the demux gates written every time point (by hand on the cells of 49bb45e). The per-period drift of that deck and its mean held value 464 to 472 uV below the value after a refresh both came from it.

The reset request is now an OAI21 with its own output fed back, so once set it holds to the falling edge whatever `dmx_off` does. The same copy of the deck on the new cell keeps `rst` high through the change cycle, ends reset 11 uV under vlo, and the new channel's first share rises toward its code (498.375 to 498.753 mV). The phase_gen bench reads the same gaps as before at tt, ss_cold and ff_hot (`signoff sim signoff/toboggan_bias.toml phase_gen`, schematic). A deselected gate at vlo does not conduct, because its hold and `mid` sit within one segment of vlo during reset.

## Slow convert edge, tried and not taken

We tried a design that takes the four short gaps from one slow node. The last stage of cnv was made weak in both directions (a 0.15/2 um pMOS and a 0.15/6 um nMOS), so cnv ramps over about 9 ns, and dac_drivers sensed it at two levels: `early` near an nMOS threshold opened the lo switches and `late` near vdd less a pMOS threshold closed the hi switches. The off senses in phase_gen got a long weak device so they trip deeper on the rst and rstb ramps. Schematic, `benches/phase_gen.sp` run by hand:

| Gap | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_rst_smp_ns | 2.54 | 2.37 | 3.54 |
| gap_smp_cnv_ns | 6.97 | 8.51 | 6.43 |
| gap_cnv_share_ns | 2.16 | 2.45 | 2.88 |
| gap_hi_lo_ns | 2.73 | 2.05 | 4.00 |

Every gap met 2 ns, but the 2.3 us bench rose from about 58 to 87 CPU s, because the gaps split the fast edges after the falling clock edge into four groups of 30 to 40 time points each. The long weak devices also kicked cnv to -0.40 V and 1.46 V at tt when cnvb switched. With a cycle already near 15 CPU s the whole-circuit benches would not fit in CI, so this design is not in the cells. The four gaps stay under 2 ns and stand in `signoff/pending`.

## Gap attempt 2

The second attempt again takes the short gaps from a slow cnv, but with fewer separate events than the first and with the reset waiting for the end of the cnv fall. The cells of eba247d carry it.

- The last stage of cnv is a 0.15/1.2 um pMOS and a 0.15/8 um nMOS. The off senses in phase_gen keep their sizes.
- In each driver slice, `go_n` keeps its sizes and trips just above mid-rail, so the lo gates open after the 50% crossing of cnv that the bench reads. The inverter after `go_n` is gone, and `hib` comes from a NAND3 of cnv, the latched bit and `lo_off`, with a 1 um pMOS on cnv and a stack whose cnv device is 0.15/3 um. It trips near the top of the cnv ramp and then pulls `hib` down slowly, which adds to the gap.
- Share starts from a sense of cnv near the top (`share_n`, a 2 um pMOS against a 0.15/0.5 um nMOS), so the hi gates and the sampling switch close within about a nanosecond of each other and cost one group of time points, not two. The two inverters of the old share chain are gone.
- The reset request (`request_n`) clears the convert latch, and rst rises only once cnv is sensed low by `phase_sense_low`. The reason is given under design failures below.

Every gap still starts from a sensed level, and the lo and hi gates still wait for the sensed gate of the other side. The length of the three short gaps, however, comes from the cnv ramp between two trip levels, not from the switch gates themselves, as in the first attempt.

### Gaps

Schematic, cells of eba247d, `signoff sim signoff/toboggan_bias.toml phase_gen --corner tt,ss_cold` and then `--corner ff_hot`, beside the same bench on the cells of main (1925876) run the same way today:

| Figure | tt | ss_cold | ff_hot | main tt | main ss_cold | main ff_hot |
|---|---|---|---|---|---|---|
| gap_dmx_rst_ns | 43.62 | 50.11 | 45.54 | 23.23 | 26.68 | 23.80 |
| gap_dmx_plate_ns | 35.82 | 43.40 | 34.50 | 23.77 | 27.62 | 24.16 |
| gap_rst_smp_ns | 2.05 | 3.16 | 2.03 | 2.05 | 3.17 | 2.04 |
| gap_rst_dummy_ns | 1.78 | 2.72 | 1.84 | 1.78 | 2.72 | 1.84 |
| gap_smp_cnv_ns | 7.61 | 9.60 | 6.83 | 0.57 | 0.97 | 0.40 |
| gap_cnv_share_ns | 3.40 | 2.74 | 4.10 | 0.53 | 0.90 | 0.37 |
| gap_hi_lo_ns | 3.12 | 2.11 | 4.79 | 0.20 | 0.35 | 0.14 |
| rst_ramp_ns | 6.66 | 7.46 | 6.95 | 6.66 | 7.46 | 6.99 |
| phase_gen_power_uw | 1.48 | 0.83 | 3.26 | 0.91 | 0.64 | 1.56 |
| dac_drivers_power_uw | 0.96 | 0.40 | 3.20 | 0.55 | 0.43 | 0.80 |

Every gap row is met at every corner. gap_hi_lo_ns at ss_cold (2.11 ns) and gap_rst_smp_ns at ff_hot (2.03 ns, unchanged) have the least margin. The bench reads gap_hi_lo_ns at the rising cnv edge at tt and ss_cold. Reset now starts about 20 ns later after the rising clock edge, which leaves it about 170 ns at ss_cold. The added power is crowbar current in the gates that see the slow cnv (eight `go_n` NANDs and eight `hib` NAND3s, the share sense and the low sense). It raises the tt total by about 1 uW against the 15 uW row. At tt cnv kicks to -0.19 V and 1.29 V when cnvb switches, against -0.40 V and 1.46 V with the first attempt.

### Simulation cost

The phase_gen bench at tt ran on these cells (merged with the latched reset request, below) and on the cells of b7275d7 side by side under the same load, about twelve other whole-circuit simulations on the 8 logical cores. It read cpu_s 101.97 (22.17 a cycle) against 82.85 (18.01 a cycle), 23% more (`signoff sim signoff/toboggan_bias.toml phase_gen --corner tt`, schematic). The charge bench at tt read 740 CPU s (20.57 a cycle) under that load, which is not comparable with the CI figures. At 23% more a cycle the whole-circuit benches of CI would use about 26,000 CPU s where they used 21,200 in the CI run of 0c352f0.

### Design failures

- Lo gates that opened before the 50% crossing of cnv. A `go_n` NAND skewed low (0.45 or 1 um nMOS) turned the lo gates off before cnv crossed mid-rail at ff_hot. The bench looks for the lo edge after that crossing, so it took the next cycle's edge and printed a gap of about -495 ns. `go_n` keeps its original sizes, which trip above mid-rail at every corner.
- A latch that switched the plates while cnv was still high. With the slow cnv fall, a code latch that opens at the reset request would change its bit 10 to 15 ns before cnv leaves the top. A bit going from 1 to 0 would then get only the sense delay between its hi and lo gates, and a bit going from 0 to 1 would turn lo off and hi on before cnv fell. The bench holds its code, so it cannot see this. The reset now waits for cnv sensed low, which costs one more group of time points a cycle (see above).
- Trip levels too close together. The first sizing used a plain skewed NAND for the late trip (0.6 um pMOS against two minimum nMOS) beside the original `go_n`. The two tripped within 0.1 V of each other on cnv, and the eight NANDs held cnv on a plateau near 0.7 V, so gap_hi_lo_ns stayed at 0.19 ns at tt. The 0.15/3 um device in the `hib` stack moved the late trip up and slowed the fall of `hib`.

### Verdict

The cells take attempt 2, because it meets three rows of the specification that two designs had missed, at a cost in CPU time on a CI that already misses its time (`ci_time` in `signoff/pending`). It is merged with the reset request of f3c3e77 (above): `rst_go`, the AND of `dmx_off` and `cnv_low`, feeds the OAI21 whose own output holds reset to the falling edge. On the merged cells the phase_gen bench reads, at tt, ss_cold and ff_hot (`signoff sim signoff/toboggan_bias.toml phase_gen --corner tt,ss_cold,ff_hot`, schematic, by hand on a copy of the merge):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap_dmx_rst_ns | 43.705 | 50.301 | 45.625 |
| gap_dmx_plate_ns | 35.821 | 43.381 | 34.514 |
| gap_rst_smp_ns | 2.049 | 3.163 | 2.034 |
| gap_rst_dummy_ns | 1.777 | 2.718 | 1.843 |
| gap_smp_cnv_ns | 7.606 | 9.602 | 6.828 |
| gap_cnv_share_ns | 3.400 | 2.751 | 4.097 |
| gap_hi_lo_ns | 3.121 | 2.111 | 4.793 |
| phase_gen_power_uw | 1.509 | 0.857 | 3.301 |
| dac_drivers_power_uw | 0.962 | 0.403 | 3.193 |

The charge bench at tt on the merged cells reads a worst net of 1.003 fC and fixed points of −407, −348 and +365 uV (vlo = 0 V, mid-scale, top), against 1.000 fC and −399 to +393 uV in the CI run of 0c352f0, so the slow convert leaves the charge balance as it was. gap_rst_dummy_ns is printed only, since the reset dummies were removed.

## Top-plate residue attempts

A scratch deck ran the whole circuit with code 0x00 and no channel selected, so the top plate floats from the end of reset while every bottom plate stays on vlo, and read V(top) - V(vlo) after reset. Residue in uV at tt, tap 0 / tap 8 / tap 15, schematic:

| Attempt | Residue |
|---|---|
| 2 um top and 1 um lsb reset devices (as in the cells) | -160 / -195 / +316 |
| vlo from a stiff source (check of the soft-vlo idea) | -143 / -71 / +385 |
| 1. 1 um top and 0.5 um lsb devices | -97 / -66 / +197 |
| 2. 0.5 um top and 0.3 um lsb devices | -51 / +5 / +134 |
| 3. as 2, with a faster rstb pull-up | -77 / +8 / +119 |

A soft vlo explains part of the mid-scale figure only. At the ends the sign follows the device that conducts last, so most of the residue is charge that it leaves near cut-off, and it scales with its size. The smaller devices do not finish the reset at ss_cold (the top plate is 33 uV short with 1 um and 517 uV short with 0.5 um), so the 2 um devices stay. All three attempts miss the 10 uV line. A smaller switch needs a stronger gate at ss_cold, which a pumped gate could give.
