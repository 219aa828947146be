* A buffer whose second stage gate net n2 has no driver (typo n1 -> n2): must be refused.
.SUBCKT BADBUF Z I VDD VSS
*.PININFO Z:O I:I VDD:B VSS:B
MP0 n1 I VDD VDD sg13_lv_pmos m=1 w=1.400u l=130n ng=1
MN0 n1 I VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP1 Z n2 VDD VDD sg13_lv_pmos m=1 w=1.400u l=130n ng=1
MN1 Z n2 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
