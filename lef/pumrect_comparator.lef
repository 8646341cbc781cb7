VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_comparator
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pumrect_comparator ;
  SIZE 68.720 BY 50.580 ;
  PIN NBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 16.230 36.510 16.530 ;
    END
  END NBIAS
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.980 34.050 68.720 34.350 ;
    END
  END NVC
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 31.650 41.430 31.950 ;
    END
  END OUT
  PIN READY
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.980 32.850 68.720 33.150 ;
    END
  END READY
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.210 15.030 68.720 15.330 ;
    END
  END VB
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 37.210 16.230 68.720 16.530 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 16.830 33.510 17.130 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 50.690 0.620 57.290 0.920 ;
      RECT 50.690 0.920 50.990 13.210 ;
      RECT 56.990 0.920 57.290 13.210 ;
      RECT 53.860 1.920 54.120 2.520 ;
      RECT 24.770 2.220 44.950 2.520 ;
      RECT 24.770 2.520 25.070 13.210 ;
      RECT 44.650 2.520 44.950 13.510 ;
      RECT 53.010 2.520 54.970 2.780 ;
      RECT 52.670 3.010 52.930 11.610 ;
      RECT 55.050 3.010 55.310 12.210 ;
      RECT 27.280 3.520 27.540 4.720 ;
      RECT 42.180 3.520 42.440 4.720 ;
      RECT 30.260 4.120 30.520 4.720 ;
      RECT 33.240 4.120 33.500 4.720 ;
      RECT 36.220 4.120 36.480 4.720 ;
      RECT 39.200 4.120 39.460 4.720 ;
      RECT 26.430 4.720 28.390 4.980 ;
      RECT 29.410 4.720 31.370 4.980 ;
      RECT 32.390 4.720 34.350 4.980 ;
      RECT 35.370 4.720 37.330 4.980 ;
      RECT 38.350 4.720 40.310 4.980 ;
      RECT 41.330 4.720 43.290 4.980 ;
      RECT 26.090 5.210 26.350 12.210 ;
      RECT 28.470 5.210 28.730 12.210 ;
      RECT 29.070 5.210 29.330 9.810 ;
      RECT 31.450 5.210 31.710 10.410 ;
      RECT 32.050 5.210 32.310 11.010 ;
      RECT 34.430 5.210 34.690 11.610 ;
      RECT 35.030 5.210 35.290 11.610 ;
      RECT 37.410 5.210 37.670 11.010 ;
      RECT 38.010 5.210 38.270 10.410 ;
      RECT 40.390 5.210 40.650 9.810 ;
      RECT 40.990 5.210 41.250 12.210 ;
      RECT 43.370 5.210 43.630 12.210 ;
      RECT 33.210 13.110 33.510 13.210 ;
      RECT 55.340 13.110 55.640 13.210 ;
      RECT 24.770 13.210 44.650 13.510 ;
      RECT 50.690 13.210 57.290 13.510 ;
      RECT 33.210 13.510 33.510 13.610 ;
      RECT 55.340 13.510 55.640 13.610 ;
      RECT 33.210 17.600 33.510 17.700 ;
      RECT 0.270 17.700 68.450 18.000 ;
      RECT 0.270 18.000 0.570 30.780 ;
      RECT 33.210 18.000 33.510 18.100 ;
      RECT 68.150 18.000 68.450 31.080 ;
      RECT 17.760 19.000 18.020 20.200 ;
      RECT 50.700 19.000 50.960 20.200 ;
      RECT 28.740 19.600 29.000 20.200 ;
      RECT 39.720 19.600 39.980 20.200 ;
      RECT 13.000 20.200 22.780 20.460 ;
      RECT 23.980 20.200 33.760 20.460 ;
      RECT 34.960 20.200 44.740 20.460 ;
      RECT 45.940 20.200 55.720 20.460 ;
      RECT 12.570 20.690 12.830 24.090 ;
      RECT 22.950 20.690 23.210 24.090 ;
      RECT 23.550 20.690 23.810 22.290 ;
      RECT 33.930 20.690 34.190 23.490 ;
      RECT 34.530 20.690 34.790 22.890 ;
      RECT 44.910 20.690 45.170 22.290 ;
      RECT 45.510 20.690 45.770 24.090 ;
      RECT 55.890 20.690 56.150 24.090 ;
      RECT 1.590 24.690 1.850 28.090 ;
      RECT 11.970 24.690 12.230 28.090 ;
      RECT 56.490 24.690 56.750 28.090 ;
      RECT 66.870 24.690 67.130 28.090 ;
      RECT 33.930 25.290 34.190 28.090 ;
      RECT 34.530 25.290 34.790 28.090 ;
      RECT 22.950 25.890 23.210 28.090 ;
      RECT 45.510 25.890 45.770 28.090 ;
      RECT 12.570 26.490 12.830 28.090 ;
      RECT 23.550 26.490 23.810 28.090 ;
      RECT 44.910 26.490 45.170 28.090 ;
      RECT 55.890 26.490 56.150 28.090 ;
      RECT 2.020 28.320 11.800 28.580 ;
      RECT 13.000 28.320 22.780 28.580 ;
      RECT 23.980 28.320 33.760 28.580 ;
      RECT 34.960 28.320 44.740 28.580 ;
      RECT 45.940 28.320 55.720 28.580 ;
      RECT 56.920 28.320 66.700 28.580 ;
      RECT 6.780 28.580 7.040 29.780 ;
      RECT 17.760 28.580 18.020 29.180 ;
      RECT 28.740 28.580 29.000 29.180 ;
      RECT 39.720 28.580 39.980 29.180 ;
      RECT 50.700 28.580 50.960 29.180 ;
      RECT 61.680 28.580 61.940 29.780 ;
      RECT 0.270 30.780 68.150 31.080 ;
      RECT 31.640 35.420 31.940 35.520 ;
      RECT 13.890 35.520 33.590 35.820 ;
      RECT 37.130 35.770 37.430 35.870 ;
      RECT 13.890 35.820 14.190 44.810 ;
      RECT 31.640 35.820 31.940 35.920 ;
      RECT 33.290 35.820 33.590 45.110 ;
      RECT 35.480 35.870 61.140 36.170 ;
      RECT 35.480 36.170 35.780 49.660 ;
      RECT 37.130 36.170 37.430 36.270 ;
      RECT 60.840 36.170 61.140 49.960 ;
      RECT 15.650 36.820 15.910 40.080 ;
      RECT 56.370 37.170 56.630 41.370 ;
      RECT 21.880 37.420 22.140 39.820 ;
      RECT 49.390 37.770 49.650 41.370 ;
      RECT 28.110 38.020 28.370 40.080 ;
      RECT 45.160 38.370 45.420 41.630 ;
      RECT 29.590 38.620 29.850 40.080 ;
      RECT 43.680 38.970 43.940 41.630 ;
      RECT 31.070 39.220 31.330 40.080 ;
      RECT 41.450 39.570 41.710 41.370 ;
      RECT 17.120 39.820 26.900 40.080 ;
      RECT 39.220 40.170 39.480 41.630 ;
      RECT 15.210 40.310 15.470 43.810 ;
      RECT 16.090 40.310 16.350 43.810 ;
      RECT 16.690 40.310 16.950 43.810 ;
      RECT 27.070 40.310 27.330 42.010 ;
      RECT 27.670 40.310 27.930 43.210 ;
      RECT 28.550 40.310 28.810 43.810 ;
      RECT 29.150 40.310 29.410 42.610 ;
      RECT 30.030 40.310 30.290 43.810 ;
      RECT 30.630 40.310 30.890 42.010 ;
      RECT 31.510 40.310 31.770 41.410 ;
      RECT 37.740 40.770 38.000 41.630 ;
      RECT 40.600 41.370 42.560 41.630 ;
      RECT 46.670 41.370 52.370 41.630 ;
      RECT 53.650 41.370 59.350 41.630 ;
      RECT 37.300 41.860 37.560 44.460 ;
      RECT 38.180 41.860 38.440 45.060 ;
      RECT 38.780 41.860 39.040 45.660 ;
      RECT 39.660 41.860 39.920 46.260 ;
      RECT 40.260 41.860 40.520 45.060 ;
      RECT 42.640 41.860 42.900 45.660 ;
      RECT 43.240 41.860 43.500 45.660 ;
      RECT 44.120 41.860 44.380 46.860 ;
      RECT 44.720 41.860 44.980 47.460 ;
      RECT 45.600 41.860 45.860 48.060 ;
      RECT 46.200 41.860 46.460 47.460 ;
      RECT 52.580 41.860 52.840 48.060 ;
      RECT 53.180 41.860 53.440 48.660 ;
      RECT 59.560 41.860 59.820 48.660 ;
      RECT 13.890 44.810 33.290 45.110 ;
      RECT 35.480 49.660 60.840 49.960 ;
    LAYER Metal2 ;
      RECT 52.340 1.920 54.140 2.220 ;
      RECT 24.770 3.520 44.950 3.820 ;
      RECT 30.240 4.120 39.480 4.420 ;
      RECT 29.050 9.510 40.670 9.810 ;
      RECT 31.430 10.110 38.290 10.410 ;
      RECT 32.030 10.710 37.690 11.010 ;
      RECT 34.210 11.310 35.310 11.610 ;
      RECT 52.650 11.310 53.640 11.610 ;
      RECT 24.770 11.910 44.950 12.210 ;
      RECT 54.340 11.910 55.330 12.210 ;
      RECT 33.210 13.110 33.510 13.610 ;
      RECT 55.340 13.110 55.640 13.610 ;
      RECT 35.210 14.430 43.430 14.730 ;
      RECT 32.210 15.630 52.640 15.930 ;
      RECT 33.210 17.600 33.510 18.100 ;
      RECT 0.270 19.000 68.450 19.300 ;
      RECT 28.720 19.600 40.000 19.900 ;
      RECT 23.530 21.990 45.190 22.290 ;
      RECT 34.510 22.590 35.510 22.890 ;
      RECT 33.910 23.190 34.510 23.490 ;
      RECT 0.270 23.790 68.450 24.090 ;
      RECT 0.270 24.690 68.450 24.990 ;
      RECT 33.910 25.290 34.810 25.590 ;
      RECT 22.930 25.890 45.790 26.190 ;
      RECT 12.550 26.490 56.170 26.790 ;
      RECT 17.740 28.880 50.980 29.180 ;
      RECT 0.270 29.480 68.450 29.780 ;
      RECT 28.640 32.250 40.430 32.550 ;
      RECT 23.210 32.850 29.940 33.150 ;
      RECT 30.640 33.450 38.430 33.750 ;
      RECT 46.130 33.450 54.640 33.750 ;
      RECT 24.210 34.650 31.940 34.950 ;
      RECT 37.130 34.650 47.430 34.950 ;
      RECT 31.640 35.420 31.940 35.920 ;
      RECT 37.130 35.770 37.430 36.270 ;
      RECT 13.890 36.820 33.590 37.120 ;
      RECT 35.480 37.170 61.140 37.470 ;
      RECT 21.860 37.420 29.940 37.720 ;
      RECT 42.130 37.770 49.670 38.070 ;
      RECT 28.090 38.020 28.940 38.320 ;
      RECT 41.130 38.370 45.440 38.670 ;
      RECT 29.570 38.620 30.940 38.920 ;
      RECT 40.130 38.970 43.960 39.270 ;
      RECT 30.900 39.220 34.360 39.520 ;
      RECT 34.360 39.225 34.505 39.515 ;
      RECT 39.130 39.570 41.730 39.870 ;
      RECT 38.130 40.170 39.500 40.470 ;
      RECT 34.360 40.770 38.170 41.070 ;
      RECT 34.215 40.775 34.360 41.065 ;
      RECT 30.640 41.110 31.790 41.410 ;
      RECT 27.050 41.710 30.910 42.010 ;
      RECT 28.640 42.310 29.430 42.610 ;
      RECT 27.495 42.910 28.095 43.210 ;
      RECT 13.890 43.510 33.590 43.810 ;
      RECT 37.280 44.160 46.430 44.460 ;
      RECT 38.130 44.760 40.540 45.060 ;
      RECT 38.760 45.360 44.430 45.660 ;
      RECT 39.640 45.960 40.430 46.260 ;
      RECT 41.130 46.560 44.400 46.860 ;
      RECT 44.700 47.160 46.480 47.460 ;
      RECT 43.130 47.760 52.860 48.060 ;
      RECT 35.480 48.360 61.140 48.660 ;
    LAYER Metal3 ;
      RECT 52.340 1.920 52.640 13.110 ;
      RECT 32.210 4.120 32.510 13.110 ;
      RECT 37.210 9.510 37.510 13.110 ;
      RECT 36.210 10.110 36.510 13.110 ;
      RECT 35.210 10.710 35.510 13.110 ;
      RECT 34.210 11.310 34.510 13.110 ;
      RECT 53.340 11.310 53.640 13.110 ;
      RECT 54.340 11.910 54.640 13.110 ;
      RECT 32.110 13.110 32.610 13.610 ;
      RECT 33.110 13.110 33.610 13.610 ;
      RECT 34.110 13.110 34.610 13.610 ;
      RECT 35.110 13.110 35.610 13.610 ;
      RECT 36.110 13.110 36.610 13.610 ;
      RECT 37.110 13.110 37.610 13.610 ;
      RECT 52.240 13.110 52.740 13.610 ;
      RECT 53.240 13.110 53.740 13.610 ;
      RECT 54.240 13.110 54.740 13.610 ;
      RECT 55.240 13.110 55.740 13.610 ;
      RECT 32.210 13.610 32.510 15.930 ;
      RECT 33.210 13.610 33.510 15.330 ;
      RECT 34.210 13.610 34.510 17.600 ;
      RECT 35.210 13.610 35.510 14.730 ;
      RECT 36.210 13.610 36.510 15.930 ;
      RECT 37.210 13.610 37.510 16.530 ;
      RECT 52.340 13.610 52.640 15.930 ;
      RECT 53.340 13.610 53.640 16.530 ;
      RECT 54.340 13.610 54.640 33.750 ;
      RECT 55.340 13.610 55.640 15.330 ;
      RECT 43.130 14.430 43.430 35.770 ;
      RECT 47.130 15.030 47.430 34.950 ;
      RECT 35.210 15.630 35.510 17.600 ;
      RECT 42.130 15.630 42.430 35.770 ;
      RECT 23.210 16.230 23.510 33.150 ;
      RECT 36.210 16.230 36.510 17.600 ;
      RECT 44.130 16.230 44.430 35.770 ;
      RECT 24.210 16.830 24.510 34.950 ;
      RECT 32.210 16.830 32.510 17.600 ;
      RECT 33.210 16.830 33.510 17.600 ;
      RECT 32.110 17.600 32.610 18.100 ;
      RECT 33.110 17.600 33.610 18.100 ;
      RECT 34.110 17.600 34.610 18.100 ;
      RECT 35.110 17.600 35.610 18.100 ;
      RECT 36.110 17.600 36.610 18.100 ;
      RECT 32.210 18.100 32.510 26.790 ;
      RECT 34.210 18.100 34.510 41.070 ;
      RECT 35.210 18.100 35.510 26.190 ;
      RECT 36.210 18.100 36.510 29.180 ;
      RECT 27.640 31.650 27.940 35.420 ;
      RECT 41.130 31.650 41.430 35.770 ;
      RECT 28.640 32.250 28.940 35.420 ;
      RECT 40.130 32.250 40.430 35.770 ;
      RECT 29.640 32.850 29.940 35.420 ;
      RECT 39.130 32.850 39.430 35.770 ;
      RECT 30.640 33.450 30.940 35.420 ;
      RECT 38.130 33.450 38.430 35.770 ;
      RECT 46.130 33.450 46.430 35.770 ;
      RECT 45.130 34.050 45.430 35.770 ;
      RECT 31.640 34.650 31.940 35.420 ;
      RECT 37.130 34.650 37.430 35.770 ;
      RECT 27.540 35.420 28.040 35.920 ;
      RECT 28.540 35.420 29.040 35.920 ;
      RECT 29.540 35.420 30.040 35.920 ;
      RECT 30.540 35.420 31.040 35.920 ;
      RECT 31.540 35.420 32.040 35.920 ;
      RECT 37.030 35.770 37.530 36.270 ;
      RECT 38.030 35.770 38.530 36.270 ;
      RECT 39.030 35.770 39.530 36.270 ;
      RECT 40.030 35.770 40.530 36.270 ;
      RECT 41.030 35.770 41.530 36.270 ;
      RECT 42.030 35.770 42.530 36.270 ;
      RECT 43.030 35.770 43.530 36.270 ;
      RECT 44.030 35.770 44.530 36.270 ;
      RECT 45.030 35.770 45.530 36.270 ;
      RECT 46.030 35.770 46.530 36.270 ;
      RECT 27.640 35.920 27.940 43.210 ;
      RECT 28.640 35.920 28.940 42.610 ;
      RECT 29.640 35.920 29.940 37.720 ;
      RECT 30.640 35.920 30.940 41.410 ;
      RECT 38.130 36.270 38.430 45.060 ;
      RECT 39.130 36.270 39.430 39.870 ;
      RECT 40.130 36.270 40.430 46.260 ;
      RECT 41.130 36.270 41.430 46.860 ;
      RECT 42.130 36.270 42.430 38.070 ;
      RECT 43.130 36.270 43.430 48.060 ;
      RECT 44.130 36.270 44.430 45.660 ;
      RECT 45.130 36.270 45.430 47.460 ;
      RECT 46.130 36.270 46.430 44.460 ;
  END
END pumrect_comparator

END LIBRARY
