VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_ad_switch
  CLASS BLOCK ;
  ORIGIN 3.720 2.460 ;
  FOREIGN pumrect_ad_switch ;
  SIZE 24.340 BY 25.640 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.100 -1.840 20.000 -1.540 ;
        RECT -3.100 -1.540 -2.800 22.260 ;
        RECT 19.700 -1.540 20.000 22.260 ;
        RECT -3.100 22.260 20.000 22.560 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 18.700 4.850 ;
        RECT 17.200 4.850 18.700 15.570 ;
        RECT 0.000 10.720 17.200 15.570 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.540 -0.490 17.440 -0.230 ;
        RECT -0.540 -0.230 -0.280 10.230 ;
        RECT 17.180 -0.230 17.440 20.950 ;
        RECT -0.540 10.230 17.180 10.490 ;
        RECT -0.540 10.490 -0.280 20.950 ;
        RECT -0.540 20.950 17.440 21.210 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.800 5.150 -0.300 15.870 ;
        RECT -0.300 5.150 16.900 10.000 ;
        RECT -1.800 15.870 16.900 20.720 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.020 0.000 0.280 10.000 ;
      RECT 0.850 0.000 1.110 10.000 ;
      RECT 1.680 0.000 1.940 10.000 ;
      RECT 2.510 0.000 2.770 10.000 ;
      RECT 3.340 0.000 3.600 10.000 ;
      RECT 4.170 0.000 4.430 10.000 ;
      RECT 5.000 0.000 5.260 10.000 ;
      RECT 5.830 0.000 6.090 10.000 ;
      RECT 6.660 0.000 6.920 10.000 ;
      RECT 7.490 0.000 7.750 10.000 ;
      RECT 8.320 0.000 8.580 10.000 ;
      RECT 9.150 0.000 9.410 10.000 ;
      RECT 9.980 0.000 10.240 10.000 ;
      RECT 10.810 0.000 11.070 10.000 ;
      RECT 11.640 0.000 11.900 10.000 ;
      RECT 12.470 0.000 12.730 10.000 ;
      RECT 13.300 0.000 13.560 10.000 ;
      RECT 14.130 0.000 14.390 10.000 ;
      RECT 14.960 0.000 15.220 10.000 ;
      RECT 15.790 0.000 16.050 10.000 ;
      RECT 16.620 0.000 16.880 10.000 ;
      RECT 0.020 10.720 0.280 20.720 ;
      RECT 0.850 10.720 1.110 20.720 ;
      RECT 1.680 10.720 1.940 20.720 ;
      RECT 2.510 10.720 2.770 20.720 ;
      RECT 3.340 10.720 3.600 20.720 ;
      RECT 4.170 10.720 4.430 20.720 ;
      RECT 5.000 10.720 5.260 20.720 ;
      RECT 5.830 10.720 6.090 20.720 ;
      RECT 6.660 10.720 6.920 20.720 ;
      RECT 7.490 10.720 7.750 20.720 ;
      RECT 8.320 10.720 8.580 20.720 ;
      RECT 9.150 10.720 9.410 20.720 ;
      RECT 9.980 10.720 10.240 20.720 ;
      RECT 10.810 10.720 11.070 20.720 ;
      RECT 11.640 10.720 11.900 20.720 ;
      RECT 12.470 10.720 12.730 20.720 ;
      RECT 13.300 10.720 13.560 20.720 ;
      RECT 14.130 10.720 14.390 20.720 ;
      RECT 14.960 10.720 15.220 20.720 ;
      RECT 15.790 10.720 16.050 20.720 ;
      RECT 16.620 10.720 16.880 20.720 ;
  END
END pumrect_ad_switch

END LIBRARY
