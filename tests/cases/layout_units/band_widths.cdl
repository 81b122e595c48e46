* Row band widths for check_widths
* Each device fills its row's band or passes it by 5 nm.
.SUBCKT band_inside A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
.ENDS
.SUBCKT nmos_past A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.965u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
.ENDS
.SUBCKT pmos_past A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.245u l=0.13u ng=1
.ENDS
