ATMR voter supply energy of X rising and falling after A, B low and C high, at tt, 1.20 V, 25 C
* The extracted esmaj_atmr_1.spice is copied beside this deck. A rises, then falls,
* as straight rail-to-rail ramps of slew/0.6. Each edge has a 5 ns window, about
* ten times the output's time constant at this load, so X ends on its rail.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmr_1.spice
.temp 25
.param slew=0.174n
.param load=0.108p
.param ramp={slew/0.6}
.param window=5n
.param rise_start=0.2n
.param fall_start={rise_start+window}
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 {rise_start} 0 {rise_start+ramp} 1.2 {fall_start} 1.2 {fall_start+ramp} 0)
vb b 0 0
vc c 0 1.2
xdut x a b c vdd vss esmaj_atmr_1
cload x 0 {load}

.tran 1p {fall_start+window} 0 5p

* Supply charge of each window, standing current of each state and the output's crossings
.meas tran charge_rise integ i(vdd) from={rise_start} to={rise_start+window}
.meas tran charge_fall integ i(vdd) from={fall_start} to={fall_start+window}
.meas tran standing_start avg i(vdd) from={rise_start-0.1n} to={rise_start}
.meas tran standing_high avg i(vdd) from={rise_start+window-0.2n} to={rise_start+window}
.meas tran standing_low avg i(vdd) from={fall_start+window-0.2n} to={fall_start+window}
.meas tran cross_rise when v(x)=0.6 rise=1 td={rise_start}
.meas tran cross_fall when v(x)=0.6 fall=1 td={fall_start}
.meas tran x_before find v(x) at={rise_start}
.meas tran x_high find v(x) at={rise_start+window}
.meas tran x_low find v(x) at={fall_start+window}

* Energy less the standing current of the state before each crossing and of the state after it
.meas tran energy_rise param='-1.2*(charge_rise-standing_start*(cross_rise-rise_start)-standing_high*(rise_start+window-cross_rise))'
.meas tran energy_fall param='-1.2*(charge_fall-standing_high*(cross_fall-fall_start)-standing_low*(fall_start+window-cross_fall))'
.end
