Dravik window comparators: trip points and decision time

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xdcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=12u l=2u
xdldo ib_ldo ib_ldo vdd vdd sg13_lv_pmos w=12u l=2u

* CLOCK
* The logic's register raises CLK on every 16th REF rise and lowers it 8 REF cycles later,
* 160 ns high and 160 ns low, one decision a period as in the core.
vclks clks 0 pulse({vdd} 0 5n 100p 100p 159.9n 320n)
xdclk clk clks vdd 0 sg13g2_inv_1
cwclk clk 0 20f

* CONTROL STEPS
* Each copy sees VCTRL stepped about one threshold between decisions, by the search in the run.
* Copy h finds the trip of HI about VHI, copy l that of LO about VLO.
vswh ctlh vhi dc 0
vswl ctll vlo dc 0
cwctlh ctlh 0 16f
cwctll ctll 0 16f

* COMPARATORS
* Copy l takes its IB from VDD, as only one copy is on the bias's IB_WC sink.
xh vdd 0 ib_wc clk ctlh vlo vhi hih loh dravik_wcomp
xl vdd 0 vdd clk ctll vlo vhi hil lol dravik_wcomp

* WIRE LOADS
* 100 um bias lines and outputs, as in the core netlist
cwib ib_wc 0 20f
cwlo vlo 0 20f
cwhi vhi 0 20f
cwhih hih 0 20f
cwloh loh 0 20f
cwhil hil 0 20f
cwlol lol 0 20f

* OUTPUT LOADS
* The logic's first synchroniser flip-flop on each output that moves, clocked by REF. REF falls
* 9.7 ns after each CLK rise and rises again 10 ns later to take the decision, as in the core,
* but stays high for the rest of the period, since its other edges would only clock a settled
* output and would take much of the run's time.
* Keep the REF inverter after the comparators. A mismatch sample draws device by device in
* netlist order, and one placed before them gave the comparators other draws.
vrefs refs 0 pulse(0 {vdd} 14.7n 100p 100p 9.9n 320n)
xdref ref refs vdd 0 sg13g2_inv_1
cwref ref 0 20f
xfh fqh fqbh ref hih vdd vdd 0 sg13g2_dfrbp_1
xfl fql fqbl ref lol vdd vdd 0 sg13g2_dfrbp_1

* Tighter truncation error: at the default, the first decision at tt and -40 C and two mismatch
* samples at 125 C stopped on a time step too small, and gear did not cure it.
.options trtol=1

.control
set num_threads=1
* meas finds vh only if it exists before the first analysis
let vh = 0.6
* Steps grow to the ceiling between the clock edges. A 20 ns ceiling stopped one mismatch sample
* at tt and -40 C on a time step too small at a CLK rise.
let tmax = 10n

* SEARCH STATE
* One entry a copy, h then l. Phase 0 bisects -4 to 4 mV in three decisions, phase 1 sweeps up
* and phase 2 down in 1 mV steps, phase 3 is done. The up steps lie 0.25 mV above whole
* millivolts and the down steps 0.25 mV below, so the two trips average to 0.5 mV. Each sweep
* starts next to the decision before it when that one lies on the sweep's own side of the trip.
let phase = vector(2)*0
let lower = vector(2)*0 - 4m
let upper = vector(2)*0 + 4m
let level = vector(2)*0
let steps = vector(2)*0
let last = vector(2)*0
let above = vector(2)*0
let kup = vector(2)*0 - 1
let kdown = vector(2)*0 - 1
let kmax = 18

* ONE STOP A DECISION
* The run stops 4 ns after the REF rise that samples each decision, and the next level is set
* there, so it holds through the whole low phase before the next CLK rise.
let period = 320n
let k = 0
while k < kmax
  let tstop = 29n + period*k
  stop when time = $&tstop
  let k = k + 1
end
let tend = period*kmax
tran 50p $&tend 0 $&tmax
let vh = v(vdd)[0]/2

