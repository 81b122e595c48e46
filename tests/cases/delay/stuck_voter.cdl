* esmaj_atmr_1 with its output inverter's gate tied to VDD
* A test case of the delay bench: X never rises, so no delay can be measured.
.SUBCKT esmaj_atmr_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP2 QB B VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN2 QB B VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP3 QB C VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 X VDD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 X VDD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
