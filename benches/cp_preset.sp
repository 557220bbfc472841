Dravik charge pump: preset held against a running pump, and the gain count's span

.csparam vddc={vdd}

vsup vdd 0 {vdd}

* PRESET PUMP
* Clocks, selects and PRESET come through kit inverters, so each source holds the inverted
* level. The sources are piecewise linear so that each run below can set its own sequence.
xbt vdd 0 vdd vlo vpre vhi ibt ibldot ibwct dravik_bias
xrlt ibldot ibldot vdd vdd sg13_lv_pmos w=12u l=2u
xrwt ibwct ibwct vdd vdd sg13_lv_pmos w=12u l=2u
vrefs refs 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
vdivs divs 0 pulse({vdd} 0 7n 100p 100p 11.264n 22.727n)
xdref ref refs vdd 0 sg13g2_inv_1
xddiv div divs vdd 0 sg13g2_inv_1
vpresets presets 0 pwl(0 0 1 0)
vsel1s sel1s 0 pwl(0 {vdd} 1 {vdd})
vsel0s sel0s 0 pwl(0 {vdd} 1 {vdd})
xdpreset preset presets vdd 0 sg13g2_inv_1
xdsel1 sel1 sel1s vdd 0 sg13g2_inv_1
xdsel0 sel0 sel0s vdd 0 sg13g2_inv_1
xpfd vdd 0 ref div vdd up upb dn dnb dravik_pfd
xcpt vdd 0 ibt up upb dn dnb 0 vdd preset sel1 sel0 vlo vpre vhi vctrl dravik_cp
xlpf vctrl 0 dravik_lpf

* WIRE LOADS
* as in the core netlist, and 100 um from the logic for PRESET and the selects
cwref ref 0 12f
cwdiv div 0 12f
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
cwibt ibt 0 20f
cwvctrl vctrl 0 16f
cwvlo vlo 0 20f
cwvpre vpre 0 20f
cwvhi vhi 0 20f
cwpreset preset 0 20f
cwsel1 sel1 0 20f
cwsel0 sel0 0 20f

.control
set num_threads=1
setplot const
let perr = vector(3)
let index = 0

* PRESET WITH THE PUMP HELD
* Each run starts from the operating point with the code applied, which is the settled preset,
* and reads how far the running clocks move VCTRL over 0.5 us from 0.1 us on. REF and DIV
* repeat their relative phase every 0.5 us (25 and 22 periods), so the window sees each
* alignment once. The clock edges set the time step, and a 10 ns limit between them gives the
* 1 ns limit's figures.
foreach code 0 1 2
  let bit1 = (1 - floor($code/2))*vddc
  let bit0 = (1 - ($code - 2*floor($code/2)))*vddc
  alter @vsel1s[pwl] = [ 0 $&bit1 1 $&bit1 ]
  alter @vsel0s[pwl] = [ 0 $&bit0 1 $&bit0 ]
  tran 1n 0.6u 0 10n
  if $code = 0
    let err = abs(v(vctrl) - v(vlo))
  end
  if $code = 1
    let err = abs(v(vctrl) - v(vpre))
  end
  if $code = 2
    let err = abs(v(vctrl) - v(vhi))
  end
  meas tran emax max err from=0.1u to=0.6u
  let const.perr[const.index] = emax
  let const.index = const.index + 1
end

setplot const
let preset_err_mv = 1e3*vecmax(perr)
let preset_lo_mv = 1e3*perr[0]
let preset_pre_mv = 1e3*perr[1]
let preset_hi_mv = 1e3*perr[2]
print preset_err_mv
print preset_lo_mv
print preset_pre_mv
print preset_hi_mv

