* An inverter on the 3.3 V devices (sg13_hv_*): not a 1.2 V sg13_lv cell, must be refused.
.SUBCKT HVINV ZN I VDD VSS
*.PININFO ZN:O I:I VDD:B VSS:B
MP0 ZN I VDD VDD sg13_hv_pmos m=1 w=1.400u l=450n ng=1
MN0 ZN I VSS VSS sg13_hv_nmos m=1 w=740n l=450n ng=1
.ENDS
