* AOI31 X2 as in the ASAP7 paper's Fig. 4: ZN = ~((A0 & A1 & A2) | B0), every device 2 fingers.
* Pull-down: ZN -A0- n1 -A1- n2 -A2- VSS in series, B0 from ZN to VSS.
* Pull-up: A0 || A1 || A2 from VDD to p1, then B0 from p1 to ZN.
.SUBCKT AOI31_X2 ZN A0 A1 A2 B0 VDD VSS
*.PININFO ZN:O A0:I A1:I A2:I B0:I VDD:B VSS:B
MN0 ZN A0 n1 VSS sg13_lv_nmos m=1 w=1.48u l=130n ng=2
MN1 n1 A1 n2 VSS sg13_lv_nmos m=1 w=1.48u l=130n ng=2
MN2 n2 A2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130n ng=2
MN3 ZN B0 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130n ng=2
MP0 p1 A0 VDD VDD sg13_lv_pmos m=1 w=2.80u l=130n ng=2
MP1 p1 A1 VDD VDD sg13_lv_pmos m=1 w=2.80u l=130n ng=2
MP2 p1 A2 VDD VDD sg13_lv_pmos m=1 w=2.80u l=130n ng=2
MP3 ZN B0 p1 VDD sg13_lv_pmos m=1 w=2.80u l=130n ng=2
.ENDS
