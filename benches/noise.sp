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
Vpp vpp 0 {rail}

* REFERENCE AND TAP 7
Xladder vref 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ladder
Xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vref
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0
+ vdd 0 vlo vhi vdd 0 tap_mux

* PHASE LEVELS
* network=0 is reset (reset and sampling switches on, bottom plates on vlo, demux off),
* network=1 is share (reset off, code 0x80 on the bottom plates, sampling and demux on), and
* network=2 leaves the top plate and mid floating on the DAC for a capacitance probe.
.param network=0 rdc=1e9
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
* The select latches of hold_bank get rstb low in both networks, so each latch stays
* transparent through its pMOS and the operating point cannot drop the selection of channel 0.
* Only the hold_bank copy of rstb is held so; its tie stays off in share because rst is low.
Vhold_rstb hold_rstb 0 0
Xhold mid vdd 0 0 0 rst hold_rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd 0 hold_bank
XCload0 out0 0 cap_cmim w=11.5u l=11.5u

* LATCH STATES
* The operating point of the level-shifter latches is started in the state of each network,
* because without it ngspice falls back to a transient operating point that ends in NaN at ff_hot.
.param rail={2*vdd-0.15}
.nodeset v(xcore.smp_gate)={rail} v(xcore.smp_gateb)=0
.nodeset v(xcore.xtrim0.gate_ground)={trim_bit0 > 0 ? rail : 0} v(xcore.xtrim0.gate_tie)={trim_bit0 > 0 ? 0 : rail}
.nodeset v(xcore.xtrim1.gate_ground)={trim_bit1 > 0 ? rail : 0} v(xcore.xtrim1.gate_tie)={trim_bit1 > 0 ? 0 : rail}
.nodeset v(xcore.xtrim2.gate_ground)={trim_bit2 > 0 ? rail : 0} v(xcore.xtrim2.gate_tie)={trim_bit2 > 0 ? 0 : rail}
.nodeset v(xcore.xtrim3.gate_ground)={trim_bit3 > 0 ? rail : 0} v(xcore.xtrim3.gate_tie)={trim_bit3 > 0 ? 0 : rail}
.nodeset v(xcore.xtrim4.gate_ground)={trim_bit4 > 0 ? rail : 0} v(xcore.xtrim4.gate_tie)={trim_bit4 > 0 ? 0 : rail}
* Channel 0 is latched as selected, and every latch of hold_bank starts in the state of the
* network, because the select latch is closed outside reset and gmin stepping can flip it.
.param share={network==1 ? 1 : 0}
.nodeset v(xhold.xch0.latch)={vdd} v(xhold.xch0.sel)={vdd} v(xhold.xch0.selb)=0
.nodeset v(xhold.xch0.off)={(1-share)*vdd} v(xhold.xch0.on)={share*vdd}
.nodeset v(xhold.xch0.en)={share*rail} v(xhold.xch0.enb)={(1-share)*rail} v(xhold.xch0.gate)={share*rail}
.nodeset v(xhold.xch0.tieb)={share*vdd} v(xhold.xch0.tie)={(1-share)*vdd}
.nodeset v(xhold.xch0.tieh)={(1-share)*rail} v(xhold.xch0.tiehb)={share*rail}
.nodeset v(xhold.xch0.sink)=0 v(xhold.busy0)={share*vdd}
.nodeset v(xhold.armed)={share*vdd} v(xhold.armedb)=0 v(xhold.postb)={vdd} v(dmx_off)={(1-share)*vdd}
.nodeset v(xhold.xch1.latch)=0 v(xhold.xch1.sel)=0 v(xhold.xch1.selb)={vdd} v(xhold.xch1.gate)=0
+ v(xhold.xch1.en)=0 v(xhold.xch1.enb)={rail} v(xhold.xch1.tieh)=0 v(xhold.xch1.tiehb)={rail}
.nodeset v(xhold.xch2.latch)=0 v(xhold.xch2.sel)=0 v(xhold.xch2.selb)={vdd} v(xhold.xch2.gate)=0
+ v(xhold.xch2.en)=0 v(xhold.xch2.enb)={rail} v(xhold.xch2.tieh)=0 v(xhold.xch2.tiehb)={rail}
.nodeset v(xhold.xch3.latch)=0 v(xhold.xch3.sel)=0 v(xhold.xch3.selb)={vdd} v(xhold.xch3.gate)=0
+ v(xhold.xch3.en)=0 v(xhold.xch3.enb)={rail} v(xhold.xch3.tieh)=0 v(xhold.xch3.tiehb)={rail}

* DC PATH
* Gives the floating nodes an operating point. Its corner lies near 30 Hz, four decades below the
* share band. The second share run with a tenth of the resistance bounds what is left of it.
Vbias bias 0 0.47
Rdc out0 bias {rdc}
Rdc_mid mid bias {rdc}
Rdc_lsb xcore.lsb bias {rdc}
Rdc_out1 out1 bias {rdc}
Rdc_out2 out2 bias {rdc}
Rdc_out3 out3 bias {rdc}

