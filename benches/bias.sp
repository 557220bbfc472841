Dravik bias: reference currents, ladder taps and start-up

* SUPPLY AND ENABLE
* Both ramp from 0 V with every node discharged (uic), the hardest start.
vsup vdd 0 pwl 0 0 100n {vdd}
ven en 0 pwl 0 0 200n 0 300n {vdd}

xdut vdd 0 en vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias

* RECEIVING DIODES
vmcp vdd scp 0
xdcp ib_cp ib_cp scp scp sg13_lv_pmos w=12u l=2u
vmldo vdd sldo 0
xdldo ib_ldo ib_ldo sldo sldo sg13_lv_pmos w=12u l=2u
vmwc vdd swc 0
xdwc ib_wc ib_wc swc swc sg13_lv_pmos w=12u l=2u

* WIRE LOADS
* 100 um bias lines, as in the core netlist
cwcp ib_cp 0 20f
cwldo ib_ldo 0 20f
cwwc ib_wc 0 20f
cwlo vlo 0 20f
cwpre vpre 0 20f
cwhi vhi 0 20f

* FILTER RESISTOR REPLICA
* Same rppd width and length as the loop filter's 10 kOhm, measured at this corner.
vfilt rf 0 {vdd/2}
xrfilt rf 0 0 rppd w=1u l=38.65u

.control
set num_threads=1
tran 1n 4u uic

meas tran icp_end avg i(vmcp) from=3.5u to=4u
meas tran ildo_end avg i(vmldo) from=3.5u to=4u
meas tran iwc_end avg i(vmwc) from=3.5u to=4u
meas tran vlo_end avg v(vlo) from=3.5u to=4u
meas tran vpre_end avg v(vpre) from=3.5u to=4u
meas tran vhi_end avg v(vhi) from=3.5u to=4u
meas tran ifilt avg i(vfilt) from=3.5u to=4u
meas tran vrf avg v(rf) from=3.5u to=4u
meas tran vsup_end avg v(vdd) from=3.5u to=4u
let rfilt_ohm = vrf/(-ifilt)
let vhalf = vsup_end/2
meas tran ten when v(en)=vhalf rise=1
let ilow = 0.95*icp_end
meas tran tlow when i(vmcp)=ilow rise=last

* FIGURES
let ib_cp_ua = icp_end*1e6
let ib_ldo_ua = ildo_end*1e6
let ib_wc_ua = iwc_end*1e6
let vlo = vlo_end
let vpre = vpre_end
let vhi = vhi_end
let icp_r_mv = 0.9*icp_end*rfilt_ohm*1e3
let start_us = (tlow-ten)*1e6
print ib_cp_ua
print ib_ldo_ua
print ib_wc_ua
print vlo
print vpre
print vhi
print icp_r_mv
print start_us
.endc
.end
