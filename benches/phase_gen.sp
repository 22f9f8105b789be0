* phase_gen in place, loaded by the whole circuit, gaps between phases and power

* CORNER
.param vdd=1.2 vref=1.0
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../cells/ladder.spice
.include ../cells/tap_mux.spice
.include ../cells/dac_core.spice
.include ../cells/dac_drivers.spice
.include ../cells/hold_bank.spice
.include ../cells/phase_gen.spice
.include ../cells/gate_pump.spice
.include $ROOT/benches/trim_code.inc

* SUPPLIES
* phase_gen and dac_drivers have their own supplies so that their power can be read.
Vsup vdd 0 PWL(0 0 150n {vdd})
Vphase vdd_phase 0 PWL(0 0 150n {vdd})
Vdrivers vdd_drivers 0 PWL(0 0 150n {vdd})
Vref vref_s 0 PWL(0 0 150n {vref})
Rref vref_s vref 20

* CLOCK
* Rising edges at 0.5, 1.0, 1.5 and 2.0 us.
Vclk clk_s 0 PULSE(0 {vdd} 498n 2n 2n 248n 500n)
Rclk clk_s clk 1k
Cclk clk 0 20f

* SELECTS, CODE 0xC3 ON TAP 8, CHANNEL 0
Vcode0 code0_s 0 {vdd}
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 {vdd}
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 0
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 0
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 0
Rcode4 code4_s code4 1k
Vcode5 code5_s 0 0
Rcode5 code5_s code5 1k
Vcode6 code6_s 0 {vdd}
Rcode6 code6_s code6 1k
Vcode7 code7_s 0 {vdd}
Rcode7 code7_s code7 1k
Vtap_sel0 tap_sel0_s 0 0
Rtap_sel0 tap_sel0_s tap_sel0 1k
Ctap_sel0 tap_sel0 0 20f
Vtap_sel1 tap_sel1_s 0 0
Rtap_sel1 tap_sel1_s tap_sel1 1k
Ctap_sel1 tap_sel1 0 20f
Vtap_sel2 tap_sel2_s 0 0
Rtap_sel2 tap_sel2_s tap_sel2 1k
Ctap_sel2 tap_sel2 0 20f
Vtap_sel3 tap_sel3_s 0 0
Rtap_sel3 tap_sel3_s tap_sel3 1k
Ctap_sel3 tap_sel3 0 20f
Vtap_sel4 tap_sel4_s 0 0
Rtap_sel4 tap_sel4_s tap_sel4 1k
Ctap_sel4 tap_sel4 0 20f
Vtap_sel5 tap_sel5_s 0 0
Rtap_sel5 tap_sel5_s tap_sel5 1k
Ctap_sel5 tap_sel5 0 20f
Vtap_sel6 tap_sel6_s 0 0
Rtap_sel6 tap_sel6_s tap_sel6 1k
Ctap_sel6 tap_sel6 0 20f
Vtap_sel7 tap_sel7_s 0 0
Rtap_sel7 tap_sel7_s tap_sel7 1k
Ctap_sel7 tap_sel7 0 20f
Vtap_sel8 tap_sel8_s 0 {vdd}
Rtap_sel8 tap_sel8_s tap_sel8 1k
Ctap_sel8 tap_sel8 0 20f
Vtap_sel9 tap_sel9_s 0 0
Rtap_sel9 tap_sel9_s tap_sel9 1k
Ctap_sel9 tap_sel9 0 20f
Vtap_sel10 tap_sel10_s 0 0
Rtap_sel10 tap_sel10_s tap_sel10 1k
Ctap_sel10 tap_sel10 0 20f
Vtap_sel11 tap_sel11_s 0 0
Rtap_sel11 tap_sel11_s tap_sel11 1k
Ctap_sel11 tap_sel11 0 20f
Vtap_sel12 tap_sel12_s 0 0
Rtap_sel12 tap_sel12_s tap_sel12 1k
Ctap_sel12 tap_sel12 0 20f
Vtap_sel13 tap_sel13_s 0 0
Rtap_sel13 tap_sel13_s tap_sel13 1k
Ctap_sel13 tap_sel13 0 20f
Vtap_sel14 tap_sel14_s 0 0
Rtap_sel14 tap_sel14_s tap_sel14 1k
Ctap_sel14 tap_sel14 0 20f
Vtap_sel15 tap_sel15_s 0 0
Rtap_sel15 tap_sel15_s tap_sel15 1k
Ctap_sel15 tap_sel15 0 20f
Vch_sel0 ch_sel0_s 0 {vdd}
Rch_sel0 ch_sel0_s ch_sel0 1k
Cch_sel0 ch_sel0 0 20f
Vch_sel1 ch_sel1_s 0 0
Rch_sel1 ch_sel1_s ch_sel1 1k
Cch_sel1 ch_sel1 0 20f
Vch_sel2 ch_sel2_s 0 0
Rch_sel2 ch_sel2_s ch_sel2 1k
Cch_sel2 ch_sel2 0 20f
Vch_sel3 ch_sel3_s 0 0
Rch_sel3 ch_sel3_s ch_sel3 1k
Cch_sel3 ch_sel3 0 20f

