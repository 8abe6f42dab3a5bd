# failing case: a crossing that rises by 0.285 um, 5 nm less than a Via1 landing (0.29 um)
row::begin apsis_case_low_crossing 3
row::crossing 0.72 1.22 1.505
row::input A 2.00 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
