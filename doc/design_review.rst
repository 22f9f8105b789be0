Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. A second
reading of the plan added cases S1 to S4. The table keeps each case, how serious it is, what we
changed, and the test or run in this repository that covers it. Where the covering run is not
built yet the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A select or code edge that lands a fraction of a nanosecond early meets the share of the
       previous slot and kicks a hold node by up to a few mV.
     - serious
     - Code, tap and channel selects pass through latches in ``dac_drivers``, ``tap_mux`` and
       ``hold_bank`` that are transparent only while ``rst`` is high.
     - ``function`` bench, figure ``function.latch_margin_ns`` (last demux fall to the next latch
       opening) at every corner
   * - R2
     - A demux gate derived from the sampling phase opens after the sampling switch, so most of the
       sampling charge lands in the hold capacitor.
     - serious
     - ``phase_gen`` gives a separate demux phase ``dmx`` that falls before ``rst`` rises, with a
       margin for the level-shifted demux gate.
     - ``benches/phase_gen.sp`` prints both edge margins at ss_cold and ff_hot; ``function`` and
       ``static`` rows
   * - R3
     - Transmission gates stop conducting at ss_cold between 0.40 and 0.65 V, so the share loop
       becomes too slow.
     - serious
     - Switch table first (``scripts/switch_char.py``, ``doc/notes/switch_devices.md``). No lv
       stack met both ends for the demux, so the demux is an sg13_hv nMOS whose gate swings to a
       pumped rail (``gate_pump``).
     - switch table note; ``settle`` row; ``function_corners`` and ``static`` at ss_cold
   * - R4
     - Leakage of the off reset switch onto the floating top plate in segment 0 at ff_hot moves the
       fixed point by about 375 uV per nA.
     - serious
     - Its own line in the static budget (50 pA). The reset switch is short-channel with a
       half-size dummy.
     - ``function_corners`` at ff_hot, with channel 0 at code 0x0FF (top of segment 0)
   * - R5
     - Droop of a stacked minimum lv demux at ff_hot is 75 to 730 uV in 8 us.
     - serious
     - sg13_hv demux with a pumped gate, about 2 pA/um off at ff_hot.
     - ``droop`` row at ff_hot; the bench prints the leakage current it implies
   * - R6
     - Off switches of the tap mux and bottom-plate gates load the taps at ff_hot.
     - serious
     - Budget line of 0.6 nA per bus. Low taps use nMOS only, high taps pMOS only, and short
       channels where the level allows.
     - ``static`` bench figures ``tap_loading_vlo_below_uv``, ``tap_loading_vhi_below_uv`` and
       their ``above`` pair (each bus against its unloaded tap over the end of the last share) at
       every corner; ``static`` row (``doc/notes/static.md``)
   * - R7
     - Charge injection budgeted for one share, where the share system keeps q/C_s of charge left
       on the hold side every cycle.
     - serious
     - Net injected charge is budgeted at 0.08 fC a cycle. Short switches with half-size dummies.
       The demux dummy sits on ``mid``, because the demux hands half of its channel charge to
       ``mid`` when it opens and the next reset would discard it (``doc/notes/hold_bank.md``).
     - ``static`` and ``function`` rows at every corner; ``agreement`` row once the model exists
   * - R8
     - The noise bench scaled the share network by the wrong factor and read 16 uV where repeated
       sharing gives kT/C_H.
     - serious
     - Held variance is ((1 - r)^2 sR^2 + sS^2) / (1 - r^2) from .noise of the reset and share
       networks, from 1 kHz up, with a DC path whose share is printed.
     - ``noise`` row; ``tests/test_measure.py::test_held_noise_of_pure_capacitors_is_kt_over_hold``
   * - R9
     - Marked channels served in a fixed order starve the others.
     - serious
     - Every burst is followed by one full round-robin pass, and marks are served in rotating
       order (see S1 for rewrites during a burst).
     - ``tests/test_sequencer.py`` cases ``consecutive_writes``, ``rewrite_every_40``,
       ``write_held`` and ``random``
   * - R10
     - With the trim held from typical, MIM moving against wiring capacitance moves the span gain
       by up to 0.33%.
     - serious
     - Non-MIM capacitance on the top plate and mid is kept near 12 fF, and the trim bank is MIM.
     - ``static`` row at ss_cold and ff_hot
   * - R11
     - CI time with static and function rows at three corners.
     - moderate
     - Planted circuit faults aim at short rows. Every bench prints its CPU seconds.
     - CI log
   * - R12
     - 180 us is too short once writes are staggered by bursts and passes.
     - moderate
     - Each function deck writes two channels, whose bursts and passes end near 84 us, runs to
       96 us and averages over 88 to 96 us. The static bench drives the round robin from sources
       with each hold started 1 mV below its code, runs five refresh periods and prints the drift
       of its last one.
     - ``function.refresh_period_us`` and ``static.last_period_drift_uv`` figures
   * - S1
     - A channel rewritten every 40 cycles, or ``wr_en`` held high, restarts its burst before the
       pass, so the other three channels are never refreshed.
     - serious
     - A rewrite during a burst updates the code and marks the channel again, but the burst count
       runs on.
     - ``tests/test_sequencer.py`` cases ``rewrite_every_40``, ``write_held`` and
       ``rewrite_in_burst``
   * - S2
     - The only sign-off configuration is of kind models, so no DRC, LVS or extracted simulation
       of the DAC core would ever run.
     - serious
     - Not built yet: the drawn DAC core gets a configuration of kind analog with DRC, LVS and the
       planted layout fault, and static moves to its extracted netlist.
     - pending (``dac_core`` layout and its analog configuration)
   * - S3
     - Opening the sampling switch before the reset switch leaves half of its charge in the share
       system every cycle.
     - serious
     - The reset switch opens first and the sampling switch at least 2 ns later, on its own phase
       ``smp``, before convert.
     - ``phase_gen`` bench figure ``gap_rst_smp_ns`` at every corner; ``function`` row
   * - S4
     - The droop bench measured only a high channel, where pMOS junction leakage partly cancels.
     - serious
     - The bench also holds a channel at zero while the DAC serves full scale, in its own deck
       beside the high case, and reports the larger magnitude at 8 us and 32 us.
     - ``droop`` row; ``tests/test_measure.py::test_droop_takes_larger_of_both_cases`` and
       ``tests/test_droop_bench.py::test_droop_takes_the_worst_case_in_either_order``

