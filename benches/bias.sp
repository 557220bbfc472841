Dravik bias: reference currents, ladder taps, start-up and the tracked pump current

.csparam vddc={vdd}
.param stage=0 vring=0.9

* The run builds one of two circuits. Stage 0 is the bench, which carries no ring through its
* start, and stage 1 a copy of the ring alone on a source at the pump's VREG at one level, whose
* mean current sets the load rrings at that level in stage 0.
.if (stage == 0)

* SUPPLY AND ENABLE
* The supply ramps from 0 V with every node discharged (uic), the hardest start. EN comes from
* a kit flip-flop clocked by REF through a kit inverter, as the logic's register drives it. Its
* reset is released at 150 ns and its D input rises at 200 ns, so EN rises at the REF rise near
* 220 ns. REF stops after 20 cycles, since later edges would only clock a settled flip-flop.
vsup vdd 0 pwl 0 0 100n {vdd}
vrefs refs 0 pulse(0 {vdd} 110n 100p 100p 9.9n 20n 20)
xdref ref refs vdd 0 sg13g2_inv_1
vrsts rsts 0 pwl 0 0 100n {vdd} 150n {vdd} 150.1n 0
xdrst rstb rsts vdd 0 sg13g2_inv_1
vreqs reqs 0 pwl 0 0 100n {vdd} 200n {vdd} 200.1n 0
xdreq req reqs vdd 0 sg13g2_inv_1
xfen en enb ref req rstb vdd 0 sg13g2_dfrbp_1

xdut vdd 0 en vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias

* PUMP
* The logic's state from reset: setting 1, the detector's outputs idle, PRESET high and the
* selects on VPRE, each from a kit inverter, with VCTRL on the core's filter.
xtlow low vdd vdd 0 sg13g2_inv_1
xthigh high 0 vdd 0 sg13g2_inv_1
xcp vdd 0 ib_cp ibt low high low high low high high low high vlo vpre vhi vctrl dravik_cp
xlpfc vctrl 0 dravik_lpf

* REGULATOR, PUMP BIAS AND RING
* EN_LDO stays low, since the logic raises it only 2.56 us after EN, so VREG and IBT stay at
* zero and the ring's load plays no part here.
xldo vdd 0 low ib_ldo vctrl vreg dravik_ldo
xicp vreg 0 ibt dravik_icpbias
rring vreg 0 1k

* WINDOW COMPARATORS' RECEIVING DIODE
vmwc vdd swc 0
xdwc ib_wc ib_wc swc swc sg13_lv_pmos w=12u l=2u

* WIRE LOADS
* as in the core netlist
cwen en 0 20f
cwref ref 0 20f
cwcp ib_cp 0 20f
cwibt ibt 0 20f
cwldo ib_ldo 0 20f
cwwc ib_wc 0 20f
cwlo vlo 0 20f
cwpre vpre 0 20f
cwhi vhi 0 20f
cwvctrl vctrl 0 16f
cwvreg vreg 0 20f
cwlow low 0 3f
cwhigh high 0 3f

* PUMP ON A STEADY SUPPLY
* A second bias feeds the pump as the core does, IB from its IB_CP and IBT from the pump bias on
* the VREG of a regulator whose input is the pump's own VCTRL. vhold holds VCTRL at each of the
* ladder's levels in turn, so the pump's output current can be read there. The ring's load on
* VREG is a resistor that draws the current of the ring copy of stage 1 at the same VREG.
vsups vdds 0 {vdd}
xbs vdds 0 vdds vlos vpres vhis ibs ibldos ibwcs dravik_bias
xdwcs ibwcs ibwcs vdds vdds sg13_lv_pmos w=12u l=2u  ; the comparators' receiving diode
vup sup 0 {vdd}
vupb supb 0 0
vdn sdn 0 0
vdnb sdnb 0 {vdd}
vicp1 sicp1 0 0
vicp0 sicp0 0 {vdd}
vhold vctrls 0 {vdd/2}
xcps vdds 0 ibs ibts sup supb sdn sdnb sicp1 sicp0 0 0 0 vlos vpres vhis vctrls dravik_cp
xldos vdds 0 vdds ibldos vctrls vregs dravik_ldo
xicps vregs 0 ibts dravik_icpbias
rrings vregs 0 1k
cwibs ibs 0 20f
cwibts ibts 0 20f
cwldos ibldos 0 20f
cwvregs vregs 0 20f
cwvctrls vctrls 0 16f

* FILTER
vac top 0 dc 0 ac 1
xlpf top 0 dravik_lpf

.else

