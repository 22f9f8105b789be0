# Solver setting

Every transient bench uses one setting: gear integration, reltol 1e-4, the default trtol, `rshunt=1e12` and a 1 ns maximum step (`tran 10n STOP 0 1n uic`). The options sit in `[spice]` of `signoff/toboggan_bias.toml` and `benches/design.toml`, which a unit test holds equal, and the step in `scripts/wholecircuit.py` (`MAX_STEP_NS`) and in the plain decks.

## Why these values

- The maximum step changes how often a whole-circuit deck stops with 'timestep too small', but no step tried rules the stops out. They come from one Newton solve that runs away at a fast self-timed edge, from which ngspice does not recover (`doc/notes/whole_circuit.md`). With a 2 ns step the static ss_cold deck stopped at 3.05 us and the low droop deck at ff_hot at 5.76 us. With 1 ns the static deck ran through and the droop deck ran to 33.26 us of its 34.2 us. With 0.5 ns the same droop deck ran through, but after the trim code moved from 5 to 9 it stopped at 21.76 us.
- A 0.5 ns step costs about 1.6 times the CPU time of 1 ns (336 against 213 s for the 16-cycle solver deck) and moves no held value of the solver check by more than 5 uV against 1 ns, so the step stays at 1 ns.
- `rshunt=1e12` gives every node 1 pA per volt to ground. On a 4.2 pF hold at 1 V that is 1.9 uV in 8 us, and on the floating network about 0.1 uV of fixed-point error, both small against the droop and leakage lines.
- Looser tolerances were measured on the first cut: trtol 3 moved held values by +32 uV, trtol 10 by +110 uV, and reltol 1e-3 by up to 746 uV, so none of them is used.

## Qualification

`make solver-check` runs `scripts/solver_check.py` at tt, ss_cold and ff_hot: a round-robin deck with codes 0x0FF, 0x7FF, 0x800 and 0xFA0 started near their codes, 16 cycles, once at the setting above and once at the reference (trtol 1, reltol 1e-5, a 0.5 ns maximum step). It fails when any held value, averaged over the last 4 us, differs by more than 20 uV.

The three corners ran side by side on the cells of 575b68c (schematic, `signoff sim benches/design.toml solver_check --corner C`, each from its own copy of the tree, trim code 5). Held values in mV, setting against reference, and the largest change:

| Corner | 0x0FF | 0x7FF | 0x800 | 0xFA0 | Largest change | CPU s, setting / reference |
|---|---|---|---|---|---|---|
| tt | 61.959 / 61.959 | 497.868 / 497.862 | 497.681 / 497.676 | 972.328 / 972.328 | 6 uV (0x7FF) | 213 / 601 |
| ss_cold | 61.611 / 61.608 | 496.747 / 496.753 | 497.554 / 497.556 | 971.942 / 971.943 | 6 uV (0x7FF) | 212 / 599 |
| ff_hot | 62.346 / 62.348 | 498.031 / 498.030 | 496.810 / 496.807 | 971.019 / 971.048 | 29 uV (0xFA0) | 218 / 588 |

The setting is not qualified. At tt and ss_cold every value agrees within 6 uV, and at ff_hot eleven of twelve within 3 uV, but 0xFA0 at ff_hot reads 29 uV low. The setting costs 13.3 to 13.6 CPU s a cycle here, with about eight simulations sharing the 8 logical cores.

The reference itself is settled on that value. Three tight runs with different steps and methods (gear at 0.25 and 0.5 ns, trap at 1 ns, each with trtol 1 and reltol 1e-5) all read 971.048 mV. To find which part of the reference moves it, the ff_hot setting deck was run by hand with one change at a time (schematic, same cells):

| Change from the setting | 0xFA0 (mV) | Against 971.048 mV (uV) | CPU s |
|---|---|---|---|
| none | 971.019 | -29 | 218 |
| 0.5 ns maximum step | 971.021 | -27 | 298 |
| reltol 5e-5 | 971.027 | -21 | 264 |
| reltol 1e-5 | 971.043 | -5 | 406 |
| trap in place of gear | 971.033 | -16 | 199 |

The step does not move the value, and reltol does. A setting that met 20 uV there would need reltol near 3e-5, for about 1.5 times the CPU time of every deck. The CI time is already over its line, so reltol stays at 1e-4 and the item stands in `signoff/pending`. Trap with a 1 ns step comes closer at ff_hot and costs less, but it stopped the tt solver deck at 5.55 us.

The same check with a 0.5 ns setting step (reference at 0.25 ns, same cells) moved 1, 6.2 and 27 uV at tt, ss_cold and ff_hot, for 336 CPU s a setting deck.

### Rerun with the decks started at the running vpp

The solver deck started `vpp` at 0 V, and `vpp` pumps from about 0.16 V to 2.2 V over the first 8 to 10 us at tt. Its 4 to 8 us window therefore compared two transients at a rising `vpp`, and channel 2 (0x800) had not converged (the held values still moved by 0.41 of their distance each pass). A run by hand with a breakpoint variant showed how much the window saw of it: the first share of channel 2 at 4.24 us differed by 4.4 mV on `mid`, and `out2` by -732 uV, decaying to -383 uV by 8 us. The solver and static decks now start with the supply flat, `vpp` at 1.93 vdd with its pump nodes set, and every level shifter off, as the short decks do (commit 1925876).

`make solver-check` on 1925876 (each corner from its own copy of the tree, run side by side, schematic, trim code 9), held values in mV, setting against reference:

| Corner | 0x0FF | 0x7FF | 0x800 | 0xFA0 | Largest change | CPU s, setting / reference |
|---|---|---|---|---|---|---|
| tt | 60.947 / 60.948 | 497.274 / 497.268 | 497.482 / 497.477 | 972.257 / 972.257 | 6 uV (0x7FF) | 292 / 753 |
| ss_cold | 61.233 / 61.232 | 497.349 / 497.351 | 497.491 / 497.492 | 972.230 / 972.230 | 2 uV (0x7FF) | 256 / 750 |
| ff_hot | 60.831 / 60.829 | 497.118 / 497.117 | 496.861 / 496.864 | 970.892 / 970.918 | 26 uV (0xFA0) | 283 / 771 |

The setting is still not qualified, and for the same value: 0xFA0 at ff_hot reads 26 uV low, where the earlier start gave 29 uV. This is the third recorded attempt (1 ns step, 0.5 ns step, running start), and the reltol runs above show what would meet it, at 1.5 times the CPU time of every deck. The CPU times here are from eight simulations at once on the 8 logical cores.

## Earlier settings

On the cells of 27f76fd, gear with a 2 ns step against a 1 ns reference moved one value by 364 uV at tt (0x800) and one by 114 uV at ff_hot (0xFA0), while the other ten agreed within 8 uV. With trap and a 5 ns step the tt deck agreed within 1 uV, and ss_cold within 14 uV. Those settings stopped decks that the present one carries (`doc/notes/whole_circuit.md`), so they were left.