Review of the first cut
-----------------------

The first transistor cut was read as netlists and run in short decks at tt, ss_cold and ff_hot.
These cases changed the plan. Where a covering figure is not met yet, the row stands in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The demux leaves about -1.7 fC on the hold at every share at vlo = 0 V, which a dummy on
       mid cannot reach (-0.55 mV at 0x0FF).
     - serious
     - The demux gate is tied to mid (near the held value) in reset and falls slowly at the end
       of share, so its channel charge returns while the channel still joins both sides; no dummy
       on mid. The net charge is not yet inside 0.1 fC.
     - ``charge`` bench (demux channel and overlap charge at three levels, every corner);
       ``function`` and ``static`` rows
   * - R14
     - The reset dummy's gate rises before the reset switch opens, so the dummy draws its charge
       from vlo through the closed switch (-0.5 fC on the top plate).
     - serious
     - The reset gate ramps slowly, and the dummies are removed, because with the slow ramp they
       took charge that was no longer there. ``rstd`` stays as a sensed phase for later use.
     - ``charge`` bench, reset group; ``phase_gen`` bench gaps
   * - R15
     - At ff_hot the lv span-trim switches leak 0.9 to 3.2 nA off the floating network.
     - serious
     - The trim switches are sg13_hv devices gated from vpp.
     - ``leakage`` bench by device group at three levels, every corner
   * - R16
     - The on lv sampling nMOS puts about 2 nA of gate current into the floating network at
       ff_hot.
     - serious
     - The sampling switch is an sg13_hv device gated from vpp, with no gate tunnelling.
     - ``leakage`` bench, sampling group with gate current
   * - R17
     - The noise bench read V(top) - V(vlo), about kT/C0 of the bottom-plate switches, and read
       92 to 113 uV.
     - serious
     - The reset term is the frozen charge over C_T on the inner capacitor nodes, the share term
       the hold charge from about 300 kHz, r from Im(Z).
     - ``noise`` row; known-answer tests of the arithmetic and of the charge-weighted output in
       ``tests/test_measure.py``
   * - R18
     - Whole-circuit runs stop with the solution NaN, and the stop moves with round-off.
     - serious
     - Every internal logic node carries an estimated 3 fF. ``scripts/first_nan.py`` traps the
       first NaN: a PSP device that is not switching, evaluated at a Newton iterate that has
       already run away at a fast self-timed edge, from which ngspice's retries do not recover.
       A 1 ns maximum step carries most of the decks that stopped with 2 ns, and none of 0.5, 1
       or 2 ns rules the stops out (``doc/notes/whole_circuit.md``).
     - every transient bench runs to its end at every corner in CI, or stands in
       ``signoff/pending``; ``tests/test_first_nan.py`` for the tool's own parsing
   * - R19
     - Held values move +32 uV (trtol 3) and +110 uV (trtol 10) against the default settings.
     - serious
     - One solver setting for every transient bench: gear, reltol 1e-4, the default trtol,
       rshunt 1e12 and a 1 ns maximum step.
     - ``make solver-check`` against trtol 1, reltol 1e-5 and a halved step at every corner
       (``doc/notes/solver.md``)
   * - R20
     - A cycle costs 8 to 10 CPU seconds, and the function bench took 66 minutes of CI.
     - serious
     - Phases from gate delays, no starved delays, and the function bench as four decks of one
       written channel side by side. Bench CPU seconds are read from each ngspice process, since
       ngspice's own analysis time is elapsed time.
     - ``function.cpu_s_per_cycle``; CI time in the README
   * - R21
     - phase_gen's one-shot is a 1.5 Mohm rppd with 10 um starved devices whose delays spread
       with the corners.
     - moderate
     - Removed. Reset lasts the clock-high phase after the demux is sensed off.
     - ``phase_gen`` bench gaps at every corner
   * - R22
     - Hold channels, driver bits and trim bits were copied by hand.
     - moderate
     - One subcircuit for each slice, instantiated once per copy.
     - reading of ``cells/hold_bank.spice``, ``cells/dac_drivers.spice`` and
       ``cells/dac_core.spice``
   * - R23
     - The hold_bank bench drove mid from a source and read +0.006 fC where the whole circuit
       leaves -1.7 fC.
     - serious
     - Switch charge is measured in place, with mid on the floating top plate.
     - ``charge`` bench
   * - R24
     - vpp starts slowly and nothing held its start-up.
     - moderate
     - The locked row pump_startup.
     - ``startup`` bench, ``startup.vpp_ratio`` at every corner
   * - R25
     - A slow full-swing demux ramp does not fit the cycle, and reset would close while the
       demux conducts.
     - serious
     - The demux gate is referred to the held voltage, and reset starts from the sensed demux
       gate (``dmx_off``).
     - ``phase_gen`` bench gap from the demux gate to reset; ``charge`` bench
   * - R26
     - The demux overlap charge coupled onto mid before the channel forms never returns.
     - serious
     - In reset the gate is tied to mid at vlo, so only the swing from vlo couples onto the
       floating mid. The overlap part is reported apart and is not cancelled yet.
     - ``charge`` bench, demux overlap part reported apart
   * - R27
     - About 65 fF of C_T is not MIM, so the fine gain moves 0.57% and -0.77% at the corners with
       the trim held.
     - serious
     - Every device on the floating network as small as its job allows, hv sampling and trim
       switches.
     - ``leakage`` bench capacitance figures; ``static`` at every corner
   * - R28
     - A solver check at typical alone misses the ss_cold stop.
     - serious
     - The check runs at every corner. The setting is not qualified yet: at ff_hot 0xFA0 moves
       26 uV against the reference, from reltol, and tt and ss_cold agree within 6 and 2 uV
       (``make solver-check`` by hand on 1925876, schematic; ``doc/notes/solver.md``).
     - ``make solver-check``
   * - R29
     - vpp at 1.8 vdd is 1.94 V at ss_cold, short of what an hv switch at 1.06 V needs.
     - moderate
     - vpp is loaded by every level shifter and the sampling and trim gates in its bench, and
       the share time constant at the top code is printed.
     - ``startup.vpp_ratio`` and ``startup.share_tau_ns`` at every corner
   * - R30
     - A 20 ns convert phase from plain inverters needs hundreds of stages.
     - moderate
     - Convert is a few gate delays and one weak output stage, whose ramp of several ns sets the
       convert, share and break-before-make gaps between two trip levels of cnv; the bottom
       plates settle through share (``doc/notes/phase_gen.md``, 'Gap attempt 2').
     - ``phase_gen`` bench gaps
   * - R31
     - Slow ideal ramps left -0.14 and +0.17 mV from the demux, and the reset's off pMOS overlap
       left +240 uV at mid-scale.
     - serious
     - The reset gate ramps over about 5 ns with equal nMOS and pMOS widths. The residue is still
       150 to 420 uV after three recorded attempts (``doc/notes/phase_gen.md``).
     - ``charge`` bench at three levels, every corner

