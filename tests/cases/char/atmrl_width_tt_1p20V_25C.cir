ATMR latch capture by one GATE pulse of a given width, both levels, at tt, 1.20 V, 25 C
* The extracted esmaj_atmrl_1.spice is copied beside this deck twice. GATE is high at
* the start and falls at 0.1 ns, so copy x1 holds 0 and copy x0 holds 1. Their D pins then
* move to the other level at 0.5 ns, and one GATE pulse, width from 50% to 50%, must load
* it. Every edge is a straight ramp of slew/0.6 drawn by a behavioural source, and a pulse
* shorter than its ramp stops short of the rail. The storage nodes are read 1 ns after the
* pulse has ended.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmrl_1.spice
.temp 25
.param gate_slew=0.51636n
.param width=0.1n
.param gate_ramp={gate_slew/0.6}
.param quick_ramp={0.0186n/0.6}
.param close_middle=0.1n
.param data_middle=0.5n
.param pulse_rise={1n+gate_ramp/2}
.param pulse_fall={pulse_rise+width}
.param read_at={pulse_fall+gate_ramp/2+1n}
vdd vdd 0 1.2
vss vss 0 0
bgate gate 0 v={1.2*max(min(1, max(0, (close_middle-time)/quick_ramp+0.5)),
+ min(1, max(0, min((time-pulse_rise)/gate_ramp+0.5, (pulse_fall-time)/gate_ramp+0.5))))}
bd1 d1 0 v={1.2*min(1, max(0, (time-data_middle)/quick_ramp+0.5))}
bd0 d0 0 v={1.2*min(1, max(0, (data_middle-time)/quick_ramp+0.5))}
x1 q1 d1 gate vdd vss esmaj_atmrl_1
x0 q0 d0 gate vdd vss esmaj_atmrl_1
cload1 q1 0 1f
cload0 q0 0 1f

.tran 1p {read_at+10p} 0 2p

* Storage nodes of both copies just before the pulse and after it
.meas tran x1_n1_start find v(x1.n1) at=0.9n
.meas tran x1_n2_start find v(x1.n2) at=0.9n
.meas tran x1_n3_start find v(x1.n3) at=0.9n
.meas tran x0_n1_start find v(x0.n1) at=0.9n
.meas tran x0_n2_start find v(x0.n2) at=0.9n
.meas tran x0_n3_start find v(x0.n3) at=0.9n
.meas tran x1_n1_end find v(x1.n1) at={read_at}
.meas tran x1_n2_end find v(x1.n2) at={read_at}
.meas tran x1_n3_end find v(x1.n3) at={read_at}
.meas tran x0_n1_end find v(x0.n1) at={read_at}
.meas tran x0_n2_end find v(x0.n2) at={read_at}
.meas tran x0_n3_end find v(x0.n3) at={read_at}
.meas tran gate_peak max v(gate) from={pulse_rise-gate_ramp} to={pulse_fall+gate_ramp}
.end
