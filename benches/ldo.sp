Dravik regulator: loop response, noise and dropout into the ring's own load

.param ftest=50meg vtest=10m

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 vdd vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias
xdcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=12u l=2u

* REGULATOR UNDER TEST
* VCTRL and the load are set in the run, from the ladder and the ring copies.
vctl ctl 0 dc 0 ac 1
xdut vdd 0 vdd ib_ldo ctl vreg dravik_ldo
cwreg vreg 0 20f
vring rth 0 0
rring vreg rth 1k noisy=0
cring vreg 0 1p

* RING COPIES
* Each copy runs a ring on its own regulator and bias, with a small tone on VCTRL for the ring's
* admittance. Copy a sits at band 0 with VCTRL at VLO (lightest current), copy b at band 63 with
* VCTRL at VHI (heaviest).
xbiasa vdd 0 vdd vloa vprea vhia ib_cpa ib_ldoa ib_wca dravik_bias
xdcpa ib_cpa ib_cpa vdd vdd sg13_lv_pmos w=12u l=2u
xdwca ib_wca ib_wca vdd vdd sg13_lv_pmos w=12u l=2u
vtsta ctla vloa sin(0 {vtest} {ftest})
xldoa vdd 0 vdd ib_ldoa ctla vrega dravik_ldo
cwrega vrega 0 20f
vmra vrega rsa 0
xringa rsa vdd 0 ba5 ba4 ba3 ba2 ba1 ba0 pa0 pa90 pa180 pa270 pclka dravik_ring
xba5 ba5 vdd vdd 0 sg13g2_inv_1
xba4 ba4 vdd vdd 0 sg13g2_inv_1
xba3 ba3 vdd vdd 0 sg13g2_inv_1
xba2 ba2 vdd vdd 0 sg13g2_inv_1
xba1 ba1 vdd vdd 0 sg13g2_inv_1
xba0 ba0 vdd vdd 0 sg13g2_inv_1

xbiasb vdd 0 vdd vlob vpreb vhib ib_cpb ib_ldob ib_wcb dravik_bias
xdcpb ib_cpb ib_cpb vdd vdd sg13_lv_pmos w=12u l=2u
xdwcb ib_wcb ib_wcb vdd vdd sg13_lv_pmos w=12u l=2u
vtstb ctlb vhib sin(0 {vtest} {ftest})
xldob vdd 0 vdd ib_ldob ctlb vregb dravik_ldo
cwregb vregb 0 20f
vmrb vregb rsb 0
xringb rsb vdd 0 bb5 bb4 bb3 bb2 bb1 bb0 pb0 pb90 pb180 pb270 pclkb dravik_ring
xbb5 bb5 0 vdd 0 sg13g2_inv_1
xbb4 bb4 0 vdd 0 sg13g2_inv_1
xbb3 bb3 0 vdd 0 sg13g2_inv_1
xbb2 bb2 0 vdd 0 sg13g2_inv_1
xbb1 bb1 0 vdd 0 sg13g2_inv_1
xbb0 bb0 0 vdd 0 sg13g2_inv_1

* TAP LOADS
* 40 um to the selector, and a gate of it
cwpa0 pa0 0 8f
cwpa90 pa90 0 8f
cwpa180 pa180 0 8f
cwpa270 pa270 0 8f
xlpa0 lpa0 pa0 vdd 0 sg13g2_inv_1
xlpa90 lpa90 pa90 vdd 0 sg13g2_inv_1
xlpa180 lpa180 pa180 vdd 0 sg13g2_inv_1
xlpa270 lpa270 pa270 vdd 0 sg13g2_inv_1
cwpb0 pb0 0 8f
cwpb90 pb90 0 8f
cwpb180 pb180 0 8f
cwpb270 pb270 0 8f
xlpb0 lpb0 pb0 vdd 0 sg13g2_inv_1
xlpb90 lpb90 pb90 vdd 0 sg13g2_inv_1
xlpb180 lpb180 pb180 vdd 0 sg13g2_inv_1
xlpb270 lpb270 pb270 vdd 0 sg13g2_inv_1

