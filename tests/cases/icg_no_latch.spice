* A wrong clock gate: GCLK = CLK & E with no enable latch. An enable change while CLK is high
* reaches GCLK (a glitch / chopped pulse), so the functional check must refuse it.
.subckt ICGP_1 GCLK CLK E VDD VSS
xMP0 nb CLK VDD VDD sg13_lv_pmos w=1400n l=130n ng=1 m=1
xMP1 nb E VDD VDD sg13_lv_pmos w=1400n l=130n ng=1 m=1
xMN0 nb CLK n1 VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
xMN1 n1 E VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
xMP2 GCLK nb VDD VDD sg13_lv_pmos w=1400n l=130n ng=1 m=1
xMN2 GCLK nb VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
.ends
