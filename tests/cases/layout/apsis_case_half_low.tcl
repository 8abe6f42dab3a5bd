# failing case: an NMOS-only gate over 0.605 um under a row top of 1.00 um
# starts at 0.215 um, 5 nm inside Gat.d (0.07 um) of the substrate tie
row::begin apsis_case_half_low 3
row::rows 1.00 2.61
row::n_half 0.72 0.605 1.50
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
