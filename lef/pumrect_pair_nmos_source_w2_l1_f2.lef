VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_pair_nmos_source_w2_l1_f2
  CLASS BLOCK ;
  ORIGIN 1.570 1.570 ;
  FOREIGN pumrect_pair_nmos_source_w2_l1_f2 ;
  SIZE 14.720 BY 9.830 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 12.880 -1.000 ;
        RECT -1.300 -1.000 -1.000 7.690 ;
        RECT 12.580 -1.000 12.880 7.990 ;
        RECT 6.140 7.590 6.440 7.690 ;
        RECT -1.300 7.690 12.580 7.990 ;
        RECT 6.140 7.990 6.440 8.090 ;
      LAYER Metal3 ;
        RECT 6.040 7.590 6.540 8.090 ;
    END
  END B
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.140 5.190 3.440 7.590 ;
        RECT 3.040 7.590 3.540 8.090 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.140 5.790 8.440 7.590 ;
        RECT 8.040 7.590 8.540 8.090 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.140 1.200 4.440 7.590 ;
        RECT 4.040 7.590 4.540 8.090 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.140 0.600 7.440 7.590 ;
        RECT 7.040 7.590 7.540 8.090 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.140 4.590 5.440 7.590 ;
        RECT 5.040 7.590 5.540 8.090 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.710 0.000 0.970 1.800 ;
      RECT 10.610 0.000 10.870 1.800 ;
      RECT 4.670 0.600 4.930 1.800 ;
      RECT 6.650 0.600 6.910 1.800 ;
      RECT 2.690 1.200 2.950 1.800 ;
      RECT 8.630 1.200 8.890 1.800 ;
      RECT 0.370 1.800 1.310 2.060 ;
      RECT 2.350 1.800 3.290 2.060 ;
      RECT 4.330 1.800 5.270 2.060 ;
      RECT 6.310 1.800 7.250 2.060 ;
      RECT 8.290 1.800 9.230 2.060 ;
      RECT 10.270 1.800 11.210 2.060 ;
      RECT 0.020 2.290 0.280 6.690 ;
      RECT 1.400 2.290 1.660 6.690 ;
      RECT 2.000 2.290 2.260 4.890 ;
      RECT 3.380 2.290 3.640 5.490 ;
      RECT 3.980 2.290 4.240 4.890 ;
      RECT 5.360 2.290 5.620 6.090 ;
      RECT 5.960 2.290 6.220 6.090 ;
      RECT 7.340 2.290 7.600 4.890 ;
      RECT 7.940 2.290 8.200 5.490 ;
      RECT 9.320 2.290 9.580 4.890 ;
      RECT 9.920 2.290 10.180 6.690 ;
      RECT 11.300 2.290 11.560 6.690 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 12.880 0.300 ;
      RECT 4.650 0.600 7.440 0.900 ;
      RECT 2.670 1.200 8.910 1.500 ;
      RECT 1.980 4.590 9.600 4.890 ;
      RECT 3.140 5.190 8.220 5.490 ;
      RECT 5.340 5.790 8.440 6.090 ;
      RECT -1.300 6.390 12.880 6.690 ;
      RECT 6.140 7.590 6.440 8.090 ;
  END
END pumrect_pair_nmos_source_w2_l1_f2

END LIBRARY
