.subckt phase_gen clk dmx_off rst rstb rstd rstdb smp smpb cnv cnvb dmx dmxb vdd vss

* CLOCK INPUT
XM1 clk_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size, sees the 2 ns bench edge
XM2 clk_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice nMOS for a mid-rail trip point
XM3 clk_buf clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fans out to six gates
XM4 clk_buf clk_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the nMOS width
Cwire_clk_buf clk_buf vss 3f

* CLOCK DELAY
* Slow on the rising clock (reset starts 10 ns after the demux is off), faster on the falling clock.
* The long devices have their gates on a rail, so the clock sees only minimum gates.
XM5 late_clk_n clk_buf fall_a vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size switch
XM6 fall_a vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ current limit for the slow fall
XM7 late_clk_n clk_buf rise_a vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size switch
XM8 rise_a vss vdd vdd sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ current limit, sets dmx after smp
XC1 late_clk_n vss cap_cmim w=2.5u l=2.5u $ 10 fF, stretches the rising-clock delay
XM9 late_clk_slow late_clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM10 late_clk_slow late_clk_n rise_b vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size switch
XM11 rise_b vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ current limit for the slow rise
XM12 late_clk_b late_clk_slow vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L=0.5u limits crowbar on the slow edge
XM13 late_clk_b late_clk_slow vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L=0.5u
XM14 late_clk late_clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM15 late_clk late_clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
Cwire_late_clk_n late_clk_n vss 1f
Cwire_late_clk_slow late_clk_slow vss 1f

* ARM
XM16 arm_n clk_buf arm_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM17 arm_mid late_clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM18 arm_n clk_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM19 arm_n late_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS

* RESET ONE-SHOT
* The line is fed from rst_int and emptied by rstb, so it charges only while reset lasts.
XM20 rst_int arm_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM21 rst_int shot vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM22 rst_int_mid arm_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, charges only the line and two gates
XM23 rst_int shot rst_int_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair
XR1 rst_int ramp vss rppd w=0.5u l=2950u b=0 $ 1.5 Mohm at w=0.5u, its own 0.28 pF sets most of the delay
XC2 ramp vss cap_cmim w=2u l=2u $ 6 fF, the far-end cap
XM24 ramp rstb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ empties the far end within a few ns
XM25 fired_n ramp vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L limits crowbar on the slow ramp
XM26 fired_n ramp vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L, trip just under mid-rail
XM27 shot fired_n shot_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM28 shot_mid hold_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM29 shot fired_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L=0.5u, its input edge is slow
XM30 shot hold_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM31 hold_n shot hold_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM32 hold_mid clk_buf vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM33 hold_n shot vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM34 hold_n clk_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
Cwire_rst_int rst_int vss 1f
Cwire_ramp ramp vss 2f
Cwire_shot shot vss 1f

* RESET OUTPUT
XM35 rstb rst_int vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 50 fF of latch and switch gates
XM36 rstb rst_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the nMOS width
XM37 rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 50 fF, same as rstb
XM38 rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the nMOS width

* SAMPLE PHASE
XM39 late_shot_n shot fall_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size switch
XM40 fall_s vdd fall_s2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two long limits in series, smp falls about 4 ns after rst
XM41 fall_s2 vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ second half of the limit
XC3 late_shot_n vss cap_cmim w=3.5u l=3.5u $ 19 fF, sets the delay with the limit
XM42 late_shot_n shot vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM43 late_shot late_shot_n vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L=0.5u limits crowbar on the slow edge
XM44 late_shot late_shot_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L=0.5u
XM45 smp_int clk_buf smp_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM46 smp_mid late_shot vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM47 smp_int clk_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM48 smp_int late_shot vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM49 smpb smp_int vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 20 fF load
XM50 smpb smp_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM51 smp smpb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 20 fF load
XM52 smp smpb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
Cwire_late_shot_n late_shot_n vss 1f

* CONVERT PHASE
XM53 later_shot_n late_shot fall_c vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size switch
XM54 fall_c vdd fall_c2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two long limits in series, cnv rises about 4 ns after smp falls
XM55 fall_c2 vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ second half of the limit
XC4 later_shot_n vss cap_cmim w=3u l=3u $ 14 fF, sets the delay with the limit
XM56 later_shot_n late_shot vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM57 later_shot_b later_shot_n vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L=0.5u limits crowbar on the slow edge
XM58 later_shot_b later_shot_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L=0.5u
XM59 later_shot_nn later_shot_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM60 later_shot_nn later_shot_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM61 cnv_int later_shot_nn cnv_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM62 cnv_mid clk_buf vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM63 cnv_int later_shot_nn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM64 cnv_int clk_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM65 cnvb cnv_int vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 30 fF load
XM66 cnvb cnv_int vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ twice the nMOS width
XM67 cnv cnvb vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 30 fF load
XM68 cnv cnvb vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ twice the nMOS width
Cwire_later_shot_n later_shot_n vss 1f

* DEMUX PHASE
XM69 dmx_int clk_buf vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM70 dmx_int late_clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM71 dmx_int_mid clk_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair
XM72 dmx_int late_clk dmx_int_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair
XM73 dmxb dmx_int vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 15 fF load
XM74 dmxb dmx_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM75 dmx dmxb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 15 fF load
XM76 dmx dmxb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS

* DUMMY RESET PHASE
XM77 rstdb rst vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size, two dummy gates
XM78 rstdb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS
XM79 rstd rstdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ min size
XM80 rstd rstdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min size pMOS

.ends phase_gen