* Both rings start with each pair split, since from every node at 0 V a ring can rest in its
* common-mode state for 40 ns (band 0 at ss and -40 C).
.ic v(xringa.n1)=0 v(xringa.n2)=0.8 v(xringa.n3)=0 v(xringa.n4)=0.8
+ v(xringa.n1b)=0.8 v(xringa.n2b)=0 v(xringa.n3b)=0.8 v(xringa.n4b)=0
+ v(xringb.n1)=0 v(xringb.n2)=0.8 v(xringb.n3)=0 v(xringb.n4)=0.8
+ v(xringb.n1b)=0.8 v(xringb.n2b)=0 v(xringb.n3b)=0.8 v(xringb.n4b)=0

* DROPOUT COPY
* A third regulator on the other 10 uA sink carries the heavier copy's measured current.
vctl2 ctl2 0 0
xdrop vdd 0 vdd ib_wc ctl2 vreg2 dravik_ldo
cwreg2 vreg2 0 20f
iring2 vreg2 0 1m

.control
set num_threads=1
* Vectors made before the first analysis are seen from every later one.
let vlo_v = 0
let vhi_v = 0
let vsup_v = 0
let ring_light = 0
let vreg_light = 0
let g_light = 0
let c_light = 0
let ring_heavy = 0
let vreg_heavy = 0
let g_heavy = 0
let c_heavy = 0
let ldo_gain = 0
let ftest = 0
let bw_light_mhz = 0
let pm_light_deg = 0
let noise_light_nv = 0
let bw_heavy_mhz = 0
let pm_heavy_deg = 0
let noise_heavy_nv = 0
let tone_light = 0
let tone_heavy = 0

* WINDOW LEVELS
op
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vsup_v = v(vdd)
let tone = @vtsta[sin]
let ftest = tone[2]
print vlo_v vhi_v

* RING CURRENT AND ADMITTANCE
* Two tone periods after 20 ns of start, under a Hann window so that the ring's own ripple does
* not leak into the tone. The tone's phasors give the admittance Y = G + jwC, and the means give
* the ring's operating current and supply. By 20 ns both copies run and their regulators have
* settled. Under a 20 ps step limit this window reads both capacitances 0.5 % below a window
* from 60 ns and the other terms within 0.1 %.
tran 20p 60n 0 40p
let wt = 2*pi*ftest*time
let hann = 1 - cos(2*pi*ftest*(time - 20e-9)/2)
let ia = i(vmra)
let ib = i(vmrb)
let ias = ia*hann*sin(wt)
let iac = ia*hann*cos(wt)
let vas = v(vrega)*hann*sin(wt)
let vac = v(vrega)*hann*cos(wt)
let ibs = ib*hann*sin(wt)
let ibc = ib*hann*cos(wt)
let vbs = v(vregb)*hann*sin(wt)
let vbc = v(vregb)*hann*cos(wt)
let cas = v(ctla)*hann*sin(wt)
let cac = v(ctla)*hann*cos(wt)
let cbs = v(ctlb)*hann*sin(wt)
let cbc = v(ctlb)*hann*cos(wt)
meas tran ima avg ia from=20n to=60n
meas tran vma avg v(vrega) from=20n to=60n
meas tran imb avg ib from=20n to=60n
meas tran vmb avg v(vregb) from=20n to=60n
meas tran pias integ ias from=20n to=60n
meas tran piac integ iac from=20n to=60n
meas tran pvas integ vas from=20n to=60n
meas tran pvac integ vac from=20n to=60n
meas tran pibs integ ibs from=20n to=60n
meas tran pibc integ ibc from=20n to=60n
meas tran pvbs integ vbs from=20n to=60n
meas tran pvbc integ vbc from=20n to=60n
meas tran pcas integ cas from=20n to=60n
meas tran pcac integ cac from=20n to=60n
meas tran pcbs integ cbs from=20n to=60n
meas tran pcbc integ cbc from=20n to=60n
let va2 = pvas^2 + pvac^2
let vb2 = pvbs^2 + pvbc^2
let ring_light = ima
let vreg_light = vma
let ring_heavy = imb
let vreg_heavy = vmb
let g_light = (pias*pvas + piac*pvac)/va2
let g_heavy = (pibs*pvbs + pibc*pvbc)/vb2
let c_light = (piac*pvas - pias*pvac)/va2/(2*pi*ftest)
let c_heavy = (pibc*pvbs - pibs*pvbc)/vb2/(2*pi*ftest)
let tone_light = sqrt(va2/(pcas^2 + pcac^2))
let tone_heavy = sqrt(vb2/(pcbs^2 + pcbc^2))
let ring_light_ma = ring_light*1e3
let ring_heavy_ma = ring_heavy*1e3
let ring_light_kohm = 1e-3/g_light
let ring_heavy_kohm = 1e-3/g_heavy
let ring_light_pf = c_light*1e12
let ring_heavy_pf = c_heavy*1e12
print ring_light_ma ring_light_kohm ring_light_pf vreg_light tone_light
print ring_heavy_ma ring_heavy_kohm ring_heavy_pf vreg_heavy tone_heavy

