.subckt hold_bank mid ch_sel0 ch_sel1 ch_sel2 ch_sel3 rst rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd vss

* CHANNEL 0 SELECT LATCH
XMli_n0 latch0 rst ch_sel0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; open only while rst is high
XMli_p0 latch0 rstb ch_sel0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, a static node
XMla_n0 selb0 latch0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum inverter
XMla_p0 selb0 latch0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; twice n for mobility
XMlb_n0 sel0 selb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum inverter
XMlb_p0 sel0 selb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; twice n for mobility
XMlf_n0 latch0 rstb sel0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; feedback, off while rst is high
XMlf_p0 latch0 rst sel0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, a static node

* CHANNEL 0 DEMUX PHASE GATING
XMga_n0 off0 dmx offs0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; stack of two
XMgb_n0 offs0 sel0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; stack of two
XMga_p0 off0 dmx vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; wide, starts the demux turn-off
XMgb_p0 off0 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; sel is static during share
XMgc_n0 on0 dmxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum
XMgd_n0 on0 selb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum
XMgc_p0 on0 dmxb ons0 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; stack of two, rise not critical
XMgd_p0 ons0 selb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; stack of two, rise not critical

* CHANNEL 0 LEVEL SHIFTER
XMso_n0 gate0 off0 vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; fast fall, less channel charge pushed into the hold
XMsn_n0 gateb0 on0 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; outruns the weak pull-up
XMso_p0 gate0 gateb0 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, limits crowbar charge from vpp
XMsn_p0 gateb0 gate0 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, limits crowbar charge from vpp

* CHANNEL 0 DEMUX AND HOLD
* The half-size dummy sits on mid, not on the hold node. The demux draws its channel charge from
* the hold and the top plate when it closes, and returns about half of it to mid when it opens,
* where the next reset would throw it away and leave the hold about 1 mV high. The dummy takes
* that half up at the end of share and gives it back at the next share.
XMsw0 mid gate0 out0 vss sg13_hv_nmos w=0.7u l=0.45u as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; 18 kohm at 1.0 V at ss_cold, narrow for low channel charge
XMdm0 mid gateb0 mid vss sg13_hv_nmos w=0.35u l=0.45u as=0.119p ad=0.119p ps=1.38u pd=1.38u   ; half the demux
XCh0 out0 vss cap_cmim w=51.6u l=51.6u   ; 4.0 pF at cap_typ

* CHANNEL 1 SELECT LATCH
XMli_n1 latch1 rst ch_sel1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMli_p1 latch1 rstb ch_sel1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMla_n1 selb1 latch1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMla_p1 selb1 latch1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMlb_n1 sel1 selb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMlb_p1 sel1 selb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMlf_n1 latch1 rstb sel1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMlf_p1 latch1 rst sel1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0

* CHANNEL 1 DEMUX PHASE GATING
XMga_n1 off1 dmx offs1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgb_n1 offs1 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMga_p1 off1 dmx vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; as channel 0
XMgb_p1 off1 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgc_n1 on1 dmxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMgd_n1 on1 selb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMgc_p1 on1 dmxb ons1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgd_p1 ons1 selb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0

* CHANNEL 1 LEVEL SHIFTER
XMso_n1 gate1 off1 vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; as channel 0
XMsn_n1 gateb1 on1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMso_p1 gate1 gateb1 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMsn_p1 gateb1 gate1 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0

* CHANNEL 1 DEMUX AND HOLD
XMsw1 mid gate1 out1 vss sg13_hv_nmos w=0.7u l=0.45u as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; as channel 0
XMdm1 mid gateb1 mid vss sg13_hv_nmos w=0.35u l=0.45u as=0.119p ad=0.119p ps=1.38u pd=1.38u   ; as channel 0
XCh1 out1 vss cap_cmim w=51.6u l=51.6u   ; as channel 0

* CHANNEL 2 SELECT LATCH
XMli_n2 latch2 rst ch_sel2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMli_p2 latch2 rstb ch_sel2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMla_n2 selb2 latch2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMla_p2 selb2 latch2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMlb_n2 sel2 selb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMlb_p2 sel2 selb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMlf_n2 latch2 rstb sel2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMlf_p2 latch2 rst sel2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0

