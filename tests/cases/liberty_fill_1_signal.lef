VERSION 5.7 ;
MACRO rrsrc__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END rrsrc__fill_1
END LIBRARY
