# the drawn cells, read by this Makefile and by the block's flow
CELLS := apsis_fa28_1 apsis_famir_1 apsis_fatg_1 apsis_faeven_1 apsis_faodd_1 apsis_xor2tg_1 apsis_ha_1 apsis_mcc4_1
