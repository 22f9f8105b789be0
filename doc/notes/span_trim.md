# Span trim range

The specification asks the static 5-bit trim to set the fine span within ±4% of one ladder segment. `make trim` (`scripts/trim_search.py`) reads the span in the whole circuit at tt, in the round robin, with fine codes 0 and 255 of segment 7 on two channels. The span error is the held value at 0x7FF less the held value at 0x700, against 255/256 of the unloaded segment between taps 7 and 8. The bench prints the span error at trim codes 0 and 31 as a percentage of that, and the rows `trim_reach_long` (at least +4% at code 0) and `trim_reach_short` (at most −4% at code 31) of `benches/design.toml` judge both ends. These rows stay outside CI, with the trim search, because the search takes five whole-circuit decks of 64 cycles (about 8,900 CPU s).

## The range sat off centre

On the cells of 71389e6 (schematic) the search read +1286 uV at trim code 0 and −2764 uV at 31, about +2.1% and −4.4% of the 62.2 mV of 255/256 of a segment. The range could lengthen a fine span that came out short by only about 2%.

Cause: with the boost tap at ε = 6% of a segment, the fine span is (1 + ε)·C_array/C_T of a segment, so the untrimmed span is only 6% long less what C_T carries besides the array. The floating network carries about 33 fF that is not MIM (`non_mim_capacitance` in `signoff/pending`) against the 12 fF of the plan, and the plates of the trim bits that are off add their switch parasitics, so C_T at code 0 already took about 4% of the 6%. The 31 steps of 2.5 fF gave a range of about 6.5%, less than the 8% that ±4% needs.

## Fix

- ε goes from 6% to 9% of a segment (`cells/ladder.spice`: boost resistors 8.40 um, the rest of each segment 87.41 um; an operating point of the ladder alone reads 8.999% and 62.15 mV a segment at tt). vref still sits at the top boost tap, so the highest switched level stays 1.0 V.
- The trim step goes from 2.5 to 3.415 fF, 0.31% of the span, so 31 steps reach past −4% from about +4.8% at code 0.
- Each bit that is off ties its plate to the top plate, and the plate's switch junction and overlap, 0.97 fF, then loads the top plate; a bit that is on grounds it. So every bit weighs 0.97 fF less than its MIM, and the carry from code 15 to 16 was two steps. Each bit's caps are now 3.415 fF + 0.97 fF / 2^k (sides 1.655, 1.560, 1.510, 1.485 and 1.470 um for bits 0 to 4), so the bits stay binary. The leakage and noise benches probe one cap of each bit for C_MIM and the frozen charge.

An AC deck of the dac_core schematic alone at tt (top plate and mid floating, bottom plates held, run by hand and not committed) reads C_T at every trim code. With equal 1.48 um caps the steps were 2.55 fF at bit 0 and 6.45 fF at the carry from 15 to 16; with the sides above every step is 3.36 to 3.50 fF, and codes 0 to 31 add 105.9 fF.

## Attempts

| Attempt | Cells | trim 0 / trim 31 | Code | function at tt | static at tt | droop at ff_hot | Kept |
|---|---|---|---|---|---|---|---|
| before | ε 6%, 31 × 2.5 fF | +1286 / −2764 uV (+2.1 / −4.4%) | 10 (−52 uV) | 554 uV | 502 uV | 15 uV | |
| 1 | ε 9%, equal 1.48 um caps (3.52 fF) | +2966 / −2824 uV (+4.79 / −4.56%), met | 15 (+129 uV; 16 read −231 uV) | 677 uV | 410 uV, met | the low deck stopped with 'timestep too small' at 7.07 us (node code0) | no |
| 2 | ε 9%, binary-corrected caps (3.415 fF a step) | +2966 / −2906 uV (+4.79 / −4.69%), met | 15 (−2 uV; 14 read +187 and 16 −190 uV) | 589 uV | 492 uV | 15 uV, met | yes |

Attempt 1 ran `signoff sim benches/design.toml trim_search` at tt, then `function` at tt, `static` at tt and `droop` at ff_hot with code 15, by hand on the working tree (schematic). It met both ends of the range, but code 15 left +129 uV of span and the carry to 16 was 360 uV, two steps. The function row read 677 uV at 0xFA0 (channel 3) against 554 uV before, more than a tenth worse, and the droop deck at ff_hot stopped, where the row is met on the old cells. So it was left out. The static row read 410 uV at tt, met, because the longer span lifts the codes at the top of segment 7, which sit lowest.

The function and static rows pull the residual of the trim in opposite directions. The function bench's worst code, 0xFA0, sits high and its low codes (0x0FF, 0x555) sit low, so a short span helps it; the static bench's codes 0x7FC to 0x7FF sit low, so a long span helps it. Both come from the fixed points that the switch charge sets (`charge_injection`). The trim cannot serve both, and a step of 0.31% leaves up to half a step, about 95 uV at fine code 255, at whatever code the search finds. Attempt 2 sizes the step so that code 15 zeroes the span at tt: from the spans of attempt 1 and the AC deck, the zero lies at 51.2 fF of trim, and codes 0 to 15 of attempt 2 add 51.3 fF.

Attempt 2 ran the same four benches by hand (schematic) on the working tree that was committed as d86a742, with code 15 (the committed code from the start, so the search's first round ran codes 0, 14, 15, 16 and 31 and bracketed the zero). The function row reads 589 uV (0xFA0 +589, 0x555 −545, 0x0FF −390, 0xAAA −158 uV), 6% worse than 554 uV and within the tenth that the issue allows. The static row reads 492 uV at tt (0x7FC to 0x7FF −481 to −492 uV, 0x800 to 0x803 −394 to −413 uV), against 502 uV before, and stays missed in `signoff/pending`. Droop at ff_hot reads 15 uV at 8 us and 56 uV at 32 us, as before. The leakage bench at tt reads 30.7 fF of non-MIM capacitance against 32.7 fF before, since code 15 leaves one bit off where code 10 left three, and the noise bench 33.9 uV.

The cells of attempt 2 are d86a742. Its CI run on a clean clone read the same function (589 uV), static (492 uV at tt) and droop (15 uV) figures as the runs by hand, 485 uV for static at ss_cold, and charge 0.886, 0.657 and 0.888 fC at tt, ss_cold and ff_hot (1.008, 0.827 and 0.986 fC before). The static deck below the crossing at ff_hot stopped at 18.77 us, as it stopped at 11.27 us before, and that row was already unmeasured there.
