Dravik window comparators: trip points and decision time

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xdcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=12u l=2u
xdldo ib_ldo ib_ldo vdd vdd sg13_lv_pmos w=12u l=2u

* CLOCK
* One decision every 20 ns instead of one in 16 REF cycles, so the sweep stays short. The
* precharge needs well under the 10 ns low phase, so each decision starts from the same state.
vclks clks 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xdclk clk clks vdd 0 sg13g2_inv_1
cwclk clk 0 20f

* CONTROL SWEEPS
* Each copy sees VCTRL swept 6 mV either side of one threshold, up and back down in 1 mV per
* decision. Copy h finds the trip of HI about VHI, copy l that of LO about VLO.
vswh ctlh vhi pwl(0 -6m 40n -6m 280n 6m 520n -6m)
vswl ctll vlo pwl(0 -6m 40n -6m 280n 6m 520n -6m)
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
* A flip-flop of the logic on each output that moves. It samples on the fall of CLK, half a
* reference period after the rise, which is when HI and LO must be valid.
xclkb clkb clk vdd 0 sg13g2_inv_1
xfh fqh fqbh clkb hih vdd vdd 0 sg13g2_dfrbp_1
xfl fql fqbl clkb lol vdd vdd 0 sg13g2_dfrbp_1

* Tighter truncation error: at the default, the first decision at tt and -40 C and two mismatch
* samples at 125 C stopped on a time step too small, and gear did not cure it.
.options trtol=1

.control
set num_threads=1
* meas finds vh only if it exists before the first analysis
let vh = 0.6

tran 50p 530n 0 0.5n
let vh = v(vdd)[0]/2

* DECISIONS AT THE TRIP
* The latch may power up either way, so edges are taken after the first two clocks. The sampled
* outputs give the decision that moved each output, and the output's last crossing before its
* sample gives the decision time, past any glitch of a slow decision. Each trip is the sweep's
* value at that clock edge. Going up it lies just past the trip point and going down just short
* of it, so the two average out the sweep's step.
meas tran qhr when v(fqh)=vh rise=1 from=30n
meas tran qhf when v(fqh)=vh fall=1 from=30n
meas tran qlf when v(fql)=vh fall=1 from=30n
meas tran qlr when v(fql)=vh rise=1 from=30n
meas tran shr when v(clkb)=vh rise=last to=qhr
meas tran shf when v(clkb)=vh rise=last to=qhf
meas tran slf when v(clkb)=vh rise=last to=qlf
meas tran slr when v(clkb)=vh rise=last to=qlr
meas tran chr when v(clk)=vh rise=last to=shr
meas tran chf when v(clk)=vh rise=last to=shf
meas tran clf when v(clk)=vh rise=last to=slf
meas tran clr when v(clk)=vh rise=last to=slr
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
