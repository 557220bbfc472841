Dravik window comparators: trips, decision time, kick and decisions beside the trips

.param stage=0 vring=0.9 rload=1k

* The run builds one of two circuits. Stage 0 is the comparators' bench, which carries no ring
* through its decisions, and stage 1 a copy of the ring alone on a source at the VREG of stage 0,
* whose mean current sets the load rring there. The copy comes last, since the lines of the
* circuit not built still take their mismatch draws, and the comparators keep theirs.
vsup vdd 0 {vdd}

.if (stage == 0)

* SUPPLY AND BIAS
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xdldo ib_ldo ib_ldo vdd vdd sg13_lv_pmos w=12u l=2u  ; a copy of the receiving diode of the regulator, which runs from the second bias below

* HELD PUMP
* The detector's outputs idle, setting 1 and PRESET low, each from a kit inverter as from the
* logic. The legs copy IBT from the pump bias on VREG (below).
xtlow low vdd vdd 0 sg13g2_inv_1
xthigh high 0 vdd 0 sg13g2_inv_1
xcp vdd 0 ib_cp ibt low high low high low high low low low vlo vpre vhi vctrl dravik_cp

* FILTER
xlpf vctrl 0 dravik_lpf

* CONTROL LEVEL
* VCTRL is moved by charge pushed into it, so between pushes it sees only the filter, as from
* the held pump. Each slot has a push from 320 ns and a trim from 2.05 us, each a triangle of
* current 780 ns long, made as the difference of two ramps 390 ns apart that both fall at the
* WCLK fall. Its corners are breakpoints, so the trapezoidal rule delivers the charge exactly,
* and the slow edges let VCTRL and C1 arrive together with no fast mode excited. Each charge is
* the step asked for times the filter's capacitance, measured from the pushes before, and the
* trim takes out the push's error of about 1 %. VCTRL starts near VPRE from the ladder's design
* fraction, held there only for the operating point.
.param slot=4.8u
.ic v(vctrl)={0.583*vdd}
vcharge pq 0 0
vtrim tq 0 0
vpushup pushup 0 pulse(0 1 320n 390n 100p 4010n {slot})
vpushdown pushdown 0 pulse(0 1 710n 390n 100p 3620n {slot})
vtrimup trimup 0 pulse(0 1 2050n 390n 100p 2280n {slot})
vtrimdown trimdown 0 pulse(0 1 2440n 390n 100p 1890n {slot})
bpush 0 vctrl i = 1e-12*(v(pq)*(v(pushup) - v(pushdown)) + v(tq)*(v(trimup) - v(trimdown)))/390n

* COMPARATORS
vmwc vdd vddwc 0
xdut vddwc 0 ib_wc wclk vctrl vlo vhi hi lo dravik_wcomp

* CLOCK
* The logic's register raises WCLK on a REF rise and lowers it 8 REF cycles later, 160 ns high
* as in the core. It rises 240 ns before the end of each slot. The low phase is the rest of the
* slot, 4.64 us against the core's 160 ns, because every decision is at a new level and the
* preamplifier follows a new level with a time constant of 0.33 us. No two decisions share a
* level, so none can run at the core's period. At that period the preamplifier carries under
* 0.03 mV from one decision to the next (doc/wcomp.md).
vclks clks 0 pulse({vdd} 0 {slot - 240n} 100p 100p 159.9n {slot})
xdclk wclk clks vdd 0 sg13g2_inv_1

* OUTPUT LOADS
* The logic's first synchroniser flip-flop on each output, clocked by REF. REF falls 9.7 ns after
* the WCLK rise and rises again 10 ns later to take the decision, as in the core, and stays high
* for the rest of the slot, since its other edges would only clock a settled output.
* Keep the REF inverter after the comparators. A mismatch sample draws device by device in
* netlist order, so a device placed before them gives the comparators other draws.
vrefs refs 0 pulse(0 {vdd} {slot - 230.3n} 100p 100p 9.9n {slot})
xdref ref refs vdd 0 sg13g2_inv_1
xfh fqh fqbh ref hi vdd vdd 0 sg13g2_dfrbp_1
xfl fql fqbl ref lo vdd vdd 0 sg13g2_dfrbp_1

* TIME MARKS
* Unloaded, for slots of 4.8 us. Its corners are breakpoints at each WCLK and REF edge and
* 0.1 ns after it. The sources' own corners are not always kept after a stop, and a step that
* then crosses a WCLK rise resolves the latch wrongly.
vmark mark 0 pwl(0 0 4560n 0 4560.1n 1 4569.7n 0 4569.8n 1 4579.7n 0 4579.8n 1
+ 4720n 0 4720.1n 1 4800n 0) r=0

