# Whole-circuit simulation

## Floating trim plates stopped the transient

The first settle run at tt stopped with 'timestep too small' on `trim0` a few microseconds in. A trim capacitor whose bit is off had its bottom plate floating behind an off nMOS, a tiny node that only junctions and the top plate coupling defined. Besides stalling the solver, a floating plate drifts with junction leakage at ff_hot and would move the trim over time. Each trim plate whose bit is off is now tied to the top plate by a minimum nMOS, so the capacitor carries no charge and no node floats.

## Supply filter at the bench

A 1 ohm and 100 pF filter between the bench supply and `vdd` made a 100 ps node that stopped power-up transients ('trouble with node vdd'). The benches now drive `vdd` from the source directly, which is the ordinary bench supply.

## Operating point

The whole circuit has no DC operating point that ngspice finds (latches and the level shifters are bistable, and the top plate floats), and gmin and source stepping fail. Every transient bench therefore runs with `uic`. The benches that start from rest ramp the supply and the reference from 0 V over 100 ns, which is a power-up, and those that start from a held state set by `.ic` (the charge bench and the short decks below) start them at their levels. The sequencer reset is held until 1.25 us.

## Run time

The whole circuit holds 793 PSP transistors (dac_drivers 240, hold_bank 212, tap_mux 138, dac_core 113, phase_gen 78, gate_pump 12) and 3475 equations, and the device evaluation takes about 90% of the run. A 5 us copy of the power deck on the cells of 01b1e91, five such runs at once, took 207 s: 6150 accepted and 1664 rejected time points, 27982 Newton iterations, 183 s of it in the matrix load. The 2 ns maximum step alone sets 2500 of those points. With reltol 1e-3 the same deck took 101 s and with a 10 ns maximum step 180 s, but reltol 1e-3 moved held values by about 90 uV on the first cut, so neither is used. A steady 500 ns cycle has 400 to 550 time points, most of them in the 10 to 30 ns after each clock edge, where the phases follow one another, and about 2000 to 2300 Newton iterations. Alone on the machine a cycle costs 10 to 15 CPU s. In the CI run of commit aeb0b40, with eight to eleven decks at once on the 8 logical cores, the power deck took 2636 CPU s for 48 cycles and the static decks 6619 to 6906 CPU s for 2 x 64 cycles, about 52 to 55 CPU s a cycle, so a full machine gives less than half of the throughput that its core count suggests. Against the 4 CPU s a cycle of the plan this is three to four times too slow, and the function bench (two decks of 192 cycles) does not fit in CI; it runs by `make function`.

## Short decks for droop, settle and power

The droop, settle and power benches used to be plain decks that powered the circuit up from 0 V and spent most of their cycles bringing the holds to their levels (droop 144 cycles in one deck, settle 112, power 48). They are now command benches (`scripts/droop_bench.py`, `settle_bench.py`, `power_bench.py`) whose decks start near their held state, and the benches with two cases run them side by side, so the longest deck sets the wall time.

Every such deck starts the four holds, the inner node of each hold and load cap_cmim, vpp with the inner node of its storage capacitor, both pump nodes and the four level shifters (off) by `.ic`. vpp starts at 1.93 vdd, as in the charge bench. A bench switch (1 kohm) holds each hold at its start value through the first two cycles while the logic settles from zero, and no channel is selected in those cycles. The supply and the reference start at their levels with no ramp, because a ramp from 0 V would first pull down the vpp and hold values set by `.ic`. The start edge falls in the lead-in, which no figure reads.

| Bench | Decks | Cycles per deck | Figure read |
|---|---|---|---|
| droop | high (channel 0 at 4095 written 2 cycles, then the DAC serves channel 1 at code 0) and low (channel 1 at code 0 written 2 cycles, then the DAC serves channel 2 at 4095) | 68.4 | held change 8 us and 32 us after the hold opens, worst of both decks |
| settle | step (channel 0 at code 0 for 2 cycles, then 4095 for 64 cycles) and settled (channel 0 at 4095 from a start near full scale) | 68.4 and 40.4 | step deck held value against the settled deck held value, both 100 ns after a clock edge, and the settled deck drift over its last 8 us period |
| power | round robin at 0x200, 0x60F, 0xAFF and 0xEF0 | 20.1 | supply and reference power averaged over one 8 us period after 4 cycles |

The power deck leaves out the unloaded reference ladder of the other whole-circuit decks, because it would add its own current to the reference.

