.subckt dravik_ldo VDD VSS EN IB VCTRL VREG

* ENABLE
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; logic only
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; logic only

* BIAS
XMBD IB IB VDD VDD sg13_lv_pmos w=12u l=2u  ; receiving diode for IB_LDO
XMBM NB IB VDD VDD sg13_lv_pmos w=12u l=2u  ; 1:1 copy
XMBN NB NB VSS VSS sg13_lv_nmos w=4u l=2u  ; unit NMOS diode
XMBT TS NB VSS VSS sg13_lv_nmos w=4u l=2u m=30  ; 300 uA tail sets the input noise
XMBR PB NB VSS VSS sg13_lv_nmos w=4u l=2u m=2  ; 20 uA into the source reference
XMSR PB PB SR VDD sg13_lv_pmos w=4u l=0.5u  ; reference for the top sources
XRSR VDD SR VSS rppd w=1u l=19u  ; 5 kOhm, same 0.1 V drop as the sources
XMBC VCP NB VSS VSS sg13_lv_nmos w=4u l=2u  ; 10 uA for the PMOS cascode bias
XMPC PC PC VDD VDD sg13_lv_pmos w=4u l=0.25u  ; tracks the cascode Vsg at a tenth of its current
XRPC PC VCP VSS rppd w=1u l=96u  ; 25 kOhm, leaves 0.25 V for each top source
XMBP VCN IB VDD VDD sg13_lv_pmos w=12u l=2u  ; 10 uA for the NMOS cascode bias
XRNC VCN NC VSS rppd w=1u l=77u  ; 20 kOhm, leaves 0.2 V for each mirror device
XMNC NC NC VSS VSS sg13_lv_nmos w=1u l=0.25u  ; tracks the cascode Vgs at a tenth of its current
XCPB VDD PB cap_cmim w=26u l=26u  ; 1 pF holds the source gates against the drains' swing at enable
XCCP VDD VCP cap_cmim w=26u l=26u  ; 1 pF, same for the PMOS cascodes
XCCN VCN VSS cap_cmim w=26u l=26u  ; 1 pF, same for the NMOS cascodes

* FOLDED-CASCODE OTA
XMIN FA TAP TAIL VSS sg13_lv_nmos w=200u l=0.5u ng=20  ; weak inversion for gm, large area against flicker
XMIP FB VCTRL TAIL VSS sg13_lv_nmos w=200u l=0.5u ng=20  ; matches XMIN
XMSA FA PB SA VDD sg13_lv_pmos w=50u l=0.5u ng=5  ; 250 uA source, 12.5x XMSR
XMSB FB PB SB VDD sg13_lv_pmos w=50u l=0.5u ng=5  ; matches XMSA
XRSA VDD SA VSS rppd w=4u l=6u  ; 400 Ohm degeneration cuts the source noise
XRSB VDD SB VSS rppd w=4u l=6u  ; matches XRSA
XMCA CA VCP FA VDD sg13_lv_pmos w=40u l=0.25u ng=4  ; cascode
XMCB GATE VCP FB VDD sg13_lv_pmos w=40u l=0.25u ng=4  ; cascode
XMKA CA VCN KA VSS sg13_lv_nmos w=10u l=0.25u ng=2  ; cascode
XMKB GATE VCN KB VSS sg13_lv_nmos w=10u l=0.25u ng=2  ; cascode
XMMA KA CA MA VSS sg13_lv_nmos w=10u l=1u ng=2  ; mirror, wide-swing input at CA
XMMB KB CA MB VSS sg13_lv_nmos w=10u l=1u ng=2  ; matches XMMA
XRMA MA MS VSS rppd w=2u l=7.5u  ; 1 kOhm degeneration
XRMB MB MS VSS rppd w=2u l=7.5u  ; matches XRMA
XCC GATE VREG cap_cmim w=55u l=55u  ; Miller capacitor, 4.5 pF for 30 MHz at ss with 3/4 feedback

* FEEDBACK DIVIDER
* The tap sits at 3/4 of VREG, so VREG = 4/3 VCTRL. Four identical units keep the ratio free of
* end resistance, and 0.3 mA keeps their thermal noise below the OTA's.
XRDT VREG TAP VSS rppd w=4u l=12u  ; 780 Ohm unit, top quarter
XRDB1 TAP D1 VSS rppd w=4u l=12u  ; same unit
XRDB2 D1 D2 VSS rppd w=4u l=12u  ; same unit
XRDB3 D2 VSS VSS rppd w=4u l=12u  ; same unit

* PASS DEVICE
XMP VREG GATE VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24  ; 3 mA peak and the divider within 0.2 V dropout, ss and 1.14 V

* START-UP
XMKP SU ENB VDD VDD sg13_lv_pmos w=0.5u l=0.5u  ; pull-up, loses to XMKN well below the final tap
XMKN SU TAP VSS VSS sg13_lv_nmos w=4u l=0.5u  ; trips at 0.43 to 0.54 V on the tap over the corners
XMKS GATE SU KS VSS sg13_lv_nmos w=8u l=0.13u  ; pulls the pass gate down past its threshold
XRKS KS VSS VSS rppd w=2u l=3u  ; 0.4 kOhm limits the pull-down
XMKU VDD SU VREG VSS sg13_lv_nmos w=20u l=0.13u  ; follower lifts VREG against the Miller capacitor's pull

* POWER-DOWN
XMDG GATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u  ; holds the pass device off
XMDT TAIL EN TS VSS sg13_lv_nmos w=40u l=0.13u  ; stops the tail, 10 mV drop at tt
XMDM MS EN VSS VSS sg13_lv_nmos w=40u l=0.13u  ; stops the folded branches, 2 mV drop at tt
XMKD SU ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; keeps the pull-down off
XMDR VREG ENB VSS VSS sg13_lv_nmos w=2u l=0.13u  ; discharges the ring supply
.ends dravik_ldo
