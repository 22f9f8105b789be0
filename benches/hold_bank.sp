hold_bank and gate_pump bench

* CORNER
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.include ../cells/gate_pump.spice
.include ../cells/hold_bank.spice

* SUPPLIES
* Both supplies ramp from 0 V so that vpp starts from 0 V. They are split only to
* separate the pump power from the hold_bank logic power.
vddpump vddp 0 pwl(0 0 1u {vdd})
vddhold vddh 0 pwl(0 0 1u {vdd})

* CLOCK AND PHASES
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
vdmx dmx_src 0 pulse(0 {vdd} 252n 1n 1n 247n 500n)
rdmx dmx_src dmx 1k
vdmxb dmxb_src 0 pulse({vdd} 0 252n 1n 1n 247n 500n)
rdmxb dmxb_src dmxb 1k
vrst rst_src 0 pulse(0 {vdd} 150n 1n 1n 89n 500n)
rrst rst_src rst 1k
vrstb rstb_src 0 pulse({vdd} 0 150n 1n 1n 89n 500n)
rrstb rstb_src rstb 1k

* CHANNEL SELECT
* Every change lands 300 ns into a cycle, during share, and takes effect at the next rst.
vsel0 sel0_src 0 pwl(0 {vdd} 20.3u {vdd} 20.301u 0 24.3u 0 24.301u {vdd} 99.3u {vdd} 99.301u 0)
rsel0 sel0_src ch_sel0 1k
vsel1 sel1_src 0 pwl(0 0 20.3u 0 20.301u {vdd} 22.3u {vdd} 22.301u 0)
rsel1 sel1_src ch_sel1 1k
vsel2 sel2_src 0 pwl(0 0 22.3u 0 22.301u {vdd} 24.3u {vdd} 24.301u 0)
rsel2 sel2_src ch_sel2 1k
vsel3 sel3_src 0 pwl(0 0 99.3u 0 99.301u {vdd})
rsel3 sel3_src ch_sel3 1k

* MID SOURCE
* Levels change 150 ns into a cycle, after the new channel has been latched:
* - 0.5 V during start-up
* - 1.0 V into out1, then 0 V into out2
* - 0.1, 0.5 and 0.9 V on out0 for the injection readings
* - 0 V, then 1.0 V, for the droop of out1 and of out2
* - 10 mV above out3 at 0, 0.5, 0.8 and 1.0 V for the on-resistance
vmid mid_src 0 pwl(0 0.5 20.65u 0.5 20.66u 1.0 22.65u 1.0 22.66u 0 24.65u 0 24.66u 0.1
+ 27.65u 0.1 27.66u 0.5 30.65u 0.5 30.66u 0.9 33.65u 0.9 33.66u 0 66.65u 0 66.66u 1.0
+ 99.65u 1.0 99.66u 0.01 100.15u 0.01 100.16u 0.51 100.65u 0.51 100.66u 0.81
+ 101.15u 0.81 101.16u 1.01)
rmid mid_src mid 10k
XCmid mid 0 cap_cmim w=25.8u l=25.8u

* DEVICES UNDER TEST
Xpump clk vpp vddp 0 gate_pump
Xhold mid ch_sel0 ch_sel1 ch_sel2 ch_sel3 rst rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vddh 0 hold_bank

* OUTPUT LOADS
XCload0 out0 0 cap_cmim w=11.5u l=11.5u
XCload1 out1 0 cap_cmim w=11.5u l=11.5u
XCload2 out2 0 cap_cmim w=11.5u l=11.5u
XCload3 out3 0 cap_cmim w=11.5u l=11.5u

* OUT3 FORCED FOR THE ON-RESISTANCE
vlevel3 out3 0 pwl(0 0 100.15u 0 100.16u 0.5 100.65u 0.5 100.66u 0.8 101.15u 0.8 101.16u 1.0)

* HOLD CAPACITANCE PROBE
* Hold capacitor, output load and wire of one channel, read by AC at this corner.
vcap capr 0 dc 0 ac 1
XCprobe capr 0 cap_cmim w=51.6u l=51.6u
XCprobe_load capr 0 cap_cmim w=11.5u l=11.5u
Cprobe_wire capr 0 10f

.control
* The shunt keeps the operating point solvable with every supply at 0 V, where the hold
* nodes have no DC path. At 1e14 ohm it moves a droop reading by under 0.1 uV.
option num_threads=1 reltol=1e-4 vntol=1e-7 rshunt=1e14
save v(vpp) v(vddh) v(dmx) v(mid) v(mid_src) v(out0) v(out1) v(out2) v(out3)
+ v(xhold.xch0.gate) i(vddpump) i(vddhold) i(vcap)

* HOLD CAPACITANCE
ac lin 1 1meg 1meg
let c_hold = abs(imag(i(vcap))) / (2 * pi * 1e6)
set hold_farad = $&c_hold

* MAIN TRANSIENT
tran 2n 101.5u 0 10n
let c_hold = $hold_farad
meas tran supply find v(vddh) at=10u
let half = supply / 2
let start_level = 1.9 * supply

* VPP
let t_start = -1
meas tran t_start when v(vpp)=$&start_level rise=1
let vpp_start_us = t_start * 1e6
meas tran vpp_min_v min v(vpp) from=20u to=101.5u
meas tran vpp_max_v max v(vpp) from=0 to=101.5u
let vpp_ratio = vpp_min_v / supply

