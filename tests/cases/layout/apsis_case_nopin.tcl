# failing case: this cell script labels A and leaves the port Y of its schematic unlabelled
row::begin apsis_case_nopin 3
row::pin A 0.20 1.50 0.40 1.70
