# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: a rail with antenna area
# ------------------------------------------------------------------------------
MACRO hvinv_x1
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.25 LAYER Metal1 ;
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.02 LAYER Metal1 ;
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNADIFFAREA 0.5 LAYER Metal1 ;
  END VDD
END hvinv_x1