We ran each bench once with `signoff sim` on the schematic netlists, on a machine shared with other work (load 4 to 6 on 8 cores):

| Bench | Corner | Figures | CPU s | Wall time | Old deck |
|---|---|---|---|---|---|
| power | tt | analog_uw 7.95 (vdd 2.92, vref 5.03), vpp drift 6.7 mV over the window | 508 | 8.6 min | 8.0 uW (vdd 2.9, vref 5.1) in the CI run of aeb0b40, 2636 CPU s |
| droop | ff_hot | high deck -19 uV after 8 us and -58 uV after 32 us (held at 0.9854 V), low deck stopped (see below) | 1582 (high deck) | 26.4 min | 58 uV at ff_hot in CI, 144 cycles in one deck, over 86 min in the CI run of aeb0b40 |
| settle | tt | error_uv 1 (step deck 0.997462 V, settled deck 0.997461 V), settled deck drift +12 uV over its last period | 2655 (1618 step, 1037 settled) | 27.0 min | 112 cycles in one deck, stopped at 9.76 us in the CI run of aeb0b40 |

The power figure is 0.6% under the old deck's. The settle figure of 1 uV is smaller than the settled deck's drift of 12 uV over its last period, so it is known to about 12 uV, well inside the 120 uV line. The low droop deck stopped with 'timestep too small' at 19.045 us, with ngspice naming `clk`, while the DAC served channel 2 at full scale and channel 1 was held at code 0. Up to the stop it read +5.4 uV after 8 us. The high deck read its channel at 0.9854 V when the hold opened, 11 mV under its start value, after two writes at ff_hot.

The high deck's -19 uV after 8 us is a third of the old deck's 58 uV. Which case gave the old figure is not recorded here, and the low deck has not run through, so the droop row is not shown on the new bench yet. The high deck cost 23 CPU s a cycle.

## Runs that stop with 'timestep too small'

The whole-circuit decks stopped with 'timestep too small' at times that moved with every change, and ngspice always named a bench input (`code0`, `trim1`, `clk`, `vref`). With `set ngdebug` every node turned NaN within one Newton solve, and the named node is only the first in the numbering, so the message names no device.

We saved every node over the last few hundred nanoseconds of four such stops and read the last accepted points:

| Deck | Stop | What was switching |
|---|---|---|
| start-up, tt, old phase_gen | 20.121 us | the one-shot detector (long-L inverter on an rppd ramp) leaving its threshold |
| start-up, ss_cold | 6.760 us | the sense inverter on the slow rstb ramp tripping |
| trim search, tt | 6.051 us | the long-L off sense on the slowly falling demux gate tripping |
| charge, tt, mid-scale | 4.550 us | the same demux gate sense, one cycle earlier in that deck |

No node was outside the rails by more than the 0.2 V that stacked internal nodes reach. Each stop came where a slow ramp drove a high-gain stage through its threshold into a node that carried nothing but the gates and junctions of minimum devices, a femtofarad or less. Such a node gives Newton almost no capacitance to hold it, and one solve ran away to NaN. `rshunt=1e12` and `gmin=1e-10` did not move the stop, while a smaller maximum step (2 or 1 ns) moved some stops and removed others, which is why the stops looked like round-off.

The cause is in the netlists, which had no wire load on most internal logic nodes. Every internal node of phase_gen, dac_drivers, hold_bank, tap_mux, gate_pump and the level shifters of dac_core now carries an estimated 3 fF of local wire, as a drawn node with a few um of metal would. With 1 fF on the three nodes of the demux gate sense alone, the trim search deck that stopped at 6.051 us ran through. With 1 fF on every node, another trim deck still stopped at 4.259 us while the hv level shifter of the gate tie flipped on the slow rst ramp. The same deck ran through with 2 fF and with 3 fF on every node, and with 3 fF it ran about 15% faster than with 2 fF, because the slower internal edges need fewer time points. The nodes of the floating network (top plate, lsb, mid, the trim plates) get no such load, because they count against the 12 fF line of non-MIM capacitance. The benches keep `rshunt=1e12`, which adds 1 pA per volt on each node, and a 2 ns maximum step.

## Initial conditions behind cap_cmim

