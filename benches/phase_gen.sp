* phase_gen and dac_drivers edge margins and power

* CORNER
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.include ../cells/phase_gen.spice
.include ../cells/dac_drivers.spice

.option num_threads=1 method=gear reltol=1e-4
.csparam vdd_value={vdd}

* SUPPLIES AND CLOCK
Vphase vdd_phase 0 {vdd}
Vdrivers vdd_drivers 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
Rclk clk_source clk 1k

* PHASE GENERATOR
Xphase clk dmx_off rst rstb rstd rstdb smp smpb cnv cnvb dmx dmxb vdd_phase 0 phase_gen
Cload_rstd rstd 0 2f
Cload_rstdb rstdb 0 2f
Vdmx_off dmx_off 0 0
Cload_rst rst 0 50f
Cload_rstb rstb 0 50f
Cload_smp smp 0 20f
Cload_smpb smpb 0 20f
Cload_cnv cnv 0 30f
Cload_cnvb cnvb 0 30f
Cload_dmx dmx 0 15f
Cload_dmxb dmxb 0 15f

* CODE SOURCES
* Edges land in every phase, so only the latched value may reach hi and lo.
Vcode0 code_source0 0 pulse(0 {vdd} 170n 1n 1n 300n 600n)
Vcode1 code_source1 0 pulse(0 {vdd} 420n 1n 1n 500n 1000n)
Vcode2 code_source2 0 pulse(0 {vdd} 230n 1n 1n 700n 1400n)
Vcode3 code_source3 0 pulse(0 {vdd} 50n 1n 1n 330n 770n)
Vcode4 code_source4 0 pulse({vdd} 0 300n 1n 1n 450n 900n)
Vcode5 code_source5 0 pulse(0 {vdd} 620n 1n 1n 400n 1300n)
Vcode6 code_source6 0 pulse({vdd} 0 80n 1n 1n 260n 520n)
Vcode7 code_source7 0 {vdd}
Rcode0 code_source0 code0 1k
Rcode1 code_source1 code1 1k
Rcode2 code_source2 code2 1k
Rcode3 code_source3 code3 1k
Rcode4 code_source4 code4 1k
Rcode5 code_source5 code5 1k
Rcode6 code_source6 code6 1k
Rcode7 code_source7 code7 1k

* DAC DRIVERS
Xdrivers code0 code1 code2 code3 code4 code5 code6 code7 rst rstb cnv
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ vdd_drivers 0 dac_drivers
Cload_hi0 hi0 0 8f
Cload_hi1 hi1 0 8f
Cload_hi2 hi2 0 8f
Cload_hi3 hi3 0 8f
Cload_hi4 hi4 0 8f
Cload_hi5 hi5 0 8f
Cload_hi6 hi6 0 8f
Cload_hi7 hi7 0 8f
Cload_hib0 hib0 0 8f
Cload_hib1 hib1 0 8f
Cload_hib2 hib2 0 8f
Cload_hib3 hib3 0 8f
Cload_hib4 hib4 0 8f
Cload_hib5 hib5 0 8f
Cload_hib6 hib6 0 8f
Cload_hib7 hib7 0 8f
Cload_lo0 lo0 0 8f
Cload_lo1 lo1 0 8f
Cload_lo2 lo2 0 8f
Cload_lo3 lo3 0 8f
Cload_lo4 lo4 0 8f
Cload_lo5 lo5 0 8f
Cload_lo6 lo6 0 8f
Cload_lo7 lo7 0 8f
Cload_lob0 lob0 0 8f
Cload_lob1 lob1 0 8f
Cload_lob2 lob2 0 8f
Cload_lob3 lob3 0 8f
Cload_lob4 lob4 0 8f
Cload_lob5 lob5 0 8f
Cload_lob6 lob6 0 8f
Cload_lob7 lob7 0 8f

.control
save rst rstb smp smpb cnv cnvb dmx dmxb i(vphase) i(vdrivers)
+ code0 code1 code2 code3 code4 code5 code6 code7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
tran 0.05n 3.2u 0 0.2n

let vh = vdd_value/2
let vlow = 0.1*vdd_value
let vhigh = 0.9*vdd_value
let big = 1
let dmx_rst = big
let cnv_rst = big
let rst_smp = big
let smp_cnv = big
let smp_dmx = big
let width_min = big
let width_max = 0
let skew = 0
let bbm = big
let glitches = 0
let driver_errors = 0
let missed = 0

