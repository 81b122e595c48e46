Inverter whose netlist was cut short
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
va a 0 0
.subckt inverter y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn y a
xi y a vdd 0 inverter
.dc va 0 1.2 10m
.meas dc switch when v(y)=0.6
.end
