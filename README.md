# toboggan-bias

toboggan-bias is a 12-bit, four-channel bias DAC for the IHP SG13G2 kit. It holds four static bias
voltages between 0 and 1.0 V in 244 uV steps from one 1.2 V sg13_lv supply, with no amplifier in the
signal path. A 16-segment rppd ladder gives the coarse level, and a 4+4 split cap_cmim DAC
interpolates inside one segment. Every 500 ns clock cycle the DAC is reset to the lower tap, its
bottom plates take the code, and its top plate shares charge with the 4 pF hold capacitor of one
channel, so the held voltage closes on its code geometrically (iterative charging). A SystemVerilog
sequencer gives a written channel a 64-cycle burst and refreshes every channel every 8 us.

```
 vref ──┤ladder├── t0..t15 ──┤tap_mux├── vlo ──┐
         rppd      u1..u16 ──┤ 2 x 16:1 ├── vhi ──┤
                                 ▲ tap_sel       │
                                                 ▼
 trim[4:0] ───────────────────────────▶ ┤dac_core├── mid ──┤hold_bank├── out0..out3
                                         caps, bottom     4 demux switches,
 clk ──┤phase_gen├── rst, smp, cnv, dmx  plate, reset,    4 x 4 pF
   └───┤gate_pump├── vpp ───────────────  sampling, trim  ▲ ch_sel, vpp
                          │                               │
 wr_* ──┤sequencer├── code, tap_sel, ch_sel ──▶ latches open only in rst
          (SystemVerilog)       └──▶ ┤dac_drivers├──▶ dac_core
```

## Results

Every figure below comes from the transistor schematic of every block (no layout is drawn yet),
run by `signoff run signoff/toboggan_bias.toml` in the CI run of commit af47451 on a clean clone
with an empty HOME, unless the Run column says otherwise. No figure comes from the model, which is
not built yet.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| noise.held_uv | at most 50 uV | 33.9, 32.2 and 35.8 uV, met | tt, ss_cold, ff_hot at 70 C | schematic, .noise estimate | CI, af47451 |
| power.analog_uw | at most 15 uW | 8.11 uW, met | tt | schematic | CI, af47451 |
| startup.vpp_ratio | at least 1.8 | 1.862, 1.869 and 1.809, met | tt, ss_cold, ff_hot | schematic | CI, af47451 |
| startup.share_tau_ns | printed only | 10.9, 19.0 and 8.2 ns at the top code | tt, ss_cold, ff_hot | schematic | CI, af47451 |
| settle.error_uv | at most 120 uV | 1 uV, met | tt | schematic | CI, af47451 |
| droop.droop_8us_uv | at most 250 uV | not measured: the low deck stopped with 'timestep too small' at 5.759 us | ff_hot | schematic | CI, af47451 |
| static.error_uv | at most 490 uV | 1361 uV at ff_hot, missed; the tt and ss_cold decks stopped with 'timestep too small' | every corner | schematic | CI, af47451 |
| function.error_uv | at most 490 uV | not run in CI (see below) | | schematic | |
| charge.charge_net_fc | at most 0.1 fC (plan) | 1.007, 0.921 and 1.014 fC, missed | tt, ss_cold, ff_hot | schematic | CI, af47451 |
| leakage.leak_pa | at most 50 pA (plan) | 42.8 and 35.3 pA met, 712.5 pA missed | tt, ss_cold, ff_hot | schematic | CI, af47451 |
| leakage.non_mim_ff | at most 12 fF (plan) | 48.0, 47.8 and 48.1 fF, missed | tt, ss_cold, ff_hot | schematic | CI, af47451 |
| phase_gen gaps | at least 2 ns (plan) | demux gaps 22 to 28 ns and gap_rst_smp 2.03 to 3.17 ns met; gap_smp_cnv, gap_cnv_share and gap_hi_lo 0.14 to 0.97 ns, missed | tt, ss_cold, ff_hot | schematic | CI, af47451 |
| linearity.dnl_lsb, static.model_error_lsb | | not built | | model | |
| logic, reset, flow rows | | not built | | | |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The charge bench puts the fixed point of a channel at +135 to
+401 uV at tt and up to +779 uV at ss_cold, from the charge that the switches leave on the hold each
cycle. The whole-circuit decks that stop with 'timestep too small' all stop where ngspice fails to
recover from one NaN Newton solve (`doc/notes/whole_circuit.md`).

The solver setting of every transient bench is not qualified yet. `make solver-check` moved one
held value by 364 uV at tt and one by 114 uV at ff_hot against a converged reference, while the
other ten agreed within 8 uV (`doc/notes/solver.md`).

The span trim code is 9. `make trim` found it on the cells of 0bdd210 at tt (schematic): the span
error at fine code 255 of segment 7 is +1262 uV at trim code 0 and -3045 uV at trim code 31, which
puts the zero at 9.085. The code 5 that the benches used before came from the first cut.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V sg13_lv supply |
| vref | input | 1.0 V bench reference, about 5 uA into the ladder |
| clk | input | 2 MHz clock |
| rst_n | input | sequencer reset, active low |
| wr_en, wr_chan[1:0], wr_code[11:0] | input | write port, sampled on the rising clock edge |
| trim[4:0] | input | static span trim, set once at test |
| out0 to out3 | output | held bias voltages, capacitive loads only |

