# test case for tests/test_lef.py: birail__tap_1's LEF as birail views wrote it, with the n-well back in its VPWR port
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO birail__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN birail__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE birail_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.685 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.665 1.150 3.520 ;
      LAYER li1 ;
        RECT 0.000 3.245 0.960 3.415 ;
        RECT 0.395 2.645 0.565 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
END birail__tap_1
END LIBRARY

