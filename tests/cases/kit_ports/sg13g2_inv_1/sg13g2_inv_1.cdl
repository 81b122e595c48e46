* sg13g2_inv_1 port stub
* Ports and directions of the kit cell, for the LEF writer test.
.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
