VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_switch_pmos_w5_l0p45_f8
  CLASS BLOCK ;
  ORIGIN 3.720 2.460 ;
  FOREIGN pumrect_switch_pmos_w5_l0p45_f8 ;
  SIZE 14.380 BY 9.920 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.100 -1.840 10.040 -1.540 ;
        RECT -3.100 -1.540 -2.800 6.540 ;
        RECT 9.740 -1.540 10.040 6.840 ;
        RECT -3.100 6.540 9.740 6.840 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 8.740 2.350 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.610 -0.490 7.550 -0.230 ;
        RECT -0.610 -0.230 -0.350 5.230 ;
        RECT 7.290 -0.230 7.550 5.490 ;
        RECT -0.610 5.230 7.290 5.490 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.800 2.650 6.940 5.000 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT -0.050 0.000 0.350 5.000 ;
      RECT 0.780 0.000 1.180 5.000 ;
      RECT 1.610 0.000 2.010 5.000 ;
      RECT 2.440 0.000 2.840 5.000 ;
      RECT 3.270 0.000 3.670 5.000 ;
      RECT 4.100 0.000 4.500 5.000 ;
      RECT 4.930 0.000 5.330 5.000 ;
      RECT 5.760 0.000 6.160 5.000 ;
      RECT 6.590 0.000 6.990 5.000 ;
  END
END pumrect_switch_pmos_w5_l0p45_f8

END LIBRARY
