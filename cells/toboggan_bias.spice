.subckt toboggan_bias vdd vss vref clk
+ code0 code1 code2 code3 code4 code5 code6 code7
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15
+ ch_sel0 ch_sel1 ch_sel2 ch_sel3
+ trim0 trim1 trim2 trim3 trim4
+ out0 out1 out2 out3

* REFERENCE
Xladder vref vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 ladder
Xmux vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vref
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15
+ rst rstb vlo vhi vdd vss tap_mux

* PHASES
Xphase clk dmx_off rst rstb rstd rstdb smp smpb cnv cnvb dmx dmxb vdd vss phase_gen
Xpump clk vpp vdd vss gate_pump

* DAC
Xdrivers code0 code1 code2 code3 code4 code5 code6 code7 rst rstb cnv
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 vdd vss dac_drivers
Xcore vlo vhi hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ rst rstb rstd rstdb smp smpb trim0 trim1 trim2 trim3 trim4 mid vpp vdd vss dac_core

* HOLD
Xhold mid ch_sel0 ch_sel1 ch_sel2 ch_sel3 rst rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd vss hold_bank
.ends toboggan_bias
