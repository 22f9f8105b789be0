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
run by `signoff run signoff/toboggan_bias.toml` in the CI run of commit d86a742 on a clean clone
with an empty HOME, with span trim code 15, unless the Run column says otherwise. No figure comes
from the model, which is not built yet.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| function.error_uv | at most 490 uV | 589 uV, missed (0xFA0 +589, 0x555 -545, 0x0FF -390, 0xAAA -158 uV) | tt | schematic | CI, d86a742 |
| function.error_uv | at most 490 uV | missed at ss_cold and ff_hot. The function bench has not run there on the present cells: it read 670 uV at ss_cold on the cells of 939571f, and on the present cells the charge bench puts the fixed point of 0x7FF at -760 uV at ff_hot (one channel served every cycle, CI run of d86a742) | ss_cold, ff_hot | schematic | `signoff sim benches/design.toml function` by hand, 939571f; charge bench, CI, d86a742 |
| function.latch_margin_ns | printed only | 72.2 ns | tt | schematic | CI, d86a742 |
| function.cpu_s_per_cycle | at most 4 s (plan) | 29.1 s, missed | tt | schematic | CI, d86a742 |
| noise.held_uv | at most 50 uV | 33.9 to 35.8 uV, met | tt, ss_cold, ff_hot at 70 C | schematic, .noise estimate | CI, d86a742 |
| power.analog_uw | at most 15 uW | 9.36 uW, met | tt | schematic | CI, d86a742 |
| startup.vpp_ratio | at least 1.8 | 1.847, 1.862 and 1.828, met | tt, ss_cold, ff_hot | schematic | CI, d86a742 |
| startup.share_tau_ns | printed only | 12.4, 22.7 and 9.7 ns at the top code | tt, ss_cold, ff_hot | schematic | CI, d86a742 |
| settle.error_uv | at most 120 uV | 0 uV, met | tt | schematic | CI, d86a742 |
| droop.droop_8us_uv | at most 250 uV | 15 uV, met (56 uV after 32 us; 7.35 pA implied) | ff_hot | schematic | CI, d86a742 |
| static.error_uv | at most 490 uV | 492 uV at tt missed, 485 uV at ss_cold met; missed at ff_hot, where the static deck below the crossing stopped with 'timestep too small' at 18.77 us and printed no figure, and where the charge bench puts the fixed point of 0x7FF at -760 uV (one channel served every cycle) | tt, ss_cold, ff_hot | schematic | static bench and charge bench, CI, d86a742 |
| static.tap_loading_uv | printed only | 307 and 680 uV, each bus against its unloaded tap at the end of the last share | tt, ss_cold | schematic | CI, d86a742 |
| charge.charge_net_fc | at most 0.1 fC (plan) | 0.886, 0.657 and 0.888 fC, missed | tt, ss_cold, ff_hot | schematic | CI, d86a742 |
| leakage.leak_pa | at most 50 pA (plan) | 14.6 and 0.44 pA met, 706.4 pA missed | tt, ss_cold, ff_hot | schematic | CI, d86a742 |
| leakage.non_mim_ff | at most 12 fF (plan) | 30.7, 30.7 and 31.3 fF, missed | tt, ss_cold, ff_hot | schematic | CI, d86a742 |
| phase_gen gaps | at least 2 ns (plan) | every gap met: gap_rst_smp 2.03 to 3.16 ns, gap_smp_cnv 6.8 to 9.6 ns, gap_cnv_share 2.75 to 4.10 ns, gap_hi_lo 2.11 to 4.79 ns, demux gaps 34 to 50 ns | tt, ss_cold, ff_hot | schematic | CI, d86a742 |
| crossings | the rows above | settle and pump_startup met everywhere; gap_rst_smp 1.61 ns at ff_cold_high_supply; charge, leakage and non-MIM missed as at the sign-off corners | six crossings | schematic | `make -k -j4` of the crossing logs on a clone of 9a4bf7f, `doc/notes/crossings.md` |
| solver check, largest change | at most 20 uV (plan) | 6 and 2 uV met, 26 uV at ff_hot missed | tt, ss_cold, ff_hot | schematic | `make solver-check` by hand, 1925876 |
| linearity.dnl_lsb, static.model_error_lsb | | not built | | model | |
| logic, reset, flow rows | | not built | | | |

