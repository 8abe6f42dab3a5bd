# passing case: a gate cut between the rows with halves exactly Gat.b
# (0.18 um) apart, a diffusion step with exactly Act.c beyond the wider gate,
# and an input pin standing exactly two Via1 landings (0.70 um) tall
row::begin apsis_case_cut_at_limits 3
row::rows 1.00 2.61
row::run n 0.30 1.30 {0.72 0.60 1.08 0.30}
row::cut 0.72 0.60 0.42 1.50 1.68
row::riser A 0.30 1.70 2.40
row::pin Y 1.00 2.30 1.20 2.50 output
