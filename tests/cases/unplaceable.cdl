* A netlist the search cannot place: input EN reaches no device terminal, so no
* order on this template gives it Metal1, let alone an access point.
.SUBCKT BADPIN ZN I EN VDD VSS
*.PININFO ZN:O I:I EN:I VDD:B VSS:B
MP0 ZN I VDD VDD sg13_lv_pmos m=1 w=1.40u l=130n ng=1
MN0 ZN I VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
