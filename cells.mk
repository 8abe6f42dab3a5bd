# the drawn cells, read by this Makefile and by the block's flow
CELLS := apsis_famir_1
