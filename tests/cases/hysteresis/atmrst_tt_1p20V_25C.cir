ATMR voter with a Schmitt trigger output, switching points at QB, plain deck at tt, 1.20 V, 25 C
* Devices and widths of cells/esmaj_atmrst_1/esmaj_atmrst_1.cdl, with A, B and C tied to in.
* tests/test_hysteresis.py holds these widths against the schematic's.
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vin in 0 0

* Input inverters
xmp1 qb in vdd vdd sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
xmn1 qb in 0 0 sg13_lv_nmos m=1 w=0.48u l=0.13u ng=1
xmp2 qb in vdd vdd sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
xmn2 qb in 0 0 sg13_lv_nmos m=1 w=0.48u l=0.13u ng=1
xmp3 qb in vdd vdd sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
xmn3 qb in 0 0 sg13_lv_nmos m=1 w=0.48u l=0.13u ng=1

* Schmitt trigger
xmp4 p1 qb vdd vdd sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
xmp5 x qb p1 vdd sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
xmp6 p1 x 0 vdd sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
xmn4 n1 qb 0 0 sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
xmn5 x qb n1 0 sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
xmn6 n1 x vdd 0 sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1

* Sweep up, then down, in 0.1 mV steps, in which QB moves about 2 mV at the switching points
.control
save v(qb) v(x)
dc vin 0 1.2 0.1m
meas dc lower find v(qb) when v(x)=0.6 rise=1
dc vin 1.2 0 -0.1m
meas dc upper find v(qb) when v(x)=0.6 fall=1
.endc
.end
