* CKINV_1 as an extractor writes it: ports in another order, a substrate port, X-lines.
.subckt CKINV_1 VSS VDD I ZN VSUBS
XM0 ZN I VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
XM1 ZN I VDD VDD sg13_lv_pmos w=1400n l=130n ng=1 m=1
C0 ZN VSS 0.2f
.ends
