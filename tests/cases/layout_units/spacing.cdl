* Netlist layout for lclayout_netlist
* Tabs, runs of spaces, trailing blanks, a lower-case device and a continuation.
.SUBCKT spacing A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1	Y  A VDD	VDD   sg13_lv_pmos	m=1 w=0.42u l=0.13u ng=1   
mn1 Y A VSS VSS sg13_lv_nmos
+ m=1 w=0.30u l=0.13u ng=1
* sg13_lv_nmos in a comment stays

.ENDS
