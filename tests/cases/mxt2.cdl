* MXT2: transmission-gate 2:1 mux in the shape of the ASAP7 paper's Fig. 5 (MXT2 X1):
* Y = S0 ? B : A.  Inputs are buffered by inverters (A -> na, B -> nb), the select is
* inverted (S0 -> ns0), two transmission gates drive ny, an inverter drives Y.
.SUBCKT MXT2 Y A B S0 VDD VSS
*.PININFO Y:O A:I B:I S0:I VDD:B VSS:B
MP0 ns0 S0 VDD VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN0 ns0 S0 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP1 na A VDD VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN1 na A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP2 nb B VDD VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN2 nb B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP3 ny S0 na VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN3 ny ns0 na VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP4 ny ns0 nb VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN4 ny S0 nb VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP5 Y ny VDD VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN5 Y ny VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