* WIRE LOADS
* as in the core netlist
cwvctrl vctrl 0 16f
cwlo vlo 0 20f
cwpre vpre 0 20f
cwhi vhi 0 20f
cwibwc ib_wc 0 20f
cwibcp ib_cp 0 20f
cwibldo ib_ldo 0 20f
cwwclk wclk 0 20f
cwhiout hi 0 20f
cwloout lo 0 20f
cwref ref 0 20f
cwlow low 0 3f
cwhigh high 0 3f
cwibt ibt 0 20f
cwvreg vreg 0 20f
cwibldor ib_ldor 0 20f

* REGULATOR AND PUMP BIAS
* The regulator follows VCTRL and feeds the pump bias, whose IBT sets the held pump's legs. Both
* run from a second bias placed after everything else, so that each mismatch sample draws the
* comparators as before. The ring's load on VREG is a resistor that draws the current of the
* ring copy of stage 1 at the same VREG.
xbr vdd 0 vdd vlor vprer vhir ib_cpr ib_ldor ib_wcr dravik_bias
xdcpr ib_cpr ib_cpr vdd vdd sg13_lv_pmos w=4u l=8u m=41  ; the pump's diode
xdwcr ib_wcr ib_wcr vdd vdd sg13_lv_pmos w=12u l=2u  ; the comparators' receiving diode
xldo vdd 0 vdd ib_ldor vctrl vreg dravik_ldo
xicp vreg 0 ibt dravik_icpbias
rring vreg 0 {rload}

.else

* RING COPY
* The ring at band 32 on a source at the comparators' VREG, with the taps' wire loads and the
* selector's gates. Each pair starts split, since from every node at 0 V the ring can rest in
* its common-mode state.
vcopy vcopys 0 {vring}
vmrc vcopys rsc 0
xringc rsc vdd 0 bc5 bc4 bc3 bc2 bc1 bc0 pc0 pc90 pc180 pc270 pclkc dravik_ring
xbc5 bc5 0 vdd 0 sg13g2_inv_1
xbc4 bc4 vdd vdd 0 sg13g2_inv_1
xbc3 bc3 vdd vdd 0 sg13g2_inv_1
xbc2 bc2 vdd vdd 0 sg13g2_inv_1
xbc1 bc1 vdd vdd 0 sg13g2_inv_1
xbc0 bc0 vdd vdd 0 sg13g2_inv_1
cwpc0 pc0 0 8f
cwpc90 pc90 0 8f
cwpc180 pc180 0 8f
cwpc270 pc270 0 8f
xlpc0 lpc0 pc0 vdd 0 sg13g2_inv_1
xlpc90 lpc90 pc90 vdd 0 sg13g2_inv_1
xlpc180 lpc180 pc180 vdd 0 sg13g2_inv_1
xlpc270 lpc270 pc270 vdd 0 sg13g2_inv_1
.ic v(xringc.n1)=0 v(xringc.n2)=0.8 v(xringc.n3)=0 v(xringc.n4)=0.8
+ v(xringc.n1b)=0.8 v(xringc.n2b)=0 v(xringc.n3b)=0.8 v(xringc.n4b)=0

.endif

.control
set num_threads=1

* RING LOAD
* VREG is read where the decisions' run starts, with VCTRL near VPRE and the default load. The
* ring copy runs on it alone, and its mean current over the 10 ns after 5 ns of start sets the
* load on VREG. A run keeps its mismatch across the rebuilds, and the comparators, placed first,
* draw as they did beside the copy.
let vstart = 0
let loaded = 0
tran 10p 1n
let const.vstart = v(vreg)[0]
alterparam stage = 1
alterparam vring = $&const.vstart
reset
tran 20p 15n 0 40p
meas tran ringi avg i(vmrc) from=5n to=15n
let const.loaded = ringi gt 0
let rload = vstart/(ringi + (ringi le 0))
alterparam stage = 0
alterparam rload = $&rload
reset
let ring_ma = ringi*1e3
let ring_v = vstart
print ring_ma
print ring_v
setplot const

let vh = 0.6
let slot = 4.8u
let most = 30
* No step is longer than a stop's window
let tmax = 200n
* The filter's capacitance before it is measured, C1 and C2 with the loads on VCTRL
let filter = 96p
let pushed = 0
let before = 0

