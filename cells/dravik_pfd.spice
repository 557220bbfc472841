.subckt dravik_pfd VDD VSS REF DIV HOLD UP UPB DN DNB

* REFERENCE FLOP
* Six-gate edge-triggered flop with D tied high. The clear reaches Q through two gates,
* where the kit's dfrbp takes about 300 ps.
XU1 U1 U4 U2 VDD VSS sg13g2_nand2_1
XU2 U2 U1 REF CLRB VDD VSS sg13g2_nand3_1
XU3 U3 U2 REF U4 VDD VSS sg13g2_nand3_1
XU4 U4 U3 CLRB VDD VSS sg13g2_nand2_1
XUQ QU U2 QUB VDD VSS sg13g2_nand2_2 ; double drive for the clear and output loads
XUQB QUB QU U3 CLRB VDD VSS sg13g2_nand3_1

* DIVIDER FLOP
XD1 D1 D4 D2 VDD VSS sg13g2_nand2_1
XD2 D2 D1 DIV CLRB VDD VSS sg13g2_nand3_1
XD3 D3 D2 DIV D4 VDD VSS sg13g2_nand3_1
XD4 D4 D3 CLRB VDD VSS sg13g2_nand2_1
XDQ QD D2 QDB VDD VSS sg13g2_nand2_2 ; as XUQ
XDQB QDB QD D3 CLRB VDD VSS sg13g2_nand3_1

* RESET PATH
XNR CLRB QU QD HOLD VDD VSS sg13g2_a21oi_2 ; double drive, the clear fans out to eight inputs

* OUTPUT GATES
* The outputs are gated by the clear, so they end when the clear is asserted rather than after
* the slow fall of the flop outputs. CLRD is the clear delayed by four inverters, which sets the
* overlap of UP and DN at about 200 ps. That is longer than the pump switch turn-on, so a small
* phase error still gives a proportional charge (no dead zone).
XDL1 DL1 CLRB VDD VSS sg13g2_inv_1
XDL2 DL2 DL1 VDD VSS sg13g2_inv_1
XDL3 DL3 DL2 VDD VSS sg13g2_inv_1
XDL4 CLRD DL3 VDD VSS sg13g2_inv_2 ; drives both output gates
XGUP UPN QU CLRD VDD VSS sg13g2_nand2_1
XGDN DNN QD CLRD VDD VSS sg13g2_nand2_2 ; double drive, evens the UP and DN widths

* OUTPUT DRIVERS
* The always-on pass gates stand in for one inverter delay, so UP and UPB cross near mid-swing.
XIUP UP UPN VDD VSS sg13g2_inv_1
XMUPN UPN VDD UPB VSS sg13_lv_nmos w=0.5u l=0.13u ; sized to match an inverter delay
XMUPP UPN VSS UPB VDD sg13_lv_pmos w=0.5u l=0.13u ; sized to match an inverter delay
XIDN DN DNN VDD VSS sg13g2_inv_2 ; double drive, the NMOS switches it drives are four times wider
XMDNN DNN VDD DNB VSS sg13_lv_nmos w=0.5u l=0.13u ; sized to match an inverter delay
XMDNP DNN VSS DNB VDD sg13_lv_pmos w=0.5u l=0.13u ; sized to match an inverter delay
.ends dravik_pfd
