# failing case: a crossing that rises by 0.405 um puts its two Via1 cuts 0.215 um apart,
# 5 nm inside V1.b (0.22 um)
row::begin apsis_case_low_crossing 3
row::crossing 0.72 1.22 1.625
row::input A 2.00 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
