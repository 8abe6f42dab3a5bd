# passing case: one-row gates whose ends lie exactly Gat.d from the ties, the
# PMOS one 0.50 um long, and a neck exactly Act.a wide
row::begin apsis_case_half_at_limits 3
row::rows 1.00 2.61
row::n_half 0.72 0.60 1.50
row::p_half 0.72 0.77 2.10 0.50
row::neck p 0.30 1.10 0.15
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
