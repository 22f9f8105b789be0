# Solver setting

Every transient bench uses one setting: gear integration, reltol 1e-4, the default trtol, `rshunt=1e12` and a 2 ns maximum step (`tran 10n STOP 0 2n uic`). The options sit in `[spice]` of `signoff/toboggan_bias.toml` and `benches/design.toml`, which a unit test holds equal, and the step in `scripts/wholecircuit.py` (`MAX_STEP_NS`) and in the plain decks.

## Why these values

- A 5 ns maximum step let several whole-circuit decks stop with 'timestep too small' (start-up at ss_cold at 5.57 us, the charge deck at mid-scale at tt at 4.55 us). The same decks ran through at 2 ns. The stops themselves came from logic nodes without wire load (`doc/notes/whole_circuit.md`), which now carry 3 fF each.
- `rshunt=1e12` gives every node 1 pA per volt to ground. On a 4.2 pF hold at 1 V that is 1.9 uV in 8 us, and on the floating network about 0.1 uV of fixed-point error, both small against the droop and leakage lines. It did not by itself cure any stop.
- Looser settings were measured on the first cut: trtol 3 moved held values by +32 uV and trtol 10 by +110 uV, and reltol 1e-3 by about 90 uV, so none of them is used.

## Qualification

`make solver-check` runs `scripts/solver_check.py` at tt, ss_cold and ff_hot: a round-robin deck with codes 0x0FF, 0x7FF, 0x800 and 0xFA0 started near their codes, 16 cycles, once at the setting above and once at the reference (trtol 1, reltol 1e-5, a 1 ns maximum step), and it fails when any held value, averaged over the last 4 us, differs by more than 20 uV.

`make solver-check` ran on the cells of commit 27f76fd (schematic). Held values in mV, setting against reference, and the change in uV:

| Corner | 0x0FF | 0x7FF | 0x800 | 0xFA0 | Largest change | CPU s, setting / reference |
|---|---|---|---|---|---|---|
| tt | 61.975 / 61.976 | 497.867 / 497.862 | 497.312 / 497.676 | 972.330 / 972.329 | 364 uV (0x800) | 307 / 879 |
| ss_cold | 61.614 / 61.615 | 496.737 / 496.745 | 497.554 / 497.555 | 971.943 / 971.943 | 8 uV | 332 / 1085 |
| ff_hot | 62.312 / 62.315 | 498.036 / 498.031 | 496.795 / 496.791 | 970.904 / 971.018 | 114 uV (0xFA0) | 531 / 1229 |

The setting is not qualified. At ss_cold every value agrees within 8 uV, and at tt and ff_hot eleven of the twelve agree within 5 uV, but one channel at each of those corners moves by 114 or 364 uV. A single channel moving so far while its neighbours agree to a few uV looks like a discrete event in one of the two runs (a latch or a select that resolves differently in one cycle) rather than a slow accumulation of error. The cause is not found. Until it is, a held figure from any whole-circuit deck carries this uncertainty, and the item stays in `signoff/pending`.

## Trap integration

Because trap integration carried the stopped droop deck past its stop (`doc/notes/whole_circuit.md`), `make solver-check` was run with `method=trap` in place of gear at tt and ff_hot, on a scratch copy of the configuration after the CI run of af47451. These cells carry the wire load added to phase_gen after 27f76fd, on which the gear check above ran. Held values in mV, setting against reference, both with trap:

| Corner | 0x0FF | 0x7FF | 0x800 | 0xFA0 | Largest change | CPU s, setting / reference |
|---|---|---|---|---|---|---|
| tt | 61.959 / 61.959 | 497.863 / 497.862 | 497.677 / 497.676 | 972.328 / 972.328 | 1 uV | 286 / 785 |
| ff_hot | 62.354 / 62.348 | 498.033 / 498.030 | 496.812 / 496.807 | 970.974 / 971.048 | 74 uV (0xFA0) | 285 / 783 |

At tt trap meets the 20 uV line, and its 0x800 value agrees with both references (497.676 mV), so the gear setting's 497.312 mV looks like the outlier there, although the two checks ran on slightly different cells. At ff_hot 0xFA0 still moves by 74 uV, and the two references (gear and trap) differ from each other by 30 uV on that channel, so at the top code at ff_hot even the reference is not settled to 20 uV. ss_cold was not run with trap.
