C-element leakage with A high, B low and Q held high, operating point at tt, 1.20 V, 25 C
* The extracted esmaj_cel2_1.spice is copied beside this deck. The nodeset starts
* the solution with Q high, and the keeper must hold it there.
.lib cornerMOSlv.lib mos_tt
.include esmaj_cel2_1.spice
.temp 25
vdd vdd 0 1.2
vss vss 0 0
va a 0 1.2
vb b 0 0
xdut q a b vdd vss esmaj_cel2_1
.nodeset v(q)=1.2
.control
op
let power = -(v(vdd)*i(vdd) + v(vss)*i(vss) + v(a)*i(va) + v(b)*i(vb))
let level = v(q)
print power level
.endc
.end
