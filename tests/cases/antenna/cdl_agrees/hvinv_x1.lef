# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: gate area 2e-6 um2 over the drawing, as in its CDL
# ------------------------------------------------------------------------------
MACRO hvinv_x1
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.250002 LAYER Metal1 ;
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
