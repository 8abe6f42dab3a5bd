* schematic for the failing layout case apsis_case_noproc (ports only; the case never reaches LVS)
.SUBCKT apsis_case_noproc A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