* BLOCKS, CONNECTED AS IN TOBOGGAN_BIAS
Xladder vref 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ladder
Xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vref
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15
+ rst rstb vlo vhi vdd 0 tap_mux
Xphase clk dmx_off rst rstb rstd rstdb smp smpb cnv cnvb dmx dmxb vdd_phase 0 phase_gen
Xpump clk vpp vdd 0 gate_pump
Xdrivers code0 code1 code2 code3 code4 code5 code6 code7 rst rstb cnv
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 vdd_drivers 0 dac_drivers
Xcore vlo vhi hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ rst rstb rstd rstdb smp smpb trim0 trim1 trim2 trim3 trim4 mid vpp vdd 0 dac_core
Xhold mid ch_sel0 ch_sel1 ch_sel2 ch_sel3 rst rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd 0 hold_bank

* RECEIVER BIAS NODES
XCload0 out0 0 cap_cmim w=11.5u l=11.5u
XCload1 out1 0 cap_cmim w=11.5u l=11.5u
XCload2 out2 0 cap_cmim w=11.5u l=11.5u
XCload3 out3 0 cap_cmim w=11.5u l=11.5u

* START NEAR THE CYCLE
* Hold nodes, the pumped rail and the inner nodes of their cap_cmim start near their levels.
.ic v(out0)=0.545 v(xhold.xch0.xcap.1)=0.545 v(xcload0.1)=0.545
+ v(out1)=0.3 v(xhold.xch1.xcap.1)=0.3 v(xcload1.1)=0.3
+ v(out2)=0.6 v(xhold.xch2.xcap.1)=0.6 v(xcload2.1)=0.6
+ v(out3)=0.9 v(xhold.xch3.xcap.1)=0.9 v(xcload3.1)=0.9
+ v(vpp)=2.3 v(xpump.xcs.1)=2.3

.csparam vdd_value={vdd}

.control
save rst rstb rstd rstdb smp smpb cnv dmx dmx_off xhold.xch0.gate hi0 hib0 lo0 lob0 hi7 hib7 lo7 lob7 i(vphase) i(vdrivers)
tran 10n 2.3u 0 1n uic
let vh = vdd_value/2
let high = 0.8*vdd_value
let low = 0.2*vdd_value

* CYCLE 1, FALLING EDGE
let td = 1.249e-06 - 5n
meas tran rst_off0 when v(rst)=$&vh fall=1 td=$&td
meas tran rstb_off0 when v(rstb)=$&vh rise=1 td=$&td
meas tran rstdb_on0 when v(rstdb)=$&vh rise=1 td=$&td
meas tran rstd_on0 when v(rstd)=$&vh fall=1 td=$&td
meas tran smp_off0 when v(smp)=$&vh fall=1 td=$&td
meas tran smpb_off0 when v(smpb)=$&vh rise=1 td=$&td
meas tran cnv_on0 when v(cnv)=$&vh rise=1 td=$&td
meas tran rst_high0 when v(rst)=$&high fall=1 td=$&td
meas tran rst_low0 when v(rst)=$&low fall=1 td=$&td
let td = cnv_on0
meas tran smp_on0 when v(smp)=$&vh rise=1 td=$&td
meas tran smpb_on0 when v(smpb)=$&vh fall=1 td=$&td
meas tran lo0_off0 when v(lo0)=$&vh fall=1 td=$&td
meas tran lob0_off0 when v(lob0)=$&vh rise=1 td=$&td
meas tran hi0_on0 when v(hi0)=$&vh rise=1 td=$&td
meas tran hib0_on0 when v(hib0)=$&vh fall=1 td=$&td
meas tran lo7_off0 when v(lo7)=$&vh fall=1 td=$&td
meas tran lob7_off0 when v(lob7)=$&vh rise=1 td=$&td
meas tran hi7_on0 when v(hi7)=$&vh rise=1 td=$&td
meas tran hib7_on0 when v(hib7)=$&vh fall=1 td=$&td
let td = cnv_on0 - 5n

