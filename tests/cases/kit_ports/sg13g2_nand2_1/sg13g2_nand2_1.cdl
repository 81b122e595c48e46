* sg13g2_nand2_1 port stub
* Ports and directions of the kit cell, for the LEF writer test.
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
