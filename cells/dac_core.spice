* BOTTOM-PLATE SWITCH PAIR
* One pair per 62.5 fF of plate, repeated for wider bits so every bit settles alike.
.subckt dac_bottom_pair plate vlo vhi hi hib lo lob vdd vss
XMhi_n vhi hi plate vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; L=0.3 conducts at mid-rail at ss_cold
XMhi_p vhi hib plate vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; carries the top of the range
XMlo_n vlo lo plate vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlo_p vlo lob plate vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_bottom_pair

* SPAN TRIM BIT
* A bit that is on ties its plate to vss, so its cap loads the top plate. A bit that is off ties
* the plate to the top plate instead, so no plate floats and its junction leakage cannot drift the
* trim. Both switches are hv devices gated from vpp, because either one may have the whole top-plate
* voltage across it and lv devices there leaked up to 3.2 nA at ff_hot.
.subckt dac_trim_bit top plate trim vpp vdd vss
XMinv_n trimb trim vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; static
XMinv_p trimb trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdown_ground gate_ground trimb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; outruns the weak pull-up
XMdown_tie gate_tie trim vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMup_ground gate_ground gate_tie vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; static, weak is enough
XMup_tie gate_tie gate_ground vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMground plate gate_ground vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, 40 fF settles in under 1 ns
XMtie plate gate_tie top vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, a static tie

* LOCAL WIRE
Cwire_trimb trimb vss 3f
Cwire_gate_ground gate_ground vss 3f
Cwire_gate_tie gate_tie vss 3f
.ends dac_trim_bit

.subckt dac_core vlo vhi hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 rst rstb rstd rstdb smp smpb trim0 trim1 trim2 trim3 trim4 
+ mid vpp vdd vss

* MSB ARRAY
XCmsb4_0 top plate4 cap_cmim w=6.40u l=6.40u   ; unit C0 of 62.5 fF, common-centroid unit in layout
XCmsb5_0 top plate5 cap_cmim w=6.40u l=6.40u
XCmsb5_1 top plate5 cap_cmim w=6.40u l=6.40u
XCmsb6_0 top plate6 cap_cmim w=6.40u l=6.40u
XCmsb6_1 top plate6 cap_cmim w=6.40u l=6.40u
XCmsb6_2 top plate6 cap_cmim w=6.40u l=6.40u
XCmsb6_3 top plate6 cap_cmim w=6.40u l=6.40u
XCmsb7_0 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_1 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_2 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_3 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_4 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_5 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_6 top plate7 cap_cmim w=6.40u l=6.40u
XCmsb7_7 top plate7 cap_cmim w=6.40u l=6.40u

* LSB ARRAY
XClsb0_0 lsb plate0 cap_cmim w=6.40u l=6.40u
XClsb1_0 lsb plate1 cap_cmim w=6.40u l=6.40u
XClsb1_1 lsb plate1 cap_cmim w=6.40u l=6.40u
XClsb2_0 lsb plate2 cap_cmim w=6.40u l=6.40u
XClsb2_1 lsb plate2 cap_cmim w=6.40u l=6.40u
XClsb2_2 lsb plate2 cap_cmim w=6.40u l=6.40u
XClsb2_3 lsb plate2 cap_cmim w=6.40u l=6.40u
XClsb3_0 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_1 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_2 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_3 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_4 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_5 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_6 lsb plate3 cap_cmim w=6.40u l=6.40u
XClsb3_7 lsb plate3 cap_cmim w=6.40u l=6.40u
XCterm lsb vlo cap_cmim w=6.40u l=6.40u   ; termination unit, makes the LSB array 16 C0
XCbridge lsb top cap_cmim w=6.61u l=6.61u   ; 16/15 C0 shows the LSB array as exactly 1 C0

* BOTTOM PLATES
Xbottom0_0 plate0 vlo vhi hi0 hib0 lo0 lob0 vdd vss dac_bottom_pair
Xbottom1_0 plate1 vlo vhi hi1 hib1 lo1 lob1 vdd vss dac_bottom_pair
Xbottom2_0 plate2 vlo vhi hi2 hib2 lo2 lob2 vdd vss dac_bottom_pair
Xbottom2_1 plate2 vlo vhi hi2 hib2 lo2 lob2 vdd vss dac_bottom_pair
Xbottom3_0 plate3 vlo vhi hi3 hib3 lo3 lob3 vdd vss dac_bottom_pair
Xbottom3_1 plate3 vlo vhi hi3 hib3 lo3 lob3 vdd vss dac_bottom_pair
Xbottom3_2 plate3 vlo vhi hi3 hib3 lo3 lob3 vdd vss dac_bottom_pair
Xbottom3_3 plate3 vlo vhi hi3 hib3 lo3 lob3 vdd vss dac_bottom_pair
Xbottom4_0 plate4 vlo vhi hi4 hib4 lo4 lob4 vdd vss dac_bottom_pair
Xbottom5_0 plate5 vlo vhi hi5 hib5 lo5 lob5 vdd vss dac_bottom_pair
Xbottom6_0 plate6 vlo vhi hi6 hib6 lo6 lob6 vdd vss dac_bottom_pair
Xbottom6_1 plate6 vlo vhi hi6 hib6 lo6 lob6 vdd vss dac_bottom_pair
Xbottom7_0 plate7 vlo vhi hi7 hib7 lo7 lob7 vdd vss dac_bottom_pair
Xbottom7_1 plate7 vlo vhi hi7 hib7 lo7 lob7 vdd vss dac_bottom_pair
Xbottom7_2 plate7 vlo vhi hi7 hib7 lo7 lob7 vdd vss dac_bottom_pair
Xbottom7_3 plate7 vlo vhi hi7 hib7 lo7 lob7 vdd vss dac_bottom_pair

