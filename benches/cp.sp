Dravik charge pump: UP and DN currents and their mismatch on the tracked bias

.csparam vddc={vdd}
.param stage=0 vring=0.9 rload=1e9

* The run builds one of two circuits. Stage 0 is the pump as the core feeds it, and stage 1 is
* a copy of the ring alone on a supply at the pump circuit's VREG, whose mean current sets rring.
* A ring in a DC sweep rests between its states, so it can't load VREG there itself.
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
* Wired as in the core. VCTRL is held at each level of the ladder, and the regulator takes the
* same node, so VREG and the tracked current IBT follow it as they do in lock.
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xrwc ib_wc ib_wc vdd vdd sg13_lv_pmos w=12u l=2u ; the comparators' input diode
xldo vdd 0 vdd ib_ldo vctrl vreg dravik_ldo
xicpbias vreg 0 ibt dravik_icpbias
rring vreg 0 {rload} ; the ring's load at VPRE, from the ring copy's mean current

* STATIC PUMP
* The loop's setting 1. The sweep source level picks VLO, VPRE or VHI live from the ladder, and
* state turns UP on (0), DN on (1) or neither (2).
vstate state 0 0
bup sup 0 v = v(state) < 0.5 ? {vdd} : 0
bupb supb 0 v = v(state) < 0.5 ? 0 : {vdd}
bdn sdn 0 v = v(state) > 0.5 && v(state) < 1.5 ? {vdd} : 0
bdnb sdnb 0 v = v(state) > 0.5 && v(state) < 1.5 ? 0 : {vdd}
vicp1 sicp1 0 0
vicp0 sicp0 0 {vdd}
cwicp1 sicp1 0 20f
cwicp0 sicp0 0 20f
vlevel level 0 0
bforce vforce 0 v = v(level) < 0.5 ? v(vlo) : (v(level) < 1.5 ? v(vpre) : v(vhi))
vmeas vctrl vforce 0
xdc vdd 0 ib_cp ibt sup supb sdn sdnb sicp1 sicp0 0 0 0 vlo vpre vhi vctrl dravik_cp

* WIRE LOADS
* as in the core netlist
cwibcp ib_cp 0 20f
cwibldo ib_ldo 0 20f
cwibwc ib_wc 0 20f
cwibt ibt 0 20f
cwvreg vreg 0 20f
cwvctrl vctrl 0 16f
cwvlo vlo 0 20f
cwvpre vpre 0 20f
cwvhi vhi 0 20f
cwup sup 0 3f
cwupb supb 0 3f
cwdn sdn 0 3f
cwdnb sdnb 0 3f

.endif

.control
set num_threads=1
setplot const
let iup = vector(3)
let idn = vector(3)
let idle = vector(3)
let vlos = vector(9)
let vpres = vector(9)
let vhis = vector(9)
let vregs = vector(9)
let ring_ma = 0
let ring_v = 0

* RING LOAD
* VREG with VCTRL at VPRE and no ring, then the ring copy at that VREG. Its mean from 2 to 6 ns
* is within 0.2 % of its mean from 6 to 12 ns (ss, -40 C).
alter vlevel dc = 1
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

* UP AND DN CURRENTS AT VLO, VPRE AND VHI
* One sweep, so only its first point is a cold operating point. The level steps fastest. Each
* current is taken from the idle pump's, so that what else leaks from VCTRL (the regulator's
* input, the open preset switch) is not read as mismatch.
dc vlevel 0 2 1 vstate 0 2 1
let currents = i(vmeas)
let const.iup[0] = currents[0] - currents[6]
let const.iup[1] = currents[1] - currents[7]
let const.iup[2] = currents[2] - currents[8]
let const.idn[0] = currents[6] - currents[3]
let const.idn[1] = currents[7] - currents[4]
let const.idn[2] = currents[8] - currents[5]
let const.idle[0] = currents[6]
let const.idle[1] = currents[7]
let const.idle[2] = currents[8]
let const.vlos = v(vlo)
let const.vpres = v(vpre)
let const.vhis = v(vhi)
let const.vregs = v(vreg)

* MISMATCH
* Each level against the UP current at VPRE. The signed figure is the level of largest size,
* for the spread of the mismatch samples.
setplot const
let vlo = vlos[1]
let vpre = vpres[1]
let vhi = vhis[1]
let icp1_ua = iup[1]*1e6
let idle_lo_na = 1e9*idle[0]
let idle_pre_na = 1e9*idle[1]
let idle_hi_na = 1e9*idle[2]
let signed = 100*(iup - idn)/iup[1]
let size = abs(signed)
let mismatch_pct = vecmax(size)
let index = 0
let mismatch_level = 0
while index < 3
  if size[index] >= mismatch_pct
    let mismatch_level = index
  end
  let index = index + 1
end
let mismatch_signed_pct = signed[mismatch_level]
let mismatch_lo_pct = signed[0]
let mismatch_pre_pct = signed[1]
let mismatch_hi_pct = signed[2]
let vreg_lo = vregs[6]
let vreg_pre = vregs[7]
let vreg_hi = vregs[8]
print vlo vpre vhi
print mismatch_pct
print mismatch_signed_pct
print mismatch_level
print mismatch_lo_pct
print mismatch_pre_pct
print mismatch_hi_pct
print icp1_ua
print idle_lo_na
print idle_pre_na
print idle_hi_na
print vreg_lo
print vreg_pre
print vreg_hi
print ring_ma
print ring_v
.endc
.end
