# the drawn cells, read by this Makefile and by the block's flow
CELLS := apsis_fa28_1 apsis_unknown_1
