* FROZEN CHARGE
* Charge held by the floating network once the reset switch opens, over C_T, with the lsb charge
* entering through the bridge. Each cap_cmim is read on its inner node, so its 55 mohm series
* resistor does not count. Capacitance that is not MIM is lumped on the top plate as c_rest.
.param lsb_share={c_bridge/(16*c_unit+c_bridge)}
.param trim_on0={trim_bit0 > 0 ? 1 : 0}
.param trim_on1={trim_bit1 > 0 ? 1 : 0}
.param trim_on2={trim_bit2 > 0 ? 1 : 0}
.param trim_on3={trim_bit3 > 0 ? 1 : 0}
.param trim_on4={trim_bit4 > 0 ? 1 : 0}
.param trim_on_mim={trim_on0*c_trim0 + 2*trim_on1*c_trim1 + 4*trim_on2*c_trim2 + 8*trim_on3*c_trim3 + 16*trim_on4*c_trim4}
.param c_rest={c_top - 15*c_unit - trim_on_mim - 16*c_unit*lsb_share}
Bfrozen frozen 0 V=((
+ c_unit*(v(xcore.xcmsb4_0.1)-v(xcore.plate4)) +
+ c_unit*(v(xcore.xcmsb5_0.1)-v(xcore.plate5)) +
+ c_unit*(v(xcore.xcmsb5_1.1)-v(xcore.plate5)) +
+ c_unit*(v(xcore.xcmsb6_0.1)-v(xcore.plate6)) +
+ c_unit*(v(xcore.xcmsb6_1.1)-v(xcore.plate6)) +
+ c_unit*(v(xcore.xcmsb6_2.1)-v(xcore.plate6)) +
+ c_unit*(v(xcore.xcmsb6_3.1)-v(xcore.plate6)) +
+ c_unit*(v(xcore.xcmsb7_0.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_1.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_2.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_3.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_4.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_5.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_6.1)-v(xcore.plate7)) +
+ c_unit*(v(xcore.xcmsb7_7.1)-v(xcore.plate7)) +
+ trim_on0*c_trim0*(v(xcore.xctrim0_0.1)-v(xcore.trimplate0)) +
+ trim_on1*c_trim1*(v(xcore.xctrim1_0.1)-v(xcore.trimplate1)) +
+ trim_on1*c_trim1*(v(xcore.xctrim1_1.1)-v(xcore.trimplate1)) +
+ trim_on2*c_trim2*(v(xcore.xctrim2_0.1)-v(xcore.trimplate2)) +
+ trim_on2*c_trim2*(v(xcore.xctrim2_1.1)-v(xcore.trimplate2)) +
+ trim_on2*c_trim2*(v(xcore.xctrim2_2.1)-v(xcore.trimplate2)) +
+ trim_on2*c_trim2*(v(xcore.xctrim2_3.1)-v(xcore.trimplate2)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_0.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_1.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_2.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_3.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_4.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_5.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_6.1)-v(xcore.trimplate3)) +
+ trim_on3*c_trim3*(v(xcore.xctrim3_7.1)-v(xcore.trimplate3)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_0.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_1.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_2.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_3.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_4.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_5.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_6.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_7.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_8.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_9.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_10.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_11.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_12.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_13.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_14.1)-v(xcore.trimplate4)) +
+ trim_on4*c_trim4*(v(xcore.xctrim4_15.1)-v(xcore.trimplate4)) +
+ c_bridge*(v(xcore.top)-v(xcore.xcbridge.1)) +
+ c_rest*v(xcore.top) +
+ lsb_share*(
+ c_unit*(v(xcore.xclsb0_0.1)-v(xcore.plate0)) +
+ c_unit*(v(xcore.xclsb1_0.1)-v(xcore.plate1)) +
+ c_unit*(v(xcore.xclsb1_1.1)-v(xcore.plate1)) +
+ c_unit*(v(xcore.xclsb2_0.1)-v(xcore.plate2)) +
+ c_unit*(v(xcore.xclsb2_1.1)-v(xcore.plate2)) +
+ c_unit*(v(xcore.xclsb2_2.1)-v(xcore.plate2)) +
+ c_unit*(v(xcore.xclsb2_3.1)-v(xcore.plate2)) +
+ c_unit*(v(xcore.xclsb3_0.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_1.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_2.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_3.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_4.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_5.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_6.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xclsb3_7.1)-v(xcore.plate3)) +
+ c_unit*(v(xcore.xcterm.1)-v(vlo)) +
+ c_bridge*(v(xcore.xcbridge.1)-v(xcore.top))))/c_top)
