# Crossings

The sign-off corners pair slow devices with cold, low supply and slow passives (ss_cold) and fast devices with hot, high supply and fast passives (ff_hot). The specification's ranges allow every other combination, so we ran the shortest bench of each block at six crossings of them. The runs are outside CI, by `make -k -j4 crossings`, from `benches/crossings.toml`. That file holds the crossings as corners and the rows and plan budgets that these benches print, with the same limits, so `signoff sim` judges each figure.

| Crossing | MOS | Temperature | Supply | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_typical_passives | ss | 0 C | 1.08 V | typical |
| ss_hot_low_supply | ss | 70 C | 1.08 V | wcs |
| ff_hot_low_supply | ff | 70 C | 1.08 V | bcs |
| ff_cold_high_supply | ff | 0 C | 1.32 V | bcs |
| ss_fast_passives | ss | 0 C | 1.08 V | bcs |
| ff_slow_passives | ff | 70 C | 1.32 V | wcs |

The first is ss_cold with typical passives, which shows what the MOS corner does alone. ss_hot_low_supply is the slow and hot case, which we added because it is the slowest for the self-timed phases. The benches are phase_gen (the gaps), leakage (floating-network leakage and non-MIM capacitance), charge (three burst decks of 12 cycles), startup (vpp 20 us after a supply ramp, with the share τ at the top code) and settle (a full-scale step against a settled deck).

Every figure below is from the schematic of every block (no layout is drawn), with the committed span trim code 9. The runs of 083cbc6 were `make -k -j4 crossings` and, for the settle decks, `make -k -j1 build/crossings/settle.CROSSING.log` on clones of that commit. Their logs were in `build/crossings/`, which is not committed, and went with that machine; the figures were read from them before. Later commits changed the cells under these benches: f3c3e77 holds the reset request to the falling clock edge, f080454 takes the convert ramp of phase gap attempt 2 (`doc/notes/phase_gen.md`), and b7275d7 has the leakage bench keep the share state and solve without the solver shunt (`doc/notes/floating_network.md`). The phase_gen and leakage crossings were run again on 9a4bf7f, which carries all three, by `make -k -j2` of their logs on a clone. The start-up case that stopped and three settle crossings were then run on f3c3e77 or b7275d7, whose cells are those of f3c3e77, and last every charge, start-up and settle crossing on 9a4bf7f. Each table names its commit.

Runs named "CI" are those of the sign-off corners (tt, ss_cold, ff_hot) in the CI run of 0c352f0, given beside them for comparison.

## Charge bench

Weighted net charge a cycle at the worst of the three levels (fC, limit 0.1) and the fixed-point error of each deck (uV), first on 083cbc6. The CPU figure is CPU seconds a whole-circuit cycle, with up to sixteen simulations on the 8 logical cores.

| Crossing | charge_net_fc | error vlo0 / mid / top (uV) | CPU s a cycle | Row |
|---|---|---|---|---|
| ss_cold_typical_passives | 0.9387 | +28 / −265 / +332 | 13.15 | missed |
| ss_hot_low_supply | 0.8939 | +152 / −207 / +322 | 12.94 | missed |
| ff_hot_low_supply | 1.085 | −1021 / −357 / +385 | 13.47 | missed |
| ff_cold_high_supply | 1.156 | −707 / −633 / +373 | 14.03 | missed |
| ss_fast_passives | 0.9584 | −185 / −405 / +374 | 13.88 | missed |
| ff_slow_passives | 1.046 | −233 / −403 / +315 | 13.73 | missed |
| tt, ss_cold, ff_hot (CI) | 1.000, 0.897, 1.022 | −399 to +393, −192 to +304, −621 to +401 | | missed |

On 9a4bf7f (cells of f080454, with the convert ramp), by `make -k -j4` of the charge logs on a clone:

| Crossing | charge_net_fc | error vlo0 / mid / top (uV) | CPU s a cycle | Row |
|---|---|---|---|---|
| ss_cold_typical_passives | 0.8836 | +35 / −317 / +307 | 19.50 | missed |
| ss_hot_low_supply | 0.8768 | +133 / −248 / +292 | 19.03 | missed |
| ff_hot_low_supply | 0.9609 | −803 / −396 / +363 | 20.47 | missed |
| ff_cold_high_supply | 1.156 | −690 / −654 / +409 | 21.25 | missed |
| ss_fast_passives | 0.8949 | −211 / −451 / +341 | 18.93 | missed |
| ff_slow_passives | 0.9908 | +168 / −390 / +289 | 21.13 | missed |

