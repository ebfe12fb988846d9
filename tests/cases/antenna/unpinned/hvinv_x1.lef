# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: no pin for the GDS label A
# ------------------------------------------------------------------------------
MACRO hvinv_x1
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
