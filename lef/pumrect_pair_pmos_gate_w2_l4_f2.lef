VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_pair_pmos_gate_w2_l4_f2
  CLASS BLOCK ;
  ORIGIN 1.920 1.920 ;
  FOREIGN pumrect_pair_pmos_gate_w2_l4_f2 ;
  SIZE 33.420 BY 10.530 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 30.880 -1.000 ;
        RECT -1.300 -1.000 -1.000 7.690 ;
        RECT 30.580 -1.000 30.880 7.990 ;
        RECT 15.140 7.590 15.440 7.690 ;
        RECT -1.300 7.690 30.580 7.990 ;
        RECT 15.140 7.990 15.440 8.090 ;
      LAYER Metal3 ;
        RECT 15.040 7.590 15.540 8.090 ;
    END
  END B
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.140 4.590 12.440 7.590 ;
        RECT 12.040 7.590 12.540 8.090 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.140 5.790 17.440 7.590 ;
        RECT 17.040 7.590 17.540 8.090 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.140 0.600 14.440 7.590 ;
        RECT 14.040 7.590 14.540 8.090 ;
    END
  END G
  PIN SA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.140 3.990 13.440 7.590 ;
        RECT 13.040 7.590 13.540 8.090 ;
    END
  END SA
  PIN SB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.140 5.190 16.440 7.590 ;
        RECT 16.040 7.590 16.540 8.090 ;
    END
  END SB
  OBS
    LAYER Metal1 ;
      RECT 2.210 0.000 2.470 1.200 ;
      RECT 27.110 0.000 27.370 1.200 ;
      RECT 7.190 0.600 7.450 1.200 ;
      RECT 12.170 0.600 12.430 1.200 ;
      RECT 17.150 0.600 17.410 1.200 ;
      RECT 22.130 0.600 22.390 1.200 ;
      RECT 0.510 1.200 4.170 1.460 ;
      RECT 5.490 1.200 9.150 1.460 ;
      RECT 10.470 1.200 14.130 1.460 ;
      RECT 15.450 1.200 19.110 1.460 ;
      RECT 20.430 1.200 24.090 1.460 ;
      RECT 25.410 1.200 29.070 1.460 ;
      RECT 0.020 1.690 0.280 6.690 ;
      RECT 4.400 1.690 4.660 6.690 ;
      RECT 5.000 1.690 5.260 4.290 ;
      RECT 9.380 1.690 9.640 4.890 ;
      RECT 9.980 1.690 10.240 5.490 ;
      RECT 14.360 1.690 14.620 6.090 ;
      RECT 14.960 1.690 15.220 6.090 ;
      RECT 19.340 1.690 19.600 5.490 ;
      RECT 19.940 1.690 20.200 4.890 ;
      RECT 24.320 1.690 24.580 4.290 ;
      RECT 24.920 1.690 25.180 6.690 ;
      RECT 29.300 1.690 29.560 6.690 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 30.880 0.300 ;
      RECT 7.170 0.600 22.410 0.900 ;
      RECT 4.980 3.990 24.600 4.290 ;
      RECT 9.360 4.590 20.220 4.890 ;
      RECT 9.960 5.190 19.620 5.490 ;
      RECT 14.340 5.790 17.440 6.090 ;
      RECT -1.300 6.390 30.880 6.690 ;
      RECT 15.140 7.590 15.440 8.090 ;
  END
END pumrect_pair_pmos_gate_w2_l4_f2

END LIBRARY