* CYCLES 2 TO 6
let k = 2
while k <= 6
  let t0 = 101n + (k - 1)*500n
  let before = t0 - 20n
  let after = t0 + 20n
  let share = t0 + 230n
  let t1 = t0 + 500n

  * phase edges, each preset so a missed event shows
  let dmx_fall = -1
  let cnv_fall = -1
  let rst_rise = -1
  let rst_fall = -1
  let smp_fall = -1
  let cnv_rise = -1
  let smp_rise = -1
  let dmx_rise = -1
  meas tran dmx_fall when v(dmx)=$&vh fall=1 td=$&before
  meas tran cnv_fall when v(cnv)=$&vh fall=1 td=$&before
  meas tran rst_rise when v(rst)=$&vh rise=1 td=$&before
  meas tran rst_fall when v(rst)=$&vh fall=1 td=$&after
  meas tran smp_fall when v(smp)=$&vh fall=1 td=$&before
  meas tran cnv_rise when v(cnv)=$&vh rise=1 td=$&after
  meas tran smp_rise when v(smp)=$&vh rise=1 td=$&share
  meas tran dmx_rise when v(dmx)=$&vh rise=1 td=$&share
  if dmx_fall < 0 | cnv_fall < 0 | rst_rise < 0 | rst_fall < 0
    let missed = missed + 1
  end
  if smp_fall < 0 | cnv_rise < 0 | smp_rise < 0 | dmx_rise < 0
    let missed = missed + 1
  end
  let dmx_rst = min(dmx_rst, rst_rise - dmx_fall)
  let cnv_rst = min(cnv_rst, rst_rise - cnv_fall)
  let rst_smp = min(rst_smp, smp_fall - rst_fall)
  let smp_cnv = min(smp_cnv, cnv_rise - smp_fall)
  let smp_dmx = min(smp_dmx, dmx_rise - smp_rise)
  let width_min = min(width_min, rst_fall - rst_rise)
  let width_max = max(width_max, rst_fall - rst_rise)

  * complements, both edges of each pair
  let rstb_fall = -1
  let rstb_rise = -1
  let smpb_rise = -1
  let smpb_fall = -1
  let cnvb_fall = -1
  let cnvb_rise = -1
  let dmxb_rise = -1
  let dmxb_fall = -1
  meas tran rstb_fall when v(rstb)=$&vh fall=1 td=$&before
  meas tran rstb_rise when v(rstb)=$&vh rise=1 td=$&after
  meas tran smpb_rise when v(smpb)=$&vh rise=1 td=$&before
  meas tran smpb_fall when v(smpb)=$&vh fall=1 td=$&share
  meas tran cnvb_rise when v(cnvb)=$&vh rise=1 td=$&before
  meas tran cnvb_fall when v(cnvb)=$&vh fall=1 td=$&after
  meas tran dmxb_rise when v(dmxb)=$&vh rise=1 td=$&before
  meas tran dmxb_fall when v(dmxb)=$&vh fall=1 td=$&share
  let skew = max(skew, abs(rstb_fall - rst_rise))
  let skew = max(skew, abs(rstb_rise - rst_fall))
  let skew = max(skew, abs(smpb_rise - smp_fall))
  let skew = max(skew, abs(smpb_fall - smp_rise))
  let skew = max(skew, abs(cnvb_rise - cnv_fall))
  let skew = max(skew, abs(cnvb_fall - cnv_rise))
  let skew = max(skew, abs(dmxb_rise - dmx_fall))
  let skew = max(skew, abs(dmxb_fall - dmx_rise))

  * no extra edges between the measured ones
  let from = rst_fall + 5n
  let to = t1 - 5n
  meas tran rst_stray max v(rst) from=$&from to=$&to
  let from = cnv_rise + 5n
  meas tran cnv_stray min v(cnv) from=$&from to=$&to
  let from = t0 + 5n
  let to = share
  meas tran dmx_stray max v(dmx) from=$&from to=$&to
  let from = smp_rise + 5n
  let to = t1 + 20n
  meas tran smp_stray min v(smp) from=$&from to=$&to
  if rst_stray > vlow | cnv_stray < vhigh | dmx_stray > vlow | smp_stray < vhigh
    let glitches = glitches + 1
  end

  * drivers, latched bit against hi and lo
  foreach bit 0 1 2 3 4 5 6 7
    let taken = rst_fall - 1n
    let from = rst_rise + 5n
    let to = rst_fall - 5n
    meas tran code_taken find v(code$bit) at=$&taken
    meas tran hi_reset max v(hi$bit) from=$&from to=$&to
    meas tran lo_reset min v(lo$bit) from=$&from to=$&to
    if hi_reset > vlow | lo_reset < vhigh
      let driver_errors = driver_errors + 1
    end
    let from = cnv_rise + 10n
    let to = t1 - 2n
    meas tran hi_min min v(hi$bit) from=$&from to=$&to
    meas tran hi_max max v(hi$bit) from=$&from to=$&to
    meas tran lo_min min v(lo$bit) from=$&from to=$&to
    meas tran lo_max max v(lo$bit) from=$&from to=$&to
    if code_taken > vh
      if hi_min < vhigh | lo_max > vlow
        let driver_errors = driver_errors + 1
      end
      * break-before-make at both convert edges
      let lo_fall = -1
      let lob_rise = -1
      let hi_rise = -1
      let hib_fall = -1
      let hi_fall = -1
      let hib_rise = -1
      let lo_rise = -1
      let lob_fall = -1
      let t1_before = t1 - 20n
      meas tran lo_fall when v(lo$bit)=$&vh fall=1 td=$&after
      meas tran lob_rise when v(lob$bit)=$&vh rise=1 td=$&after
      meas tran hi_rise when v(hi$bit)=$&vh rise=1 td=$&after
      meas tran hib_fall when v(hib$bit)=$&vh fall=1 td=$&after
      meas tran hi_fall when v(hi$bit)=$&vh fall=1 td=$&t1_before
      meas tran hib_rise when v(hib$bit)=$&vh rise=1 td=$&t1_before
      meas tran lo_rise when v(lo$bit)=$&vh rise=1 td=$&t1_before
      meas tran lob_fall when v(lob$bit)=$&vh fall=1 td=$&t1_before
      if lo_fall < 0 | lob_rise < 0 | hi_rise < 0 | hib_fall < 0
        let missed = missed + 1
      end
      if hi_fall < 0 | hib_rise < 0 | lo_rise < 0 | lob_fall < 0
        let missed = missed + 1
      end
      let bbm = min(bbm, min(hi_rise, hib_fall) - max(lo_fall, lob_rise))
      let bbm = min(bbm, min(lo_rise, lob_fall) - max(hi_fall, hib_rise))
    else
      if hi_max > vlow | lo_min < vhigh
        let driver_errors = driver_errors + 1
      end
    end
  end
  let k = k + 1