* CYCLE 1, RISING EDGE
let td = 1.499e-06 - 5n
meas tran gate_off0 when v(xhold.xch0.gate)=$&vh fall=1 td=$&td
meas tran dmx_off0 when v(dmx)=$&vh fall=1 td=$&td
meas tran rst_on0 when v(rst)=$&vh rise=1 td=$&td
meas tran rstb_on0 when v(rstb)=$&vh fall=1 td=$&td
meas tran cnv_off0 when v(cnv)=$&vh fall=1 td=$&td
meas tran hi0_off0 when v(hi0)=$&vh fall=1 td=$&td
meas tran hib0_off0 when v(hib0)=$&vh rise=1 td=$&td
meas tran lo0_on0 when v(lo0)=$&vh rise=1 td=$&td
meas tran lob0_on0 when v(lob0)=$&vh fall=1 td=$&td
meas tran hi7_off0 when v(hi7)=$&vh fall=1 td=$&td
meas tran hib7_off0 when v(hib7)=$&vh rise=1 td=$&td
meas tran lo7_on0 when v(lo7)=$&vh rise=1 td=$&td
meas tran lob7_on0 when v(lob7)=$&vh fall=1 td=$&td

* CYCLE 1, GAPS
let dmx_rst0 = min(rst_on0, rstb_on0) - gate_off0
let dmx_plate0 = min(min(hi0_off0, hib0_off0), min(hi7_off0, hib7_off0)) - gate_off0
let rst_smp0 = min(smp_off0, smpb_off0) - max(rst_off0, rstb_off0)
let rst_dummy0 = min(rstdb_on0, rstd_on0) - max(rst_off0, rstb_off0)
let smp_cnv0 = cnv_on0 - max(smp_off0, smpb_off0)
let cnv_share0 = min(smp_on0, smpb_on0) - cnv_on0
let hi_lo0 = min(min(min(hi0_on0, hib0_on0) - max(lo0_off0, lob0_off0), min(lo0_on0, lob0_on0) - max(hi0_off0, hib0_off0)), min(min(hi7_on0, hib7_on0) - max(lo7_off0, lob7_off0), min(lo7_on0, lob7_on0) - max(hi7_off0, hib7_off0)))
let ramp0 = rst_low0 - rst_high0

* CYCLE 2, FALLING EDGE
let td = 1.749e-06 - 5n
meas tran rst_off1 when v(rst)=$&vh fall=1 td=$&td
meas tran rstb_off1 when v(rstb)=$&vh rise=1 td=$&td
meas tran rstdb_on1 when v(rstdb)=$&vh rise=1 td=$&td
meas tran rstd_on1 when v(rstd)=$&vh fall=1 td=$&td
meas tran smp_off1 when v(smp)=$&vh fall=1 td=$&td
meas tran smpb_off1 when v(smpb)=$&vh rise=1 td=$&td
meas tran cnv_on1 when v(cnv)=$&vh rise=1 td=$&td
meas tran rst_high1 when v(rst)=$&high fall=1 td=$&td
meas tran rst_low1 when v(rst)=$&low fall=1 td=$&td
let td = cnv_on1
meas tran smp_on1 when v(smp)=$&vh rise=1 td=$&td
meas tran smpb_on1 when v(smpb)=$&vh fall=1 td=$&td
meas tran lo0_off1 when v(lo0)=$&vh fall=1 td=$&td
meas tran lob0_off1 when v(lob0)=$&vh rise=1 td=$&td
meas tran hi0_on1 when v(hi0)=$&vh rise=1 td=$&td
meas tran hib0_on1 when v(hib0)=$&vh fall=1 td=$&td
meas tran lo7_off1 when v(lo7)=$&vh fall=1 td=$&td
meas tran lob7_off1 when v(lob7)=$&vh rise=1 td=$&td
meas tran hi7_on1 when v(hi7)=$&vh rise=1 td=$&td
meas tran hib7_on1 when v(hib7)=$&vh fall=1 td=$&td
let td = cnv_on1 - 5n

