* SELECT LATCH
* Dynamic: transparent while rst is high, and the gate node holds the select for the
* 380 ns until the next reset (a few mV of leakage at ff_hot), so a select change can only land inside reset.
.subckt tap_latch d rst rstb q qb vdd vss
XMin_n d rst x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; input gate, minimum
XMin_p d rstb x vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv_n qb x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv_p qb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMout_n q qb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; drives two switch gates
XMout_p q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Cwire_x x vss 3f   ; storage node
.ends tap_latch

* LOW TAPS, NMOS ONLY
* Both taps of the slice sit under 0.38 V, where a short nMOS conducts at ss_cold.
.subckt tap_slice_low tin uin sel rst rstb vlo vhi vdd vss
Xlatch sel rst rstb on off vdd vss tap_latch
XMlo tin on vlo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; short L for low leakage, 8 kohm at ss_cold
XMhi uin on vhi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOCAL WIRE
Cwire_on on vss 3f
Cwire_off off vss 3f
.ends tap_slice_low

* MIDDLE TAPS, TRANSMISSION GATES
* 0.37 to 0.69 V, where neither device alone conducts at ss_cold.
.subckt tap_slice_mid tin uin sel rst rstb vlo vhi vdd vss
Xlatch sel rst rstb on off vdd vss tap_latch
XMlo_n tin on vlo vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; L=0.3 for mid-rail threshold
XMlo_p tin off vlo vdd sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; takes over above 0.6 V
XMhi_n uin on vhi vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhi_p uin off vhi vdd sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* LOCAL WIRE
Cwire_on on vss 3f
Cwire_off off vss 3f
.ends tap_slice_mid

* HIGH TAPS, PMOS ONLY
.subckt tap_slice_high tin uin sel rst rstb vlo vhi vdd vss
Xlatch sel rst rstb on off vdd vss tap_latch
XMlo tin off vlo vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 kohm at 0.69 V, ss_cold
XMhi uin off vhi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOCAL WIRE
Cwire_off off vss 3f
Cwire_on on vss 3f
.ends tap_slice_high

.subckt tap_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15
+ rst rstb vlo vhi vdd vss
Xslice0 t0 u1 tap_sel0 rst rstb vlo vhi vdd vss tap_slice_low
Xslice1 t1 u2 tap_sel1 rst rstb vlo vhi vdd vss tap_slice_low
Xslice2 t2 u3 tap_sel2 rst rstb vlo vhi vdd vss tap_slice_low
Xslice3 t3 u4 tap_sel3 rst rstb vlo vhi vdd vss tap_slice_low
Xslice4 t4 u5 tap_sel4 rst rstb vlo vhi vdd vss tap_slice_low
Xslice5 t5 u6 tap_sel5 rst rstb vlo vhi vdd vss tap_slice_low
Xslice6 t6 u7 tap_sel6 rst rstb vlo vhi vdd vss tap_slice_mid
Xslice7 t7 u8 tap_sel7 rst rstb vlo vhi vdd vss tap_slice_mid
Xslice8 t8 u9 tap_sel8 rst rstb vlo vhi vdd vss tap_slice_mid
Xslice9 t9 u10 tap_sel9 rst rstb vlo vhi vdd vss tap_slice_mid
Xslice10 t10 u11 tap_sel10 rst rstb vlo vhi vdd vss tap_slice_mid
Xslice11 t11 u12 tap_sel11 rst rstb vlo vhi vdd vss tap_slice_high
Xslice12 t12 u13 tap_sel12 rst rstb vlo vhi vdd vss tap_slice_high
Xslice13 t13 u14 tap_sel13 rst rstb vlo vhi vdd vss tap_slice_high
Xslice14 t14 u15 tap_sel14 rst rstb vlo vhi vdd vss tap_slice_high
Xslice15 t15 u16 tap_sel15 rst rstb vlo vhi vdd vss tap_slice_high

* WIRE
Cwire_vlo vlo vss 15f   ; bus past 16 slices
Cwire_vhi vhi vss 15f

* LOCAL WIRE
Cwire_tap_sel0 tap_sel0 vss 3f
Cwire_rst rst vss 3f
Cwire_rstb rstb vss 3f
Cwire_tap_sel1 tap_sel1 vss 3f
Cwire_tap_sel2 tap_sel2 vss 3f
Cwire_tap_sel3 tap_sel3 vss 3f
Cwire_tap_sel4 tap_sel4 vss 3f
Cwire_tap_sel5 tap_sel5 vss 3f
Cwire_tap_sel6 tap_sel6 vss 3f
Cwire_tap_sel7 tap_sel7 vss 3f
Cwire_tap_sel8 tap_sel8 vss 3f
Cwire_tap_sel9 tap_sel9 vss 3f
Cwire_tap_sel10 tap_sel10 vss 3f
Cwire_tap_sel11 tap_sel11 vss 3f
Cwire_tap_sel12 tap_sel12 vss 3f
Cwire_tap_sel13 tap_sel13 vss 3f
Cwire_tap_sel14 tap_sel14 vss 3f
Cwire_tap_sel15 tap_sel15 vss 3f
.ends tap_mux
