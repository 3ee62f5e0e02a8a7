VERSION 5.7 ;
MACRO rrsrc__buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END rrsrc__buf_2
END LIBRARY
