# test case for tests/test_lef.py: birail__and2_1's LEF as birail views wrote it, with SYMMETRY Y in place of X Y
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO birail__and2_1
  CLASS CORE ;
  FOREIGN birail__and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 3.330 ;
  SYMMETRY Y ;
  SITE birail_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 7.835 2.320 8.005 2.940 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 10.235 2.320 10.405 2.940 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 8.315 2.320 8.485 2.940 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 9.755 2.320 9.925 2.940 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.417000 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.500 1.765 1.830 ;
        RECT 5.915 1.500 6.085 1.830 ;
        RECT 8.795 1.750 8.965 2.490 ;
        RECT 9.275 1.750 9.445 1.830 ;
        RECT 8.795 1.580 9.445 1.750 ;
        RECT 8.795 1.500 8.965 1.580 ;
        RECT 9.275 1.500 9.445 1.580 ;
      LAYER met1 ;
        RECT 1.535 1.550 9.505 1.780 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.355 0.085 1.525 0.625 ;
        RECT 6.155 0.085 6.325 0.625 ;
        RECT 9.035 0.085 9.205 0.965 ;
        RECT 0.000 -0.085 11.040 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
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
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 11.040 3.415 ;
        RECT 1.355 2.705 1.525 3.245 ;
        RECT 3.275 2.705 3.685 3.245 ;
        RECT 3.515 1.500 3.685 2.705 ;
        RECT 3.995 2.705 4.405 3.245 ;
        RECT 6.155 2.705 6.325 3.245 ;
        RECT 3.995 1.500 4.165 2.705 ;
      LAYER met1 ;
        RECT 0.000 3.090 11.040 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.667800 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.295 0.805 3.035 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.667800 ;
    PORT
      LAYER li1 ;
        RECT 6.875 0.295 7.045 3.035 ;
    END
  END Y_N
  OBS
      LAYER li1 ;
        RECT 1.835 2.690 2.005 3.035 ;
        RECT 1.115 1.210 1.285 1.830 ;
        RECT 2.555 0.295 2.725 3.035 ;
        RECT 3.035 1.500 3.205 2.120 ;
        RECT 4.475 1.210 4.645 1.830 ;
        RECT 3.275 0.295 3.445 1.010 ;
        RECT 3.755 0.295 3.925 0.625 ;
        RECT 4.235 0.295 4.405 0.640 ;
        RECT 4.955 0.295 5.125 3.035 ;
        RECT 5.675 2.690 5.845 3.035 ;
        RECT 6.395 1.500 6.565 2.120 ;
        RECT 7.595 0.295 7.765 1.010 ;
        RECT 8.075 0.295 8.245 1.380 ;
        RECT 8.555 0.295 8.725 1.010 ;
        RECT 9.515 0.295 9.685 1.010 ;
        RECT 9.995 0.295 10.165 0.965 ;
        RECT 10.475 0.295 10.645 1.380 ;
      LAYER met1 ;
        RECT 1.775 2.660 2.785 2.890 ;
        RECT 4.895 2.660 5.905 2.890 ;
        RECT 2.975 1.920 6.625 2.150 ;
        RECT 1.055 1.180 4.705 1.410 ;
        RECT 8.015 1.180 10.705 1.410 ;
        RECT 3.215 0.810 7.825 1.040 ;
        RECT 8.495 0.810 9.745 1.040 ;
        RECT 4.175 0.440 10.225 0.670 ;
  END
END birail__and2_1
END LIBRARY

