VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_switch_nmos_w4_l0p45_f8
  CLASS BLOCK ;
  ORIGIN 3.370 2.110 ;
  FOREIGN pumrect_switch_nmos_w4_l0p45_f8 ;
  SIZE 13.680 BY 8.220 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -3.100 -1.840 10.040 -1.540 ;
        RECT -3.100 -1.540 -2.800 5.540 ;
        RECT 9.740 -1.540 10.040 5.840 ;
        RECT -3.100 5.540 9.740 5.840 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 8.740 1.850 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.615 -0.490 7.555 -0.230 ;
        RECT -0.615 -0.230 -0.355 4.230 ;
        RECT 7.295 -0.230 7.555 4.490 ;
        RECT -0.615 4.230 7.295 4.490 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.800 2.150 6.940 4.000 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT -0.055 0.000 0.355 4.000 ;
      RECT 0.775 0.000 1.185 4.000 ;
      RECT 1.605 0.000 2.015 4.000 ;
      RECT 2.435 0.000 2.845 4.000 ;
      RECT 3.265 0.000 3.675 4.000 ;
      RECT 4.095 0.000 4.505 4.000 ;
      RECT 4.925 0.000 5.335 4.000 ;
      RECT 5.755 0.000 6.165 4.000 ;
      RECT 6.585 0.000 6.995 4.000 ;
  END
END pumrect_switch_nmos_w4_l0p45_f8

END LIBRARY
