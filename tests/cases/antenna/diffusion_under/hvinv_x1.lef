# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: diffusion 0.0052 um2 under the extraction's, past 0.5 percent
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
    ANTENNADIFFAREA 1.0148 LAYER Metal1 ;
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END hvinv_x1
