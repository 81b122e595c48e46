ATMR voter A to X between the index points of its tables, at tt, 1.20 V, 25 C
* The extracted esmaj_atmr_1.spice is copied beside this deck. B and C hold one side state from
* the start. A rises as a straight rail-to-rail ramp of slew/0.6 with its 50% point at rise_at,
* and falls the same way at fall_at, drawn by a behavioural source. X drives an ideal capacitor.
* The test sets slew, load, b and c to one point of the bench and one side state. The
* transient steps at most 2 ps.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmr_1.spice
.temp 25
.param vsupply=1.2
.param slew=1.7796n
.param load=7.13f
.param b=1
.param c=0
.param ramp={slew/0.6}
.param rise_at={0.2n+ramp/2}
.param fall_at={rise_at+ramp+5n}
.param stop={fall_at+ramp/2+5n}
vdd vdd 0 {vsupply}
vss vss 0 0
ba a 0 v={vsupply*(min(1, max(0, (time-rise_at)/ramp+0.5)) - min(1, max(0, (time-fall_at)/ramp+0.5)))}
vb b 0 {b*vsupply}
vc c 0 {c*vsupply}
xdut x a b c vdd vss esmaj_atmr_1
cload x 0 {load}

.tran 1p {stop} 0 2p

* A's 50% crossings to X's, and X's 20% to 80% transitions
.meas tran delay_rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.meas tran delay_fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
.meas tran transition_rise trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1
.meas tran transition_fall trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1

* X at its rails before each edge of A
.meas tran x_low find v(x) at={rise_at-ramp/2}
.meas tran x_high find v(x) at={fall_at-ramp/2}
.end
