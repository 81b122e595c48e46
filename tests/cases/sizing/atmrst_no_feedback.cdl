* esmaj_atmrst_1 without its feedback devices MN6 and MP6, which the sweep must refuse
.SUBCKT esmaj_atmrst_1 X A B C VDD VSS
MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MP2 QB B VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN2 QB B VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MP3 QB C VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MP4 P1 QB VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP5 X QB P1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN4 N1 QB VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN5 X QB N1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
