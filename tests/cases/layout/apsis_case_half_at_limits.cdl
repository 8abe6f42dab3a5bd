* schematic for the layout case apsis_case_half_at_limits (ports only; the case never reaches LVS)
.SUBCKT apsis_case_half_at_limits A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