* POWER, CHANNEL 0 SHARING AT 0 V
meas tran i_pump avg i(vddpump) from=40u to=60u
meas tran i_hold avg i(vddhold) from=40u to=60u
let pump_power_uw = -i_pump * supply * 1e6
let hold_power_uw = -i_hold * supply * 1e6
let power_uw = pump_power_uw + hold_power_uw

* DEMUX GATE EDGES
meas tran vpp_edge find v(vpp) at=59.7u
let high_level = 0.9 * vpp_edge
let t_dmx_rise = -1
let t_gate_high = -1
let t_dmx_fall = -1
let t_gate_low = -1
meas tran t_dmx_rise when v(dmx)=$&half rise=1 td=59.7u
meas tran t_gate_high when v(xhold.xch0.gate)=$&high_level rise=1 td=59.7u
meas tran t_dmx_fall when v(dmx)=$&half fall=1 td=59.9u
meas tran t_gate_low when v(xhold.xch0.gate)=0.2 fall=1 td=59.9u
let gate_rise_ns = (t_gate_high - t_dmx_rise) * 1e9
let gate_fall_ns = (t_gate_low - t_dmx_fall) * 1e9

* INJECTION
* Readings are taken against the mid source, because meas keeps only seven digits.
let hold_error = v(out0) - v(mid_src)
meas tran before_0v1 find hold_error at=27.499u
meas tran after_0v1 find hold_error at=27.64u
meas tran before_0v5 find hold_error at=30.499u
meas tran after_0v5 find hold_error at=30.64u
meas tran before_0v9 find hold_error at=33.499u
meas tran after_0v9 find hold_error at=33.64u
let injection_0v1_fc = c_hold * (after_0v1 - before_0v1) * 1e15
let injection_0v5_fc = c_hold * (after_0v5 - before_0v5) * 1e15
let injection_0v9_fc = c_hold * (after_0v9 - before_0v9) * 1e15
let injection_fc = max(abs(injection_0v1_fc), max(abs(injection_0v5_fc), abs(injection_0v9_fc)))

* DROOP
* Samples sit 200 ns into a cycle, so the vpp ripple that reaches a hold node through its
* dummy gate is the same at both ends of each interval. The 55 mohm that the kit places in
* series with every cap_cmim leaves a floating hold node with a false current of up to about
* 3 pA in this deck, so a leakage near or below that reads the solver and not the devices.
let high_drift = v(out1) - 1
meas tran high_start find high_drift at=34.2u
meas tran high_8us find high_drift at=42.2u
meas tran high_32us find high_drift at=66.2u
meas tran low_start find v(out2) at=67.2u
meas tran low_8us find v(out2) at=75.2u
meas tran low_32us find v(out2) at=99.2u
let droop_high_8us_uv = (high_8us - high_start) * 1e6
let droop_high_32us_uv = (high_32us - high_start) * 1e6
let droop_low_8us_uv = (low_8us - low_start) * 1e6
let droop_low_32us_uv = (low_32us - low_start) * 1e6
let leak_high_pa = c_hold * droop_high_32us_uv / 32e-6 * 1e6
let leak_low_pa = c_hold * droop_low_32us_uv / 32e-6 * 1e6
let droop_8us_uv = max(abs(droop_high_8us_uv), abs(droop_low_8us_uv))
let droop_32us_uv = max(abs(droop_high_32us_uv), abs(droop_low_32us_uv))
let leak_pa = max(abs(leak_high_pa), abs(leak_low_pa))

* DEMUX ON-RESISTANCE
* The switch current is read across the 10 kohm mid resistor, because the current of the
* source that holds out3 rings with trapezoidal integration.
let across = v(mid) - v(out3)
let feed = v(mid_src) - v(mid)
meas tran across_0v0 find across at=99.95u
meas tran across_0v5 find across at=100.45u
meas tran across_0v8 find across at=100.95u
meas tran across_1v0 find across at=101.45u
meas tran feed_0v0 find feed at=99.95u
meas tran feed_0v5 find feed at=100.45u
meas tran feed_0v8 find feed at=100.95u
meas tran feed_1v0 find feed at=101.45u
let demux_ron_0v0_kohm = 10 * across_0v0 / feed_0v0
let demux_ron_0v5_kohm = 10 * across_0v5 / feed_0v5
let demux_ron_0v8_kohm = 10 * across_0v8 / feed_0v8
let demux_ron_1v0_kohm = 10 * across_1v0 / feed_1v0
let demux_ron_kohm = max(max(demux_ron_0v0_kohm, demux_ron_0v5_kohm), max(demux_ron_0v8_kohm, demux_ron_1v0_kohm))

echo
print supply c_hold
print vpp_start_us vpp_min_v vpp_max_v vpp_ratio
print pump_power_uw hold_power_uw power_uw
print gate_fall_ns gate_rise_ns
print demux_ron_0v0_kohm demux_ron_0v5_kohm demux_ron_0v8_kohm demux_ron_1v0_kohm demux_ron_kohm
print injection_0v1_fc injection_0v5_fc injection_0v9_fc injection_fc
print droop_high_8us_uv droop_high_32us_uv droop_low_8us_uv droop_low_32us_uv
print leak_high_pa leak_low_pa
print droop_8us_uv droop_32us_uv leak_pa

shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('cpu_seconds', chr(61), round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc

.end
