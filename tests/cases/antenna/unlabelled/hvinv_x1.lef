# ------------------------------------------------------------------------------
# hvinv_x1.lef   Antenna case: input named IN, labelled A in the GDS
# ------------------------------------------------------------------------------
MACRO hvinv_x1
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.25 LAYER Metal1 ;
  END IN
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
