.subckt driver_slice code rst rstb cnv hi hib lo lob vdd vss

* CODE LATCH
* Transparent only while rst is high, so a code change never reaches the plates in share.
XMlatch_n latch rst code vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; min size
XMlatch_p latch rstb code vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMhold_n latch rstb keep vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; closes the loop outside reset
XMhold_p latch rst keep vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbit_n bit_n latch vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbit_p bit_n latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkeep_n keep bit_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMkeep_p keep bit_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CONVERT GATE
XMgo_na go_n cnv go_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgo_nb go_stack keep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgo_pa go_n cnv vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgo_pb go_n keep vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OFF SENSE
* Each output rises only once the other switch's nMOS gate is near an lv threshold.
XMlo_off_n lo_off lo vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; strong, holds lo_off low until lo is near threshold
XMlo_off_p lo_off lo vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMhi_off_n hi_off hi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as lo_off
XMhi_off_p hi_off hi vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* HI SWITCH GATES
* The stack is weak against the cnv pMOS, so hib falls only near the top of the slow cnv ramp,
* while go_n switches the lo gates near mid-rail.
XMhib_na hib cnv hib_stack1 vss sg13_lv_nmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; weak, late trip
XMhib_nb hib_stack1 keep hib_stack2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMhib_nc hib_stack2 lo_off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMhib_pa hib cnv vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; strong, hi turns off early in the cnv fall
XMhib_pb hib keep vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhib_pc hib lo_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi_n hi hib vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; up to four switch pairs
XMhi_p hi hib vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LO SWITCH GATES
XMlob_na lob go_n lob_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlob_nb lob_stack hi_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlob_pa lob go_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlob_pb lob hi_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo_n lo lob vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; up to four switch pairs
XMlo_p lo lob vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE
Cwire_latch latch vss 0.5f
Cwire_keep keep vss 3f
Cwire_hi hi vss 2f
Cwire_lo lo vss 2f

* LOCAL WIRE
Cwire_bit_n bit_n vss 3f
Cwire_go_n go_n vss 3f
Cwire_go_stack go_stack vss 3f
Cwire_lo_off lo_off vss 3f
Cwire_hi_off hi_off vss 3f
Cwire_hib_stack1 hib_stack1 vss 3f
Cwire_hib_stack2 hib_stack2 vss 3f
Cwire_lob_stack lob_stack vss 3f
.ends driver_slice

.subckt dac_drivers code0 code1 code2 code3 code4 code5 code6 code7 rst rstb cnv hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 vdd vss

* DRIVER SLICES
Xbit0 code0 rst rstb cnv hi0 hib0 lo0 lob0 vdd vss driver_slice
Xbit1 code1 rst rstb cnv hi1 hib1 lo1 lob1 vdd vss driver_slice
Xbit2 code2 rst rstb cnv hi2 hib2 lo2 lob2 vdd vss driver_slice
Xbit3 code3 rst rstb cnv hi3 hib3 lo3 lob3 vdd vss driver_slice
Xbit4 code4 rst rstb cnv hi4 hib4 lo4 lob4 vdd vss driver_slice
Xbit5 code5 rst rstb cnv hi5 hib5 lo5 lob5 vdd vss driver_slice
Xbit6 code6 rst rstb cnv hi6 hib6 lo6 lob6 vdd vss driver_slice
Xbit7 code7 rst rstb cnv hi7 hib7 lo7 lob7 vdd vss driver_slice

* WIRE
Cwire_cnv cnv vss 4f   ; runs past eight slices

.ends dac_drivers
