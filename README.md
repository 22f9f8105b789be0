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
run by `signoff run signoff/toboggan_bias.toml` in the CI run of commit aeb0b40 on a clean clone,
unless the Run column says otherwise. That run had not finished when these figures were read, so
the table holds only the benches that had ended. No figure comes from the model, which is not built
yet.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| noise.held_uv | at most 50 uV | 33.9, 32.2 and 35.8 uV, met | tt, ss_cold, ff_hot at 70 C | schematic, .noise estimate | CI, aeb0b40 |
| power.analog_uw | at most 15 uW | 8.0 uW (vdd 2.9, vref 5.1), met | tt | schematic | CI, aeb0b40 |
| power.analog_uw | at most 15 uW | 7.95 uW (vdd 2.92, vref 5.03), met, on the short power bench | tt | schematic | `signoff sim ... power --corner tt` by hand on commit 25db16b |
| startup.vpp_ratio | at least 1.8 | 1.87 at ss_cold (vpp 2.02 V), but the bench printed no figure (see below) | ss_cold | schematic | CI, aeb0b40, raw values |
| static.error_uv | at most 490 uV | 384 uV at tt, 1389 uV at ff_hot, not measured at ss_cold (run stopped) | every corner | schematic | CI, aeb0b40 |
| settle.error_uv | at most 120 uV | not measured: run stopped at 9.76 us | tt | schematic | CI, aeb0b40 |
| settle.error_uv | at most 120 uV | 1 uV, met, on the short settle bench (settled deck drift 12 uV over its last period) | tt | schematic | `signoff sim ... settle --corner tt` by hand on commit 25db16b |
| droop.droop_8us_uv | at most 250 uV | not measured: on the short droop bench the high deck read -19 uV after 8 us and -58 uV after 32 us, and the low deck stopped with 'timestep too small' at 19.045 us | ff_hot | schematic | `signoff sim ... droop --corner ff_hot` by hand on commit 25db16b |
| function.error_uv | at most 490 uV | not run in CI (about 90 minutes a deck on a full machine) | | schematic | |
| linearity.dnl_lsb, static.model_error_lsb | | not built | | model | |
| logic, reset, flow rows | | not built | | | |
| charge.error_uv (no row) | | +151, +249 and +341 uV at 0x0FF, 0x7FF and 0xF00 | tt | schematic | `signoff sim ... charge --corner tt` by hand on commit 08cfa65, 17:35 UTC |
| charge.charge_net_fc (no row) | 0.1 fC line of the plan | -0.98, -1.01 and +0.63 fC a cycle, missed | tt | schematic | same run |
| charge.cpu_s_per_cycle | 4 s line of the plan | 23.5 CPU s, with the CI run sharing the machine | tt | schematic | same run |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The start-up bench read vpp but stopped on its share time
constant, because it searched the end of share from the start of the cycle, which is the end of
the share before it. That search is fixed after the run and has not run again. The static decks
start from the nominal code voltage and had not settled in their four periods (73 and 178 uV of
drift over the last period at tt and ff_hot).

The span trim code is still 5. The trim search was run again on the new cells at tt but stopped at
its 20 minute limit on a full machine before it printed a code, so the search of these cells is
not done (`make trim`, now with a 60 minute limit).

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
and `make signoff` runs the whole sign-off. The function bench, the span trim search and the
solver check live in `benches/design.toml` and do not run in CI: `make function` runs the function
bench, `make trim` the trim search at tt, and `make solver-check` compares the solver setting of
every transient bench with a converged reference at every corner (`doc/notes/solver.md`).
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

The last full CI run was started on commit aeb0b40, on a clean clone with an empty HOME, at
16:26 UTC. It had not finished when this session ended: at 17:52 UTC the droop deck was still
running after 86 minutes, and the charge, phase_gen and leakage benches and the planted fault had
not started, so the run printed no verdict and no verdict of the current tree is shown. Of the
benches that had ended, settle (tt), static (ss_cold) and start-up (tt) stopped with 'timestep too
small', and start-up at ss_cold and ff_hot stopped on its share measure; each stands in
`signoff/pending`. The commits after aeb0b40 (the start-up share search, the charge bench probes,
the pending list and these notes) have not run in CI.

CI is far over its aim of 30 minutes. A whole-circuit cycle costs 10 to 15 CPU s alone and about
50 CPU s with the machine full (`doc/notes/whole_circuit.md`), so the function bench runs outside
CI. In the CI run of aeb0b40 the droop deck (144 cycles at ff_hot) alone took over an hour. The
droop, settle and power benches now start their holds and vpp near their values and run their
cases as decks of at most 69 cycles side by side (`doc/notes/whole_circuit.md`), and have not run
in CI since. Each bench prints its own CPU seconds as `cpu_s`.

## Documents

- `doc/design_review.rst`: the review cases of the plan and what covers each.
- `doc/notes/`: switch devices and design failures met, with cause and fix.
