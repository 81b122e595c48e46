ATMR voter's Schmitt trigger output, switching points, plain deck at tt, 1.20 V, 25 C
* Widths as in cells/esmaj_atmrst_1/esmaj_atmrst_1.cdl. A source on QB is swept
* up from 0 V and down from 1.2 V, first in the sweep's 10 mV steps and then in
* 1 mV steps, where X snaps between two neighbouring points.
.param w_output_nmos=0.90u
.param w_output_pmos=1.24u
.param w_feedback_nmos=0.30u
.param w_feedback_pmos=0.30u
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vqb qb 0 0

* Series nmos and pmos, gated by QB
xn4 n1 qb 0 0 sg13_lv_nmos w={w_output_nmos} l=0.13u ng=1 m=1
xn5 x qb n1 0 sg13_lv_nmos w={w_output_nmos} l=0.13u ng=1 m=1
xp4 p1 qb vdd vdd sg13_lv_pmos w={w_output_pmos} l=0.13u ng=1 m=1
xp5 x qb p1 vdd sg13_lv_pmos w={w_output_pmos} l=0.13u ng=1 m=1

* Feedback devices, gated by X
xn6 n1 x vdd 0 sg13_lv_nmos w={w_feedback_nmos} l=0.13u ng=1 m=1
xp6 p1 x 0 vdd sg13_lv_pmos w={w_feedback_pmos} l=0.13u ng=1 m=1

.control
dc vqb 0 1.2 10m
meas dc upper when v(x)=0.6 fall=1
dc vqb 1.2 0 -10m
meas dc lower when v(x)=0.6 rise=1
dc vqb 0 1.2 1m
meas dc upper_fine when v(x)=0.6 fall=1
dc vqb 1.2 0 -1m
meas dc lower_fine when v(x)=0.6 rise=1
.endc
.end
