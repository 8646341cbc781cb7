VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_res_rppd_w0p5_l40_s48
  CLASS BLOCK ;
  ORIGIN 1.600 2.010 ;
  FOREIGN pumrect_res_rppd_w0p5_l40_s48 ;
  SIZE 35.660 BY 44.020 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.500 -1.910 33.960 -1.610 ;
        RECT -1.500 -1.610 -1.200 41.610 ;
        RECT 33.660 -1.610 33.960 41.610 ;
        RECT -1.500 41.610 33.960 41.910 ;
      LAYER Metal3 ;
        RECT -1.600 19.750 -1.100 20.250 ;
    END
  END B
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.060 -2.010 32.360 -0.030 ;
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
      RECT 32.060 -0.530 32.360 -0.430 ;
      RECT 0.020 -0.430 0.480 -0.130 ;
      RECT 0.700 -0.430 1.840 -0.130 ;
      RECT 2.060 -0.430 3.200 -0.130 ;
      RECT 3.420 -0.430 4.560 -0.130 ;
      RECT 4.780 -0.430 5.920 -0.130 ;
      RECT 6.140 -0.430 7.280 -0.130 ;
      RECT 7.500 -0.430 8.640 -0.130 ;
      RECT 8.860 -0.430 10.000 -0.130 ;
      RECT 10.220 -0.430 11.360 -0.130 ;
      RECT 11.580 -0.430 12.720 -0.130 ;
      RECT 12.940 -0.430 14.080 -0.130 ;
      RECT 14.300 -0.430 15.440 -0.130 ;
      RECT 15.660 -0.430 16.800 -0.130 ;
      RECT 17.020 -0.430 18.160 -0.130 ;
      RECT 18.380 -0.430 19.520 -0.130 ;
      RECT 19.740 -0.430 20.880 -0.130 ;
      RECT 21.100 -0.430 22.240 -0.130 ;
      RECT 22.460 -0.430 23.600 -0.130 ;
      RECT 23.820 -0.430 24.960 -0.130 ;
      RECT 25.180 -0.430 26.320 -0.130 ;
      RECT 26.540 -0.430 27.680 -0.130 ;
      RECT 27.900 -0.430 29.040 -0.130 ;
      RECT 29.260 -0.430 30.400 -0.130 ;
      RECT 30.620 -0.430 31.760 -0.130 ;
      RECT 31.980 -0.430 32.440 -0.130 ;
      RECT 0.100 -0.130 0.400 -0.030 ;
      RECT 32.060 -0.130 32.360 -0.030 ;
      RECT 0.020 40.130 1.160 40.430 ;
      RECT 1.380 40.130 2.520 40.430 ;
      RECT 2.740 40.130 3.880 40.430 ;
      RECT 4.100 40.130 5.240 40.430 ;
      RECT 5.460 40.130 6.600 40.430 ;
      RECT 6.820 40.130 7.960 40.430 ;
      RECT 8.180 40.130 9.320 40.430 ;
      RECT 9.540 40.130 10.680 40.430 ;
      RECT 10.900 40.130 12.040 40.430 ;
      RECT 12.260 40.130 13.400 40.430 ;
      RECT 13.620 40.130 14.760 40.430 ;
      RECT 14.980 40.130 16.120 40.430 ;
      RECT 16.340 40.130 17.480 40.430 ;
      RECT 17.700 40.130 18.840 40.430 ;
      RECT 19.060 40.130 20.200 40.430 ;
      RECT 20.420 40.130 21.560 40.430 ;
      RECT 21.780 40.130 22.920 40.430 ;
      RECT 23.140 40.130 24.280 40.430 ;
      RECT 24.500 40.130 25.640 40.430 ;
      RECT 25.860 40.130 27.000 40.430 ;
      RECT 27.220 40.130 28.360 40.430 ;
      RECT 28.580 40.130 29.720 40.430 ;
      RECT 29.940 40.130 31.080 40.430 ;
      RECT 31.300 40.130 32.440 40.430 ;
    LAYER Metal2 ;
      RECT 0.100 -0.530 0.400 -0.030 ;
      RECT 32.060 -0.530 32.360 -0.030 ;
      RECT -1.500 19.750 -1.200 20.250 ;
  END
END pumrect_res_rppd_w0p5_l40_s48

END LIBRARY
