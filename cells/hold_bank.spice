* HOLD CHANNEL
.subckt hold_channel mid ch_sel rst rstb dmx dmxb postb busy vpp hold vdd vss

* SELECT LATCH
XMli_n latch rst ch_sel vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; open only while rst is high
XMli_p latch rstb ch_sel vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, a static node
XMla_n selb latch vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMla_p selb latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlb_n sel selb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlb_p sel selb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlf_n latch rstb sel vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; feedback, off while rst is high
XMlf_p latch rst sel vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DEMUX PHASE GATING
XMga_n off dmx offs vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgb_n offs sel vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMga_p off dmx vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgb_p off sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgc_n on dmxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgd_n on selb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgc_p on dmxb ons vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgd_p ons selb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* TIE GATING
XMta_n tieb rst ties vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb_n ties sel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMta_p tieb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtb_p tieb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtc_n tie tieb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtc_p tie tieb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SINK GATING
* The slow pull-down runs after share until reset, and always on an unselected channel.
XMka_n sink sel sinks vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkb_n sinks postb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMka_p sink sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkb_p sink postb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LEVEL SHIFTERS
XMso_n en off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn_n enb on vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; outruns the weak pull-up
XMso_p en enb vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, limits crowbar charge from vpp
XMsn_p enb en vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMto_n tieh tieb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtn_n tiehb tie vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMto_p tieh tiehb vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtn_p tiehb tieh vpp vpp sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GATE DRIVE
* In reset the gate of the selected channel is tied to mid, so it starts share from vlo and
* only the swing up to the threshold couples onto the floating mid. The lv half of the tie
* takes its gates from rst and rstb, so it opens with the slowly opening reset switch and
* its charge leaves through vlo. The hv half opens later and leaves its charge on the gate.
* The gate rises fast and falls through a long device, about 40 mV/ns at tt, so the channel
* charge returns while the demux still joins mid and the hold.
XMup gate enb vpp vpp sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; about 1 ns rise
XMslow gate sink vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; about 120 nA at ss_cold
XMtl_n mid rst tiemid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, carries only the gate charge
XMtl_p mid rstb tiemid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; covers vlo above 0.6 V
XMtie_n tiemid tieh gate vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; keeps vpp off the lv half
XMtie_p tiemid tiehb gate vpp sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DEMUX AND HOLD
XMdemux mid gate hold vss sg13_hv_nmos w=0.7u l=0.45u as=0.238p ad=0.238p ps=2.08u pd=2.08u   ; 18 kohm at 1.0 V at ss_cold
XCap hold vss cap_cmim w=51.6u l=51.6u   ; 4.0 pF at cap_typ

* OFF SENSE
* The hv pass device holds the lv inverter input under about 0.45 V. The inverter trips near
* 0.35 V, below the demux threshold at a held 0 V at every corner. A gate tied to mid counts
* as off, so dmx_off stays high through reset.
XMpass gate_lv vdd gate vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum hv
XMlow_n gate_low gate_lv vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; long L for a low threshold
XMlow_p gate_low gate_lv vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; weak, limits the current while the gate is high
XMbusy_na busy gate_low vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbusy_nb busy tie vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbusy_pa busys gate_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbusy_pb busy tie busys vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE
Cwire_hold hold vss 10f
Cwire_gate gate vss 2f

* LOCAL WIRE
Cwire_latch latch vss 3f
Cwire_selb selb vss 3f
Cwire_sel sel vss 3f
Cwire_off off vss 3f
Cwire_offs offs vss 3f
Cwire_on on vss 3f
Cwire_ons ons vss 3f
Cwire_tieb tieb vss 3f
Cwire_ties ties vss 3f
Cwire_tie tie vss 3f
Cwire_sink sink vss 3f
Cwire_sinks sinks vss 3f
Cwire_en en vss 3f
Cwire_enb enb vss 3f
Cwire_tieh tieh vss 3f
Cwire_tiehb tiehb vss 3f
Cwire_tiemid tiemid vss 3f
Cwire_gate_lv gate_lv vss 3f
Cwire_gate_low gate_low vss 3f
Cwire_busys busys vss 3f
.ends hold_channel

.subckt hold_bank mid ch_sel0 ch_sel1 ch_sel2 ch_sel3 rst rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd vss

* CHANNELS
Xch0 mid ch_sel0 rst rstb dmx dmxb postb busy0 vpp out0 vdd vss hold_channel
Xch1 mid ch_sel1 rst rstb dmx dmxb postb busy1 vpp out1 vdd vss hold_channel
Xch2 mid ch_sel2 rst rstb dmx dmxb postb busy2 vpp out2 vdd vss hold_channel
Xch3 mid ch_sel3 rst rstb dmx dmxb postb busy3 vpp out3 vdd vss hold_channel

* AFTER-SHARE PHASE
* A NOR latch, armed while dmx is high and cleared by rst; post is high from the fall of dmx
* until reset.
XMsa_n armedb dmx vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsb_n armedb armed vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsa_p armedbs dmx vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsb_p armedb armed armedbs vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMca_n armed rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcb_n armed armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMca_p armeds rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcb_p armed armedb armeds vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpa_n postb armed posts vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb_n posts dmxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpa_p postb armed vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb_p postb dmxb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DEMUX OFF
XMoff_na dmx_off busy0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff_nb dmx_off busy1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff_nc dmx_off busy2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff_nd dmx_off busy3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff_pa dmx_off busy0 offab vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; stack of four
XMoff_pb offab busy1 offbc vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_pc offbc busy2 offcd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_pd offcd busy3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WIRE
Cwire_mid mid vss 5f

* LOCAL WIRE
Cwire_armedb armedb vss 3f
Cwire_armed armed vss 3f
Cwire_armedbs armedbs vss 3f
Cwire_armeds armeds vss 3f
Cwire_postb postb vss 3f
Cwire_posts posts vss 3f
Cwire_busy0 busy0 vss 3f
Cwire_busy1 busy1 vss 3f
Cwire_busy2 busy2 vss 3f
Cwire_busy3 busy3 vss 3f
Cwire_offab offab vss 3f
Cwire_offbc offbc vss 3f
Cwire_offcd offcd vss 3f
Cwire_dmx_off dmx_off vss 3f
.ends hold_bank
