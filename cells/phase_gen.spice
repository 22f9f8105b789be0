* LOGIC CELLS
.subckt phase_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends phase_inv

.subckt phase_nand2 a b y vdd vss
XMna y a stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnb stack b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LOCAL WIRE
Cwire_stack stack vss 3f
.ends phase_nand2

.subckt phase_nand3 a b c y vdd vss
XMna y a stack1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMnb stack1 b stack2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMnc stack2 c vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LOCAL WIRE
Cwire_stack1 stack1 vss 3f
Cwire_stack2 stack2 vss 3f
.ends phase_nand3

.subckt phase_oai21 a b c y vdd vss
XMna y a stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnb stack b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnc stack c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb y b pstack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpc pstack c vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LOCAL WIRE
Cwire_stack stack vss 3f
Cwire_pstack pstack vss 3f
.ends phase_oai21

* OFF SENSE
* The output of phase_sense_low rises only once its input is near an lv nMOS threshold,
* where an nMOS switch with its source at 0 V is off. phase_sense_high is the pMOS mirror.
.subckt phase_sense_low g y vdd vss
XMn y g vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds y low until g is near threshold
XMp y g vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends phase_sense_low

.subckt phase_sense_high g y vdd vss
XMn y g vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp y g vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; holds y high until g is near vdd less a pMOS threshold
.ends phase_sense_high

.subckt phase_gen clk dmx_off rst rstb rstd rstdb smp smpb cnv cnvb dmx dmxb vdd vss

* CLOCK INPUT
Xclk_in clk clkb vdd vss phase_inv
Xclk_buf clkb ck vdd vss phase_inv

* RESET REQUEST
* The request clears convert once hold_bank reports every demux gate off. Reset itself waits
* until cnv is sensed low, so the code latches open only after every bottom plate is back on vlo,
* and then holds to the falling edge: dmx_off drops inside reset when a channel is deselected,
* because its gate leaves the tie at vlo, above the off-sense level, and it used to end reset.
Xrequest ck dmx_off request_n vdd vss phase_nand2
Xcnv_low cnv cnv_low vdd vss phase_sense_low
Xrst_go dmx_off cnv_low rst_go_n vdd vss phase_nand2
Xrst_go_inv rst_go_n rst_go vdd vss phase_inv
Xrst_set ck rst_go rst_set rst_set_n vdd vss phase_oai21
Xrst_set_inv rst_set_n rst_set vdd vss phase_inv

* RESET DRIVERS
* The pull-down of rst and the pull-up of rstb are deliberately weak, so the reset switch
* turns off over a ramp of a few ns and most of its channel charge leaves through vlo.
* The same ramp makes the gap to the sampling switch.
XMrst_p rst rst_set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; fast start of reset
XMrst_n rst rst_set_n vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; weak, slow end of reset
XMrstb_n rstb rst_set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; fast start of reset
XMrstb_p rstb rst_set vdd vdd sg13_lv_pmos w=0.45u l=5u as=0.153p ad=0.153p ps=1.58u pd=1.58u   ; weak, matched to the rst pull-down

* RESET OFF SENSE
Xrst_low rst rst_low vdd vss phase_sense_low
Xrstb_high rstb rstb_high_n vdd vss phase_sense_high
Xrstb_high_inv rstb_high_n rstb_high vdd vss phase_inv
Xrst_off rst_low rstb_high rst_off_n vdd vss phase_nand2

* DUMMY RESET
* rstd and rstdb move only after both reset gates are sensed off.
Xdummy_n rst_off_n rstdb vdd vss phase_inv
Xdummy_p rstdb rstd vdd vss phase_inv

* SAMPLE
Xsmp_drop clkb rstdb share_n smp_drop_n vdd vss phase_nand3
Xsmpb smp_drop_n smpb vdd vss phase_inv
Xsmp smpb smp vdd vss phase_inv

* SAMPLE OFF SENSE
Xsmp_low smp smp_low vdd vss phase_sense_low
Xsmpb_high smpb smpb_high_n vdd vss phase_sense_high
Xsmpb_high_inv smpb_high_n smpb_high vdd vss phase_inv
Xsmp_off smp_low smpb_high smp_off_n vdd vss phase_nand2

* CONVERT LATCH
* Set once the sampling switch is sensed off, cleared by the reset request.
Xconvert_set smp_off_n convert_n convert vdd vss phase_nand2
Xconvert_clear convert request_n convert_n vdd vss phase_nand2
Xcnvb convert cnvb vdd vss phase_inv

* CONVERT DRIVER
* Both devices are weak, so cnv ramps over several ns each way. The driver slices switch their
* lo gates near mid-rail and their hi gates near the top of the ramp, and share waits for the top.
XMcnv_p cnv cnvb vdd vdd sg13_lv_pmos w=0.15u l=1.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcnv_n cnv cnvb vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SHARE START
* share_n falls once cnv is near vdd less a pMOS threshold.
XMcnv_high_n share_n cnv vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; longer than minimum, trips nearer the top
XMcnv_high_p share_n cnv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xshare share_n share vdd vss phase_inv

* DEMUX
Xdmx_gate clkb share smp dmx_n vdd vss phase_nand3
Xdmx dmx_n dmx vdd vss phase_inv
Xdmxb dmx dmxb vdd vss phase_inv

* WIRE
Cwire_ck ck vss 3f
Cwire_clkb clkb vss 2f
Cwire_rst_set_n rst_set_n vss 3f
Cwire_request_n request_n vss 3f
Cwire_rst_go_n rst_go_n vss 3f
Cwire_rst_go rst_go vss 3f
Cwire_convert convert vss 3f


* LOCAL WIRE
Cwire_rst_set rst_set vss 3f
Cwire_rst_off_n rst_off_n vss 3f
Cwire_share_n share_n vss 3f
Cwire_smp_drop_n smp_drop_n vss 3f
Cwire_smp_low smp_low vss 3f
Cwire_smpb_high_n smpb_high_n vss 3f
Cwire_smpb_high smpb_high vss 3f
Cwire_smp_off_n smp_off_n vss 3f
Cwire_cnv_low cnv_low vss 3f
Cwire_share share vss 3f
Cwire_dmx_n dmx_n vss 3f
Cwire_rst_low rst_low vss 3f
Cwire_rstb_high_n rstb_high_n vss 3f
Cwire_rstb_high rstb_high vss 3f
Cwire_convert_n convert_n vss 3f

* OUTPUT WIRE
Cwire_rstd rstd vss 3f   ; no gate load in dac_core, only the route
Cwire_rstdb rstdb vss 3f
Cwire_smp smp vss 3f
Cwire_smpb smpb vss 3f
Cwire_cnvb cnvb vss 3f
Cwire_dmx dmx vss 3f
Cwire_dmxb dmxb vss 3f
.ends phase_gen
