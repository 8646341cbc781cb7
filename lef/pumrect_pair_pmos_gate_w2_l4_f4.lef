VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_pair_pmos_gate_w2_l4_f4
  CLASS BLOCK ;
  ORIGIN 1.920 1.920 ;
  FOREIGN pumrect_pair_pmos_gate_w2_l4_f4 ;
  SIZE 33.420 BY 17.820 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 30.880 -1.000 ;
        RECT -1.300 -1.000 -1.000 14.980 ;
        RECT 30.580 -1.000 30.880 15.280 ;
        RECT 15.140 14.880 15.440 14.980 ;
        RECT -1.300 14.980 30.580 15.280 ;
        RECT 15.140 15.280 15.440 15.380 ;
      LAYER Metal3 ;
        RECT 15.040 14.880 15.540 15.380 ;
    END
  END B
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.140 4.590 12.440 14.880 ;
        RECT 12.040 14.880 12.540 15.380 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.140 5.790 17.440 14.880 ;
        RECT 17.040 14.880 17.540 15.380 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.140 0.600 14.440 14.880 ;
        RECT 14.040 14.880 14.540 15.380 ;
    END
  END G
  PIN SA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.140 3.990 13.440 14.880 ;
        RECT 13.040 14.880 13.540 15.380 ;
    END
  END SA
  PIN SB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.140 5.190 16.440 14.880 ;
        RECT 16.040 14.880 16.540 15.380 ;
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
      RECT 0.020 7.290 0.280 12.290 ;
      RECT 4.400 7.290 4.660 12.290 ;
      RECT 24.920 7.290 25.180 12.290 ;
      RECT 29.300 7.290 29.560 12.290 ;
      RECT 14.360 7.890 14.620 12.290 ;
      RECT 14.960 7.890 15.220 12.290 ;
      RECT 9.980 8.490 10.240 12.290 ;
      RECT 19.340 8.490 19.600 12.290 ;
      RECT 9.380 9.090 9.640 12.290 ;
      RECT 19.940 9.090 20.200 12.290 ;
      RECT 5.000 9.690 5.260 12.290 ;
      RECT 24.320 9.690 24.580 12.290 ;
      RECT 0.510 12.520 4.170 12.780 ;
      RECT 5.490 12.520 9.150 12.780 ;
      RECT 10.470 12.520 14.130 12.780 ;
      RECT 15.450 12.520 19.110 12.780 ;
      RECT 20.430 12.520 24.090 12.780 ;
      RECT 25.410 12.520 29.070 12.780 ;
      RECT 2.210 12.780 2.470 13.980 ;
      RECT 7.190 12.780 7.450 13.380 ;
      RECT 12.170 12.780 12.430 13.380 ;
      RECT 17.150 12.780 17.410 13.380 ;
      RECT 22.130 12.780 22.390 13.380 ;
      RECT 27.110 12.780 27.370 13.980 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 30.880 0.300 ;
      RECT 7.170 0.600 22.410 0.900 ;
      RECT 4.980 3.990 24.600 4.290 ;
      RECT 9.360 4.590 20.220 4.890 ;
      RECT 9.960 5.190 19.620 5.490 ;
      RECT 14.340 5.790 17.440 6.090 ;
      RECT -1.300 6.390 30.880 6.690 ;
      RECT -1.300 7.290 30.880 7.590 ;
      RECT 12.140 7.890 15.240 8.190 ;
      RECT 9.960 8.490 19.620 8.790 ;
      RECT 9.360 9.090 20.220 9.390 ;
      RECT 4.980 9.690 24.600 9.990 ;
      RECT 7.170 13.080 22.410 13.380 ;
      RECT -1.300 13.680 30.880 13.980 ;
      RECT 15.140 14.880 15.440 15.380 ;
  END
END pumrect_pair_pmos_gate_w2_l4_f4

END LIBRARY