* RING COPY
* The ring at band 32, where the search starts, with the taps' wire loads and the selector's
* gates. Each pair starts split, since from every node at 0 V the ring can rest in its
* common-mode state.
vsups vdds 0 {vdd}
vcopy vcopys 0 {vring}
vmrc vcopys rsc 0
xringc rsc vdds 0 bc5 bc4 bc3 bc2 bc1 bc0 pc0 pc90 pc180 pc270 pclkc dravik_ring
xbc5 bc5 0 vdds 0 sg13g2_inv_1
xbc4 bc4 vdds vdds 0 sg13g2_inv_1
xbc3 bc3 vdds vdds 0 sg13g2_inv_1
xbc2 bc2 vdds vdds 0 sg13g2_inv_1
xbc1 bc1 vdds vdds 0 sg13g2_inv_1
xbc0 bc0 vdds vdds 0 sg13g2_inv_1
cwpc0 pc0 0 8f
cwpc90 pc90 0 8f
cwpc180 pc180 0 8f
cwpc270 pc270 0 8f
xlpc0 lpc0 pc0 vdds 0 sg13g2_inv_1
xlpc90 lpc90 pc90 vdds 0 sg13g2_inv_1
xlpc180 lpc180 pc180 vdds 0 sg13g2_inv_1
xlpc270 lpc270 pc270 vdds 0 sg13g2_inv_1
.ic v(xringc.n1)=0 v(xringc.n2)=0.8 v(xringc.n3)=0 v(xringc.n4)=0.8
+ v(xringc.n1b)=0.8 v(xringc.n2b)=0 v(xringc.n3b)=0.8 v(xringc.n4b)=0

.endif

.control
set num_threads=1
tran 1n 4u 0 10n uic

* START
* The pump's own bias node is timed to its last exit from a band of 1 % about its final value.
meas tran iwc_end avg i(vmwc) from=3.5u to=4u
meas tran vlo_end avg v(vlo) from=3.5u to=4u
meas tran vpre_end avg v(vpre) from=3.5u to=4u
meas tran vhi_end avg v(vhi) from=3.5u to=4u
meas tran vsup_end avg v(vdd) from=3.5u to=4u
meas tran vcp_end avg v(ib_cp) from=3.5u to=4u
let vhalf = vsup_end/2
meas tran ten when v(en)=vhalf rise=1
let outside = abs(v(ib_cp) - vcp_end) gt 0.01*vcp_end
meas tran tsettle when outside=0.5 fall=last

* FIGURES
let ib_wc_ua = iwc_end*1e6
let vlo = vlo_end
let vpre = vpre_end
let vhi = vhi_end
let start_us = (tsettle - ten)*1e6
print ib_wc_ua
print vlo
print vpre
print vhi
print start_us

* FILTER RESISTANCE
* At 100 MHz C1 is under 20 Ohm, so the real part of the admittance is 1/R.
setplot const
let rfilt = 0
let levels = vector(3)
let iring = vector(3)
let vring = vector(3)
let icpr = vector(3)
let vregl = vector(3)
let level = 0
let sourced = 0
let sunk = 0
ac lin 1 100meg 100meg
let const.rfilt = 1/real(-i(vac))
setplot const
let rfilt_ohm = rfilt
print rfilt_ohm

* LEVELS FROM THE LADDER
op
let const.levels[0] = v(vlos)
let const.levels[1] = v(vpres)
let const.levels[2] = v(vhis)
setplot const
let vhigh = vddc

* PUMP CURRENT AT SETTING 1
* At each level the pump's VREG is read with UP on and the default load, the ring copy runs on
* it alone, and its mean current over the 10 ns after 5 ns of start sets the load there. The
* mean of UP and DN into VCTRL with that load, times the filter's R, is the figure.
foreach index 0 1 2
  let const.level = levels[$index]
  alter vhold dc = $&level
  op
  let const.vring[$index] = v(vregs)
  setplot const
end
alterparam stage = 1
foreach index 0 1 2
  let vcopied = vring[$index]
  alterparam vring = $&vcopied
  reset
  tran 20p 15n 0 40p
  meas tran ringi avg i(vmrc) from=5n to=15n
  let const.iring[$index] = ringi
  setplot const
end
alterparam stage = 0
reset
let loaded = vecmin(iring) gt 0
let drawn = iring + (iring le 0)
foreach index 0 1 2
  let const.level = levels[$index]
  alter vhold dc = $&level
  alter vup dc = $&vhigh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vhigh
  let rload = vring[$index]/drawn[$index]
  alter rrings = $&rload
  op
  let const.sourced = i(vhold)
  let const.vregl[$index] = v(vregs)
  alter vup dc = 0
  alter vupb dc = $&vhigh
  alter vdn dc = $&vhigh
  alter vdnb dc = 0
  op
  let const.sunk = -i(vhold)
  setplot const
  let icpr[$index] = (sourced + sunk)/2*rfilt
end

let icp_r_lo_mv = 1e3*icpr[0]
let icp_r_pre_mv = 1e3*icpr[1]
let icp_r_hi_mv = 1e3*icpr[2]
let vreg_lo_v = vregl[0]
let vreg_pre_v = vregl[1]
let vreg_hi_v = vregl[2]
let ring_lo_ma = 1e3*iring[0]
let ring_pre_ma = 1e3*iring[1]
let ring_hi_ma = 1e3*iring[2]
let ring_lo_v = vring[0]
let ring_pre_v = vring[1]
let ring_hi_v = vring[2]
* A copy that draws no current leaves the figures unprinted, so the rows fail.
if loaded
  print icp_r_lo_mv icp_r_pre_mv icp_r_hi_mv
  print vreg_lo_v vreg_pre_v vreg_hi_v
end
print ring_lo_ma ring_pre_ma ring_hi_ma
print ring_lo_v ring_pre_v ring_hi_v
.endc
.end