Every deck ran to its end at every crossing, while the mid-scale deck at ff_hot stopped in the CI run of 9a4bf7f (`doc/notes/whole_circuit.md`). The row is missed everywhere, as at the sign-off corners (`charge_injection` in `signoff/pending`). The crossings move the fixed point further than the sign-off corners do: −1021 uV at vlo = 0 V at ff_hot_low_supply and −707 and −633 uV at ff_cold_high_supply, against −621 uV at ff_hot. The figures of each switch group were printed by these runs but not kept, so this note does not say which group moves. The fixed point at 0x0FF is what function_corners would read there, so function is not met at these crossings either.

## Start-up bench

vpp over vdd 20 us after the supply ramp (limit at least 1.8), and the share τ at the top code, 083cbc6.

| Crossing | vpp_ratio | share_tau_ns | Row |
|---|---|---|---|
| ss_cold_typical_passives | 1.85656 | 18.6 | met |
| ss_hot_low_supply | 1.87363 | 23.8 | met |
| ff_hot_low_supply | stopped | | failed: 'timestep too small' at 1.761 us, at node clk |
| ff_cold_high_supply | 1.80863 | 6.5 | met, 0.009 over the line |
| ss_fast_passives | 1.84113 | 18.2 | met |
| ff_slow_passives | 1.84095 | 9.3 | met |
| tt, ss_cold, ff_hot (CI) | 1.862, 1.869, 1.810 | 10.9, 19.2, 8.2 | met |

On 9a4bf7f (cells of f080454), by `make -k -j4` of the start-up logs on a clone:

| Crossing | vpp_ratio | share_tau_ns | CPU s | Row |
|---|---|---|---|---|
| ss_cold_typical_passives | 1.8481 | 21.7 | 690 | met |
| ss_hot_low_supply | 1.8650 | 27.5 | 685 | met |
| ff_hot_low_supply | 1.8299 | 16.7 | 723 | met |
| ff_cold_high_supply | 1.8253 | 7.3 | 757 | met, 0.025 over the line |
| ss_fast_passives | 1.8299 | 21.8 | 684 | met |
| ff_slow_passives | 1.8563 | 10.7 | 745 | met |

ss_hot_low_supply has the slowest share (23.8 ns at the top code, against 19.2 ns at ss_cold). ff_cold_high_supply has the least margin on the pump, as ff_hot has at the sign-off corners.

## phase_gen bench

Smallest gap of two cycles, in ns (limit at least 2 for each row; gap_rst_dummy is printed only), on 9a4bf7f, schematic.

| Crossing | dmx_rst | dmx_plate | rst_smp | rst_dummy | smp_cnv | cnv_share | hi_lo | Rows |
|---|---|---|---|---|---|---|---|---|
| ss_cold_typical_passives | 50.266 | 43.340 | 3.163 | 2.718 | 9.619 | 2.741 | 2.114 | met |
| ss_hot_low_supply | 62.074 | 52.030 | 3.290 | 2.842 | 11.752 | 4.328 | 3.393 | met |
| ff_hot_low_supply | 58.105 | 46.981 | 2.429 | 2.151 | 8.763 | 4.555 | 4.964 | met |
| ff_cold_high_supply | 34.897 | 27.663 | **1.608** | 1.427 | 5.604 | 2.941 | 3.151 | gap_rst_smp missed |
| ss_fast_passives | 50.227 | 43.302 | 3.164 | 2.719 | 9.610 | 2.743 | 2.113 | met |
| ff_slow_passives | 45.616 | 34.506 | 2.033 | 1.842 | 6.830 | 4.096 | 4.794 | met |

On 083cbc6, before the convert ramp, the same crossings read 0.135 to 0.966 ns for smp_cnv, cnv_share and hi_lo, missed everywhere, and the same rst_smp (1.61 ns at ff_cold_high_supply, 2.035 to 3.295 ns elsewhere).

gap_rst_smp is missed at ff_cold_high_supply. The gap is the fall of rst through its weak pull-down (0.15/5 um) down to the sense level, and at fast devices with the high supply and the cold that ramp is shortest. It is listed in `signoff/pending` as `crossing_gap_rst_smp`. A longer pull-down would lengthen it at every corner, and with it the reset ramp that the charge balance depends on; it has not been tried.

