# failing case: a diffusion step from 0.60 um under the gate at 0.72 um to
# 0.30 um under the gate at 1.075 um leaves the narrow gate 5 nm short of the
# Act.c that the wider side needs (the step would fall at 1.015 um)
row::begin apsis_case_tight_step 3
row::rows 1.00 2.61
row::run n 0.30 1.30 {0.72 0.60 1.075 0.30}
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
