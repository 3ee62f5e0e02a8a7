VERSION 5.7 ;
MACRO rrsrc__fill_1
  CLASS CORE SPACER ;
  SIZE 0.460 BY 2.720 ;
  PIN_VGND
    USE GROUND ;
  END VGND
END rrsrc__fill_1
