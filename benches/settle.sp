* toboggan-bias full-scale step on channel 0, 64 cycles against the value 96 cycles after the step
.include ../cells/ladder.spice
.include ../cells/tap_mux.spice
.include ../cells/dac_core.spice
.include ../cells/dac_drivers.spice
.include ../cells/hold_bank.spice
.include ../cells/phase_gen.spice
.include ../cells/gate_pump.spice
.include $ROOT/cells/toboggan_bias.spice
.include $ROOT/benches/trim_code.inc

* SUPPLIES
Vsup vdd 0 PWL(0 0 100n {vdd})
Vref vref_s 0 PWL(0 0 100n {vref})
Rref vref_s vref 20

* CLOCK
Vclk clk_s 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)
Rclk clk_s clk 1k
Cclk clk 0 20f

* SELECTS
* Channel 0 is held at code 0 for 16 cycles, then stepped to code 4095 at 8 us.
Vcode0 code0_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode0 code0_s code0 1k
Ccode0 code0 0 20f
Vcode1 code1_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode1 code1_s code1 1k
Ccode1 code1 0 20f
Vcode2 code2_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode2 code2_s code2 1k
Ccode2 code2 0 20f
Vcode3 code3_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode3 code3_s code3 1k
Ccode3 code3 0 20f
Vcode4 code4_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode4 code4_s code4 1k
Ccode4 code4 0 20f
Vcode5 code5_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode5 code5_s code5 1k
Ccode5 code5 0 20f
Vcode6 code6_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode6 code6_s code6 1k
Ccode6 code6 0 20f
Vcode7 code7_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
Rcode7 code7_s code7 1k
Ccode7 code7 0 20f
Vtap_sel0 tap_sel0_s 0 PWL(0 {vdd} 8.05u {vdd} 8.052u 0)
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
Vtap_sel8 tap_sel8_s 0 0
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
Vtap_sel15 tap_sel15_s 0 PWL(0 0 8.05u 0 8.052u {vdd})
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

* DEVICE UNDER TEST
Xdut vdd 0 vref clk
+ code0 code1 code2 code3 code4 code5 code6 code7
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15
+ ch_sel0 ch_sel1 ch_sel2 ch_sel3
+ trim0 trim1 trim2 trim3 trim4
+ out0 out1 out2 out3 toboggan_bias

* RECEIVER BIAS NODES
XCload0 out0 0 cap_cmim w=11.5u l=11.5u
XCload1 out1 0 cap_cmim w=11.5u l=11.5u
XCload2 out2 0 cap_cmim w=11.5u l=11.5u
XCload3 out3 0 cap_cmim w=11.5u l=11.5u

.control
save out0
tran 10n 56.2u 0 2n uic
meas tran held_64 find v(out0) at=40.1u
meas tran held_settled find v(out0) at=56.1u
echo "raw held_64 $&held_64"
echo "raw held_settled $&held_settled"
rusage all
.endc
.end