* SPAN RUN
* The logic's gain count: VPRE, then VLO for the level settle and the count, VHI for the same,
* then VPRE for the release settle before PRESET falls. HOLD is high throughout, so the detector's
* outputs stay idle. REF and DIV do not run, which keeps the run short, and the hold runs above
* cover the clocks' pull. A held pulse source still sets a breakpoint at every edge time, which
* kept the step near 40 ps, so their first edge is moved out past the run.
setplot const
let cycle = 20n
let level_settle = 256
let count_cycles = 1024
let release_settle = 256
let band = 0.005
let vlow = 0
let vhigh = vddc
let t_lo = 0.2u
let t_lo_count = t_lo + level_settle*cycle
let t_hi = t_lo_count + count_cycles*cycle
let t_hi_count = t_hi + level_settle*cycle
let t_pre = t_hi_count + count_cycles*cycle
let t_release = t_pre + release_settle*cycle
let t_end = t_release + 0.5u
let t_stop = t_end + cycle
let t_lo_edge = t_lo + 100p
let t_hi_edge = t_hi + 100p
let t_pre_edge = t_pre + 100p
let t_release_edge = t_release + 100p
alter @vrefs[pulse] = [ $&vhigh $&vhigh 1 100p 100p 1 2 ]
alter @vdivs[pulse] = [ $&vhigh $&vhigh 1 100p 100p 1 2 ]
alter @vsel1s[pwl] = [ 0 $&vhigh $&t_hi $&vhigh $&t_hi_edge $&vlow $&t_pre $&vlow $&t_pre_edge $&vhigh ]
alter @vsel0s[pwl] = [ 0 $&vlow $&t_lo $&vlow $&t_lo_edge $&vhigh $&t_pre $&vhigh $&t_pre_edge $&vlow ]
alter @vpresets[pwl] = [ 0 $&vlow $&t_release $&vlow $&t_release_edge $&vhigh ]
tran 10n $&t_stop 0 20n

* LEVELS AT REST AND COUNTED
meas tran vlo_rest avg v(vlo) from=0 to=$&t_lo
meas tran vpre_rest avg v(vpre) from=0 to=$&t_lo
meas tran vhi_rest avg v(vhi) from=0 to=$&t_lo
meas tran vctrl_lo avg v(vctrl) from=$&t_lo_count to=$&t_hi
meas tran vctrl_hi avg v(vctrl) from=$&t_hi_count to=$&t_pre
meas tran vctrl_lo_start find v(vctrl) at=$&t_lo_count
meas tran vctrl_hi_start find v(vctrl) at=$&t_hi_count
meas tran vctrl_held find v(vctrl) at=$&t_release
meas tran vctrl_released find v(vctrl) at=$&t_end
meas tran vctrl_release_max max v(vctrl) from=$&t_release to=$&t_end
meas tran vctrl_release_min min v(vctrl) from=$&t_release to=$&t_end

* SETTLING
* The last time point of each level outside 0.5 % of the window around the ladder's level at
* rest, counted from the select's change. The comparisons are spelled gt, ge and le, because
* > in a control line redirects its output to a file.
let window = vhi_rest - vlo_rest
let outside_lo = (abs(v(vctrl) - vlo_rest) gt band*window)*(time ge t_lo)*(time le t_hi)
let outside_hi = (abs(v(vctrl) - vhi_rest) gt band*window)*(time ge t_hi)*(time le t_pre)
let outside_pre = (abs(v(vctrl) - vpre_rest) gt band*window)*(time ge t_pre)*(time le t_release)
let settle_lo = vecmax(outside_lo*(time - t_lo))
let settle_hi = vecmax(outside_hi*(time - t_hi))
let settle_pre = vecmax(outside_pre*(time - t_pre))

* FIGURES
let preset_span_pct = 100*((vctrl_hi - vctrl_lo) - window)/window
let preset_lo_start_pct = 100*(vctrl_lo_start - vlo_rest)/window
let preset_hi_start_pct = 100*(vctrl_hi_start - vhi_rest)/window
let preset_settle_lo_us = 1e6*settle_lo
let preset_settle_hi_us = 1e6*settle_hi
let preset_settle_pre_us = 1e6*settle_pre
let settles = vector(3)
let settles[0] = settle_lo
let settles[1] = settle_hi
let settles[2] = settle_pre
let preset_settle_us = 1e6*vecmax(settles)
let preset_release_mv = 1e3*(vctrl_released - vctrl_held)
let swings = vector(2)
let swings[0] = vctrl_release_max - vctrl_held
let swings[1] = vctrl_held - vctrl_release_min
let preset_release_peak_mv = 1e3*vecmax(swings)
let preset_window_mv = 1e3*window
print preset_span_pct
print preset_lo_start_pct
print preset_hi_start_pct
print preset_settle_lo_us
print preset_settle_hi_us
print preset_settle_pre_us
print preset_settle_us
print preset_release_mv
print preset_release_peak_mv
print preset_window_mv
.endc
.end
