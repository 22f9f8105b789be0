# Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, and it must turn a met row into a missed one.

| Patch | Slip | Row | Result |
|---|---|---|---|
| hold_cap_decimal | hold capacitor drawn 5.16 um long where 51.6 um was meant (0.4 pF) | noise | caught: 88.8 uV at tt against 50 uV (`signoff sim` by hand on 01b1e91), and the noise row went from met to missed in the CI run of af47451 |
| pump_cap_length | one pump capacitor drawn 180 um long where 18 um was meant (about 4.9 pF) | power | missed, a listed item in `signoff/pending` |

## A pump capacitor that moves no power

The pump_cap_length patch was written on the idea that a larger pump capacitor is charged and emptied every cycle and so draws more supply current. A flying capacitor of a charge pump keeps its charge from cycle to cycle, and its plates move together, so a larger one adds little supply current. In the CI run of 01b1e91 no item of the power row went from pass to fail under the patch, and the part of that output kept here does not say whether the patched deck gave a figure. In the CI run of af47451 the patched short power deck stopped with 'timestep too small' at 4.060 us, so it gave no figure. The false sentence about charging was taken out of the patch. The patch stays in as a listed miss, and hold_cap_decimal was added as the circuit fault that CI gates on.
