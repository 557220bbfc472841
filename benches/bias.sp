Dravik bias: reference currents, ladder taps and start-up

.csparam vddc={vdd}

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
* Setting 0 with the detector's outputs idle and PRESET low, each from a kit inverter, and
* VCTRL on the core's filter.
xtlow low vdd vdd 0 sg13g2_inv_1
xthigh high 0 vdd 0 sg13g2_inv_1
xcp vdd 0 ib_cp low high low high low low low low low vlo vpre vhi vctrl dravik_cp
xlpfc vctrl 0 dravik_lpf

* REGULATOR
* EN_LDO stays low, since the logic raises it only 2.56 us after EN.
xldo vdd 0 low ib_ldo vctrl vreg dravik_ldo

* WINDOW COMPARATORS' RECEIVING DIODE
vmwc vdd swc 0
xdwc ib_wc ib_wc swc swc sg13_lv_pmos w=12u l=2u

* WIRE LOADS
* as in the core netlist
cwen en 0 20f
cwref ref 0 20f
cwcp ib_cp 0 20f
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
* A second bias feeds the pump, with VCTRL held by vhold at the ladder's VPRE, so the output
* current can be read at each setting.
vsups vdds 0 {vdd}
xbs vdds 0 vdds vlos vpres vhis ibs ibldos ibwcs dravik_bias
xrls ibldos ibldos vdds vdds sg13_lv_pmos w=12u l=2u
xrws ibwcs ibwcs vdds vdds sg13_lv_pmos w=12u l=2u
vup sup 0 {vdd}
vupb supb 0 0
vdn sdn 0 0
vdnb sdnb 0 {vdd}
vicp1 sicp1 0 0
vicp0 sicp0 0 0
vhold vctrls 0 {vdd/2}
xcps vdds 0 ibs sup supb sdn sdnb sicp1 sicp0 0 0 0 vlos vpres vhis vctrls dravik_cp
cwibs ibs 0 20f

* FILTER
vac top 0 dc 0 ac 1
xlpf top 0 dravik_lpf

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
let vset = 0
let sourced = 0
let sunk = 0
let icpr = vector(4)
ac lin 1 100meg 100meg
let const.rfilt = 1/real(-i(vac))
setplot const
let rfilt_ohm = rfilt
print rfilt_ohm

* PUMP CURRENT AT EACH SETTING
* Mean of UP and DN into VPRE, referred to 9 uA by the setting's design current in the ICP
* table. The figure is the setting farthest from the 90 mV design value.
op
let const.vset = v(vpres)
setplot const
alter vhold dc = $&vset
compose design values 3.65854e-06 4.39024e-06 5.36585e-06 6.58537e-06
let reference = 9e-6
let vhigh = vddc
foreach code 0 1 2 3
  let bit1 = floor($code/2)*vhigh
  let bit0 = ($code - 2*floor($code/2))*vhigh
  alter vicp1 dc = $&bit1
  alter vicp0 dc = $&bit0
  alter vup dc = $&vhigh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vhigh
  op
  let const.sourced = i(vhold)
  alter vup dc = 0
  alter vupb dc = $&vhigh
  alter vdn dc = $&vhigh
  alter vdnb dc = 0
  op
  let const.sunk = -i(vhold)
  setplot const
  let icpr[$code] = (sourced + sunk)/2*rfilt*reference/design[$code]
end

* FARTHEST FROM THE DESIGN VALUE
let target = 90e-3
let icp_r_mv = 1e3*icpr[0]
foreach code 1 2 3
  if abs(icpr[$code] - target) > abs(icp_r_mv/1e3 - target)
    let icp_r_mv = 1e3*icpr[$code]
  end
end
let icp_r0_mv = 1e3*icpr[0]
let icp_r1_mv = 1e3*icpr[1]
let icp_r2_mv = 1e3*icpr[2]
let icp_r3_mv = 1e3*icpr[3]
print icp_r0_mv
print icp_r1_mv
print icp_r2_mv
print icp_r3_mv
print icp_r_mv
.endc
.end
