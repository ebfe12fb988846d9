# ------------------------------------------------------------------------------
# hvreg_null_x1.lef   Size of the register bit test case
# ------------------------------------------------------------------------------

MACRO hvreg_null_x1
  SIZE 16.32 BY 5.04 ;
END hvreg_null_x1
