# failing case: the input pin A is 0.695 um long, 5 nm short of two Via1 landings (0.70 um)
row::begin apsis_case_short_input 3
row::input A 1.61 0.30 0.995
row::pin Y 0.80 2.30 1.00 2.50 output
