VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_mirror_nmos_w0p5_l10_4to4to4to1_r2
  CLASS BLOCK ;
  ORIGIN 1.570 1.570 ;
  FOREIGN pumrect_mirror_nmos_w0p5_l10_4to4to4to1_r2 ;
  SIZE 101.660 BY 14.720 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 99.820 -1.000 ;
        RECT -1.300 -1.000 -1.000 12.580 ;
        RECT 99.520 -1.000 99.820 12.880 ;
        RECT 51.610 12.480 51.910 12.580 ;
        RECT -1.300 12.580 99.520 12.880 ;
        RECT 51.610 12.880 51.910 12.980 ;
      LAYER Metal3 ;
        RECT 51.510 12.480 52.010 12.980 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.610 3.690 47.910 12.480 ;
        RECT 47.510 12.480 48.010 12.980 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.610 4.290 48.910 12.480 ;
        RECT 48.510 12.480 49.010 12.980 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.610 4.890 49.910 12.480 ;
        RECT 49.510 12.480 50.010 12.980 ;
    END
  END D3
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.610 0.600 46.910 12.480 ;
        RECT 46.510 12.480 47.010 12.980 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 50.610 2.490 50.910 12.480 ;
        RECT 50.510 12.480 51.010 12.980 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 5.210 0.000 5.470 1.200 ;
      RECT 93.050 0.000 93.310 1.200 ;
      RECT 16.190 0.600 16.450 1.200 ;
      RECT 27.170 0.600 27.430 1.200 ;
      RECT 38.150 0.600 38.410 1.200 ;
      RECT 49.130 0.600 49.390 1.200 ;
      RECT 60.110 0.600 60.370 1.200 ;
      RECT 71.090 0.600 71.350 1.200 ;
      RECT 82.070 0.600 82.330 1.200 ;
      RECT 0.450 1.200 10.230 1.460 ;
      RECT 11.430 1.200 21.210 1.460 ;
      RECT 22.410 1.200 32.190 1.460 ;
      RECT 33.390 1.200 43.170 1.460 ;
      RECT 44.370 1.200 54.150 1.460 ;
      RECT 55.350 1.200 65.130 1.460 ;
      RECT 66.330 1.200 76.110 1.460 ;
      RECT 77.310 1.200 87.090 1.460 ;
      RECT 88.290 1.200 98.070 1.460 ;
      RECT 0.020 1.690 0.280 5.790 ;
      RECT 10.400 1.690 10.660 5.790 ;
      RECT 11.000 1.690 11.260 2.790 ;
      RECT 21.380 1.690 21.640 3.390 ;
      RECT 21.980 1.690 22.240 2.790 ;
      RECT 32.360 1.690 32.620 3.990 ;
      RECT 32.960 1.690 33.220 2.790 ;
      RECT 43.340 1.690 43.600 4.590 ;
      RECT 43.940 1.690 44.200 2.790 ;
      RECT 54.320 1.690 54.580 5.190 ;
      RECT 54.920 1.690 55.180 2.790 ;
      RECT 65.300 1.690 65.560 4.590 ;
      RECT 65.900 1.690 66.160 2.790 ;
      RECT 76.280 1.690 76.540 3.990 ;
      RECT 76.880 1.690 77.140 2.790 ;
      RECT 87.260 1.690 87.520 3.390 ;
      RECT 87.860 1.690 88.120 5.790 ;
      RECT 98.240 1.690 98.500 5.790 ;
      RECT 5.510 6.390 5.770 9.890 ;
      RECT 15.890 6.390 16.150 9.890 ;
      RECT 82.370 6.390 82.630 9.890 ;
      RECT 92.750 6.390 93.010 9.890 ;
      RECT 48.830 6.990 49.090 9.890 ;
      RECT 59.810 6.990 60.070 9.890 ;
      RECT 37.850 7.590 38.110 9.890 ;
      RECT 70.790 7.590 71.050 9.890 ;
      RECT 26.870 8.190 27.130 9.890 ;
      RECT 81.770 8.190 82.030 9.890 ;
      RECT 16.490 8.790 16.750 9.890 ;
      RECT 27.470 8.790 27.730 9.890 ;
      RECT 38.450 8.790 38.710 9.890 ;
      RECT 49.430 8.790 49.690 9.890 ;
      RECT 60.410 8.790 60.670 9.890 ;
      RECT 71.390 8.790 71.650 9.890 ;
      RECT 5.940 10.120 15.720 10.380 ;
      RECT 16.920 10.120 26.700 10.380 ;
      RECT 27.900 10.120 37.680 10.380 ;
      RECT 38.880 10.120 48.660 10.380 ;
      RECT 49.860 10.120 59.640 10.380 ;
      RECT 60.840 10.120 70.620 10.380 ;
      RECT 71.820 10.120 81.600 10.380 ;
      RECT 82.800 10.120 92.580 10.380 ;
      RECT 10.700 10.380 10.960 11.580 ;
      RECT 21.680 10.380 21.940 10.980 ;
      RECT 32.660 10.380 32.920 10.980 ;
      RECT 43.640 10.380 43.900 10.980 ;
      RECT 54.620 10.380 54.880 10.980 ;
      RECT 65.600 10.380 65.860 10.980 ;
      RECT 76.580 10.380 76.840 10.980 ;
      RECT 87.560 10.380 87.820 11.580 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 99.820 0.300 ;
      RECT 16.170 0.600 82.350 0.900 ;
      RECT 10.980 2.490 77.160 2.790 ;
      RECT 21.360 3.090 87.540 3.390 ;
      RECT 32.340 3.690 76.560 3.990 ;
      RECT 43.320 4.290 65.580 4.590 ;
      RECT 49.610 4.890 54.600 5.190 ;
      RECT -1.300 5.490 99.820 5.790 ;
      RECT -1.300 6.390 99.820 6.690 ;
      RECT 46.610 6.990 60.090 7.290 ;
      RECT 37.830 7.590 71.070 7.890 ;
      RECT 26.850 8.190 82.050 8.490 ;
      RECT 16.470 8.790 71.670 9.090 ;
      RECT 21.660 10.680 76.860 10.980 ;
      RECT -1.300 11.280 99.820 11.580 ;
      RECT 51.610 12.480 51.910 12.980 ;
  END
END pumrect_mirror_nmos_w0p5_l10_4to4to4to1_r2

END LIBRARY