let k = 0
let busy = 1
while busy
  let n = length(time) - 1
  let above[0] = v(fqh)[n] gt vh
  let above[1] = v(fql)[n] lt vh
  let i = 0
  while i < 2
    if phase[i] = 0
      if above[i]
        let upper[i] = level[i]
      else
        let lower[i] = level[i]
      end
      let steps[i] = steps[i] + 1
      let level[i] = (lower[i] + upper[i])/2
      if steps[i] = 3
        let phase[i] = 1
        let steps[i] = 0
        let level[i] = 1m*(1.25 - above[i] - floor(1.25 - 1e3*lower[i]))
      end
    else
      if phase[i] = 1
        let steps[i] = steps[i] + 1
        if above[i]
          if last[i]
            let level[i] = level[i] - 2m
          else
            let kup[i] = k
            let phase[i] = 2
            let steps[i] = 0
            let level[i] = level[i] - 0.5m
          end
        else
          let level[i] = level[i] + 1m
        end
      else
        if phase[i] = 2
          let steps[i] = steps[i] + 1
          if above[i]
            let level[i] = level[i] - 1m
          else
            if last[i]
              let kdown[i] = k
              let phase[i] = 3
            else
              let level[i] = level[i] + 2m
            end
          end
        end
      end
    end
    if steps[i] gt 6
      let phase[i] = 3
    end
    let last[i] = above[i]
    let i = i + 1
  end
  let k = k + 1
  let busy = ((phase[0] lt 3) or (phase[1] lt 3)) and (k lt kmax)
  if busy
    let leveh = level[0]
    let levell = level[1]
    alter vswh dc = $&leveh
    alter vswl dc = $&levell
    resume
  end
end
print kup kdown

* DECISIONS AT THE TRIP
* In each sweep the decision that moved an output is the first that its flip-flop sampled on
* the far side of the trip. Its trip is the level at that decision's CLK rise, and the output's
* last crossing before the sample gives the decision time, past any glitch of a slow decision.
* Going up the level lies just past the trip point and going down just short of it, so the two
* average out the step.
* A sweep that found no trip leaves its start undefined, so the figures fail.
if (kup[0] ge 0) and (kdown[0] ge 0) and (kup[1] ge 0) and (kdown[1] ge 0)
  let thru = period*kup[0]
  let thfd = period*kdown[0]
  let tlup = period*kup[1]
  let tldn = period*kdown[1]
else
  echo no trip found by the search
end
meas tran chr when v(clk)=vh rise=1 from=$&thru
meas tran chf when v(clk)=vh rise=1 from=$&thfd
meas tran clf when v(clk)=vh rise=1 from=$&tlup
meas tran clr when v(clk)=vh rise=1 from=$&tldn
meas tran shr when v(ref)=vh rise=1 from=chr
meas tran shf when v(ref)=vh rise=1 from=chf
meas tran slf when v(ref)=vh rise=1 from=clf
meas tran slr when v(ref)=vh rise=1 from=clr
meas tran thr when v(hih)=vh cross=last from=chr to=shr
meas tran thf when v(hih)=vh cross=last from=chf to=shf
meas tran tlf when v(lol)=vh cross=last from=clf to=slf
meas tran tlr when v(lol)=vh cross=last from=clr to=slr
let dh = v(ctlh) - v(vhi)
let dl = v(ctll) - v(vlo)
meas tran dhr find dh at=chr
meas tran dhf find dh at=chf
meas tran dlf find dl at=clf
meas tran dlr find dl at=clr

* FIGURES
let hi_offset_mv = (dhr + dhf)/2*1e3
let lo_offset_mv = (dlf + dlr)/2*1e3
let hi_hyst_mv = (dhr - dhf)*1e3
let lo_hyst_mv = (dlf - dlr)*1e3
let times = vector(4)
let times[0] = thr - chr
let times[1] = thf - chf
let times[2] = tlf - clf
let times[3] = tlr - clr
let decision_ns = vecmax(times)*1e9
print hi_offset_mv lo_offset_mv hi_hyst_mv lo_hyst_mv
print decision_ns
.endc
.end
