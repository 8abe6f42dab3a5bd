# failing case: a neck of NMOS diffusion 0.145 um wide, 5 nm under Act.a (0.15 um)
row::begin apsis_case_narrow_neck 3
row::rows 1.00 2.61
row::neck n 0.40 0.90 0.145
row::input A 1.61 0.30 1.00
row::pin Y 0.80 2.30 1.00 2.50 output