* CAPACITANCE PROBES
* The hold node with the demux off, the floating top plate with mid, and one of each MIM cap size
* for the charge weights. Each is read from Im(Z), which the switch resistances leave alone.
Iprobe_hold 0 out0 dc 0 ac {network==0 ? 1 : 0}
Iprobe_top 0 mid dc 0 ac {network==2 ? 1 : 0}
XCprobe_unit probe_unit 0 cap_cmim w=6.40u l=6.40u
XCprobe_bridge probe_bridge 0 cap_cmim w=6.61u l=6.61u
XCprobe_trim0 probe_trim0 0 cap_cmim w=1.655u l=1.655u
XCprobe_trim1 probe_trim1 0 cap_cmim w=1.560u l=1.560u
XCprobe_trim2 probe_trim2 0 cap_cmim w=1.510u l=1.510u
XCprobe_trim3 probe_trim3 0 cap_cmim w=1.485u l=1.485u
XCprobe_trim4 probe_trim4 0 cap_cmim w=1.470u l=1.470u
Rprobe_unit probe_unit 0 1e12
Rprobe_bridge probe_bridge 0 1e12
Rprobe_trim0 probe_trim0 0 1e12
Rprobe_trim1 probe_trim1 0 1e12
Rprobe_trim2 probe_trim2 0 1e12
Rprobe_trim3 probe_trim3 0 1e12
Rprobe_trim4 probe_trim4 0 1e12
Iprobe_unit 0 probe_unit dc 0 ac 1
Iprobe_bridge 0 probe_bridge dc 0 ac 1
Iprobe_trim0 0 probe_trim0 dc 0 ac 1
Iprobe_trim1 0 probe_trim1 dc 0 ac 1
Iprobe_trim2 0 probe_trim2 dc 0 ac 1
Iprobe_trim3 0 probe_trim3 dc 0 ac 1
Iprobe_trim4 0 probe_trim4 dc 0 ac 1

* CHARGE WEIGHTS
* Set from the probes before the reset run.
.param c_unit=62.5f c_bridge=66.7f c_trim0=4.4f c_trim1=3.9f c_trim2=3.7f c_trim3=3.5f c_trim4=3.5f c_top=1.06p
.include $ROOT/benches/frozen_charge.inc

* NOISE INPUT
* .noise needs an input source. This one is isolated, so it sets no operating point.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

.control
* CAPACITANCES
ac dec 1 10k 100k
let hold = -1/(2*pi*frequency*imag(v(out0)))
let c_hold = hold[0]
let c_hold_high = hold[1]
set c_hold_value = $&c_hold
set c_hold_high_value = $&c_hold_high
alterparam network=2
reset
ac dec 1 10k 100k
let top = -1/(2*pi*frequency*imag(v(mid)))
let unit = -1/(2*pi*frequency*imag(v(probe_unit)))
let bridge = -1/(2*pi*frequency*imag(v(probe_bridge)))
let trim0 = -1/(2*pi*frequency*imag(v(probe_trim0)))
let trim1 = -1/(2*pi*frequency*imag(v(probe_trim1)))
let trim2 = -1/(2*pi*frequency*imag(v(probe_trim2)))
let trim3 = -1/(2*pi*frequency*imag(v(probe_trim3)))
let trim4 = -1/(2*pi*frequency*imag(v(probe_trim4)))
let c_top = top[0]
let c_top_high = top[1]
let c_unit = unit[0]
let c_bridge = bridge[0]
let c_trim0 = trim0[0]
let c_trim1 = trim1[0]
let c_trim2 = trim2[0]
let c_trim3 = trim3[0]
let c_trim4 = trim4[0]
set c_top_value = $&c_top
set c_top_high_value = $&c_top_high
set c_unit_value = $&c_unit
set c_bridge_value = $&c_bridge
set c_trim0_value = $&c_trim0
set c_trim1_value = $&c_trim1
set c_trim2_value = $&c_trim2
set c_trim3_value = $&c_trim3
set c_trim4_value = $&c_trim4

* RESET NETWORK
alterparam network=0
alterparam c_top=$c_top_value
alterparam c_unit=$c_unit_value
alterparam c_bridge=$c_bridge_value
alterparam c_trim0=$c_trim0_value
alterparam c_trim1=$c_trim1_value
alterparam c_trim2=$c_trim2_value
alterparam c_trim3=$c_trim3_value
alterparam c_trim4=$c_trim4_value
reset
noise v(frozen) Vnoise_in dec 10 1k 100G
let reset_v2 = onoise_total^2
set reset_v2_value = $&reset_v2

* SHARE NETWORK
alterparam network=1
reset
noise v(xhold.xch0.xcap.1) Vnoise_in dec 10 300k 100G
let share_v2 = onoise_total^2
set share_v2_value = $&share_v2
alterparam rdc=1e8
reset
noise v(xhold.xch0.xcap.1) Vnoise_in dec 10 300k 100G
let share_v2_check = onoise_total^2
set share_v2_check_value = $&share_v2_check

echo "raw reset_v2 $reset_v2_value"
echo "raw share_v2 $share_v2_value"
echo "raw share_v2_check $share_v2_check_value"
echo "raw c_hold $c_hold_value"
echo "raw c_hold_high $c_hold_high_value"
echo "raw c_top $c_top_value"
echo "raw c_top_high $c_top_high_value"
echo "raw c_unit $c_unit_value"
echo "raw c_bridge $c_bridge_value"
echo "raw c_trim0 $c_trim0_value"
echo "raw c_trim1 $c_trim1_value"
echo "raw c_trim2 $c_trim2_value"
echo "raw c_trim3 $c_trim3_value"
echo "raw c_trim4 $c_trim4_value"
* CPU seconds of this ngspice process from /proc (its own 'Total analysis time' is elapsed time).
shell cat /proc/self/stat | xargs -n1 | sed -n -e 4p | xargs ps --no-headers -o ppid -p | xargs -I P cat /proc/P/stat | xargs -n1 | sed -n -e 14p -e 15p | paste -sd+ | bc | xargs -I T echo T / 100 | bc -l | xargs printf %.2f | xargs echo raw ngspice_cpu_s
rusage all
.endc
.end
