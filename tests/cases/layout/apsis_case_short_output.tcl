# failing case: rows 0.20 um apart with 0.30 um devices leave the output Y a strap from
# 0.67 to 1.33 um, 0.04 um shorter than two Via1 landings (0.70 um)
row::begin apsis_case_short_output 3
row::rows 0.90 1.10
row::output Y 0.60 0 0.30 0.30
row::input A 2.00 0.30 1.00
