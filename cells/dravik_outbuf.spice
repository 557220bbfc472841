.subckt dravik_outbuf VDD VSS IN OUT

* TAPERED CHAIN
XMN1 A1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u  ; light load on the node-2 tap
XMP1 A1 IN VDD VDD sg13_lv_pmos w=4u l=0.13u  ; 2x for a mid-rail threshold
XMN2 A2 A1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4  ; taper of 4
XMP2 A2 A1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8  ; 2x the NMOS
XMN3 A3 A2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16  ; taper of 4
XMP3 A3 A2 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=36  ; 2.2x, balances the final edges
XMN4 OUT A3 VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48  ; taper of 3, about 25 Ohm into the 1 pF spine
XMP4 OUT A3 VDD VDD sg13_lv_pmos w=224u l=0.13u ng=112  ; 2.3x the NMOS for equal edges

* WIRE LOADS
* about 20 um between stages
CW1 A1 VSS 4f
CW2 A2 VSS 4f
CW3 A3 VSS 8f
.ends dravik_outbuf
