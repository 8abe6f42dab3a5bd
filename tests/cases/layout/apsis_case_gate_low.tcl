# failing case: 0.605 um of NMOS under a row top of 1.00 um puts the gate's lower end at
# 0.215 um, 5 nm inside Gat.d (0.07 um) of the substrate tie's diffusion (top 0.15 um)
row::begin apsis_case_gate_low 3
row::rows 1.00 2.61
row::column 0.72 0.605 0.30
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
