# failing case: this cell script calls a procedure that layout/row.tcl does not define
row::begin apsis_case_noproc 3
row::no_such_procedure 0.5 1.0
row::pin A 0.20 1.50 0.40 1.70
row::pin Y 0.80 1.50 1.00 1.70 output
