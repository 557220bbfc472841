Dravik charge pump: preset held against a running pump, and the gain count's span

.csparam vddc={vdd}

.param stage=0 vring=0.9 rload=1e9

* The run builds one of two circuits. Stage 0 is the pump as the core wires it, and stage 1 is a
* copy of the ring alone on a supply at stage 0's VREG, whose mean current sets rring. A running
* ring in every run below would set a time step of picoseconds.
.if (stage == 1)

* RING COPY
* band 63, the heaviest, with the taps' wire loads and the selector's gates
vsupr vringr 0 {vring}
vmring vringr vringc 0
vsup vdd 0 {vdd}
xringr vringc vdd 0 br5 br4 br3 br2 br1 br0 pr0 pr90 pr180 pr270 pclkr dravik_ring
xbr5 br5 0 vdd 0 sg13g2_inv_1
xbr4 br4 0 vdd 0 sg13g2_inv_1
xbr3 br3 0 vdd 0 sg13g2_inv_1
xbr2 br2 0 vdd 0 sg13g2_inv_1
xbr1 br1 0 vdd 0 sg13g2_inv_1
xbr0 br0 0 vdd 0 sg13g2_inv_1
xlpr0 lpr0 pr0 vdd 0 sg13g2_inv_1
xlpr90 lpr90 pr90 vdd 0 sg13g2_inv_1
xlpr180 lpr180 pr180 vdd 0 sg13g2_inv_1
xlpr270 lpr270 pr270 vdd 0 sg13g2_inv_1
xlpclkr lpclkr pclkr vdd 0 sg13g2_inv_1
cwpr0 pr0 0 8f
cwpr90 pr90 0 8f
cwpr180 pr180 0 8f
cwpr270 pr270 0 8f
cwpclkr pclkr 0 8f

* The ring starts with each pair split, since from every node at 0 V it can rest in its
* common-mode state.
.ic v(xringr.n1)=0 v(xringr.n2)=0.8 v(xringr.n3)=0 v(xringr.n4)=0.8
+ v(xringr.n1b)=0.8 v(xringr.n2b)=0 v(xringr.n3b)=0.8 v(xringr.n4b)=0

.else

vsup vdd 0 {vdd}

* BIAS, REGULATOR AND TRACKED LEG
* Wired as in the core, the regulator's control on the filter node.
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xrwc ib_wc ib_wc vdd vdd sg13_lv_pmos w=12u l=2u ; the comparators' input diode
xldo vdd 0 vdd ib_ldo vctrl vreg dravik_ldo
xicpbias vreg 0 ibt dravik_icpbias
rring vreg 0 {rload} ; the ring's load at VPRE, from the ring copy's mean current

* PRESET PUMP
* Clocks, selects and PRESET come through kit inverters, so each source holds the inverted
* level. The sources are piecewise linear so that each run below can set its own sequence.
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
xcpt vdd 0 ib_cp ibt up upb dn dnb 0 vdd preset sel1 sel0 vlo vpre vhi vctrl dravik_cp
xlpf vctrl 0 dravik_lpf

* WIRE LOADS
* as in the core netlist, and 100 um from the logic for PRESET and the selects
cwref ref 0 12f
cwdiv div 0 12f
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
cwibcp ib_cp 0 20f
cwibldo ib_ldo 0 20f
cwibwc ib_wc 0 20f
cwibt ibt 0 20f
cwvreg vreg 0 20f
cwvctrl vctrl 0 16f
cwvlo vlo 0 20f
cwvpre vpre 0 20f
cwvhi vhi 0 20f
cwpreset preset 0 20f
cwsel1 sel1 0 20f
cwsel0 sel0 0 20f

.endif

.control
set num_threads=1
setplot const
let ring_v = 0
let ring_ma = 0

* RING LOAD
* VREG with the preset at VPRE and no ring, then the ring copy at that VREG.
alter @vsel0s[pwl] = [ 0 0 1 0 ]
op
let const.ring_v = v(vreg)
alterparam stage = 1
alterparam vring = $&const.ring_v
reset
tran 20p 6n 0 20p
meas tran ring_i avg i(vmring) from=2n to=6n
let const.ring_ma = ring_i*1e3
let rring_ohm = const.ring_v/ring_i
alterparam stage = 0
alterparam rload = $&rring_ohm
reset
setplot const
print ring_ma
print ring_v

* PRESET WITH THE PUMP HELD
setplot const
let perr = vector(3)
let index = 0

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
