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
  SIZE 68.720 BY 65.710 ;
  PIN NBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 24.960 36.510 25.260 ;
    END
  END NBIAS
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.980 49.180 68.720 49.480 ;
    END
  END NVC
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 46.780 41.430 47.080 ;
    END
  END OUT
  PIN READY
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.980 47.980 68.720 48.280 ;
    END
  END READY
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.210 23.760 68.720 24.060 ;
    END
  END VB
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 37.210 24.960 68.720 25.260 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 25.560 33.510 25.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 24.470 0.620 45.250 0.920 ;
      RECT 24.470 0.920 24.770 21.940 ;
      RECT 44.950 0.920 45.250 21.940 ;
      RECT 27.630 1.920 27.890 3.120 ;
      RECT 41.830 1.920 42.090 3.120 ;
      RECT 50.990 2.460 58.250 2.760 ;
      RECT 30.110 2.520 30.370 3.120 ;
      RECT 33.040 2.520 33.300 3.120 ;
      RECT 36.420 2.520 36.680 3.120 ;
      RECT 39.350 2.520 39.610 3.120 ;
      RECT 50.990 2.760 51.290 21.940 ;
      RECT 57.950 2.760 58.250 21.940 ;
      RECT 27.120 3.120 28.400 3.380 ;
      RECT 29.600 3.120 30.880 3.380 ;
      RECT 32.020 3.120 34.320 3.380 ;
      RECT 35.400 3.120 37.700 3.380 ;
      RECT 38.840 3.120 40.120 3.380 ;
      RECT 41.320 3.120 42.600 3.380 ;
      RECT 26.690 3.610 26.950 11.130 ;
      RECT 28.570 3.610 28.830 11.130 ;
      RECT 29.170 3.610 29.430 8.730 ;
      RECT 31.050 3.610 31.310 9.330 ;
      RECT 31.650 3.610 31.910 9.930 ;
      RECT 34.430 3.610 34.690 10.530 ;
      RECT 35.030 3.610 35.290 10.530 ;
      RECT 37.810 3.610 38.070 9.930 ;
      RECT 38.410 3.610 38.670 9.330 ;
      RECT 40.290 3.610 40.550 8.730 ;
      RECT 40.890 3.610 41.150 11.130 ;
      RECT 42.770 3.610 43.030 11.130 ;
      RECT 53.250 3.760 53.510 4.360 ;
      RECT 55.730 3.760 55.990 4.360 ;
      RECT 52.740 4.360 54.020 4.620 ;
      RECT 55.220 4.360 56.500 4.620 ;
      RECT 52.310 4.850 52.570 11.450 ;
      RECT 54.190 4.850 54.450 12.050 ;
      RECT 54.790 4.850 55.050 11.450 ;
      RECT 56.670 4.850 56.930 12.050 ;
      RECT 25.790 11.730 26.050 19.250 ;
      RECT 28.570 11.730 28.830 19.250 ;
      RECT 40.890 11.730 41.150 19.250 ;
      RECT 43.670 11.730 43.930 19.250 ;
      RECT 34.430 12.330 34.690 19.250 ;
      RECT 35.030 12.330 35.290 19.250 ;
      RECT 54.190 12.650 54.450 19.850 ;
      RECT 56.670 12.650 56.930 19.850 ;
      RECT 32.550 12.930 32.810 19.250 ;
      RECT 36.910 12.930 37.170 19.250 ;
      RECT 52.310 13.250 52.570 19.850 ;
      RECT 54.790 13.250 55.050 19.850 ;
      RECT 31.950 13.530 32.210 19.250 ;
      RECT 37.510 13.530 37.770 19.250 ;
      RECT 29.170 14.130 29.430 19.250 ;
      RECT 40.290 14.130 40.550 19.250 ;
      RECT 26.160 19.480 28.460 19.740 ;
      RECT 29.540 19.480 31.840 19.740 ;
      RECT 32.980 19.480 34.260 19.740 ;
      RECT 35.460 19.480 36.740 19.740 ;
      RECT 37.880 19.480 40.180 19.740 ;
      RECT 41.260 19.480 43.560 19.740 ;
      RECT 27.180 19.740 27.440 20.940 ;
      RECT 30.560 19.740 30.820 20.340 ;
      RECT 33.490 19.740 33.750 20.340 ;
      RECT 35.970 19.740 36.230 20.340 ;
      RECT 38.900 19.740 39.160 20.340 ;
      RECT 42.280 19.740 42.540 20.940 ;
      RECT 52.740 20.080 54.020 20.340 ;
      RECT 55.220 20.080 56.500 20.340 ;
      RECT 53.250 20.340 53.510 20.940 ;
      RECT 55.730 20.340 55.990 20.940 ;
      RECT 33.210 21.840 33.510 21.940 ;
      RECT 55.970 21.840 56.270 21.940 ;
      RECT 24.470 21.940 45.250 22.240 ;
      RECT 50.990 21.940 58.250 22.240 ;
      RECT 33.210 22.240 33.510 22.340 ;
      RECT 55.970 22.240 56.270 22.340 ;
      RECT 33.210 26.330 33.510 26.430 ;
      RECT 0.270 26.430 68.450 26.730 ;
      RECT 0.270 26.730 0.570 45.910 ;
      RECT 33.210 26.730 33.510 26.830 ;
      RECT 68.150 26.730 68.450 46.210 ;
      RECT 6.780 27.730 7.040 28.930 ;
      RECT 61.680 27.730 61.940 28.930 ;
      RECT 17.760 28.330 18.020 28.930 ;
      RECT 28.740 28.330 29.000 28.930 ;
      RECT 39.720 28.330 39.980 28.930 ;
      RECT 50.700 28.330 50.960 28.930 ;
      RECT 2.020 28.930 11.800 29.190 ;
      RECT 13.000 28.930 22.780 29.190 ;
      RECT 23.980 28.930 33.760 29.190 ;
      RECT 34.960 28.930 44.740 29.190 ;
      RECT 45.940 28.930 55.720 29.190 ;
      RECT 56.920 28.930 66.700 29.190 ;
      RECT 1.590 29.420 1.850 36.020 ;
      RECT 11.970 29.420 12.230 36.020 ;
      RECT 12.570 29.420 12.830 33.020 ;
      RECT 22.950 29.420 23.210 34.820 ;
      RECT 23.550 29.420 23.810 34.820 ;
      RECT 33.930 29.420 34.190 35.420 ;
      RECT 34.530 29.420 34.790 34.220 ;
      RECT 44.910 29.420 45.170 33.620 ;
      RECT 45.510 29.420 45.770 33.620 ;
      RECT 55.890 29.420 56.150 33.020 ;
      RECT 56.490 29.420 56.750 36.020 ;
      RECT 66.870 29.420 67.130 36.020 ;
      RECT 1.590 36.620 1.850 43.220 ;
      RECT 11.970 36.620 12.230 43.220 ;
      RECT 56.490 36.620 56.750 43.220 ;
      RECT 66.870 36.620 67.130 43.220 ;
      RECT 33.930 37.220 34.190 43.220 ;
      RECT 22.950 37.820 23.210 43.220 ;
      RECT 23.550 37.820 23.810 43.220 ;
      RECT 34.530 38.420 34.790 43.220 ;
      RECT 44.910 39.020 45.170 43.220 ;
      RECT 45.510 39.020 45.770 43.220 ;
      RECT 12.570 39.620 12.830 43.220 ;
      RECT 55.890 39.620 56.150 43.220 ;
      RECT 2.020 43.450 11.800 43.710 ;
      RECT 13.000 43.450 22.780 43.710 ;
      RECT 23.980 43.450 33.760 43.710 ;
      RECT 34.960 43.450 44.740 43.710 ;
      RECT 45.940 43.450 55.720 43.710 ;
      RECT 56.920 43.450 66.700 43.710 ;
      RECT 6.780 43.710 7.040 44.910 ;
      RECT 17.760 43.710 18.020 44.310 ;
      RECT 28.740 43.710 29.000 44.310 ;
      RECT 39.720 43.710 39.980 44.310 ;
      RECT 50.700 43.710 50.960 44.310 ;
      RECT 61.680 43.710 61.940 44.910 ;
      RECT 0.270 45.910 68.150 46.210 ;
      RECT 31.640 50.550 31.940 50.650 ;
      RECT 13.890 50.650 33.590 50.950 ;
      RECT 37.130 50.900 37.430 51.000 ;
      RECT 13.890 50.950 14.190 59.940 ;
      RECT 31.640 50.950 31.940 51.050 ;
      RECT 33.290 50.950 33.590 60.240 ;
      RECT 35.480 51.000 61.140 51.300 ;
      RECT 35.480 51.300 35.780 64.790 ;
      RECT 37.130 51.300 37.430 51.400 ;
      RECT 60.840 51.300 61.140 65.090 ;
      RECT 15.650 51.950 15.910 55.210 ;
      RECT 56.370 52.300 56.630 56.500 ;
      RECT 21.880 52.550 22.140 54.950 ;
      RECT 49.390 52.900 49.650 56.500 ;
      RECT 28.110 53.150 28.370 55.210 ;
      RECT 45.160 53.500 45.420 56.760 ;
      RECT 29.590 53.750 29.850 55.210 ;
      RECT 43.680 54.100 43.940 56.760 ;
      RECT 31.070 54.350 31.330 55.210 ;
      RECT 41.450 54.700 41.710 56.500 ;
      RECT 17.120 54.950 26.900 55.210 ;
      RECT 39.220 55.300 39.480 56.760 ;
      RECT 15.210 55.440 15.470 58.940 ;
      RECT 16.090 55.440 16.350 58.940 ;
      RECT 16.690 55.440 16.950 58.940 ;
      RECT 27.070 55.440 27.330 57.140 ;
      RECT 27.670 55.440 27.930 58.340 ;
      RECT 28.550 55.440 28.810 58.940 ;
      RECT 29.150 55.440 29.410 57.740 ;
      RECT 30.030 55.440 30.290 58.940 ;
      RECT 30.630 55.440 30.890 57.140 ;
      RECT 31.510 55.440 31.770 56.540 ;
      RECT 37.740 55.900 38.000 56.760 ;
      RECT 40.600 56.500 42.560 56.760 ;
      RECT 46.670 56.500 52.370 56.760 ;
      RECT 53.650 56.500 59.350 56.760 ;
      RECT 37.300 56.990 37.560 59.590 ;
      RECT 38.180 56.990 38.440 60.190 ;
      RECT 38.780 56.990 39.040 60.790 ;
      RECT 39.660 56.990 39.920 61.390 ;
      RECT 40.260 56.990 40.520 60.190 ;
      RECT 42.640 56.990 42.900 60.790 ;
      RECT 43.240 56.990 43.500 60.790 ;
      RECT 44.120 56.990 44.380 61.990 ;
      RECT 44.720 56.990 44.980 62.590 ;
      RECT 45.600 56.990 45.860 63.190 ;
      RECT 46.200 56.990 46.460 62.590 ;
      RECT 52.580 56.990 52.840 63.190 ;
      RECT 53.180 56.990 53.440 63.790 ;
      RECT 59.560 56.990 59.820 63.790 ;
      RECT 13.890 59.940 33.290 60.240 ;
      RECT 35.480 64.790 60.840 65.090 ;
    LAYER Metal2 ;
      RECT 24.470 1.920 45.250 2.220 ;
      RECT 30.090 2.520 39.630 2.820 ;
      RECT 52.970 3.760 56.010 4.060 ;
      RECT 29.150 8.430 40.570 8.730 ;
      RECT 31.030 9.030 38.690 9.330 ;
      RECT 31.630 9.630 38.090 9.930 ;
      RECT 34.210 10.230 35.310 10.530 ;
      RECT 24.470 10.830 45.250 11.130 ;
      RECT 52.290 11.150 55.070 11.450 ;
      RECT 24.470 11.730 45.250 12.030 ;
      RECT 54.170 11.750 56.950 12.050 ;
      RECT 34.410 12.330 36.510 12.630 ;
      RECT 54.170 12.650 56.950 12.950 ;
      RECT 32.530 12.930 37.510 13.230 ;
      RECT 52.290 13.250 55.070 13.550 ;
      RECT 31.930 13.530 37.790 13.830 ;
      RECT 29.150 14.130 40.570 14.430 ;
      RECT 30.540 20.040 39.180 20.340 ;
      RECT 24.470 20.640 45.250 20.940 ;
      RECT 52.970 20.640 56.010 20.940 ;
      RECT 33.210 21.840 33.510 22.340 ;
      RECT 55.970 21.840 56.270 22.340 ;
      RECT 35.210 23.160 43.430 23.460 ;
      RECT 32.210 24.360 53.270 24.660 ;
      RECT 33.210 26.330 33.510 26.830 ;
      RECT 0.270 27.730 68.450 28.030 ;
      RECT 17.740 28.330 50.980 28.630 ;
      RECT 12.550 32.720 56.170 33.020 ;
      RECT 44.890 33.320 45.790 33.620 ;
      RECT 34.210 33.920 34.810 34.220 ;
      RECT 22.930 34.520 23.830 34.820 ;
      RECT 33.910 35.120 35.510 35.420 ;
      RECT 0.270 35.720 68.450 36.020 ;
      RECT 0.270 36.620 68.450 36.920 ;
      RECT 33.910 37.220 34.510 37.520 ;
      RECT 22.930 37.820 23.830 38.120 ;
      RECT 34.510 38.420 35.510 38.720 ;
      RECT 44.890 39.020 45.790 39.320 ;
      RECT 12.550 39.620 56.170 39.920 ;
      RECT 17.740 44.010 50.980 44.310 ;
      RECT 0.270 44.610 68.450 44.910 ;
      RECT 28.640 47.380 40.430 47.680 ;
      RECT 23.210 47.980 29.940 48.280 ;
      RECT 30.640 48.580 38.430 48.880 ;
      RECT 46.130 48.580 55.270 48.880 ;
      RECT 24.210 49.780 31.940 50.080 ;
      RECT 37.130 49.780 47.430 50.080 ;
      RECT 31.640 50.550 31.940 51.050 ;
      RECT 37.130 50.900 37.430 51.400 ;
      RECT 13.890 51.950 33.590 52.250 ;
      RECT 35.480 52.300 61.140 52.600 ;
      RECT 21.860 52.550 29.940 52.850 ;
      RECT 42.130 52.900 49.670 53.200 ;
      RECT 28.090 53.150 28.940 53.450 ;
      RECT 41.130 53.500 45.440 53.800 ;
      RECT 29.570 53.750 30.940 54.050 ;
      RECT 40.130 54.100 43.960 54.400 ;
      RECT 30.900 54.350 34.360 54.650 ;
      RECT 34.360 54.355 34.505 54.645 ;
      RECT 39.130 54.700 41.730 55.000 ;
      RECT 38.130 55.300 39.500 55.600 ;
      RECT 34.360 55.900 38.170 56.200 ;
      RECT 34.215 55.905 34.360 56.195 ;
      RECT 30.640 56.240 31.790 56.540 ;
      RECT 27.050 56.840 30.910 57.140 ;
      RECT 28.640 57.440 29.430 57.740 ;
      RECT 27.495 58.040 28.095 58.340 ;
      RECT 13.890 58.640 33.590 58.940 ;
      RECT 37.280 59.290 46.430 59.590 ;
      RECT 38.130 59.890 40.540 60.190 ;
      RECT 38.760 60.490 44.430 60.790 ;
      RECT 39.640 61.090 40.430 61.390 ;
      RECT 41.130 61.690 44.400 61.990 ;
      RECT 44.700 62.290 46.480 62.590 ;
      RECT 43.130 62.890 52.860 63.190 ;
      RECT 35.480 63.490 61.140 63.790 ;
    LAYER Metal3 ;
      RECT 32.210 2.520 32.510 21.840 ;
      RECT 52.970 3.760 53.270 21.840 ;
      RECT 37.210 8.430 37.510 21.840 ;
      RECT 36.210 9.030 36.510 21.840 ;
      RECT 35.210 9.630 35.510 21.840 ;
      RECT 34.210 10.230 34.510 21.840 ;
      RECT 53.970 11.150 54.270 21.840 ;
      RECT 54.970 11.750 55.270 21.840 ;
      RECT 32.110 21.840 32.610 22.340 ;
      RECT 33.110 21.840 33.610 22.340 ;
      RECT 34.110 21.840 34.610 22.340 ;
      RECT 35.110 21.840 35.610 22.340 ;
      RECT 36.110 21.840 36.610 22.340 ;
      RECT 37.110 21.840 37.610 22.340 ;
      RECT 52.870 21.840 53.370 22.340 ;
      RECT 53.870 21.840 54.370 22.340 ;
      RECT 54.870 21.840 55.370 22.340 ;
      RECT 55.870 21.840 56.370 22.340 ;
      RECT 32.210 22.340 32.510 24.660 ;
      RECT 33.210 22.340 33.510 24.060 ;
      RECT 34.210 22.340 34.510 26.330 ;
      RECT 35.210 22.340 35.510 23.460 ;
      RECT 36.210 22.340 36.510 24.660 ;
      RECT 37.210 22.340 37.510 25.260 ;
      RECT 52.970 22.340 53.270 24.660 ;
      RECT 53.970 22.340 54.270 25.260 ;
      RECT 54.970 22.340 55.270 48.880 ;
      RECT 55.970 22.340 56.270 24.060 ;
      RECT 43.130 23.160 43.430 50.900 ;
      RECT 47.130 23.760 47.430 50.080 ;
      RECT 35.210 24.360 35.510 26.330 ;
      RECT 42.130 24.360 42.430 50.900 ;
      RECT 23.210 24.960 23.510 48.280 ;
      RECT 36.210 24.960 36.510 26.330 ;
      RECT 44.130 24.960 44.430 50.900 ;
      RECT 24.210 25.560 24.510 50.080 ;
      RECT 32.210 25.560 32.510 26.330 ;
      RECT 33.210 25.560 33.510 26.330 ;
      RECT 32.110 26.330 32.610 26.830 ;
      RECT 33.110 26.330 33.610 26.830 ;
      RECT 34.110 26.330 34.610 26.830 ;
      RECT 35.110 26.330 35.610 26.830 ;
      RECT 36.110 26.330 36.610 26.830 ;
      RECT 32.210 26.830 32.510 39.920 ;
      RECT 34.210 26.830 34.510 56.200 ;
      RECT 35.210 26.830 35.510 38.720 ;
      RECT 36.210 26.830 36.510 44.310 ;
      RECT 27.640 46.780 27.940 50.550 ;
      RECT 41.130 46.780 41.430 50.900 ;
      RECT 28.640 47.380 28.940 50.550 ;
      RECT 40.130 47.380 40.430 50.900 ;
      RECT 29.640 47.980 29.940 50.550 ;
      RECT 39.130 47.980 39.430 50.900 ;
      RECT 30.640 48.480 30.940 50.550 ;
      RECT 38.130 48.580 38.430 50.900 ;
      RECT 46.130 48.580 46.430 50.900 ;
      RECT 45.130 49.180 45.430 50.900 ;
      RECT 31.640 49.780 31.940 50.550 ;
      RECT 37.130 49.780 37.430 50.900 ;
      RECT 27.540 50.550 28.040 51.050 ;
      RECT 28.540 50.550 29.040 51.050 ;
      RECT 29.540 50.550 30.040 51.050 ;
      RECT 30.540 50.550 31.040 51.050 ;
      RECT 31.540 50.550 32.040 51.050 ;
      RECT 37.030 50.900 37.530 51.400 ;
      RECT 38.030 50.900 38.530 51.400 ;
      RECT 39.030 50.900 39.530 51.400 ;
      RECT 40.030 50.900 40.530 51.400 ;
      RECT 41.030 50.900 41.530 51.400 ;
      RECT 42.030 50.900 42.530 51.400 ;
      RECT 43.030 50.900 43.530 51.400 ;
      RECT 44.030 50.900 44.530 51.400 ;
      RECT 45.030 50.900 45.530 51.400 ;
      RECT 46.030 50.900 46.530 51.400 ;
      RECT 27.640 51.050 27.940 58.340 ;
      RECT 28.640 51.050 28.940 57.740 ;
      RECT 29.640 51.050 29.940 52.850 ;
      RECT 30.640 51.050 30.940 56.540 ;
      RECT 38.130 51.400 38.430 60.190 ;
      RECT 39.130 51.400 39.430 55.000 ;
      RECT 40.130 51.400 40.430 61.390 ;
      RECT 41.130 51.400 41.430 61.990 ;
      RECT 42.130 51.400 42.430 53.200 ;
      RECT 43.130 51.400 43.430 63.190 ;
      RECT 44.130 51.400 44.430 60.790 ;
      RECT 45.130 51.400 45.430 62.590 ;
      RECT 46.130 51.400 46.430 59.590 ;
    LAYER Metal4 ;
      RECT 27.640 47.280 27.940 47.780 ;
      RECT 30.640 48.480 30.940 48.980 ;
    LAYER Metal5 ;
      RECT 27.180 47.230 30.180 50.230 ;
      RECT 30.480 48.420 31.100 49.040 ;
    LAYER TopMetal1 ;
      RECT 28.050 47.910 31.420 49.550 ;
  END
END pumrect_comparator

END LIBRARY
