# hand-written LEF skeleton of the s4x4 pins (direction and use as model/views.tcl writes them)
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
    USE GROUND ;
  END SUB
END s4x4
END LIBRARY
