* esmaj_atmr_1 ATMR voter
* Three input inverters drive the shared node QB, and the output inverter
* reads QB (Yan et al., Fig. 3(a)). Sizes from the schematic sweep in doc/sizing.md.
.SUBCKT esmaj_atmr_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MP2 QB B VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN2 QB B VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MP3 QB C VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MP4 X QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 X QB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
