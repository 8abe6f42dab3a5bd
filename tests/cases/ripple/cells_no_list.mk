# the drawn cells, read by this Makefile and by the block's flow
CELL := apsis_fa28_1 apsis_famir_1
