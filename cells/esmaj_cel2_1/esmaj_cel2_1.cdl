* esmaj_cel2_1 static two-input C-element
* Series stacks set QB when A and B agree, and the keeper stacks gated by Q
* hold it otherwise, with an output inverter (Stepchenkov et al., Fig. 1(a)).
* Sizes from the schematic sweep in doc/sizing.md.
.SUBCKT esmaj_cel2_1 Q A B VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MP1 P1 A VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MP2 QB B P1 VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MP3 P2 A VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MP4 P2 B VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MP5 QB Q P2 VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN2 QB B N1 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN3 N2 A VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN4 N2 B VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN5 QB Q N2 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP6 Q QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
