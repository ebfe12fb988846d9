# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: gate area 0.9e-6 um2 over the CDL's, inside the tolerance
# ------------------------------------------------------------------------------
MACRO hvinv_x1
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.2500009 LAYER Metal1 ;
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
