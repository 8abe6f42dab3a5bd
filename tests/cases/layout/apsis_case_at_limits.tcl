# passing case: an input pin of exactly two Via1 landings (0.70 um) and a gate over
# 0.60 um of NMOS and 0.77 um of PMOS, whose ends lie exactly Gat.d from the ties
row::begin apsis_case_at_limits 3
row::rows 1.00 2.61
row::column 0.72 0.60 0.77
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
