Dravik regulator: loop response, noise and dropout into the ring load

.param iring=2m iring_peak=3m rring=150 cring=3p vring=0.933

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
* The ring draws iring at VREG = 0.933 V and its current rises about 6.7 mA/V there, so it
* is a noiseless 150 Ohm to a fixed level, in parallel with its own supply capacitance.
vring rth 0 {vring - iring*rring}
rring vreg rth {rring} noisy=0
cring vreg 0 {cring}

* DROPOUT COPY
* A second regulator on the other 10 uA sink carries the peak ring current. Dropout is
* VDD - VREG where VREG falls 20 mV short of 4/3 of a rising VCTRL.
vctl2 ctl2 0 {0.583*vdd}
xdrop vdd 0 vdd ib_wc ctl2 vreg2 dravik_ldo
iring2 vreg2 0 {iring_peak}
cring2 vreg2 0 {cring}

.control
set num_threads=1
set units=degrees

* GAIN
op
let ldo_gain = v(vreg)/v(ctl)
print ldo_gain

* LOOP RESPONSE
* The OTA compares VCTRL with the divider tap, so the loop gain is TAP / (VCTRL - TAP) and
* no break is needed. The bandwidth is taken against the low-frequency gain of 4/3.
ac dec 100 10k 10G
let hcl = v(vreg)/v(ctl)
let hdb = db(hcl)
let gloop = v(xdut.tap)/(v(ctl)-v(xdut.tap))
let gdb = db(gloop)
let gph = cph(gloop)
let hnorm = hdb - hdb[0]
meas ac bw3 when hnorm=-3 fall=1
meas ac fcross when gdb=0 fall=1
meas ac phcross find gph at=fcross
meas ac peak_db max hnorm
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
dc vctl2 0.5 1.0 1m
let gap = 4/3*v(ctl2) - v(vreg2)
meas dc vdrop find v(vreg2) when gap=0.02 rise=1
meas dc vsup_dc find v(vdd) at=0.7
let dropout_mv = (vsup_dc - vdrop)*1e3
print dropout_mv
.endc
.end