The function bench runs in CI at tt only, so `function_corners` stands in `signoff/pending` as
missed, at tt (589 uV) and at ss_cold and ff_hot. The noise figure is an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in a transient. The charge
bench puts the fixed point of a channel at -483 to +339 uV at tt (CI run of d86a742), from the
charge that the switches leave on the hold each cycle, which is most of what the function and static
rows miss by. Below the crossing the static row also loses about 100 uV at ff_hot to buses that have
not settled back to their taps by the end of the share (`doc/notes/static.md`). A whole-circuit deck
that stops with 'timestep too small' stops where one Newton solve runs away at a fast self-timed
edge and ngspice does not recover from it (`doc/notes/whole_circuit.md`).

The span trim code is 15. `make trim` found it at tt on the cells of d86a742 (schematic, run by
hand on the working tree that became that commit). The search reads the span in the round robin,
with fine codes 0 and 255 of segment 7 on two of the four channels, and steps from the committed
code until two adjacent codes bracket the zero. The span error is +2966 uV (+4.79% of a segment)
at trim code 0, +187 uV at 14, -2 uV at 15, -190 uV at 16 and -2906 uV (-4.69%) at 31, so the
rows `trim_reach_long` and `trim_reach_short` of `benches/design.toml` meet the specification's
+4% and -4%. A search that serves one channel every cycle reads the span about 140 uV shorter
than the round robin does (`doc/notes/static.md`), so the search runs in the round robin. Each
trim step is 3.415 fF, 0.31% of the span (`doc/notes/span_trim.md`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V sg13_lv supply |
| vref | input | 1.0 V bench reference, about 5 uA into the ladder |
| clk | input | 2 MHz clock |
| rst_n | input | sequencer reset, active low |
| wr_en, wr_chan[1:0], wr_code[11:0] | input | write port, sampled on the rising clock edge |
| trim[4:0] | input | static span trim, set once at test |
| out0 to out3 | output | held bias voltages into capacitive loads only: 0.2 pF each in the benches, and at most 3.2 pF for the settle row (below) |

Every bench with the hold bank in it loads each output with 0.2 pF, a cap_cmim 11.5 um square
(0.2002 pF by the kit's area and edge terms), except the leakage bench, which holds out0 at a
source. A larger load slows every share. Each cycle of a burst shares the top plate C_T with the
hold node C_H and leaves r = C_H/(C_H + C_T) of the error, so a step of dV is left at dV r^64 after
the 64 cycles of the settle row. The noise bench (schematic) of the CI run of d86a742 reads C_T =
1.1011 pF and C_H = 4.2135 pF with the 0.2 pF load (r = 0.7928; tt at 70 C, and the MIM part moves
by 0.02% from 27 C). The settle bench steps channel 0 from 0 V to its settled full-scale value,
0.9949 V in the same run (schematic), which this arithmetic leaves at 0.35 uV (the bench read 0 uV).
The row's 120 uV needs r^64 at most 120 uV / 0.9949 V, so r at most 0.8685, C_H at most 7.27 pF and
a load of at most 3.26 pF: by this arithmetic the settle row holds up to 3.2 pF on an output. No
bench has run with a load other than 0.2 pF. With a larger load the step finishes after the burst,
in the four cycles every 8 us that the round robin gives the channel.

## Blocks

| Block | File | Contents |
|---|---|---|
| ladder | `cells/ladder.spice` | 32 rppd resistors, 12.45 kohm a segment, boost taps 9% of a segment above each main tap |
| tap_mux | `cells/tap_mux.spice` | two 16:1 muxes with select latches open only in reset |
| dac_core | `cells/dac_core.spice` | split cap_cmim DAC, bottom-plate gates, top-plate reset, hv sampling switch and 5-bit MIM trim gated from vpp |
| dac_drivers | `cells/dac_drivers.spice` | one slice a bit: code latch and break-before-make bottom-plate drive from sensed gates |
| hold_bank | `cells/hold_bank.spice` | four channel slices (select latch, level shifter, tied and slowly falling gate drive, sg13_hv demux, 4 pF hold capacitor) and the sensed `dmx_off` |
| gate_pump | `cells/gate_pump.spice` | charge pump for the demux gate rail vpp |
| phase_gen | `cells/phase_gen.spice` | clock buffer and phases, each gap taken from the sensed gate of the switch before it or from the ramp of one weak convert driver |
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
`make -k -j4 crossings` runs the shortest bench of each block at the six crossings of
`benches/crossings.toml`, outside CI, and keeps each log in `build/crossings/`
(`doc/notes/crossings.md`).

## Sign-off

The project needs `signoff`, the sign-off command of this machine, as well as ngspice 45 with
d_cosim, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run
signoff/toboggan_bias.toml` runs every bench at the corners of the locked limits
(`signoff/toboggan_bias.limits.toml`, a copy of the locked file) and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Every row that
is not met yet, and every part of the specification that is not built yet, stands in
`signoff/pending` with its reason. CI (`.ci/run`) runs the tests and the whole sign-off and prints
that list.

The full CI run on commit d86a742, on a clean clone with an empty HOME, passed the 158 unit
tests and ended with `SIGNOFF OPEN` (exit 0): every item that failed stands in `signoff/pending`,
and nothing is signed off. It took 5570 s (93 minutes) on 8 logical cores, over the 40 minutes
that CI may take, and its benches printed about 36,200 CPU s against 12,000. Each bench prints its
own CPU seconds as `cpu_s`, the user and system time of its ngspice processes. The CI run of
9d58841 (documents changed since d86a742) passed 159 unit tests, ended with `SIGNOFF OPEN` (exit
0), read every figure of d86a742 again, and took 5273 s and about 34,400 CPU s. In the run of
d86a742:

| Bench | Corners | Whole-circuit cycles a deck | CPU s |
|---|---|---|---|
| static | tt, ss_cold, ff_hot | 96, two decks a corner | 10,753 at tt and ss_cold; at ff_hot none printed, the deck below the crossing stopped |
| function | tt | 88, four decks | 10,010 |
| droop | ff_hot | 68, two decks | 4049 |
| startup | tt, ss_cold, ff_hot | 40 | 3502 |
| settle | tt | 68 and 40 | 3274 |
| charge | tt, ss_cold, ff_hot | 12, three decks a corner | 3107 |
| power | tt | 20 | 579 |
| phase_gen | tt, ss_cold, ff_hot | 4.6 | 389 |
| noise, leakage | tt, ss_cold, ff_hot | .noise and .op | 64 |
| faults | hold_cap_decimal (noise), pump_cap_length (power) | | 505 |

A whole-circuit cycle took about 29 CPU s in this run (the function bench), where up to sixteen
simulations shared the 8 logical cores; the same decks read 26 s a cycle in the CI run of 39dc9cd
(4779 s, 32,100 CPU s). The function bench writes one channel in each of its four decks and runs
them side by side, so its wall time is that of one 88-cycle deck.

The planted fault hold_cap_decimal (a hold capacitor a tenth of its size) moves the noise row from
met to missed (93.6 uV at ff_hot). The planted fault pump_cap_length did not move the power row
(9.435 against 9.357 uW in the CI run of d86a742) and stands in `signoff/pending` as a listed miss.

## Documents

- `doc/design_review.rst`: the review cases of the plan and what covers each.
- `doc/notes/`: switch devices and design failures met, with cause and fix.
- `doc/notes/static.md`: the static row at the corners and what is left of it at ff_hot.
- `doc/notes/span_trim.md`: the span trim range, its step and the binary correction of its bits.
- `doc/notes/crossings.md`: every run at the crossings of the sign-off corners.