* SLOTS
* VCTRL lies near VPRE first, then HI's trip is searched, then VCTRL lies 1 mV below and above
* its bracket and 10 mV above VHI, then LO's trip is searched, and VCTRL lies 1 mV above and
* below its bracket and 10 mV below VLO. Each search bisects -4 to 4 mV in four decisions,
* which leaves the trip inside a 0.5 mV bracket whose ends are levels measured at the WCLK rise.
* A bracket that still ends on -4 or 4 mV, which no decision tried, is widened outward by 1 mV
* a decision until the output changes. The levels aimed at steer the search, so a level that
* lands off its aim can't stall it. Every slot gives the kick figures, and every slot outside
* the searches gives a decision checked against the side of the threshold that VCTRL lies on.
let lower = vector(2)*0 - 4m
let upper = vector(2)*0 + 4m
let aimed_lower = vector(2)*0 - 4m
let aimed_upper = vector(2)*0 + 4m
let aimed = 0
let lowseen = vector(2)*0
let highseen = vector(2)*0
let steps = vector(2)*0
let kicks = vector(30)*0
let ladder = vector(30)*0
let decision = vector(2)*0 - 1
let rest = vector(3)*0
let wrong = 0
let found = 1
let phase = 0
let kind = 2
let check = 0
let checked = 1
let want_hi = 0
let want_lo = 0
let timed = 0

* STOPS
* Each slot has a stop in the 220 ns from 100 ns, where the slot before is measured and the
* next push is set, and one in the 220 ns from 1.83 us, where the push's step is measured and the
* trim is set. Each stops at the first point in its window, which no step can cross, and the
* push and the trim start at the windows' ends. A stop on an exact time was sometimes passed
* over, as breakpoints were, and a run that misses one fails. Each stop is deleted once met, so
* that the next point in its window does not meet it again. The push stop of slot k is number
* 2k - 1 and its trim stop 2k.
let k = 0
while k < most
  let tend = slot*(k + 1) + 100n - 1p
  let tlate = tend + 220n
  stop when time > $&tend when time < $&tlate
  let ttrim = slot*(k + 1) + 1.83u - 1p
  let tlate = ttrim + 220n
  stop when time > $&ttrim when time < $&tlate
  let k = k + 1
end
let tfinal = slot*most + 200n
tran 50p $&tfinal 0 $&tmax

