* sg13g2_nand2_1 port stub with its output port moved last
* A test case of the NAND TMR voter: the bench must refuse these ports.
.SUBCKT sg13g2_nand2_1 A B VDD VSS Y
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
