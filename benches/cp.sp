Dravik charge pump: UP and DN currents and their mismatch

.csparam vddc={vdd}

vsup vdd 0 {vdd}

* STATIC PUMP
* Its own bias, and VCTRL held by vforce, so the UP and DN currents can be read at each
* threshold of the drift window. vforce starts at mid-supply and then takes the ladder's levels.
xbd vdd 0 vdd vlod vpred vhid ibd ibldod ibwcd dravik_bias
xrld ibldod ibldod vdd vdd sg13_lv_pmos w=12u l=2u
xrwd ibwcd ibwcd vdd vdd sg13_lv_pmos w=12u l=2u
vup sup 0 0
vupb supb 0 {vdd}
vdn sdn 0 0
vdnb sdnb 0 {vdd}
vicp1 sicp1 0 0
vicp0 sicp0 0 0
vforce vforced 0 {vdd/2}
xdc vdd 0 ibd sup supb sdn sdnb sicp1 sicp0 0 0 0 vlod vpred vhid vforced dravik_cp
cwibd ibd 0 20f

.control
set num_threads=1
setplot const
let iup = vector(12)
let idn = vector(12)
let iref = vector(12)
let icp = vector(4)
let levels = vector(3)
let vhigh = vddc

* DRIFT WINDOW FROM THE LADDER
op
let const.levels[0] = v(vlod)
let const.levels[1] = v(vpred)
let const.levels[2] = v(vhid)
setplot const
let vlo = levels[0]
let vpre = levels[1]
let vhi = levels[2]
print vlo vpre vhi

* UP AND DN CURRENTS AT EVERY SETTING AND LEVEL
let index = 0
foreach code 0 1 2 3
  let bit1 = floor($code/2)*vddc
  let bit0 = ($code - 2*floor($code/2))*vddc
  alter vicp1 dc = $&bit1
  alter vicp0 dc = $&bit0
  foreach level 0 1 2
    let vset = const.levels[$level]
    alter vforce dc = $&vset
    alter vup dc = $&vhigh
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vhigh
    op
    let const.iup[const.index] = i(vforce)
    alter vup dc = 0
    alter vupb dc = $&vhigh
    alter vdn dc = $&vhigh
    alter vdnb dc = 0
    op
    let const.idn[const.index] = -i(vforce)
    let const.index = const.index + 1
  end
end

* CURRENT AT EACH SETTING, VCTRL AT VPRE
setplot const
let index = 0
while index < 4
  let icp[index] = iup[3*index + 1]
  let iref[3*index] = icp[index]
  let iref[3*index + 1] = icp[index]
  let iref[3*index + 2] = icp[index]
  let index = index + 1
end

* WORST MISMATCH
* Each pair is taken against its own setting's UP current at VPRE.
let mismatch = 100*abs(iup - idn)/iref
let mismatch_pct = vecmax(mismatch)
let index = 0
let worst = 0
while index < 12
  if mismatch[index] >= mismatch_pct
    let worst = index
  end
  let index = index + 1
end
let mismatch_setting = floor(worst/3)
let mismatch_level = worst - 3*mismatch_setting
let icp0_ua = icp[0]*1e6
let icp1_ua = icp[1]*1e6
let icp2_ua = icp[2]*1e6
let icp3_ua = icp[3]*1e6
print mismatch_pct
print mismatch_setting
print mismatch_level
print icp0_ua
print icp1_ua
print icp2_ua
print icp3_ua
.endc
.end
