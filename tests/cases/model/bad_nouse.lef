# planted fault: pin SUB without USE
VERSION 5.7 ;
MACRO s4x4
  CLASS BLOCK ;
  SIZE 60.120 BY 126.140 ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
  END PAD
  PIN SENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
  END SENSE
  PIN RET
    DIRECTION INOUT ;
    USE POWER ;
  END RET
  PIN SUB
    DIRECTION INOUT ;

  END SUB
END s4x4
END LIBRARY