* TOP-PLATE RESET
* The reset opens ahead of the sampling switch, so its half of the sampling charge stays
* on the floating top plate and mid and returns when the switch closes again at share.
* rst and rstb ramp slowly and together, so the channel charge leaves through vlo while the
* switch still conducts. Equal nMOS and pMOS widths balance the two overlaps after cut-off,
* so no dummies are used and rstd and rstdb have no load here.
XMrst_n vlo rst top vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overlap equal to the pMOS
XMrst_p vlo rstb top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries the top of the range
XMrlsb_n vlo rst lsb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; LSB node reaches the top plate at 1/16
XMrlsb_p vlo rstb lsb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SAMPLING SWITCH
* The hv nMOS alone carries the whole range from a gate at vpp. An lv device here put its gate
* tunnelling current (about 2 nA at ff_hot) straight into the floating network.
XMsmp_pulloff smp_gate smpb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; outruns the weak pull-up
XMsmp_pullon smp_gateb smp vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsmp_up smp_gate smp_gateb vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, limits crowbar charge from vpp
XMsmp_upb smp_gateb smp_gate vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsmp top smp_gate mid vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 12 kohm at 1.0 V at ss_cold with vpp at 2.0 V

* SPAN TRIM
* Each step adds 3.415 fF to C_T, 0.31% of the span, so 31 steps take the span from about +4.8% of a
* segment at code 0 to past -4%, and code 15 zeroes it at tt. A bit that is off ties its plate to
* the top plate, and the plate's 0.97 fF of switch junction and overlap then loads the top plate, so
* every bit weighs 0.97 fF less than its MIM. Each bit's caps are sized 3.415 fF + 0.97 fF / 2^k, so
* the five bits stay binary and the carry from 15 to 16 is one step.
XCtrim0_0 top trimplate0 cap_cmim w=1.655u l=1.655u   ; 4.37 fF, one step and the plate's 0.97 fF
Xtrim0 top trimplate0 trim0 vpp vdd vss dac_trim_bit
XCtrim1_0 top trimplate1 cap_cmim w=1.560u l=1.560u   ; 3.90 fF a cap, two steps and 0.97 fF
XCtrim1_1 top trimplate1 cap_cmim w=1.560u l=1.560u
Xtrim1 top trimplate1 trim1 vpp vdd vss dac_trim_bit
XCtrim2_0 top trimplate2 cap_cmim w=1.510u l=1.510u   ; 3.66 fF a cap
XCtrim2_1 top trimplate2 cap_cmim w=1.510u l=1.510u
XCtrim2_2 top trimplate2 cap_cmim w=1.510u l=1.510u
XCtrim2_3 top trimplate2 cap_cmim w=1.510u l=1.510u
Xtrim2 top trimplate2 trim2 vpp vdd vss dac_trim_bit
XCtrim3_0 top trimplate3 cap_cmim w=1.485u l=1.485u   ; 3.55 fF a cap
XCtrim3_1 top trimplate3 cap_cmim w=1.485u l=1.485u
XCtrim3_2 top trimplate3 cap_cmim w=1.485u l=1.485u
XCtrim3_3 top trimplate3 cap_cmim w=1.485u l=1.485u
XCtrim3_4 top trimplate3 cap_cmim w=1.485u l=1.485u
XCtrim3_5 top trimplate3 cap_cmim w=1.485u l=1.485u
XCtrim3_6 top trimplate3 cap_cmim w=1.485u l=1.485u
XCtrim3_7 top trimplate3 cap_cmim w=1.485u l=1.485u
Xtrim3 top trimplate3 trim3 vpp vdd vss dac_trim_bit
XCtrim4_0 top trimplate4 cap_cmim w=1.470u l=1.470u   ; 3.48 fF a cap
XCtrim4_1 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_2 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_3 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_4 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_5 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_6 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_7 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_8 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_9 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_10 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_11 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_12 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_13 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_14 top trimplate4 cap_cmim w=1.470u l=1.470u
XCtrim4_15 top trimplate4 cap_cmim w=1.470u l=1.470u
Xtrim4 top trimplate4 trim4 vpp vdd vss dac_trim_bit

* WIRE
Cwire_top top vss 6f   ; includes the bridge bottom plate
Cwire_lsb lsb vss 2f
Cwire_mid mid vss 3f
Cwire_smp_gate smp_gate vss 3f
Cwire_vlo vlo vss 8f
Cwire_vhi vhi vss 8f

* LOCAL WIRE
Cwire_smp_gateb smp_gateb vss 3f
Cwire_plate0 plate0 vss 3f
Cwire_plate1 plate1 vss 3f
Cwire_plate2 plate2 vss 3f
Cwire_plate3 plate3 vss 3f
Cwire_plate4 plate4 vss 3f
Cwire_plate5 plate5 vss 3f
Cwire_plate6 plate6 vss 3f
Cwire_plate7 plate7 vss 3f
.ends dac_core
