# a case list of drawn cells: fewer than the rows of cells.tcl
CELLS := apsis_famir_1 apsis_fa28_1
