ATMR voter leakage with A high against B and C low, operating point at tt, 1.20 V, 25 C
* The extracted esmaj_atmr_1.spice is copied beside this deck. A's input nmos
* loses against the input pmos of B and C, so VDD carries the contention current.
.lib cornerMOSlv.lib mos_tt
.include esmaj_atmr_1.spice
.temp 25
vdd vdd 0 1.2
vss vss 0 0
va a 0 1.2
vb b 0 0
vc c 0 0
xdut x a b c vdd vss esmaj_atmr_1
.control
op
let power = -(v(vdd)*i(vdd) + v(vss)*i(vss) + v(a)*i(va) + v(b)*i(vb) + v(c)*i(vc))
let level = v(x)
print power level
.endc
.end
