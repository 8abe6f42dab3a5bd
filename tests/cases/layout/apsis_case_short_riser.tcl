# failing case: the input pin A stands 0.695 um tall, 5 nm short of two Via1
# landings (0.70 um)
row::begin apsis_case_short_riser 3
row::riser A 0.40 1.10 1.795
row::pin Y 0.80 2.30 1.00 2.50 output
