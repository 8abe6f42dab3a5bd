* schematic for the layout case apsis_case_tight_step (ports only; the case never reaches LVS)
.SUBCKT apsis_case_tight_step A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