The kit's cap_cmim is a subcircuit with 55 mohm in series with the capacitor. An `.ic` on the hold node alone is undone at the first time step, because the inner node of the capacitor starts at 0 V and the resistor pulls the outer node to it. The first static runs started their holds at 0 V instead of near their codes, had not converged after six refresh periods, and read -4 to -8 mV with a drift of 5 to 9 mV over the last period. The round-robin decks now set the inner node too (`v(xdut.xhold.xch0.xcap.1)` and the load capacitor's). The droop bench had the same flaw: its channel 0 started at 0 V and reaches only part of full scale in its 16 refresh cycles before the droop is measured, so its high case read less leakage than a full-scale channel would. Its `.ic` now sets the inner nodes too.

## Function row missed at tt

The first complete function run at tt (CI, 180 us, 3940 CPU seconds) read -829, -478, -381 and -97 uV on channels 0 to 3 (codes 0x0FF, 0x555, 0xAAA and 0xFA0) against the unloaded taps. The error is negative on every channel and largest at the top of segment 0, where vlo is 0 V and only the nMOS of each transmission gate conducts. The segment 7 decks of the trim search, which use the same blocks with the selects held, read about -0.1 to -0.4 mV at fine code 0. Candidates still to be separated are the injection of the reset switch and of the lsb-node reset switch where the pMOS is off, the tap loading of the low taps by off switches, and the gain at the top of a segment with trim code 5. The row stands in `signoff/pending`.

## Off-sense nodes without wire load

The settle deck at tt still stopped on 27f76fd, at 9.75979 us with 'trouble with node trim0' (354 CPU s alone on the machine). This is the reset opening of cycle 20, where rst and rstb ramp slowly through mid-rail.

We reran the deck with `save all` from 9.55 us and the same `tran 10n ... 2n uic`. It stopped at the same time, and the last accepted point is 9759.792 ns. At that point rst is at 0.30 V and rstb at 0.69 V, and two stages are switching:

- the rstb off sense (phase_sense_high), whose output `rstb_high_n` falls at 0.8 V/ns,
- the hv tie level shifter of channel 0, whose `tiehb` rises at 1.4 V/ns on its weak pMOS.

Every node, including the internal nodes of the PSP devices, lies between -0.06 V and 2.32 V. With `set ngdebug` every retry of the next step reports NaN on `trim0`, the first node in the numbering, down to a step of 2.5e-21 s, and the last time point took 1313 iterations. At such a step the capacitors alone would hold every node, so once one Newton solve has gone to NaN the retries never start again from the accepted solution (the OSDI load reads the previous iterate). ngspice names no device, and we did not find which device evaluation gave the first NaN. With only the print step changed to 0.1 ns, the same deck ran through 10.2 us, so the stop depends on the step history, as the earlier stops did.

A census of the flattened netlist found that `rstb_high_n` had no wire capacitor, nor did `rst_low`, `rstb_high` and `convert_n` in phase_gen, the phase_gen outputs `rstd`, `rstdb`, `smp`, `smpb`, `cnvb`, `dmx` and `dmxb`, and `dmx_off` in hold_bank. `rstd` carries no gate at all, only two drains. Each of these nodes now has 3 fF of wire, as the other logic nodes do. The `hib` and `lob` nodes of dac_drivers still have no explicit wire, because each drives three to nine 1 um pMOS gates of the bottom-plate switches.

Results on the schematic with the added wire (runs on this branch):

| Bench | Corner | Result | CPU s |
|---|---|---|---|
| startup | tt | ran to 20.2 us, vpp 2.2346 V (1.8622 vdd), vpp low 1.0672 V, share tau 10.9 ns | 1007 |
| settle | tt | ran to 56.2 us, held_64 0.997356 V, held_settled 0.997356 V, error 0 uV (the two readings differ by 0.1 uV) | 2837 |

The static deck at ss_cold (stop at 29.09 us in the CI run of aeb0b40) and the other corners were not run. The settle run at tt after the change is one passing history, and does not prove that no other deck still stops.

## Stop left after the wire-load fix

The short droop bench at ff_hot on 6f2d9f0 (with the wire load on the phase_gen sense nodes and outputs) still stopped in its low deck, at 5.759 us, 9 ns after a falling clock edge as the reset switch opens, with 'timestep too small' on node `clk`. This is the same point in the cycle as the settle stop at tt (9.760 us) and the first charge stop at ff_hot (1.759 us). The fix carried settle and start-up at tt and the charge bench at ff_hot to their ends, but it does not cure the stop in every deck, and the device that gives the first NaN is still not found.

The CI run of af47451 (the same cells) met the same stop again, and in more decks:

| Deck | Corner | Stop |
|---|---|---|
| droop, low | ff_hot | 5.759 us, the same time as the run by hand |
| static, below | tt | 4.548 us |
| static, above | ss_cold | 3.051 us |
| static, below | ss_cold | 12.591 us |
| power, under the pump_cap_length fault | tt | 4.060 us |

Every one names node `clk` and ends with a 2.5e-21 s step. The same deck stops at the same time on a rerun, so the stops are repeatable for a given netlist and setting, and they move when anything in the netlist or the print step changes.

We read the OSDI load routine of ngspice (`src/osdi/osdiload.c` in a public copy of the ngspice repository, not the source of the installed ngspice 45). It evaluates every OSDI device, and so every PSP transistor of the kit, at the node voltages of the previous Newton iterate (`prev_solve = CKTrhsOld`). The routine has no branch for the first solve of a new or retried step (MODEINITPRED), where the SPICE3 built-in devices extrapolate their voltages from the accepted states, so after a failed solve, when the transient loop cuts the step by 8 and solves again, an OSDI device starts from the failed iterate. We did not read the built-in device code or the transient loop of ngspice 45 itself. This fits the retries seen with `set ngdebug`, which stay NaN down to 2.5e-21 s, where the capacitors alone would hold every node. We take this as evidence that the stop is ngspice's failure to recover from one bad Newton iterate, and the droop row stands in `signoff/pending` under a 'tool:' reason. Two things are not shown: which device evaluation gives the first NaN, and a setting that carries every deck to its end.


After the CI run, the low droop deck of that run was cut to its first 8 us and run four ways by hand, each alone in its folder:

| Setting | Result | CPU s |
|---|---|---|
| as in CI (gear, 2 ns maximum step) | stopped at 5.75922 us again | 251 |
| gmin 1e-11 | stopped at 5.75922 us | 252 |
| 1 ns maximum step | ran to 8 us | 381 |
| trap integration | ran to 8 us | 273 |

Trap integration ran past the stop at about the cost of gear. It has not been through `make solver-check` and has not run the other decks, so the setting stays as it is for now. Trap is the first candidate for the next solver change.

## CPU seconds were elapsed seconds

The benches took their `cpu_s` from ngspice's 'Total analysis time', which is elapsed time, not
CPU time. Sixteen copies of a five-stage PSP ring oscillator (a scratch deck by hand, not a
project cell) run at once on the 8 cores each reported 24 to 32 s of 'Total analysis time' and 8 to 12 s of user CPU time (`/usr/bin/time`),
against 10.5 s for one copy alone. The 43 to 50 CPU s a cycle and the 22,700 to 26,100 CPU s of
the earlier CI runs were therefore sums of elapsed times, inflated by as many simulations as shared
the machine (signoff ran about eight bench and corner jobs at once, each with up to three decks).
`wholecircuit.run_decks` now takes the user and system time of each ngspice process from its
rusage (`os.wait4`) and writes it to the log as `raw ngspice_cpu_s`, which `measure.cpu_seconds`
reads; the noise deck reads its own from /proc, as the phase_gen deck already did. A unit test
runs a fake ngspice that works 0.3 s, sleeps 0.4 s and prints its own rusage, and checks that the
figure read matches that rusage, not the 0.7 s that the fake log claims. Its first form asserted
0.25 to 0.6 s and failed once in four runs on a loaded machine, because the interpreter start-up
of the fake adds CPU time of its own, so it now compares with the fake's own count.

## The first NaN, found

The short droop bench at ff_hot with trap integration and a 5 ns maximum step (by hand, schematic,
cells of c1242b0) stopped in its high deck at 259.305 ns, 9.3 ns after the first falling clock edge, as the reset switch opens. A 400 ns
copy of that deck stops at the same time in about 25 s, which made it a quick case to take apart.
With method gear, KLU, pivrel 0.1, pivtol 1e-9 or itl4 100 in place of the setting it stopped at
the same 259.305 ns; with a 2 ns maximum step, or with xmu 0.2, it ran through 400 ns.

`scripts/first_nan.py` runs such a deck under gdb with a small preloaded library that, after a
set number of seconds, unmasks the invalid-operation trap of the floating-point unit, so the first
operation that makes a NaN after the set-up stops the run. On this deck (armed after 14 s) it
gave:

- the first NaN comes from `log(-3.59)` inside `eval_0` of the kit's `psp103.osdi`, for the
  instance `xdut.xhold.xch2.xmsn_p` (an sg13_hv_pmos of the channel 2 level shifter, which is not
  switching at that time), at 259.428 ns;