## Leakage bench

Total leakage off the floating network at each level (pA, limit 50 at the worst level) and non-MIM capacitance (fF, limit 12), on 9a4bf7f, schematic.

| Crossing | low | mid | high | non-MIM low / mid | Rows |
|---|---|---|---|---|---|
| ss_cold_typical_passives | −0.44 | −0.10 | 0.44 | 32.76 / 31.85 | leakage met, non-MIM missed |
| ss_hot_low_supply | 4.17 | −2.85 | 2.98 | 33.12 / 31.91 | leakage met, non-MIM missed |
| ff_hot_low_supply | **715.7** | 9.88 | 259.1 | 33.47 / 31.80 | both missed |
| ff_cold_high_supply | 18.04 | −3.11 | 5.42 | 32.59 / 31.80 | leakage met, non-MIM missed |
| ss_fast_passives | −0.44 | −0.10 | 0.44 | 32.76 / 31.85 | leakage met, non-MIM missed |
| ff_slow_passives | **697.8** | 4.29 | 27.92 | 33.42 / 31.85 | both missed |

The bench sums device currents and probes the capacitance that is not MIM, so the passive corners do not move it: ss_fast_passives reads as ss_cold_typical_passives, and ff_slow_passives as ff_hot. ff_hot_low_supply is the worst case of the lv reset switches, 715.7 pA at vlo = 0 V and 259.1 pA at the high level. On 083cbc6 the old bench read 35.3 to 724.5 pA and 47.8 to 48.1 fF at these crossings (`floating_leakage` and `non_mim_capacitance` in `signoff/pending`).

## Settle bench

Held error 64 cycles after a full-scale step against a settled deck (uV, limit 120), schematic.

| Crossing | Commit | error_uv | last_period_drift_uv | CPU s | Row |
|---|---|---|---|---|---|
| ss_cold_typical_passives | 083cbc6 | 0 | 6 | 1506 | met |
| ss_hot_low_supply | f3c3e77 | 0 | 6 | 1730 | met |
| ff_hot_low_supply | f3c3e77 | | | | failed: the step deck stopped with 'timestep too small' at 23.26 us, 11 ns after a falling clock edge, at node clk |
| ff_cold_high_supply | f3c3e77 | 0 | 5 | 1789 | met |
| ss_cold_typical_passives | 9a4bf7f | 0 | 6 | 2290 | met |
| ss_hot_low_supply | 9a4bf7f | 0 | 6 | 2242 | met |
| ff_hot_low_supply | 9a4bf7f | 0 | 4 | 2475 | met |
| ff_cold_high_supply | 9a4bf7f | 0 | 5 | 2614 | met |
| ss_fast_passives | 9a4bf7f | 0 | 5 | 2084 | met |
| ff_slow_passives | 9a4bf7f | 1 | 7 | 2444 | met |

The rows of 9a4bf7f (cells of f080454) are from `make -k -j4` of the settle logs on a clone. The stop at ff_hot_low_supply on f3c3e77 is of the kind described in `doc/notes/whole_circuit.md` (a Newton solve that runs away at a fast self-timed edge after the falling clock edge, from which ngspice does not recover). On the present cells the same deck ran to its end, which says that the stop moved, not that its cause is gone.

The start-up deck at ff_hot_low_supply, which stopped at 1.761 us on 083cbc6, ran to its end on b7275d7 (cells of f3c3e77): vpp_ratio 1.8506, vpp 1.9986 V, share τ 14.7 ns, met (`signoff sim benches/crossings.toml startup --corner ff_hot_low_supply`, 594 CPU s). We did not find what changed; the stop moves with round-off, as R18 records.

## What these runs leave open

On the present cells (9a4bf7f), every bench ran to its end at every crossing.

- charge_injection is missed at every crossing, as at the sign-off corners; the fixed point reaches −803 uV at ff_hot_low_supply (vlo = 0 V) and −690 and −654 uV at ff_cold_high_supply.
- floating_leakage is missed at ff_hot_low_supply (715.7 pA) and ff_slow_passives (697.8 pA), and non_mim_capacitance at every crossing.
- gap_rst_smp is missed at ff_cold_high_supply, 1.608 ns (`crossing_gap_rst_smp` in `signoff/pending`).
- settle and pump_startup are met at every crossing, and every other phase_gen gap too.
