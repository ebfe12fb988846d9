# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: input without ANTENNAGATEAREA
# ------------------------------------------------------------------------------
MACRO hvinv_x1
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;

  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 LAYER Metal1 ;
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END hvinv_x1
