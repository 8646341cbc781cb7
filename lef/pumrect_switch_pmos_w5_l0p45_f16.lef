VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_switch_pmos_w5_l0p45_f16
  CLASS BLOCK ;
  ORIGIN 3.720 2.460 ;
  FOREIGN pumrect_switch_pmos_w5_l0p45_f16 ;
  SIZE 21.020 BY 9.920 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.100 -1.840 16.680 -1.540 ;
        RECT -3.100 -1.540 -2.800 6.540 ;
        RECT 16.380 -1.540 16.680 6.840 ;
        RECT -3.100 6.540 16.380 6.840 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 15.380 2.350 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.540 -0.490 14.120 -0.230 ;
        RECT -0.540 -0.230 -0.280 5.230 ;
        RECT 13.860 -0.230 14.120 5.490 ;
        RECT -0.540 5.230 13.860 5.490 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.800 2.650 13.580 5.000 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.020 0.000 0.280 5.000 ;
      RECT 0.850 0.000 1.110 5.000 ;
      RECT 1.680 0.000 1.940 5.000 ;
      RECT 2.510 0.000 2.770 5.000 ;
      RECT 3.340 0.000 3.600 5.000 ;
      RECT 4.170 0.000 4.430 5.000 ;
      RECT 5.000 0.000 5.260 5.000 ;
      RECT 5.830 0.000 6.090 5.000 ;
      RECT 6.660 0.000 6.920 5.000 ;
      RECT 7.490 0.000 7.750 5.000 ;
      RECT 8.320 0.000 8.580 5.000 ;
      RECT 9.150 0.000 9.410 5.000 ;
      RECT 9.980 0.000 10.240 5.000 ;
      RECT 10.810 0.000 11.070 5.000 ;
      RECT 11.640 0.000 11.900 5.000 ;
      RECT 12.470 0.000 12.730 5.000 ;
      RECT 13.300 0.000 13.560 5.000 ;
  END
END pumrect_switch_pmos_w5_l0p45_f16

END LIBRARY
