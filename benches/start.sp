Dravik start of the regulator: VCTRL from 0 V to VPRE after EN_LDO

* SUPPLY AND CONTROLS
* The logic's state in PRESET: EN high since the bias period, PRESET high, the selects on VPRE,
* setting 1 and the detector's outputs idle, each from a kit inverter. EN_LDO rises at 1 ns.
vsup vdd 0 {vdd}
xtlow low vdd vdd 0 sg13g2_inv_1
xthigh high 0 vdd 0 sg13g2_inv_1
vens ens 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xden en_ldo ens vdd 0 sg13g2_inv_1

* BIAS, PUMP AND FILTER
xbias vdd 0 high vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xcp vdd 0 ib_cp ibt low high low high low high high low high vlo vpre vhi vctrl dravik_cp
xlpf vctrl 0 dravik_lpf

* REGULATOR, PUMP BIAS AND RING LOAD
* The ring's load is a resistor that draws the current of the ring copy below with VCTRL at VPRE.
xldo vdd 0 en_ldo ib_ldo vctrl vreg dravik_ldo
xicp vreg 0 ibt dravik_icpbias
rring vreg 0 1k

* VCTRL FROM 0 V
* The operating point holds VCTRL and C1 at 0 V and the transient releases them as EN_LDO
* rises, so the bias is up and VCTRL starts at 0 V. The preset buffer, which tries to pull VCTRL
* up, starts saturated, as it would be with VCTRL at 0 V.
.ic v(vctrl)=0 v(xlpf.nz)=0

* RING COPY
* The ring at band 32, where the search starts, on its own regulator fed from IB_WC, which also
* stands for the comparators' receiving diode. It runs only in its own transient and is disabled
* for the start.
ven venc 0 {vdd}
vcopy ctlc 0 {vdd/2}
xldoc vdd 0 venc ib_wc ctlc vregc dravik_ldo
cwregc vregc 0 20f
vmrc vregc rsc 0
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

* WIRE LOADS
* as in the core netlist
cwen en_ldo 0 20f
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

.control
set num_threads=1
let vhigh = 0
let level = 0
let iring = 0
let vring = 0

* RING CURRENT AT VPRE
* The mean over the 20 ns after 20 ns of start, each pair of the ring split at the start.
op
let const.vhigh = v(vdd)
let const.level = v(vpre)
setplot const
alter vcopy dc = $&level
tran 20p 40n 0 40p
meas tran ringi avg i(vmrc) from=20n to=40n
meas tran ringv avg v(vregc) from=20n to=40n
let const.iring = ringi
let const.vring = ringv
setplot const
let rload = vring/iring
alter rring = $&rload
alter ven dc = 0
let ring_ma = iring*1e3
print ring_ma

* START
tran 2n 10.1u 0 10n

* SETTLING
* VCTRL is timed to its last exit from a band of 0.5 % of the window about the ladder's VPRE,
* all three levels read over the last 0.5 us. A VCTRL still outside the band then leaves the
* figure unprinted.
meas tran vlo_end avg v(vlo) from=9.6u to=10.1u
meas tran vpre_end avg v(vpre) from=9.6u to=10.1u
meas tran vhi_end avg v(vhi) from=9.6u to=10.1u
meas tran vreg_end avg v(vreg) from=9.6u to=10.1u
let vh = vhigh/2
meas tran ten when v(en_ldo)=vh rise=1
let band = 0.005*(vhi_end - vlo_end)
let outside = abs(v(vctrl) - vpre_end) gt band
meas tran late max outside from=9.6u to=10.1u
meas tran tsettle when outside=0.5 fall=last
let window_mv = (vhi_end - vlo_end)*1e3
let band_mv = band*1e3
print window_mv band_mv vreg_end
if late < 0.5
  let vctrl_start_us = (tsettle - ten)*1e6
  print vctrl_start_us
else
  echo VCTRL is still outside the band at the end of the run
end
.endc
.end
