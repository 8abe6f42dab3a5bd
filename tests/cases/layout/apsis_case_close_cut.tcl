# failing case: a gate cut between the rows whose halves end 0.175 um apart,
# 5 nm inside Gat.b (0.18 um)
row::begin apsis_case_close_cut 3
row::rows 0.98 2.65
row::cut 0.72 0.42 0.42 1.50 1.675
row::input A 2.30 0.30 1.00
row::pin Y 0.80 1.10 1.00 1.30 output