- the node voltages at which the OSDI devices were being evaluated (the iterate after the
  simulation time in ngspice's OsdiSimInfo on the stack) put 170 of the 556 named nodes beyond
  5 V, up to -9.4e9 V, and internal nodes beyond 1e80 V. The largest are the phase_gen nodes of the
  self-timed chain that the reset opening starts: `smp_drop_n`, `dmx_n`, `share_n`, `share_1`,
  `smp`, the stack nodes of the smp_drop and dmx_gate NANDs, the sampling gate of dac_core, `dmx`
  and `cnv_seen_n`.

The same instance swept alone over -40 to +40 V on every terminal (DC and fast transient ramps)
makes no NaN; at 1e6 V it makes one elsewhere in eval_0. So the model itself is sound at every
bias that the circuit can reach, and the NaN is the model evaluated at a Newton iterate that has
already run away. Newton runs away on the first attempt at a step that enters the self-timed chain
(sense, NAND, inverter stages that follow one another within about a nanosecond) from the slow
reset ramp, where the step has grown toward the maximum step. A simulator should then cut the step
and start again from the last accepted solution, at which every node lies within the rails; the
retries here all start from the runaway iterate (the OSDI load reads the previous iterate, as
above) and stay NaN down to a 6.25e-21 s step. What is the kit's or ngspice's: the PSP model has no
guard against iterates of 1e9 V, and ngspice's OSDI retries do not start from the accepted
solution. What is the design's: a self-timed chain that fires from a slow ramp is where the first
attempt fails, so a smaller maximum step makes such failures rarer but does not rule them out.

A second case points the same way. The static ss_cold above deck with trap integration and a 2 ns
maximum step (by hand, schematic, cells of c1242b0) stopped at 10.5902 us, 90 ns after a rising clock edge; a copy cut to end there and
run under `scripts/first_nan.py` gave the first NaN in `eval_0` of `psp103.osdi` for
`xdut.xhold.xch3.xmla_n` (a level-shifter device of channel 3, not switching) at 10.5907 us, with
1819 of the 3665 iterate values wild. The largest named ones were hold_bank nodes (`postb`,
`posts`, `armed`, `armeds`, and the sink and gate nodes of channels 0, 2 and 3) up to 1e57 V, and
internal nodes up to 4.5e60 V. Again the evaluated device is a bystander and the iterate has run
away before any device returned NaN.

## The setting that carries the decks

Where the step taken into such an event is small enough, the first attempt converges and no NaN
arises. Runs by hand on the static ss_cold above deck (32 us, schematic, cells of c1242b0):

| Setting | Result |
|---|---|
| gear, 2 ns maximum step (the old setting) | stopped at 3.0506 us, as in CI |
| trap, 5 ns | stopped at 9.7579 us |
| trap, 2 ns | stopped at 10.5902 us |
| trap, 2 ns, xmu 0.2 | stopped at 12.0922 us |
| trap, 1 ns | ran to the end |
| trap, 0.5 ns | ran to the end |
| gear, 1 ns | ran to the end |

The three that ran through agreed within 1 uV on each of the four channels (497.857, 498.115,
498.410 and 498.667 mV). Gear with a 1 ns step then ran the solver decks at every corner and the
high droop deck at ff_hot to their ends, but the low droop deck at ff_hot stopped at 33.26 us of
its 34.2 us, again about 9 ns after a falling clock edge. With a 0.5 ns step that deck ran to its
end (by hand on the cells of 575b68c, 1273 CPU s against 893 s for the 1 ns run up to its stop),
but once the trim code had moved from 5 to 9 it stopped at 21.76 us, 9.2 ns after a falling edge
(`signoff sim signoff/toboggan_bias.toml droop --corner ff_hot` on facb80b with the 0.5 ns step).
A smaller step makes the runaway rarer, but no step rules it out, and each halving costs about
1.6 times the CPU time. Gear with a 1 ns maximum step is the setting of every transient bench
(`doc/notes/solver.md`), and a deck that still stops stands in `signoff/pending` under a 'tool:'
reason.

In the CI run of 0c352f0 (1 ns step, trim code 9) every whole-circuit deck ran to its end, the six
static decks included, except the low droop deck at ff_hot, which stopped at 17.76 us, 9.2 ns
after a falling clock edge. That row stands in `signoff/pending` under a 'tool:' reason.

## Function row at tt

The function bench now writes one channel in each of four decks from power-up, with the
sequencer in d_cosim. In the CI run of 0c352f0 it read +680, -477, -354 and -45 uV on 0xFA0,
0x555, 0x0FF and 0xAAA at tt (schematic, trim code 9), so the row misses at 680 uV. The errors
follow the charge bench's fixed points (-399 to +393 uV at tt), which come from the roughly 1 fC
a cycle that the switches leave on the hold (`doc/notes/hold_bank.md`). A first run of the bench
from a copy of the tree without `build/rtl/sequencer.vvp` ran all 88 cycles with the selects
stuck at zero, because d_cosim only warns when Icarus cannot load the sequencer. `run_decks` now
fails a deck on those warnings.

By hand on 939571f (`signoff sim benches/design.toml function --corner C`, schematic, trim code
9), ss_cold read +670, -303, +211 and -50 uV on 0xFA0, 0x555, 0x0FF and 0xAAA, so it misses at
670 uV. At ff_hot the 0xFA0 deck stopped with 'timestep too small' at 19.55 us, and the other
three read -706, -367 and -209 uV on 0x555, 0x0FF and 0xAAA. The decks cost 17.4 to 17.9 CPU s a
cycle with eight simulations on the 8 logical cores.

## The cost of a cycle

We traced where a cycle's CPU time goes on the solver deck (16 cycles at tt, schematic, cells of
600984f, trim code 9, the ramped start of that commit), four decks at once, by hand with
`wrdata` of the time points and ngspice's `rusage`:

