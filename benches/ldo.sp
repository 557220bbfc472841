Dravik regulator: loop response, noise and dropout into the ring load

.param iring=1.5m iring_peak=2m rring=200 cring=2p

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xdcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=12u l=2u

* REGULATOR UNDER TEST
* The filter holds VCTRL at VPRE in lock, so the control comes from a source there.
vctl ctl 0 dc {0.583*vdd} ac 1
xdut vdd 0 vdd ib_ldo ctl vreg dravik_ldo
cwreg vreg 0 20f

* RING LOAD
* The ring draws iring at 0.70 V and its supply current rises about 4.8 mA/V there
* (I = C V f, with 1.8 % of frequency per 10 mV), so it is a noiseless 200 Ohm to a
* fixed level, in parallel with its own supply capacitance.
vring rth 0 {0.70 - iring*rring}
rring vreg rth {rring} noisy=0
cring vreg 0 {cring}

* DROPOUT COPY
* A second regulator on the other 10 uA sink carries the peak ring current. Dropout is
* VDD - VREG where VREG falls 20 mV short of a rising VCTRL.
vctl2 ctl2 0 {0.583*vdd}
xdrop vdd 0 vdd ib_wc ctl2 vreg2 dravik_ldo
iring2 vreg2 0 {iring_peak}
cring2 vreg2 0 {cring}

.control
set num_threads=1
set units=degrees

* LOOP RESPONSE
* In a unity-gain follower the loop gain is VREG / (VCTRL - VREG), so no break is needed.
ac dec 100 10k 10G
let hcl = v(vreg)/v(ctl)
let hdb = db(hcl)
let gloop = v(vreg)/(v(ctl)-v(vreg))
let gdb = db(gloop)
let gph = cph(gloop)
meas ac bw3 when hdb=-3 fall=1
meas ac fcross when gdb=0 fall=1
meas ac phcross find gph at=fcross
meas ac peak_db max hdb
let ldo_bw_mhz = bw3/1e6
let ldo_pm_deg = 180 + phcross
print ldo_bw_mhz
print ldo_pm_deg

* NOISE AT VREG
noise v(vreg) vctl lin 1 1meg 1meg
let noise_nv = onoise_spectrum*1e9
print noise_nv
noise v(vreg) vctl lin 1 10k 10k
let noise_10k_nv = onoise_spectrum*1e9
print noise_10k_nv
noise v(vreg) vctl dec 20 10k 25meg 1
let noise_eq_nv = onoise_total/sqrt(25e6-10e3)*1e9
print noise_eq_nv

* DROPOUT AT PEAK CURRENT
dc vctl2 0.5 1.3 2m
let gap = v(ctl2) - v(vreg2)
meas dc vdrop find v(vreg2) when gap=0.02 rise=1
meas dc vsup_dc find v(vdd) at=0.7
let dropout_mv = (vsup_dc - vdrop)*1e3
print dropout_mv
.endc
.end
