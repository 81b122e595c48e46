ATMR latch GATE to Q with sg13g2_buf_1 holding D, at tt, 1.20 V, 25 C
* The extracted esmaj_atmrl_1.spice and sg13g2_buf_1.spice are copied beside this deck.
* GATE is high and the buffer's input low from the start, so Q starts low. GATE closes,
* the buffer's input rises, and GATE opens with its 50% point at 3 ns, which raises Q.
* GATE closes again, the input falls, and GATE opens at 7 ns, which lowers Q. GATE's
* edges are straight rail-to-rail ramps of slew/0.6 and the input's edges are 31 ps
* ramps, drawn by behavioural sources. Q drives an ideal capacitor.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmrl_1.spice
.include sg13g2_buf_1.spice
.temp 25
.param vsupply=1.2
.param gate_slew=0.0966n
.param load=23.4f
.param gate_ramp={gate_slew/0.6}
.param edge=31p
vdd vdd 0 {vsupply}
vss vss 0 0
bgate gate 0 v={vsupply*(min(1, max(0, (1n-time)/gate_ramp+0.5)) + min(1, max(0, (time-3n)/gate_ramp+0.5))
+ - min(1, max(0, (time-5n)/gate_ramp+0.5)) + min(1, max(0, (time-7n)/gate_ramp+0.5)))}
bin in 0 v={vsupply*(min(1, max(0, (time-2n)/edge+0.5)) - min(1, max(0, (time-6n)/edge+0.5)))}
xbuffer d in vdd vss sg13g2_buf_1
xdut q d gate vdd vss esmaj_atmrl_1
cload q 0 {load}

.tran 1p 9n 0 2p

* GATE's opening edges to Q's edges, and Q before each
.meas tran q_before_rise find v(q) at=2.9n
.meas tran q_before_fall find v(q) at=6.9n
.meas tran delay_rise trig v(gate) val={vsupply/2} rise=1 targ v(q) val={vsupply/2} rise=1
.meas tran delay_fall trig v(gate) val={vsupply/2} rise=2 targ v(q) val={vsupply/2} fall=1
.end
