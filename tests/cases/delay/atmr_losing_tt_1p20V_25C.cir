ATMR voter input devices in saturation, plain deck at tt, 1.20 V, 25 C
* Widths as in cells/esmaj_atmr_1/esmaj_atmr_1.cdl. While one input is wrong, its
* input device is on and loses against the other two, which hold QB near a rail,
* so the supply current is about its saturation current at |Vgs| = |Vds| = VDD.
.param w_input_nmos=0.32u
.param w_input_pmos=0.56u
.param w_output_nmos=0.74u
.param w_output_pmos=1.12u
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vp dp 0 0
xp dp 0 vdd vdd sg13_lv_pmos w={w_input_pmos} l=0.13u ng=1 m=1
vn vdd dn 0
xn dn vdd 0 0 sg13_lv_nmos w={w_input_nmos} l=0.13u ng=1 m=1
.control
op
let id_pmos = i(vp)
let id_nmos = i(vn)
print id_pmos id_nmos
.endc
.end
