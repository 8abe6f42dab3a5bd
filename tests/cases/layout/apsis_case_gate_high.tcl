# failing case: 0.775 um of PMOS on a row bottom of 2.61 um puts the gate's upper end at
# 3.565 um, 5 nm inside Gat.d (0.07 um) of the well tie's diffusion (bottom 3.63 um)
row::begin apsis_case_gate_high 3
row::rows 1.00 2.61
row::column 0.72 0.30 0.775
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
