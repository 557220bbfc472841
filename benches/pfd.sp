Dravik detector: reset pulse, dead zone and hold

* SUPPLIES
* The detector and the pump have their own sources so that each one's power can be read.
vsup vdd 0 {vdd}
vpfd vddpfd 0 {vdd}
vcp vddcp 0 {vdd}

* REFERENCE, DIVIDER AND HOLD
* 100 ps source edges through kit inverters, which invert them. REF rises every 20 ns from 2 ns.
* DIV rises with REF at 2 and 22 ns, 20 ps after it at 42 ns and 3 ns after it at 62 ns.
* HOLD rises at 50 ns, between the last two pairs of edges.
vrefs refs 0 pulse({vdd} 0 2n 100p 100p 9.9n 20n)
vdivs divs 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd}
+ 42.02n {vdd} 42.12n 0 52n 0 52.1n {vdd} 65n {vdd} 65.1n 0)
vholds holds 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xdref ref refs vdd 0 sg13g2_inv_1
xddiv div divs vdd 0 sg13g2_inv_1
xdhold hold holds vdd 0 sg13g2_inv_1

xdut vddpfd 0 ref div hold up upb dn dnb dravik_pfd

* LOAD: BIAS, PUMP AT ICP 1 AND FILTER
* The pump's legs copy IBT from the pump bias on VREG, and the regulator follows VCTRL.
xbias vdd 0 vdd vlo vpre vhi ibcp ibldo ibwc dravik_bias
xdwc ibwc ibwc vdd vdd sg13_lv_pmos w=12u l=2u
xcp vddcp 0 ibcp ibt up upb dn dnb 0 vddcp preset 0 vddcp vlo vpre vhi vctrl dravik_cp
xlpf vctrl 0 dravik_lpf
xldo vdd 0 vdd ibldo vctrl vreg dravik_ldo
xicp vreg 0 ibt dravik_icpbias

* RING
* The ring itself loads VREG, at band 32 with its taps loaded as in the core, each pair split at
* the start so that it runs from the first nanosecond.
xring vreg vdd 0 b5 b4 b3 b2 b1 b0 p0 p90 p180 p270 pclk dravik_ring
xb5 b5 0 vdd 0 sg13g2_inv_1
xb4 b4 vdd vdd 0 sg13g2_inv_1
xb3 b3 vdd vdd 0 sg13g2_inv_1
xb2 b2 vdd vdd 0 sg13g2_inv_1
xb1 b1 vdd vdd 0 sg13g2_inv_1
xb0 b0 vdd vdd 0 sg13g2_inv_1
xlp0 lp0 p0 vdd 0 sg13g2_inv_1
xlp90 lp90 p90 vdd 0 sg13g2_inv_1
xlp180 lp180 p180 vdd 0 sg13g2_inv_1
xlp270 lp270 p270 vdd 0 sg13g2_inv_1
.ic v(xring.n1)=0 v(xring.n2)=0.8 v(xring.n3)=0 v(xring.n4)=0.8
+ v(xring.n1b)=0.8 v(xring.n2b)=0 v(xring.n3b)=0.8 v(xring.n4b)=0

* PRESET
* VCTRL starts on the bias's VPRE through the pump's own preset, released before the first edges.
vprs prs 0 pwl(0 0 1n 0 1.1n {vdd})
xdprs preset prs vdd 0 sg13g2_inv_1

* WIRE LOADS
* as in the core netlist
cwref ref 0 12f
cwdiv div 0 12f
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
cwib ibcp 0 20f
cwibt ibt 0 20f
cwldo ibldo 0 20f
cwvctrl vctrl 0 16f
cwvreg vreg 0 20f
cwp0 p0 0 8f
cwp90 p90 0 8f
cwp180 p180 0 8f
cwp270 p270 0 8f
cwpclk pclk 0 8f

.control
set num_threads=1
* meas finds vh only if it exists before the first analysis
let vh = 0.6

* ONE RUN FOR THE THREE CASES
* The flip-flops may power up either way, so the first pair of edges only clears them.
tran 20p 70n
let vh = v(vdd)[0]/2

* IN PHASE
meas tran tur when v(up)=vh rise=1 from=20n
meas tran tuf when v(up)=vh fall=1 from=20n
meas tran tdr when v(dn)=vh rise=1 from=20n
meas tran tdf when v(dn)=vh fall=1 from=20n
meas tran tubf when v(upb)=vh fall=1 from=20n
meas tran tdbf when v(dnb)=vh fall=1 from=20n
meas tran ipfd avg i(vpfd) from=20n to=40n
meas tran icp avg i(vcp) from=20n to=40n
let up0_ps = (tuf - tur)*1e12
let dn0_ps = (tdf - tdr)*1e12
* The shorter pulse must outlast the pump's switch turn-on, and the longer must stay short.
let reset_min_ps = up0_ps
let reset_max_ps = dn0_ps
if dn0_ps < up0_ps
  let reset_min_ps = dn0_ps
  let reset_max_ps = up0_ps
end
let up_skew_ps = (tubf - tur)*1e12
let dn_skew_ps = (tdbf - tdr)*1e12
let pfd_power_uw = -ipfd*vh*2e6
let cp_power_uw = -icp*vh*2e6
print reset_min_ps
print reset_max_ps
print up0_ps
print dn0_ps
print up_skew_ps
print dn_skew_ps
print pfd_power_uw
print cp_power_uw

* DIV 20 PS LATE
meas tran tur20 when v(up)=vh rise=1 from=40n
meas tran tuf20 when v(up)=vh fall=1 from=40n
meas tran tdr20 when v(dn)=vh rise=1 from=40n
meas tran tdf20 when v(dn)=vh fall=1 from=40n
let up20_ps = (tuf20 - tur20)*1e12
let dn20_ps = (tdf20 - tdr20)*1e12
let gain20_ps = up20_ps - dn20_ps
print up20_ps
print dn20_ps
print gain20_ps

* HOLD WITH 3 NS OF PHASE ERROR
meas tran upmax max v(up) from=52n to=70n
meas tran dnmax max v(dn) from=52n to=70n
let hold_out_mv = 1e3*max(upmax, dnmax)
print hold_out_mv
.endc
.end
