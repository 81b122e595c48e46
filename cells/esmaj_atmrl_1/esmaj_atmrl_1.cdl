* esmaj_atmrl_1 ATMR latch, Q = D while GATE is high
* Three transmission-gate latches. Each has its own input buffer (MNIk/MPIk into DBk,
* then MNJk/MPJk into DDk), so that D drives gates alone, its own GATEB inverter (GATEB1
* to GATEB3), storage node (N1 to N3), loop inverter (output NB1 to NB3) and clocked
* feedback inverter (inner nodes FN1 to FN3 and FP1 to FP3). Each latch's output
* inverter reads its storage node and drives the shared node QB; it is in no loop.
* The output inverter reads QB (Yan et al., Fig. 5(a)). The voter input is the
* storage node (doc/sizing.md, Voter input of the latch). Sizes from doc/sizing.md.
.SUBCKT esmaj_atmrl_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MNI1 DB1 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPI1 DB1 D VDD VDD sg13_lv_pmos m=1 w=0.66u l=0.13u ng=1
MNJ1 DD1 DB1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MPJ1 DD1 DB1 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MNG1 GATEB1 GATE VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPG1 GATEB1 GATE VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNT1 N1 GATE DD1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPT1 N1 GATEB1 DD1 VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MNL1 NB1 N1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPL1 NB1 N1 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNF1 N1 GATEB1 FN1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNK1 FN1 NB1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPF1 N1 GATE FP1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPK1 FP1 NB1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNO1 QB N1 VSS VSS sg13_lv_nmos m=1 w=0.36u l=0.13u ng=1
MPO1 QB N1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNI2 DB2 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPI2 DB2 D VDD VDD sg13_lv_pmos m=1 w=0.66u l=0.13u ng=1
MNJ2 DD2 DB2 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MPJ2 DD2 DB2 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MNG2 GATEB2 GATE VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPG2 GATEB2 GATE VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNT2 N2 GATE DD2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPT2 N2 GATEB2 DD2 VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MNL2 NB2 N2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPL2 NB2 N2 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNF2 N2 GATEB2 FN2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNK2 FN2 NB2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPF2 N2 GATE FP2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPK2 FP2 NB2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNO2 QB N2 VSS VSS sg13_lv_nmos m=1 w=0.36u l=0.13u ng=1
MPO2 QB N2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNI3 DB3 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPI3 DB3 D VDD VDD sg13_lv_pmos m=1 w=0.66u l=0.13u ng=1
MNJ3 DD3 DB3 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MPJ3 DD3 DB3 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MNG3 GATEB3 GATE VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPG3 GATEB3 GATE VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNT3 N3 GATE DD3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPT3 N3 GATEB3 DD3 VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MNL3 NB3 N3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPL3 NB3 N3 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNF3 N3 GATEB3 FN3 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNK3 FN3 NB3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPF3 N3 GATE FP3 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPK3 FP3 NB3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNO3 QB N3 VSS VSS sg13_lv_nmos m=1 w=0.36u l=0.13u ng=1
MPO3 QB N3 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNQ Q QB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPQ Q QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
