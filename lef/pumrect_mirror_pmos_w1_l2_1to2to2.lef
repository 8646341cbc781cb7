VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_mirror_pmos_w1_l2_1to2to2
  CLASS BLOCK ;
  ORIGIN 1.920 1.920 ;
  FOREIGN pumrect_mirror_pmos_w1_l2_1to2to2 ;
  SIZE 24.400 BY 9.530 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 21.860 -1.000 ;
        RECT -1.300 -1.000 -1.000 6.690 ;
        RECT 21.560 -1.000 21.860 6.990 ;
        RECT 12.130 6.590 12.430 6.690 ;
        RECT -1.300 6.690 21.560 6.990 ;
        RECT 12.130 6.990 12.430 7.090 ;
      LAYER Metal3 ;
        RECT 12.030 6.590 12.530 7.090 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.130 3.590 9.430 6.590 ;
        RECT 9.030 6.590 9.530 7.090 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.130 4.190 10.430 6.590 ;
        RECT 10.030 6.590 10.530 7.090 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.130 0.600 8.430 6.590 ;
        RECT 8.030 6.590 8.530 7.090 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.130 2.990 11.430 6.590 ;
        RECT 11.030 6.590 11.530 7.090 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 1.210 0.000 1.470 1.200 ;
      RECT 19.090 0.000 19.350 1.200 ;
      RECT 4.190 0.600 4.450 1.200 ;
      RECT 7.170 0.600 7.430 1.200 ;
      RECT 10.150 0.600 10.410 1.200 ;
      RECT 13.130 0.600 13.390 1.200 ;
      RECT 16.110 0.600 16.370 1.200 ;
      RECT 0.360 1.200 2.320 1.460 ;
      RECT 3.340 1.200 5.300 1.460 ;
      RECT 6.320 1.200 8.280 1.460 ;
      RECT 9.300 1.200 11.260 1.460 ;
      RECT 12.280 1.200 14.240 1.460 ;
      RECT 15.260 1.200 17.220 1.460 ;
      RECT 18.240 1.200 20.200 1.460 ;
      RECT 0.020 1.690 0.280 5.690 ;
      RECT 2.400 1.690 2.660 5.690 ;
      RECT 3.000 1.690 3.260 3.290 ;
      RECT 5.380 1.690 5.640 3.890 ;
      RECT 5.980 1.690 6.240 3.290 ;
      RECT 8.360 1.690 8.620 4.490 ;
      RECT 8.960 1.690 9.220 3.290 ;
      RECT 11.340 1.690 11.600 5.090 ;
      RECT 11.940 1.690 12.200 3.290 ;
      RECT 14.320 1.690 14.580 4.490 ;
      RECT 14.920 1.690 15.180 3.290 ;
      RECT 17.300 1.690 17.560 3.890 ;
      RECT 17.900 1.690 18.160 5.690 ;
      RECT 20.280 1.690 20.540 5.690 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 21.860 0.300 ;
      RECT 4.170 0.600 16.390 0.900 ;
      RECT 2.980 2.990 15.200 3.290 ;
      RECT 5.360 3.590 17.580 3.890 ;
      RECT 8.340 4.190 14.600 4.490 ;
      RECT 8.130 4.790 11.620 5.090 ;
      RECT -1.300 5.390 21.860 5.690 ;
      RECT 12.130 6.590 12.430 7.090 ;
  END
END pumrect_mirror_pmos_w1_l2_1to2to2

END LIBRARY
