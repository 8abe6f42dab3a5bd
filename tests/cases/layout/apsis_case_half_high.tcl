# failing case: a 0.50 um PMOS-only gate over 0.775 um above a row bottom of
# 2.61 um ends at 3.565 um, 5 nm inside Gat.d (0.07 um) of the well tie
row::begin apsis_case_half_high 3
row::rows 1.00 2.61
row::p_half 0.72 0.775 2.10 0.50
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