* LIGHTEST LOAD
set units=degrees
* The OTA compares VCTRL with the divider tap, so the loop gain is TAP / (VCTRL - TAP) and
* no break is needed. The bandwidth is taken against the low-frequency gain.
alter vctl dc = vlo_v
alter rring = 1/g_light
alter vring dc = vreg_light - ring_light/g_light
alter cring = c_light
op
let gain_light = v(vreg)/v(ctl)
let load_light_ma = (v(vreg) - v(rth))*g_light*1e3
print gain_light load_light_ma
ac dec 100 10k 10G
let hmag = mag(v(vreg)/v(ctl))
let hdb = db(v(vreg)/v(ctl))
let hnorm = hdb - hdb[0]
let gloop = v(xdut.tap)/(v(ctl)-v(xdut.tap))
let gdb = db(gloop)
let gph = cph(gloop)
meas ac model_light find hmag at=ftest
meas ac bw_light when hnorm=-3 fall=1
meas ac fcross_light when gdb=0 fall=1
meas ac phcross_light find gph at=fcross_light
let bw_light_mhz = bw_light/1e6
let pm_light_deg = 180 + phcross_light
print bw_light_mhz pm_light_deg
noise v(vreg) vctl lin 1 10k 10k
let noise_light_nv = onoise_spectrum*1e9
print noise_light_nv

* HEAVIEST LOAD
alter vctl dc = vhi_v
alter rring = 1/g_heavy
alter vring dc = vreg_heavy - ring_heavy/g_heavy
alter cring = c_heavy
op
let ldo_gain = v(vreg)/v(ctl)
let load_heavy_ma = (v(vreg) - v(rth))*g_heavy*1e3
print ldo_gain load_heavy_ma
ac dec 100 10k 10G
let hmag = mag(v(vreg)/v(ctl))
let hdb = db(v(vreg)/v(ctl))
let hnorm = hdb - hdb[0]
let gloop = v(xdut.tap)/(v(ctl)-v(xdut.tap))
let gdb = db(gloop)
let gph = cph(gloop)
meas ac model_heavy find hmag at=ftest
meas ac bw_heavy when hnorm=-3 fall=1
meas ac fcross_heavy when gdb=0 fall=1
meas ac phcross_heavy find gph at=fcross_heavy
let bw_heavy_mhz = bw_heavy/1e6
let pm_heavy_deg = 180 + phcross_heavy
print bw_heavy_mhz pm_heavy_deg
* One sweep gives the density at 10 kHz, its first point, and at 1 MHz, its 41st, and the total.
* The total lands in a plot of its own, after the spectrum's.
noise v(vreg) vctl dec 20 10k 25meg 1
let noise_eq_nv = onoise_total/sqrt(25e6-10e3)*1e9
print noise_eq_nv
setplot previous
let noise_heavy_nv = onoise_spectrum[0]*1e9
let noise_nv = onoise_spectrum[40]*1e9
print noise_nv
print noise_heavy_nv

* FIGURES
let ldo_bw_mhz = bw_heavy_mhz
if bw_light_mhz < bw_heavy_mhz
  let ldo_bw_mhz = bw_light_mhz
end
let ldo_pm_deg = pm_heavy_deg
if pm_light_deg < pm_heavy_deg
  let ldo_pm_deg = pm_light_deg
end
let noise_10k_nv = noise_heavy_nv
if noise_light_nv > noise_heavy_nv
  let noise_10k_nv = noise_light_nv
end
print ldo_bw_mhz ldo_pm_deg noise_10k_nv

* DROPOUT AT THE HEAVIEST CURRENT
* Dropout is VDD - VREG where VREG falls 20 mV short of the measured gain times a rising VCTRL.
alter iring2 dc = ring_heavy
dc vctl2 0.5 1.0 2m
let gap = ldo_gain*v(ctl2) - v(vreg2)
meas dc vdrop find v(vreg2) when gap=0.02 rise=1
let dropout_mv = (vsup_v - vdrop)*1e3
print dropout_mv
.endc
.end
