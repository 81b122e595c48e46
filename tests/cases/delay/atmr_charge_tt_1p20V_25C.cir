ATMR voter input charge, A rising with B low and C high, plain deck at tt, 1.20 V, 25 C
* Widths as in cells/esmaj_atmr_1/esmaj_atmr_1.cdl. X drives four inverters of
* sg13g2_inv_1's sizes, and A rises in a 75 ps ramp (60 ps from 10 to 90%). The
* charge that A's source delivers over 1 ns, divided by VDD, is its capacitance.
.param w_input_nmos=0.32u
.param w_input_pmos=0.56u
.param w_output_nmos=0.74u
.param w_output_pmos=1.12u
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
va a 0 pwl(0 0 500p 0 575p 1.2)

* Input inverters into QB, B low and C high
xpa qb a vdd vdd sg13_lv_pmos w={w_input_pmos} l=0.13u ng=1 m=1
xna qb a 0 0 sg13_lv_nmos w={w_input_nmos} l=0.13u ng=1 m=1
xpb qb 0 vdd vdd sg13_lv_pmos w={w_input_pmos} l=0.13u ng=1 m=1
xnb qb 0 0 0 sg13_lv_nmos w={w_input_nmos} l=0.13u ng=1 m=1
xpc qb vdd vdd vdd sg13_lv_pmos w={w_input_pmos} l=0.13u ng=1 m=1
xnc qb vdd 0 0 sg13_lv_nmos w={w_input_nmos} l=0.13u ng=1 m=1

* Output inverter
xpo x qb vdd vdd sg13_lv_pmos w={w_output_pmos} l=0.13u ng=1 m=1
xno x qb 0 0 sg13_lv_nmos w={w_output_nmos} l=0.13u ng=1 m=1

* Four loads
xpl1 y1 x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xnl1 y1 x 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xpl2 y2 x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xnl2 y2 x 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xpl3 y3 x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xnl3 y3 x 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xpl4 y4 x vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xnl4 y4 x 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.tran 1p 2n 0 10p
.meas tran charge integ i(va) from=400p to=1.4n
.meas tran cin param='-charge/1.2'
.end