end

* POWER OVER FIVE CYCLES
meas tran phase_current avg i(vphase) from=601n to=3101n
meas tran drivers_current avg i(vdrivers) from=601n to=3101n
let phase_power = -phase_current*vdd_value*1e6
let drivers_power = -drivers_current*vdd_value*1e6

* FIGURES
let x = dmx_rst*1e9
echo "dmx_fall_to_rst_rise_ns = $&x"
let x = cnv_rst*1e9
echo "cnv_fall_to_rst_rise_ns = $&x"
let x = rst_smp*1e9
echo "rst_fall_to_smp_fall_ns = $&x"
let x = smp_cnv*1e9
echo "smp_fall_to_cnv_rise_ns = $&x"
let x = smp_dmx*1e9
echo "smp_rise_to_dmx_rise_ns = $&x"
let x = width_min*1e9
echo "rst_width_ns = $&x"
let x = width_max*1e9
echo "rst_width_max_ns = $&x"
let x = skew*1e9
echo "complement_skew_ns = $&x"
let x = bbm*1e9
echo "bbm_min_ns = $&x"
echo "glitches = $&glitches"
echo "driver_errors = $&driver_errors"
echo "missed_measures = $&missed"
echo "phase_gen_power_uw = $&phase_power"
echo "dac_drivers_power_uw = $&drivers_power"
shell cat /proc/self/stat | xargs -n1 | sed -n -e 4p | xargs ps --no-headers -o ppid -p | xargs -I P cat /proc/P/stat | xargs -n1 | sed -n -e 14p -e 15p | paste -sd+ | bc | xargs -I T echo T / 100 | bc -l | xargs printf %.2f | xargs echo cpu_seconds EQ | sed -e s/EQ/=/ -e x -e G
.endc

.end
