VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_res_rppd_w0p5_l40_s90
  CLASS BLOCK ;
  ORIGIN 1.600 2.010 ;
  FOREIGN pumrect_res_rppd_w0p5_l40_s90 ;
  SIZE 64.220 BY 44.020 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.500 -1.910 62.520 -1.610 ;
        RECT -1.500 -1.610 -1.200 41.610 ;
        RECT 62.220 -1.610 62.520 41.910 ;
        RECT -1.500 41.610 62.220 41.910 ;
      LAYER Metal3 ;
        RECT -1.600 19.750 -1.100 20.250 ;
    END
  END B
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.620 -2.010 60.920 -0.030 ;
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
      RECT 60.620 -0.530 60.920 -0.430 ;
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
      RECT 31.980 -0.430 33.120 -0.130 ;
      RECT 33.340 -0.430 34.480 -0.130 ;
      RECT 34.700 -0.430 35.840 -0.130 ;
      RECT 36.060 -0.430 37.200 -0.130 ;
      RECT 37.420 -0.430 38.560 -0.130 ;
      RECT 38.780 -0.430 39.920 -0.130 ;
      RECT 40.140 -0.430 41.280 -0.130 ;
      RECT 41.500 -0.430 42.640 -0.130 ;
      RECT 42.860 -0.430 44.000 -0.130 ;
      RECT 44.220 -0.430 45.360 -0.130 ;
      RECT 45.580 -0.430 46.720 -0.130 ;
      RECT 46.940 -0.430 48.080 -0.130 ;
      RECT 48.300 -0.430 49.440 -0.130 ;
      RECT 49.660 -0.430 50.800 -0.130 ;
      RECT 51.020 -0.430 52.160 -0.130 ;
      RECT 52.380 -0.430 53.520 -0.130 ;
      RECT 53.740 -0.430 54.880 -0.130 ;
      RECT 55.100 -0.430 56.240 -0.130 ;
      RECT 56.460 -0.430 57.600 -0.130 ;
      RECT 57.820 -0.430 58.960 -0.130 ;
      RECT 59.180 -0.430 60.320 -0.130 ;
      RECT 60.540 -0.430 61.000 -0.130 ;
      RECT 0.100 -0.130 0.400 -0.030 ;
      RECT 60.620 -0.130 60.920 -0.030 ;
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
      RECT 32.660 40.130 33.800 40.430 ;
      RECT 34.020 40.130 35.160 40.430 ;
      RECT 35.380 40.130 36.520 40.430 ;
      RECT 36.740 40.130 37.880 40.430 ;
      RECT 38.100 40.130 39.240 40.430 ;
      RECT 39.460 40.130 40.600 40.430 ;
      RECT 40.820 40.130 41.960 40.430 ;
      RECT 42.180 40.130 43.320 40.430 ;
      RECT 43.540 40.130 44.680 40.430 ;
      RECT 44.900 40.130 46.040 40.430 ;
      RECT 46.260 40.130 47.400 40.430 ;
      RECT 47.620 40.130 48.760 40.430 ;
      RECT 48.980 40.130 50.120 40.430 ;
      RECT 50.340 40.130 51.480 40.430 ;
      RECT 51.700 40.130 52.840 40.430 ;
      RECT 53.060 40.130 54.200 40.430 ;
      RECT 54.420 40.130 55.560 40.430 ;
      RECT 55.780 40.130 56.920 40.430 ;
      RECT 57.140 40.130 58.280 40.430 ;
      RECT 58.500 40.130 59.640 40.430 ;
      RECT 59.860 40.130 61.000 40.430 ;
    LAYER Metal2 ;
      RECT 0.100 -0.530 0.400 -0.030 ;
      RECT 60.620 -0.530 60.920 -0.030 ;
      RECT -1.500 19.750 -1.200 20.250 ;
  END
END pumrect_res_rppd_w0p5_l40_s90

END LIBRARY
