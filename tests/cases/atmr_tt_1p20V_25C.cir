ATMR voter contention and switching point, plain deck at tt, 1.20 V, 25 C
* Widths as in cells/esmaj_atmr_1/esmaj_atmr_1.cdl: input n 0.32 um, input p 0.56 um,
* output n 0.74 um, output p 1.12 um.
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2

* A and B high, C low: QB sits low
xpa1 qlow vdd vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xna1 qlow vdd 0 0 sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
xpb1 qlow vdd vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xnb1 qlow vdd 0 0 sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
xpc1 qlow 0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xnc1 qlow 0 0 0 sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1

* A and B low, C high: QB sits high
xpa2 qhigh 0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xna2 qhigh 0 0 0 sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
xpb2 qhigh 0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xnb2 qhigh 0 0 0 sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
xpc2 qhigh vdd vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xnc2 qhigh vdd 0 0 sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1

* Output inverter driven by a swept source
vqb qb 0 0
xpo x qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xno x qb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.dc vqb 0 1.2 1m
.meas dc qb_low find v(qlow) at=0.6
.meas dc qb_high find v(qhigh) at=0.6
.meas dc switch when v(x)=0.6
.end