* CHANNEL 2 DEMUX PHASE GATING
XMga_n2 off2 dmx offs2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgb_n2 offs2 sel2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMga_p2 off2 dmx vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; as channel 0
XMgb_p2 off2 sel2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgc_n2 on2 dmxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMgd_n2 on2 selb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMgc_p2 on2 dmxb ons2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgd_p2 ons2 selb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0

* CHANNEL 2 LEVEL SHIFTER
XMso_n2 gate2 off2 vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; as channel 0
XMsn_n2 gateb2 on2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMso_p2 gate2 gateb2 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMsn_p2 gateb2 gate2 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0

* CHANNEL 2 DEMUX AND HOLD
XMsw2 mid gate2 out2 vss sg13_hv_nmos w=0.7u l=0.45u as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; as channel 0
XMdm2 mid gateb2 mid vss sg13_hv_nmos w=0.35u l=0.45u as=0.119p ad=0.119p ps=1.38u pd=1.38u   ; as channel 0
XCh2 out2 vss cap_cmim w=51.6u l=51.6u   ; as channel 0

* CHANNEL 3 SELECT LATCH
XMli_n3 latch3 rst ch_sel3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMli_p3 latch3 rstb ch_sel3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMla_n3 selb3 latch3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMla_p3 selb3 latch3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMlb_n3 sel3 selb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMlb_p3 sel3 selb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMlf_n3 latch3 rstb sel3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMlf_p3 latch3 rst sel3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0

* CHANNEL 3 DEMUX PHASE GATING
XMga_n3 off3 dmx offs3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgb_n3 offs3 sel3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMga_p3 off3 dmx vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; as channel 0
XMgb_p3 off3 sel3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgc_n3 on3 dmxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMgd_n3 on3 selb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMgc_p3 on3 dmxb ons3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMgd_p3 ons3 selb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0

* CHANNEL 3 LEVEL SHIFTER
XMso_n3 gate3 off3 vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; as channel 0
XMsn_n3 gateb3 on3 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as channel 0
XMso_p3 gate3 gateb3 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0
XMsn_p3 gateb3 gate3 vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as channel 0

* CHANNEL 3 DEMUX AND HOLD
XMsw3 mid gate3 out3 vss sg13_hv_nmos w=0.7u l=0.45u as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; as channel 0
XMdm3 mid gateb3 mid vss sg13_hv_nmos w=0.35u l=0.45u as=0.119p ad=0.119p ps=1.38u pd=1.38u   ; as channel 0
XCh3 out3 vss cap_cmim w=51.6u l=51.6u   ; as channel 0

* DEMUX OFF SENSE
* dmx_off rises only once every demux gate is below an hv nMOS threshold, as seen by an hv
* nMOS with its source at 0 V. The pMOS stack is hv because its gates swing to vpp.
XMoff_n0 dmx_off gate0 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; strong against the stack, trips near threshold
XMoff_n1 dmx_off gate1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n2 dmx_off gate2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n3 dmx_off gate3 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p0 dmx_off gate0 off_stack0 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum hv
XMoff_p1 off_stack0 gate1 off_stack1 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoff_p2 off_stack1 gate2 off_stack2 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoff_p3 off_stack2 gate3 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwire_dmx_off dmx_off vss 2f

* WIRE
Cwire_mid mid vss 5f
Cwire_out0 out0 vss 10f
Cwire_out1 out1 vss 10f
Cwire_out2 out2 vss 10f
Cwire_out3 out3 vss 10f
Cwire_gate0 gate0 vss 2f
Cwire_gateb0 gateb0 vss 2f
Cwire_gate1 gate1 vss 2f
Cwire_gateb1 gateb1 vss 2f
Cwire_gate2 gate2 vss 2f
Cwire_gateb2 gateb2 vss 2f
Cwire_gate3 gate3 vss 2f
Cwire_gateb3 gateb3 vss 2f

.ends hold_bank
