VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_mirror_nmos_w2_l10_1to4
  CLASS BLOCK ;
  ORIGIN 1.570 1.570 ;
  FOREIGN pumrect_mirror_nmos_w2_l10_1to4 ;
  SIZE 79.700 BY 9.230 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 77.860 -1.000 ;
        RECT -1.300 -1.000 -1.000 7.090 ;
        RECT 77.560 -1.000 77.860 7.390 ;
        RECT 39.630 6.990 39.930 7.090 ;
        RECT -1.300 7.090 77.560 7.390 ;
        RECT 39.630 7.390 39.930 7.490 ;
      LAYER Metal3 ;
        RECT 39.530 6.990 40.030 7.490 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.630 4.590 37.930 6.990 ;
        RECT 37.530 6.990 38.030 7.490 ;
    END
  END D1
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.630 0.600 36.930 6.990 ;
        RECT 36.530 6.990 37.030 7.490 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.630 3.990 38.930 6.990 ;
        RECT 38.530 6.990 39.030 7.490 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 5.210 0.000 5.470 1.200 ;
      RECT 71.090 0.000 71.350 1.200 ;
      RECT 16.190 0.600 16.450 1.200 ;
      RECT 27.170 0.600 27.430 1.200 ;
      RECT 38.150 0.600 38.410 1.200 ;
      RECT 49.130 0.600 49.390 1.200 ;
      RECT 60.110 0.600 60.370 1.200 ;
      RECT 0.450 1.200 10.230 1.460 ;
      RECT 11.430 1.200 21.210 1.460 ;
      RECT 22.410 1.200 32.190 1.460 ;
      RECT 33.390 1.200 43.170 1.460 ;
      RECT 44.370 1.200 54.150 1.460 ;
      RECT 55.350 1.200 65.130 1.460 ;
      RECT 66.330 1.200 76.110 1.460 ;
      RECT 0.020 1.690 0.280 6.090 ;
      RECT 10.400 1.690 10.660 6.090 ;
      RECT 11.000 1.690 11.260 4.290 ;
      RECT 21.380 1.690 21.640 4.890 ;
      RECT 21.980 1.690 22.240 4.290 ;
      RECT 32.360 1.690 32.620 4.890 ;
      RECT 32.960 1.690 33.220 4.290 ;
      RECT 43.340 1.690 43.600 5.490 ;
      RECT 43.940 1.690 44.200 4.290 ;
      RECT 54.320 1.690 54.580 4.890 ;
      RECT 54.920 1.690 55.180 4.290 ;
      RECT 65.300 1.690 65.560 4.890 ;
      RECT 65.900 1.690 66.160 6.090 ;
      RECT 76.280 1.690 76.540 6.090 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 77.860 0.300 ;
      RECT 16.170 0.600 60.390 0.900 ;
      RECT 10.980 3.990 55.200 4.290 ;
      RECT 21.360 4.590 65.580 4.890 ;
      RECT 36.630 5.190 43.620 5.490 ;
      RECT -1.300 5.790 77.860 6.090 ;
      RECT 39.630 6.990 39.930 7.490 ;
  END
END pumrect_mirror_nmos_w2_l10_1to4

END LIBRARY