* CYCLE 2, RISING EDGE
let td = 1.999e-06 - 5n
meas tran gate_off1 when v(xhold.xch0.gate)=$&vh fall=1 td=$&td
meas tran dmx_off1 when v(dmx)=$&vh fall=1 td=$&td
meas tran rst_on1 when v(rst)=$&vh rise=1 td=$&td
meas tran rstb_on1 when v(rstb)=$&vh fall=1 td=$&td
meas tran cnv_off1 when v(cnv)=$&vh fall=1 td=$&td
meas tran hi0_off1 when v(hi0)=$&vh fall=1 td=$&td
meas tran hib0_off1 when v(hib0)=$&vh rise=1 td=$&td
meas tran lo0_on1 when v(lo0)=$&vh rise=1 td=$&td
meas tran lob0_on1 when v(lob0)=$&vh fall=1 td=$&td
meas tran hi7_off1 when v(hi7)=$&vh fall=1 td=$&td
meas tran hib7_off1 when v(hib7)=$&vh rise=1 td=$&td
meas tran lo7_on1 when v(lo7)=$&vh rise=1 td=$&td
meas tran lob7_on1 when v(lob7)=$&vh fall=1 td=$&td

* CYCLE 2, GAPS
let dmx_rst1 = min(rst_on1, rstb_on1) - gate_off1
let dmx_plate1 = min(min(hi0_off1, hib0_off1), min(hi7_off1, hib7_off1)) - gate_off1
let rst_smp1 = min(smp_off1, smpb_off1) - max(rst_off1, rstb_off1)
let rst_dummy1 = min(rstdb_on1, rstd_on1) - max(rst_off1, rstb_off1)
let smp_cnv1 = cnv_on1 - max(smp_off1, smpb_off1)
let cnv_share1 = min(smp_on1, smpb_on1) - cnv_on1
let hi_lo1 = min(min(min(hi0_on1, hib0_on1) - max(lo0_off1, lob0_off1), min(lo0_on1, lob0_on1) - max(hi0_off1, hib0_off1)), min(min(hi7_on1, hib7_on1) - max(lo7_off1, lob7_off1), min(lo7_on1, lob7_on1) - max(hi7_off1, hib7_off1)))
let ramp1 = rst_low1 - rst_high1

* FIGURES
let x = min(dmx_rst0, dmx_rst1)*1e9
echo "gap_dmx_rst_ns = $&x"
let x = min(dmx_plate0, dmx_plate1)*1e9
echo "gap_dmx_plate_ns = $&x"
let x = min(rst_smp0, rst_smp1)*1e9
echo "gap_rst_smp_ns = $&x"
let x = min(rst_dummy0, rst_dummy1)*1e9
echo "gap_rst_dummy_ns = $&x"
let x = min(smp_cnv0, smp_cnv1)*1e9
echo "gap_smp_cnv_ns = $&x"
let x = min(cnv_share0, cnv_share1)*1e9
echo "gap_cnv_share_ns = $&x"
let x = min(hi_lo0, hi_lo1)*1e9
echo "gap_hi_lo_ns = $&x"
let x = min(dmx_rst0, dmx_rst1)*1e9
echo "latch_margin_ns = $&x"
let x = max(ramp0, ramp1)*1e9
echo "rst_ramp_ns = $&x"
meas tran phase_current avg i(vphase) from=1.249u to=2.249u
meas tran drivers_current avg i(vdrivers) from=1.249u to=2.249u
let x = -phase_current*vdd_value*1e6
echo "phase_gen_power_uw = $&x"
let x = -drivers_current*vdd_value*1e6
echo "dac_drivers_power_uw = $&x"
* CPU seconds of this run from /proc, since ngspice substitutes quotes, dollars and braces in shell lines.
shell cat /proc/self/stat | xargs -n1 | sed -n -e 4p | xargs ps --no-headers -o ppid -p | xargs -I P cat /proc/P/stat | xargs -n1 | sed -n -e 14p -e 15p | paste -sd+ | bc | xargs -I T echo T / 100 | bc -l | xargs printf %.2f | xargs echo cpu_s EQ | sed -e s/EQ/=/
shell cat /proc/self/stat | xargs -n1 | sed -n -e 4p | xargs ps --no-headers -o ppid -p | xargs -I P cat /proc/P/stat | xargs -n1 | sed -n -e 14p -e 15p | paste -sd+ | bc | xargs -I T echo T / 100 / 4.6 | bc -l | xargs printf %.2f | xargs echo cpu_s_per_cycle EQ | sed -e s/EQ/=/
.endc

.end
