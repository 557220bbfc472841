Dravik output buffer: edges and duty at the far end of the clock spine

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* NODE-2 TAP STAND-IN
* 562.5 MHz with 100 ps edges, through the kit inverter nearest the tap's 1 um output PMOS,
* and the 40 um of wire to the buffer.
vclk clk 0 pwl(0 0 0.1n {vdd} 0.8889n {vdd} 0.9889n 0 1.7778n 0) r=0
xtap pclk clk vdrv 0 sg13g2_inv_1
cwpclk pclk 0 8f

xdut vdd 0 pclk out dravik_outbuf

* CLOCK SPINE
* 1 pF as five sections of 20 Ohm and 200 fF
rs1 out s1 20
cs1 s1 0 200f
rs2 s1 s2 20
cs2 s2 0 200f
rs3 s2 s3 20
cs3 s3 0 200f
rs4 s3 s4 20
cs4 s4 0 200f
rs5 s4 far 20
cs5 far 0 200f

.control
set num_threads=1
tran 2p 24n 0 2p

meas tran vsup_avg avg v(vdd) from=1n to=24n
let v10 = 0.1*vsup_avg
let v50 = 0.5*vsup_avg
let v90 = 0.9*vsup_avg
meas tran trise trig v(far) val=$&v10 rise=6 targ v(far) val=$&v90 rise=6
meas tran tfall trig v(far) val=$&v90 fall=6 targ v(far) val=$&v10 fall=6
meas tran tup6 when v(far)=$&v50 rise=6
meas tran tup10 when v(far)=$&v50 rise=10
meas tran tdown when v(far)=$&v50 fall=1 td=$&tup6
meas tran isup avg i(vsup) from=$&tup6 to=$&tup10

let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let period = (tup10 - tup6)/4
let duty_pct = (tdown - tup6)/period*100
let power_uw = -isup*vsup_avg*1e6
print rise_ps
print fall_ps
print duty_pct
print power_uw
.endc
.end
