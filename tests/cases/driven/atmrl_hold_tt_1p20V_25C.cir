ATMR latch hold with sg13g2_buf_1 on D and sg13g2_buf_4 on GATE, at tt, 1.20 V, 25 C
* The extracted esmaj_atmrl_1.spice, sg13g2_buf_1.spice, sg13g2_buf_4.spice and
* sg13g2_inv_1.spice are copied beside this deck. GATE is high and the data buffer's input
* at the old level from the start. The GATE buffer's input falls with its 50% point at
* 2 ns, and the data buffer's input moves to the new level offset later, both as 31 ps
* ramps drawn by behavioural sources. Q drives one sg13g2_inv_1. The storage nodes N1,
* N2 and N3 are read 1 ns after both edges, and Q's furthest excursion is measured.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmrl_1.spice
.include sg13g2_buf_1.spice
.include sg13g2_buf_4.spice
.include sg13g2_inv_1.spice
.temp 25
.param vsupply=1.2
.param new=1
.param offset=0
.param edge=31p
.param gate_middle=2n
.param data_middle={gate_middle+offset}
.param read_at={max(gate_middle, data_middle)+edge/2+1n}
vdd vdd 0 {vsupply}
vss vss 0 0
bgate gate_in 0 v={vsupply*min(1, max(0, (gate_middle-time)/edge+0.5))}
bdata data_in 0 v={vsupply*(1-new+(2*new-1)*min(1, max(0, (time-data_middle)/edge+0.5)))}
xgate gate gate_in vdd vss sg13g2_buf_4
xdata d data_in vdd vss sg13g2_buf_1
xdut q d gate vdd vss esmaj_atmrl_1
xload out q vdd vss sg13g2_inv_1

.tran 1p {read_at+10p} 0 2p

* Storage nodes before the edges and when read, and Q's extremes between
.meas tran n1_start find v(xdut.n1) at=1n
.meas tran n2_start find v(xdut.n2) at=1n
.meas tran n3_start find v(xdut.n3) at=1n
.meas tran n1_end find v(xdut.n1) at={read_at}
.meas tran n2_end find v(xdut.n2) at={read_at}
.meas tran n3_end find v(xdut.n3) at={read_at}
.meas tran q_low min v(q) from=1n to={read_at}
.meas tran q_high max v(q) from=1n to={read_at}
.end
