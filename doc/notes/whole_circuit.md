# Whole-circuit simulation

## Floating trim plates stopped the transient

The first settle run at tt stopped with 'timestep too small' on `trim0` a few microseconds in. A trim capacitor whose bit is off had its bottom plate floating behind an off nMOS, a tiny node that only junctions and the top plate coupling defined. Besides stalling the solver, a floating plate drifts with junction leakage at ff_hot and would move the trim over time. Each trim plate whose bit is off is now tied to the top plate by a minimum nMOS, so the capacitor carries no charge and no node floats.

## Supply filter at the bench

A 1 ohm and 100 pF filter between the bench supply and `vdd` made a 100 ps node that stopped power-up transients ('trouble with node vdd'). The benches now drive `vdd` from the source directly, which is the ordinary bench supply.

## Operating point

The whole circuit has no DC operating point that ngspice finds (latches and the level shifters are bistable, and the top plate floats), and gmin and source stepping fail. Every transient bench therefore ramps the supply and the reference from 0 V over 100 ns with `uic`, which is a power-up from rest. The sequencer reset is held until 1.25 us.

## Run time

The whole circuit holds about 600 PSP transistors. One 500 ns cycle costs 9 to 12 CPU seconds at reltol=1e-4 with gear integration, and phase_gen alone accounts for about half of the Newton iterations, because every phase edge comes from an RC or current-limited delay. Trapezoidal integration stopped with 'timestep too small' within a few microseconds. Looser tolerances were tried on a 40-cycle convergence run in segment 7: trtol=50 or reltol=1e-3 cut the time by 2.5 times but moved the settled hold voltage by about 90 uV against reltol=1e-4, so the benches keep reltol=1e-4 and gear.

## Runs that stop with 'timestep too small'

In the first CI run the function bench stopped at ss_cold after 10.6 us (ngspice names `trim1`) and at ff_hot after 84 us, and the static bench at ff_hot after 32 us (`vref`). The node that ngspice names is always a bench input behind its source resistor, and it moved from run to run, so it names where Newton gave up rather than the cause. A 100 fF pin load on the trim inputs and 20 fF on the selects and the clock were kept, as they are real pin loads; driving vref without its 20 ohm source resistor and itl4=100 did not help.

We caught one such stop in a short deck. The first start-up deck (round robin from power-up, tt, 5 ns maximum step, phase_gen with its rppd one-shot) stopped at 20.1212 us on `code0`, at the same time in three runs. With `set ngdebug` every node turned NaN within one Newton solve, and ngspice named `clk`, the first node in its numbering, so the message does not name a device either. We saved every node from 20.0 us to the stop. In the last 5 ns step the one-shot's detector output `fired_n` fell from 1.02 to 0.74 V while `shot` left 0 V, which is the regenerative edge of the one-shot latch (a slow rppd ramp into a long-L inverter that closes a positive feedback loop). No node was outside the rails by more than the 0.2 V that the stacked internal nodes of the demux gating reach. The same deck with `option rshunt=1e12` ran to its end. So the stop came from the solver meeting a regenerative edge driven by a slow ramp, not from a device outside its range. phase_gen no longer has that one-shot; every phase now comes from gate delays and sensed gate levels. The cause was not traced to one device model, and every whole-circuit deck is checked to run to its end at every corner in CI.

## Initial conditions behind cap_cmim

The kit's cap_cmim is a subcircuit with 55 mohm in series with the capacitor. An `.ic` on the hold node alone is undone at the first time step, because the inner node of the capacitor starts at 0 V and the resistor pulls the outer node to it. The first static runs started their holds at 0 V instead of near their codes, had not converged after six refresh periods, and read -4 to -8 mV with a drift of 5 to 9 mV over the last period. The round-robin decks now set the inner node too (`v(xdut.xhold.xch0.xcap.1)` and the load capacitor's). The droop bench has the same flaw: its channel 0 starts at 0 V and reaches only part of full scale in its 16 refresh cycles before the droop is measured, so its high case reads less leakage than a full-scale channel would. Its `.ic` is fixed in the same way in the next change.

## Function row missed at tt

The first complete function run at tt (CI, 180 us, 3940 CPU seconds) read -829, -478, -381 and -97 uV on channels 0 to 3 (codes 0x0FF, 0x555, 0xAAA and 0xFA0) against the unloaded taps. The error is negative on every channel and largest at the top of segment 0, where vlo is 0 V and only the nMOS of each transmission gate conducts. The segment 7 decks of the trim search, which use the same blocks with the selects held, read about -0.1 to -0.4 mV at fine code 0. Candidates still to be separated are the injection of the reset switch and of the lsb-node reset switch where the pMOS is off, the tap loading of the low taps by off switches, and the gain at the top of a segment with trim code 5. The row stands in `signoff/pending`.
