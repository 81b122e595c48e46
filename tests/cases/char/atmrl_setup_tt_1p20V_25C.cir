ATMR latch capture of D rising a setup time before GATE falls, at tt, 1.20 V, 25 C
* The extracted esmaj_atmrl_1.spice is copied beside this deck. GATE is high and D low
* from the start, so every storage node starts low. D rises with its 50% point at 2 ns,
* and GATE falls with its 50% point setup later, as straight rail-to-rail ramps of
* slew/0.6 drawn by behavioural sources. The storage nodes N1, N2 and N3 are read 1 ns
* after both ramps have ended.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmrl_1.spice
.temp 25
.param data_slew=0.51636n
.param gate_slew=0.51636n
.param setup=0.1n
.param data_ramp={data_slew/0.6}
.param gate_ramp={gate_slew/0.6}
.param data_middle=2n
.param gate_middle={data_middle+setup}
.param read_at={max(data_middle+data_ramp/2, gate_middle+gate_ramp/2)+1n}
vdd vdd 0 1.2
vss vss 0 0
bd d 0 v={1.2*min(1, max(0, (time-data_middle)/data_ramp+0.5))}
bgate gate 0 v={1.2*min(1, max(0, (gate_middle-time)/gate_ramp+0.5))}
xdut q d gate vdd vss esmaj_atmrl_1
cload q 0 1f

.tran 1p {read_at+10p} 0 2p

* Storage nodes before D moves and after both edges, and the output, also its highest level on the way
.meas tran n1_start find v(xdut.n1) at=1n
.meas tran n2_start find v(xdut.n2) at=1n
.meas tran n3_start find v(xdut.n3) at=1n
.meas tran n1_end find v(xdut.n1) at={read_at}
.meas tran n2_end find v(xdut.n2) at={read_at}
.meas tran n3_end find v(xdut.n3) at={read_at}
.meas tran q_end find v(q) at={read_at}
.meas tran q_max max v(q) from=1n to={read_at}
.end