## Blocks

| Block | File | Contents |
|---|---|---|
| ladder | `cells/ladder.spice` | 32 rppd resistors, 12.45 kohm a segment, boost taps 6% of a segment above each main tap |
| tap_mux | `cells/tap_mux.spice` | two 16:1 muxes with select latches open only in reset |
| dac_core | `cells/dac_core.spice` | split cap_cmim DAC, bottom-plate gates, top-plate reset, hv sampling switch and 5-bit MIM trim gated from vpp |
| dac_drivers | `cells/dac_drivers.spice` | one slice a bit: code latch and break-before-make bottom-plate drive from sensed gates |
| hold_bank | `cells/hold_bank.spice` | four channel slices (select latch, level shifter, tied and slowly falling gate drive, sg13_hv demux, 4 pF hold capacitor) and the sensed `dmx_off` |
| gate_pump | `cells/gate_pump.spice` | charge pump for the demux gate rail vpp |
| phase_gen | `cells/phase_gen.spice` | clock buffer and phases, each gap taken from the sensed gate of the switch before it |
| sequencer | `rtl/sequencer.sv` | code registers, bursts, round robin, one-hot selects |

The top level `cells/toboggan_bias.spice` only connects the analog blocks. The sequencer runs beside
it in ngspice through d_cosim and Icarus.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind and then run:

```
make function     # the whole circuit with its sequencer at tt (CORNER=ss_cold or ff_hot for others)
make test         # unit tests of the sequencer and of the measurement code
```

`make bench BENCH=settle CORNER=tt` runs any bench of the sign-off configuration at one corner,
and `make signoff` runs the whole sign-off. In CI the function bench runs at tt only. `make
function CORNER=ss_cold` runs it at any corner from `benches/design.toml`, where the span trim
search and the solver check also live: `make trim` runs the trim search at tt, and `make
solver-check` compares the solver setting of every transient bench with a converged reference at
every corner (`doc/notes/solver.md`). `scripts/first_nan.py` finds the device and the Newton
iterate of the first NaN in a deck that stops (`doc/notes/whole_circuit.md`).
`make switch-table` prints the switch device table behind the switch choices
(`doc/notes/switch_devices.md`).

## Sign-off

The project needs `signoff`, the sign-off command of this machine, as well as ngspice 45 with
d_cosim, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run
signoff/toboggan_bias.toml` runs every bench at the corners of the locked limits
(`signoff/toboggan_bias.limits.toml`, a copy of the locked file) and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Every row that
is not met yet, and every part of the specification that is not built yet, stands in
`signoff/pending` with its reason. CI (`.ci/run`) runs the tests and the whole sign-off and prints
that list.

The figures above come from the full CI run on commit af47451, on a clean clone with an empty HOME. It passed the
unit tests and ended with `SIGNOFF OPEN` (exit 0): every item that failed stands in
`signoff/pending`. It took 2780 s on 8 logical cores, over the 40 minutes that CI may take, and
its benches used about 26,100 CPU s against 12,000. The last full CI run, on commit b52a592 (the
same decks, with shared code in the bench scripts), gave the same figures and the same verdict,
`SIGNOFF OPEN` (exit 0), in 2431 s and about 22,700 CPU s. Each bench prints its own CPU seconds as
`cpu_s`. In the run of af47451:

| Bench | Corners | Whole-circuit cycles a deck | CPU s |
|---|---|---|---|
| static | tt, ss_cold, ff_hot | 64, two decks a corner | 6853 (ff_hot 4988, the rest until the stops) |
| settle | tt | 68 and 40 | 4404 |
| startup | tt, ss_cold, ff_hot | 40 | 5347 |
| charge | tt, ss_cold, ff_hot | 12, three decks a corner | 5098 |
| droop | ff_hot | 68, two decks | 2936 (the low deck until its stop) |
| power | tt | 20 | 828 |
| phase_gen | tt, ss_cold, ff_hot | 4.6 | 431 |
| noise, leakage | tt, ss_cold, ff_hot | .noise and .op | 12 |
| faults | hold_cap_decimal (noise), pump_cap_length (power) | | 188 |

A whole-circuit cycle costs 10 to 15 CPU s alone and 43 to 50 CPU s in CI, where about twelve
simulations share the 8 logical cores (`doc/notes/whole_circuit.md`). The function bench (two decks
of 192 cycles) serves the rows at typical and at every corner, so in CI it would run at three
corners; it runs outside CI by `make function`.

The planted fault hold_cap_decimal (a hold capacitor a tenth of its size) moves the noise row from
met to missed. The planted fault pump_cap_length did not move the power row and stands in
`signoff/pending` as a listed miss.

## Documents

- `doc/design_review.rst`: the review cases of the plan and what covers each.
- `doc/notes/`: switch devices and design failures met, with cause and fix.
