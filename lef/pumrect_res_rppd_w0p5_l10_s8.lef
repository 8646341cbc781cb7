VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_res_rppd_w0p5_l10_s8
  CLASS BLOCK ;
  ORIGIN 1.600 2.010 ;
  FOREIGN pumrect_res_rppd_w0p5_l10_s8 ;
  SIZE 8.460 BY 14.020 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.500 -1.910 6.760 -1.610 ;
        RECT -1.500 -1.610 -1.200 11.610 ;
        RECT 6.460 -1.610 6.760 11.610 ;
        RECT -1.500 11.610 6.760 11.910 ;
      LAYER Metal3 ;
        RECT -1.600 4.750 -1.100 5.250 ;
    END
  END B
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.860 -2.010 5.160 -0.030 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.100 -2.010 0.400 -0.030 ;
    END
  END PLUS
  OBS
    LAYER Metal1 ;
      RECT 0.100 -0.530 0.400 -0.430 ;
      RECT 4.860 -0.530 5.160 -0.430 ;
      RECT 0.020 -0.430 0.480 -0.130 ;
      RECT 0.700 -0.430 1.840 -0.130 ;
      RECT 2.060 -0.430 3.200 -0.130 ;
      RECT 3.420 -0.430 4.560 -0.130 ;
      RECT 4.780 -0.430 5.240 -0.130 ;
      RECT 0.100 -0.130 0.400 -0.030 ;
      RECT 4.860 -0.130 5.160 -0.030 ;
      RECT 0.020 10.130 1.160 10.430 ;
      RECT 1.380 10.130 2.520 10.430 ;
      RECT 2.740 10.130 3.880 10.430 ;
      RECT 4.100 10.130 5.240 10.430 ;
    LAYER Metal2 ;
      RECT 0.100 -0.530 0.400 -0.030 ;
      RECT 4.860 -0.530 5.160 -0.030 ;
      RECT -1.500 4.750 -1.200 5.250 ;
  END
END pumrect_res_rppd_w0p5_l10_s8

END LIBRARY
