* esmaj_atmr_1 ATMR voter at the sizes its lclayout positions were placed for
* A test case of the lclayout flow: the voter as it stood before the delay sizing
* of doc/sizing.md, with input devices of 0.30 and 0.42 um.
.SUBCKT esmaj_atmr_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP2 QB B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2 QB B VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP3 QB C VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 X QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 X QB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
