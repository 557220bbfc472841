Dravik charge pump: preset held against a running pump

.csparam vddc={vdd}

vsup vdd 0 {vdd}

* PRESET PUMP
* PRESET and HOLD are high while REF runs at 50 MHz and DIV at 44 MHz. Clocks and selects
* come through kit inverters, so the select sources hold the inverted code.
xbt vdd 0 vdd vlo vpre vhi ibt ibldot ibwct dravik_bias
xrlt ibldot ibldot vdd vdd sg13_lv_pmos w=12u l=2u
xrwt ibwct ibwct vdd vdd sg13_lv_pmos w=12u l=2u
vrefs refs 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
vdivs divs 0 pulse({vdd} 0 7n 100p 100p 11.264n 22.727n)
xdref ref refs vdd 0 sg13g2_inv_1
xddiv div divs vdd 0 sg13g2_inv_1
vsel1s sel1s 0 {vdd}
vsel0s sel0s 0 {vdd}
xdsel1 sel1 sel1s vdd 0 sg13g2_inv_1
xdsel0 sel0 sel0s vdd 0 sg13g2_inv_1
xpfd vdd 0 ref div vdd up upb dn dnb dravik_pfd
xcpt vdd 0 ibt up upb dn dnb 0 vdd vdd sel1 sel0 vlo vpre vhi vctrl dravik_cp
xlpf vctrl 0 dravik_lpf

* WIRE LOADS
* as in the core netlist
cwref ref 0 12f
cwdiv div 0 12f
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
cwibt ibt 0 20f
cwvctrl vctrl 0 16f
cwvlo vlo 0 20f
cwvpre vpre 0 20f
cwvhi vhi 0 20f

.control
set num_threads=1
setplot const
let perr = vector(3)
let index = 0

* PRESET WITH THE PUMP HELD
* Each run starts from the operating point with the code applied, which is the settled preset,
* and reads how far the running clocks move VCTRL over 0.5 us from 0.1 us on. REF and DIV
* repeat their relative phase every 0.5 us (25 and 22 periods), so the window sees each
* alignment once. The clock edges set the time step, and a 10 ns limit between them gives the
* 1 ns limit's figures.
foreach code 0 1 2
  let bit1 = (1 - floor($code/2))*vddc
  let bit0 = (1 - ($code - 2*floor($code/2)))*vddc
  alter vsel1s dc = $&bit1
  alter vsel0s dc = $&bit0
  tran 1n 0.6u 0 10n
  if $code = 0
    let err = abs(v(vctrl) - v(vlo))
  end
  if $code = 1
    let err = abs(v(vctrl) - v(vpre))
  end
  if $code = 2
    let err = abs(v(vctrl) - v(vhi))
  end
  meas tran emax max err from=0.1u to=0.6u
  let const.perr[const.index] = emax
  let const.index = const.index + 1
end

setplot const
let preset_err_mv = 1e3*vecmax(perr)
let preset_lo_mv = 1e3*perr[0]
let preset_pre_mv = 1e3*perr[1]
let preset_hi_mv = 1e3*perr[2]
print preset_err_mv
print preset_lo_mv
print preset_pre_mv
print preset_hi_mv
.endc
.end