Review of the corners
---------------------

Closing the transistor rows at ss_cold and ff_hot and running the crossings found these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At a slot change the deselected demux gate leaves its tie above the off-sense level, so
       ``dmx_off`` fell inside reset and ended it after about 10 ns at ff_hot; the top plate
       stayed 5.6 mV under vlo, and the static row read 1292 uV there.
     - serious
     - The reset request is an OAI21 with its own output fed back, so reset holds to the falling
       clock edge once it starts (``doc/notes/phase_gen.md``).
     - ``static`` row at every corner (575 uV at ff_hot by hand on f3c3e77 and 597 uV in the CI
       run of 9a4bf7f, missed, from the switch charge and the cause under C3); ``phase_gen``
       bench gaps
   * - C2
     - The leakage bench held the select latches open through rstb, which turned on the lv pMOS
       of every gate tie, and counted the 1 Tohm solver shunt on each of its ammeter nodes.
     - moderate
     - The bench holds the latch nodes with sources, keeps rst and rstb in their share state and
       solves without the shunt (``doc/notes/floating_network.md``).
     - ``leakage`` bench; ``tests/test_leakage_bench.py``
   * - C3
     - The buses of segment 7 end the share 95 to 529 uV under their unloaded taps when nearly
       every bottom plate switches (CI run of 9a4bf7f, schematic; 111 to 470 uV by hand on
       f3c3e77), while the static loading by off switches is under 25 uV.
     - serious
     - Not fixed. The ladder has no tap decoupling and about 50 kohm at a middle tap; a ladder at
       twice the current is the next step (``doc/notes/static.md``).
     - ``static`` bench tap loading figures; ``static`` row
   * - C4
     - The crossings of supply, temperature, MOS and passive corners move the self-timed gaps
       and the switch charge away from the sign-off corners.
     - serious
     - ``make crossings`` runs the shortest bench of each block at six crossings, judged by the
       rows of ``benches/crossings.toml``; misses there stand in ``signoff/pending``.
     - ``doc/notes/crossings.md``
   * - C5
     - A one-channel trim search reads the span about 140 uV shorter than the round robin;
       segment 7 reads about 490 uV low at tt.
     - serious
     - Round-robin search. Smaller reset devices met static at tt but set off solver stops at
       ff_hot; not kept.
     - ``static`` row, ``make trim``
   * - C6
     - The trim range ran from +2.1% to -4.4% of a segment, short of +4%.
     - moderate
     - Boost tap at 9%, 3.415 fF steps, each bit's caps corrected for its off-plate parasitic.
     - ``make trim`` rows ``trim_reach_long`` and ``trim_reach_short``; ``doc/notes/span_trim.md``
