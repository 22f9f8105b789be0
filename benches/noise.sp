* toboggan-bias held-node noise from .noise of the reset and share networks
.include ../cells/ladder.spice
.include ../cells/tap_mux.spice
.include ../cells/dac_core.spice
.include ../cells/hold_bank.spice
.include $ROOT/benches/trim_code.inc

* SUPPLIES
Vsup vdd 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 20

* PUMPED GATE RAIL
* .noise needs a static operating point, so the gate rail is held at the level that the
* clocked gate_pump reaches in the hold_bank bench. This source is bench only.
Vpp vpp 0 {2*vdd-0.15}

* REFERENCE AND TAP 7
Xladder vref 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ladder
Xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vref
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0
+ vdd 0 vlo vhi vdd 0 tap_mux

* PHASE LEVELS
* network=0 is reset (reset and sampling switches on, bottom plates on vlo, demux off),
* network=1 is share (reset off, code 0x80 on the bottom plates, sampling and demux on), and
* network=2 leaves the top plate and mid floating on the DAC for a capacitance probe.
.param network=0 rdc=1e12
Vrst rst 0 {network==0 ? vdd : 0}
Vrstb rstb 0 {network==0 ? 0 : vdd}
Vsmp smp 0 {vdd}
Vsmpb smpb 0 0
Vdmx dmx 0 {network==1 ? vdd : 0}
Vdmxb dmxb 0 {network==1 ? 0 : vdd}
Vhi7 hi7 0 {network==1 ? vdd : 0}
Vhib7 hib7 0 {network==1 ? 0 : vdd}
Vlo7 lo7 0 {network==1 ? 0 : vdd}
Vlob7 lob7 0 {network==1 ? vdd : 0}

* DAC
Xcore vlo vhi 0 0 0 0 0 0 0 hi7 vdd vdd vdd vdd vdd vdd vdd hib7
+ vdd vdd vdd vdd vdd vdd vdd lo7 0 0 0 0 0 0 0 lob7
+ rst rstb rst rstb smp smpb trim0 trim1 trim2 trim3 trim4 mid vpp vdd 0 dac_core

* HOLD
Xhold mid vdd 0 0 0 vdd 0 dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd 0 hold_bank
XCload0 out0 0 cap_cmim w=11.5u l=11.5u

* DC PATH
* Gives the floating nodes an operating point. Its corner lies near 0.03 Hz, so the band
* from 1 kHz leaves out its noise; the second share run with ten times the resistance shows that.
Vbias bias 0 0.47
Rdc out0 bias {rdc}
Rdc_mid mid bias {rdc}

* CAPACITANCE PROBES
* The hold node with the demux off, and the floating top plate with mid, for the share ratio.
Iprobe_hold 0 out0 dc 0 ac {network==0 ? 1 : 0}
Iprobe_top 0 mid dc 0 ac {network==2 ? 1 : 0}

* NOISE INPUT
* .noise needs an input source. This one is isolated, so it sets no operating point.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

.control
noise v(xcore.top, vlo) Vnoise_in dec 10 1k 100G
let reset_v2 = onoise_total^2
set reset_v2_value = $&reset_v2
ac lin 1 1Meg 1Meg
let c_hold = 1/(2*pi*1e6*mag(v(out0)))
set c_hold_value = $&c_hold
alterparam network=2
reset
ac lin 1 1Meg 1Meg
let c_top = 1/(2*pi*1e6*mag(v(mid)))
set c_top_value = $&c_top
alterparam network=1
reset
noise v(out0) Vnoise_in dec 10 1k 100G
let share_v2 = onoise_total^2
set share_v2_value = $&share_v2
alterparam rdc=1e13
reset
noise v(out0) Vnoise_in dec 10 1k 100G
let share_v2_check = onoise_total^2
set share_v2_check_value = $&share_v2_check
echo "raw reset_v2 $reset_v2_value"
echo "raw share_v2 $share_v2_value"
echo "raw share_v2_check $share_v2_check_value"
echo "raw c_hold $c_hold_value"
echo "raw c_top $c_top_value"
rusage all
.endc
.end