| Maximum step | Accepted points a cycle (last 8 cycles) | Newton iterations (run) | Rejected points | CPU s | Held values against 1 ns |
|---|---|---|---|---|---|
| 1 ns | 879 | 53423 | 2844 | 262 | |
| 2 ns | 652 | 47206 | 2919 | 229 | within 1 uV |
| 5 ns | 518 | 43383 | 2992 | 207 | within 4.8 uV (0x7FF) |
| 5 ns, breakpoints every 4 ns near the edges | 609 | 45823 | 2932 | 230 | -435 uV on 0x800 |

At a 1 ns step a cycle has about 71 points in the 10 ns after the rising edge, about 124 from 40
to 60 ns (the demux fall and reset), about 226 from 250 to 270 ns (the falling-edge chain of
reset, sampling, convert and share), and about 10 in every other 10 ns. The quiet points cost
about 2 Newton iterations each and the active ones 5 to 6, each iteration about 4.9 ms over the
793 PSP devices. A larger step therefore saves only the quiet points, at most 21% at 5 ns. The
variant with breakpoints moved a held value by 435 uV and is not used. On a 2 us deck, itl4 of 30
and 100 gave the same iterations, abstol 1e-11 saved 0.4%, chgtol 1e-15 cost 50% more
iterations, and maxord 3 changed nothing.

Running 16 decks at once against 8 at a time, with a slot limiter that we wrote and then took
out, changed the CPU time by 3.5% (1055 against 1018 CPU s, and 1122 against 931 s in the other
order), inside the run-to-run spread of about 15%.

The floor with this design is therefore about 13 to 16 CPU s a cycle, against the 4 s of the
plan. Reaching 4 s needs about a third of the device evaluations, that is fewer events in series
after each clock edge and fewer devices that switch. This is the third recorded attempt at the
cycle cost, after the sensed phases that replaced the one-shot and starved delays (2930 to 2000
to 2310 iterations a cycle) and the short decks started near their held state, so
`cpu_per_cycle` and `ci_time` stay in `signoff/pending`.

## Stops after the reset and convert changes

- In the CI run of 9a4bf7f both droop decks at ff_hot ran to their end (15 uV after 8 us, 57 uV after 32 us, 7.5 pA implied), where the low deck had stopped at 17.76 us in the CI run of 0c352f0. We did not trace what moved it; R18 records that these stops move with round-off.
- In the same run the mid-scale deck of the charge bench at ff_hot stopped with 'timestep too small' at 2.57 us, 72 ns after a rising clock edge, naming node `code0`. The run has not been traced with `scripts/first_nan.py`. It stands under `charge_injection` in `signoff/pending`.
- At the crossing ff_hot_low_supply the settle step deck stopped at 23.26 us, 11 ns after a falling clock edge, naming `clk` (f3c3e77), and the start-up deck stopped at 1.761 us on 083cbc6 but ran to its end on the cells of f3c3e77 (`doc/notes/crossings.md`). On the cells of f080454 both decks ran to their end at that crossing.
