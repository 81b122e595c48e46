* esmaj_atmrst_1 ATMR voter with a Schmitt trigger output
* Three input inverters drive the shared node QB, and a six-transistor Schmitt
* trigger reads QB (Yan et al., Figs. 1(e) and 3(b)). MN4 and MN5 are the series
* nmos, MP4 and MP5 the series pmos, and the feedback devices MN6 and MP6, gated
* by X, pull the inner nodes N1 and P1 towards the opposite rail. Sizes from the
* schematic sweep in doc/sizing.md.
.SUBCKT esmaj_atmrst_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.48u l=0.13u ng=1
MP2 QB B VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN2 QB B VSS VSS sg13_lv_nmos m=1 w=0.48u l=0.13u ng=1
MP3 QB C VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.48u l=0.13u ng=1
MP4 P1 QB VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP5 X QB P1 VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP6 P1 X VSS VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN4 N1 QB VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN5 X QB N1 VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN6 N1 X VDD VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
