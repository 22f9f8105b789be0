.subckt gate_pump clk vpp vdd vss

* CLOCK INPUT BUFFER
XMin_n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small load on the clock pin
XMin_p clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; twice n for mobility
XMre_n clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, drives one driver
XMre_p clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; twice n for mobility

* PUMP CAPACITOR DRIVERS
XMda_n phia clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; a few ns into 0.5 pF is fast enough
XMda_p phia clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; small drains lose less charge per edge
XMdb_n phib clkd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as phia
XMdb_p phib clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as phia

* PUMP CAPACITORS
XCa phia pumpa cap_cmim w=18u l=18u   ; 0.49 pF, about 0.5 Mohm of output resistance at 2 MHz
XCb phib pumpb cap_cmim w=18u l=18u   ; as XCa

* CROSS-COUPLED DOUBLER
XMna pumpa pumpb vdd vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; refills the low side to vdd in about 10 ns, small gates on the pump nodes
XMnb pumpb pumpa vdd vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XMna
XMpa vpp pumpb pumpa vpp sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; passes the boosted side to vpp, small gates on the pump nodes
XMpb vpp pumpa pumpb vpp sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XMpa

* STORAGE
XCs vpp vss cap_cmim w=36u l=36u   ; 1.95 pF, a level shifter edge moves vpp by about 2 mV

* WIRE
Cwire_clkb clkb vss 3f
Cwire_clkd clkd vss 3f
Cwire_phia phia vss 8f
Cwire_phib phib vss 8f
Cwire_pumpa pumpa vss 5f
Cwire_pumpb pumpb vss 5f
Cwire_vpp vpp vss 10f

.ends gate_pump