let k = 0
let busy = 1
while busy
  * DECISION
  let n = length(time) - 1
  let tstart = slot*(k + 1) - 400n
  let tend = slot*(k + 1) + 100n
  if (time[n] lt tend - 1n) or (time[n] gt tend + 220n)
    let found = 0
    echo the run stopped away from a slot's start
  end
  * The supply is read in the second slot, since the operating point can leave a set-reset
  * latch between its states, drawing current until the first decision.
  if k = 1
    let tidle = 2*slot - 500n
    meas tran supply find i(vmwc) at=tidle
  end
  if k = 0
    let vh = v(vdd)[0]/2
    let rest[0] = v(vhi)[0]
    let rest[1] = v(vlo)[0]
    let rest[2] = v(vpre)[0]
  end
  meas tran tup when v(wclk)=vh rise=1 from=tstart
  meas tran tdown when v(wclk)=vh fall=1 from=tup
  meas tran tsample when v(ref)=vh rise=1 from=tup
  let taken_hi = v(fqh)[n] gt vh
  let taken_lo = v(fql)[n] gt vh
  let dhi = v(vctrl) - v(vhi)
  let dlo = v(vctrl) - v(vlo)
  meas tran mhi find dhi at=tup
  meas tran mlo find dlo at=tup

  * KICK
  * Each move is the largest departure from the value 1 ns before the edge, less the drift that
  * the 20 ns before it show, over the 40 ns after the edge for VCTRL and over the 10 ns that the
  * decision may take for VLO and VHI.
  let t0 = tup - 1n
  let ta = t0 - 20n
  let t1 = tdown - 1n
  let tb = t1 - 20n
  let t0w = tup + 40n
  let t1w = tdown + 40n
  let tw = tup + 10n
  meas tran c0 find v(vctrl) at=t0
  meas tran ca find v(vctrl) at=ta
  meas tran c1 find v(vctrl) at=t1
  meas tran cb find v(vctrl) at=tb
  meas tran l0 find v(vlo) at=t0
  meas tran la find v(vlo) at=ta
  meas tran h0 find v(vhi) at=t0
  meas tran ha find v(vhi) at=ta
  let move_up = abs(v(vctrl) - c0 - (c0 - ca)/20n*(time - t0))
  let move_down = abs(v(vctrl) - c1 - (c1 - cb)/20n*(time - t1))
  let move_lo = abs(v(vlo) - l0 - (l0 - la)/20n*(time - t0))
  let move_hi = abs(v(vhi) - h0 - (h0 - ha)/20n*(time - t0))
  meas tran kup max move_up from=t0 to=t0w
  meas tran kdown max move_down from=t1 to=t1w
  meas tran klo max move_lo from=t0 to=tw
  meas tran khi max move_hi from=t0 to=tw
  let kicks[k] = kup*(kup ge kdown) + kdown*(kdown gt kup)
  let ladder[k] = klo*(klo ge khi) + khi*(khi gt klo)

  * DECISION TIME
  * Taken where the output rises, 1 mV beyond its trip, at its last mid-supply crossing before
  * the sample, past any glitch of a slow decision. A measured instant keeps only six digits,
  * 0.1 ns late in the run, so the time is measured as one interval.
  if timed = 1
    meas tran took trig v(wclk) val=vh rise=1 from=tstart targ v(hi) val=vh cross=last from=tup to=tsample
    let decision[0] = took
  end
  if timed = 2
    meas tran took trig v(wclk) val=vh rise=1 from=tstart targ v(lo) val=vh cross=last from=tup to=tsample
    let decision[1] = took
  end
  if checked
    let wrong = wrong + (taken_hi ne want_hi) + (taken_lo ne want_lo)
  end

  * SEARCH
  * LO is above its trip when it is low.
  if (kind = 0) or (kind = 3)
    let i = (kind = 3)
    let moved = taken_hi*(i = 0) + (1 - taken_lo)*(i = 1)
    let measured = mhi*(i = 0) + mlo*(i = 1)
    if moved
      let upper[i] = measured
      let aimed_upper[i] = aimed
      let highseen[i] = 1
    else
      let lower[i] = measured
      let aimed_lower[i] = aimed
      let lowseen[i] = 1
    end
    let steps[i] = steps[i] + 1
    if (steps[i] ge 4) and lowseen[i] and highseen[i]
      let phase = kind + 1
      let check = 0
    end
    if steps[i] gt 10
      let found = 0
      echo no trip found by the search
    end
  end

  * NEXT LEVEL
  let checked = 1
  let timed = 0
  let want_hi = 0
  let want_lo = 0
  let target = rest[2]
  let kind = phase
  if (phase = 0) or (phase = 3)
    let i = (phase = 3)
    let checked = 0
    if steps[i] lt 4
      let aimed = (aimed_lower[i] + aimed_upper[i])/2
    else
      if highseen[i]
        let aimed = aimed_upper[i] - 1m
      else
        let aimed = aimed_lower[i] + 1m
      end
    end
    let target = rest[i] + aimed
  end
  if phase = 1
    if check = 0
      let target = rest[0] + lower[0] - 1m
    end
    if check = 1
      let target = rest[0] + upper[0] + 1m
      let want_hi = 1
      let timed = 1
    end
    if check = 2
      let target = rest[0] + 10m
      let want_hi = 1
    end
  end
  if phase = 4
    if check = 0
      let target = rest[1] + upper[1] + 1m
    end
    if check = 1
      let target = rest[1] + lower[1] - 1m
      let want_lo = 1
      let timed = 2
    end
    if check = 2
      let target = rest[1] - 10m
      let want_lo = 1
    end
  end
  if (phase = 1) or (phase = 4)
    let check = check + 1
    if check = 3
      let phase = phase + 2 - (phase = 4)
    end
  end

  * The run stops unfinished after the last slot.
  let k = k + 1
  let busy = (kind lt 5) and found and (k lt most)
  if busy
    let before = v(vctrl)[n]
    let pushed = (target - before)*filter
    let picocoulombs = pushed*1e12
    alter vcharge dc = $&picocoulombs
    alter vtrim dc = 0
    let met = 2*k - 1
    delete $&met
    resume

    * TRIM
    * The filter's capacitance is the push's charge over the step it made, once C1 has settled.
    let n = length(time) - 1
    let ttrim = slot*k + 1.83u
    if (time[n] lt ttrim - 1n) or (time[n] gt ttrim + 220n)
      let found = 0
      echo the run stopped away from a trim
    end
    let landed = v(vctrl)[n]
    if abs(landed - before) gt 2m
      let filter = pushed/(landed - before)
    end
    let trimmed = (target - landed)*filter*1e12
    alter vcharge dc = 0
    alter vtrim dc = $&trimmed
    let met = 2*k
    delete $&met
    resume
  end
end

* FIGURES
* The offset is the middle of the bracket's measured ends. A search that never closed leaves
* the figures unprinted, so the rows fail.
if found and (phase = 5) and loaded
  let hi_offset_mv = (lower[0] + upper[0])/2*1e3
  let lo_offset_mv = (lower[1] + upper[1])/2*1e3
  let hi_bracket_mv = (upper[0] - lower[0])*1e3
  let lo_bracket_mv = (upper[1] - lower[1])*1e3
  let decision_ns = vecmax(decision)*1e9
  let kick_vctrl_mv = vecmax(kicks)*1e3
  let kick_ladder_mv = vecmax(ladder)*1e3
  let wrong_decisions = wrong
  let decisions = k
  let wcomp_ua = supply*1e6
  print hi_offset_mv lo_offset_mv hi_bracket_mv lo_bracket_mv
  print decision_ns
  print kick_vctrl_mv kick_ladder_mv
  print wrong_decisions decisions
  print wcomp_ua
end
.endc
.end
