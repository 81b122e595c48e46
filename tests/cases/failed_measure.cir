Inverter whose output never reaches the measured level
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
va a 0 0
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.dc va 0 1.2 10m
.meas dc switch when v(y)=5
.end
