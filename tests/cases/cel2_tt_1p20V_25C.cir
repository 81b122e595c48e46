C-element levels and switching point, plain deck at tt, 1.20 V, 25 C
* Widths as in cells/esmaj_cel2_1/esmaj_cel2_1.cdl: stack n 0.34 um, stack p 0.56 um,
* output n 0.74 um, output p 1.12 um.
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vs s 0 0
edown sdown 0 vdd s 1

* Set low with A and B high, then B falls: QB holds low
xp1l p1l vdd vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp2l qbl sdown p1l vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp3l p2l vdd vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp4l p2l sdown vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp5l qbl ql p2l vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xn1l n1l vdd 0 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn2l qbl sdown n1l 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn3l n2l vdd 0 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn4l n2l sdown 0 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn5l qbl ql n2l 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xp6l ql qbl vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn6l ql qbl 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* Set high with A and B low, then A rises: QB holds high
xp1h p1h s vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp2h qbh 0 p1h vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp3h p2h s vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp4h p2h 0 vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xp5h qbh qh p2h vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
xn1h n1h s 0 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn2h qbh 0 n1h 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn3h n2h s 0 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn4h n2h 0 0 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xn5h qbh qh n2h 0 sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xp6h qh qbh vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn6h qh qbh 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* Output inverter driven by the same swept source
xpo q s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xno q s 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.dc vs 0 1.2 1m
.meas dc qb_low find v(qbl) at=1.19
.meas dc qb_high find v(qbh) at=1.19
.meas dc switch when v(q)=0.6
.end
