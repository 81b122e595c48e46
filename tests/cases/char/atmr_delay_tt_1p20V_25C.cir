ATMR voter delay of X rising and falling after A, B high and C low, at tt, 1.20 V, 25 C
* The extracted esmaj_atmr_1.spice is copied beside this deck. A rises, then falls,
* as straight rail-to-rail ramps of slew/0.6, 3 ns apart. Delays are 50% to 50%.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmr_1.spice
.temp 25
.param slew=0.6408n
.param load=0.039p
.param ramp={slew/0.6}
.param rise_start=0.2n
.param fall_start={rise_start+ramp+3n}
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 {rise_start} 0 {rise_start+ramp} 1.2 {fall_start} 1.2 {fall_start+ramp} 0)
vb b 0 1.2
vc c 0 0
xdut x a b c vdd vss esmaj_atmr_1
cload x 0 {load}

.tran 1p {fall_start+ramp+3n} 0 2p
.meas tran delay_rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.meas tran delay_fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
.meas tran x_high find v(x) at={fall_start}
.end
