* schematic for the layout case apsis_case_narrow_neck (ports only; the case never reaches LVS)
.SUBCKT apsis_case_narrow_neck A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
