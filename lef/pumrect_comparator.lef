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
  SIZE 68.720 BY 63.870 ;
  PIN NBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 23.120 36.510 23.420 ;
    END
  END NBIAS
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.980 47.340 68.720 47.640 ;
    END
  END NVC
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 44.940 41.430 45.240 ;
    END
  END OUT
  PIN READY
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.980 46.140 68.720 46.440 ;
    END
  END READY
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.210 21.920 68.720 22.220 ;
    END
  END VB
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 37.210 23.120 68.720 23.420 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 23.720 33.510 24.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 55.950 0.620 63.210 0.920 ;
      RECT 55.950 0.920 56.250 20.100 ;
      RECT 62.910 0.920 63.210 20.100 ;
      RECT 58.210 1.920 58.470 2.520 ;
      RECT 60.690 1.920 60.950 2.520 ;
      RECT 57.700 2.520 58.980 2.780 ;
      RECT 60.180 2.520 61.460 2.780 ;
      RECT 57.270 3.010 57.530 9.610 ;
      RECT 59.150 3.010 59.410 10.210 ;
      RECT 59.750 3.010 60.010 9.610 ;
      RECT 61.630 3.010 61.890 10.210 ;
      RECT 19.510 7.390 50.210 7.690 ;
      RECT 19.510 7.690 19.810 20.100 ;
      RECT 49.910 7.690 50.210 20.400 ;
      RECT 21.770 8.690 22.030 9.890 ;
      RECT 47.690 8.690 47.950 9.890 ;
      RECT 24.250 9.290 24.510 9.890 ;
      RECT 27.180 9.290 27.440 9.890 ;
      RECT 30.560 9.290 30.820 9.890 ;
      RECT 33.490 9.290 33.750 9.890 ;
      RECT 35.970 9.290 36.230 9.890 ;
      RECT 38.900 9.290 39.160 9.890 ;
      RECT 42.280 9.290 42.540 9.890 ;
      RECT 45.210 9.290 45.470 9.890 ;
      RECT 21.260 9.890 22.540 10.150 ;
      RECT 23.740 9.890 25.020 10.150 ;
      RECT 26.160 9.890 28.460 10.150 ;
      RECT 29.540 9.890 31.840 10.150 ;
      RECT 32.980 9.890 34.260 10.150 ;
      RECT 35.460 9.890 36.740 10.150 ;
      RECT 37.880 9.890 40.180 10.150 ;
      RECT 41.260 9.890 43.560 10.150 ;
      RECT 44.700 9.890 45.980 10.150 ;
      RECT 47.180 9.890 48.460 10.150 ;
      RECT 20.830 10.380 21.090 19.100 ;
      RECT 22.710 10.380 22.970 19.100 ;
      RECT 23.310 10.380 23.570 15.500 ;
      RECT 25.190 10.380 25.450 16.100 ;
      RECT 25.790 10.380 26.050 16.700 ;
      RECT 28.570 10.380 28.830 17.900 ;
      RECT 29.170 10.380 29.430 16.700 ;
      RECT 31.950 10.380 32.210 17.900 ;
      RECT 32.550 10.380 32.810 15.500 ;
      RECT 34.430 10.380 34.690 16.100 ;
      RECT 35.030 10.380 35.290 16.100 ;
      RECT 36.910 10.380 37.170 15.500 ;
      RECT 37.510 10.380 37.770 17.900 ;
      RECT 40.290 10.380 40.550 16.700 ;
      RECT 40.890 10.380 41.150 17.900 ;
      RECT 43.670 10.380 43.930 16.700 ;
      RECT 44.270 10.380 44.530 16.100 ;
      RECT 46.150 10.380 46.410 15.500 ;
      RECT 46.750 10.380 47.010 19.100 ;
      RECT 48.630 10.380 48.890 19.100 ;
      RECT 59.150 10.810 59.410 18.010 ;
      RECT 61.630 10.810 61.890 18.010 ;
      RECT 57.270 11.410 57.530 18.010 ;
      RECT 59.750 11.410 60.010 18.010 ;
      RECT 57.700 18.240 58.980 18.500 ;
      RECT 60.180 18.240 61.460 18.500 ;
      RECT 58.210 18.500 58.470 19.100 ;
      RECT 60.690 18.500 60.950 19.100 ;
      RECT 33.210 20.000 33.510 20.100 ;
      RECT 60.930 20.000 61.230 20.100 ;
      RECT 19.510 20.100 49.910 20.400 ;
      RECT 55.950 20.100 63.210 20.400 ;
      RECT 33.210 20.400 33.510 20.500 ;
      RECT 60.930 20.400 61.230 20.500 ;
      RECT 33.210 24.490 33.510 24.590 ;
      RECT 0.270 24.590 68.450 24.890 ;
      RECT 0.270 24.890 0.570 44.070 ;
      RECT 33.210 24.890 33.510 24.990 ;
      RECT 68.150 24.890 68.450 44.370 ;
      RECT 6.780 25.890 7.040 27.090 ;
      RECT 61.680 25.890 61.940 27.090 ;
      RECT 17.760 26.490 18.020 27.090 ;
      RECT 28.740 26.490 29.000 27.090 ;
      RECT 39.720 26.490 39.980 27.090 ;
      RECT 50.700 26.490 50.960 27.090 ;
      RECT 2.020 27.090 11.800 27.350 ;
      RECT 13.000 27.090 22.780 27.350 ;
      RECT 23.980 27.090 33.760 27.350 ;
      RECT 34.960 27.090 44.740 27.350 ;
      RECT 45.940 27.090 55.720 27.350 ;
      RECT 56.920 27.090 66.700 27.350 ;
      RECT 1.590 27.580 1.850 34.180 ;
      RECT 11.970 27.580 12.230 34.180 ;
      RECT 12.570 27.580 12.830 31.180 ;
      RECT 22.950 27.580 23.210 32.980 ;
      RECT 23.550 27.580 23.810 32.980 ;
      RECT 33.930 27.580 34.190 33.580 ;
      RECT 34.530 27.580 34.790 32.380 ;
      RECT 44.910 27.580 45.170 31.780 ;
      RECT 45.510 27.580 45.770 31.780 ;
      RECT 55.890 27.580 56.150 31.180 ;
      RECT 56.490 27.580 56.750 34.180 ;
      RECT 66.870 27.580 67.130 34.180 ;
      RECT 1.590 34.780 1.850 41.380 ;
      RECT 11.970 34.780 12.230 41.380 ;
      RECT 56.490 34.780 56.750 41.380 ;
      RECT 66.870 34.780 67.130 41.380 ;
      RECT 33.930 35.380 34.190 41.380 ;
      RECT 22.950 35.980 23.210 41.380 ;
      RECT 23.550 35.980 23.810 41.380 ;
      RECT 34.530 36.580 34.790 41.380 ;
      RECT 44.910 37.180 45.170 41.380 ;
      RECT 45.510 37.180 45.770 41.380 ;
      RECT 12.570 37.780 12.830 41.380 ;
      RECT 55.890 37.780 56.150 41.380 ;
      RECT 2.020 41.610 11.800 41.870 ;
      RECT 13.000 41.610 22.780 41.870 ;
      RECT 23.980 41.610 33.760 41.870 ;
      RECT 34.960 41.610 44.740 41.870 ;
      RECT 45.940 41.610 55.720 41.870 ;
      RECT 56.920 41.610 66.700 41.870 ;
      RECT 6.780 41.870 7.040 43.070 ;
      RECT 17.760 41.870 18.020 42.470 ;
      RECT 28.740 41.870 29.000 42.470 ;
      RECT 39.720 41.870 39.980 42.470 ;
      RECT 50.700 41.870 50.960 42.470 ;
      RECT 61.680 41.870 61.940 43.070 ;
      RECT 0.270 44.070 68.150 44.370 ;
      RECT 31.640 48.710 31.940 48.810 ;
      RECT 1.430 48.810 33.590 49.110 ;
      RECT 37.130 49.060 37.430 49.160 ;
      RECT 1.430 49.110 1.730 60.300 ;
      RECT 31.640 49.110 31.940 49.210 ;
      RECT 33.290 49.110 33.590 60.600 ;
      RECT 35.480 49.160 61.140 49.460 ;
      RECT 35.480 49.460 35.780 62.950 ;
      RECT 37.130 49.460 37.430 49.560 ;
      RECT 60.840 49.460 61.140 63.250 ;
      RECT 3.190 50.110 3.450 53.970 ;
      RECT 56.370 50.460 56.630 54.660 ;
      RECT 9.420 50.710 9.680 53.710 ;
      RECT 20.400 50.710 20.660 53.710 ;
      RECT 49.390 51.060 49.650 54.660 ;
      RECT 26.630 51.310 26.890 53.970 ;
      RECT 45.160 51.660 45.420 54.920 ;
      RECT 28.110 51.910 28.370 53.970 ;
      RECT 43.680 52.260 43.940 54.920 ;
      RECT 29.590 52.510 29.850 53.970 ;
      RECT 41.450 52.860 41.710 54.660 ;
      RECT 31.070 53.110 31.330 53.970 ;
      RECT 39.220 53.460 39.480 54.920 ;
      RECT 4.660 53.710 14.440 53.970 ;
      RECT 15.640 53.710 25.420 53.970 ;
      RECT 37.740 54.060 38.000 54.920 ;
      RECT 2.750 54.200 3.010 59.300 ;
      RECT 3.630 54.200 3.890 59.300 ;
      RECT 4.230 54.200 4.490 59.300 ;
      RECT 14.610 54.200 14.870 56.900 ;
      RECT 15.210 54.200 15.470 59.300 ;
      RECT 25.590 54.200 25.850 58.700 ;
      RECT 26.190 54.200 26.450 58.700 ;
      RECT 27.070 54.200 27.330 56.900 ;
      RECT 27.670 54.200 27.930 58.100 ;
      RECT 28.550 54.200 28.810 59.300 ;
      RECT 29.150 54.200 29.410 57.500 ;
      RECT 30.030 54.200 30.290 59.300 ;
      RECT 30.630 54.200 30.890 56.900 ;
      RECT 31.510 54.200 31.770 56.300 ;
      RECT 40.600 54.660 42.560 54.920 ;
      RECT 46.670 54.660 52.370 54.920 ;
      RECT 53.650 54.660 59.350 54.920 ;
      RECT 37.300 55.150 37.560 57.750 ;
      RECT 38.180 55.150 38.440 58.350 ;
      RECT 38.780 55.150 39.040 58.950 ;
      RECT 39.660 55.150 39.920 59.550 ;
      RECT 40.260 55.150 40.520 58.350 ;
      RECT 42.640 55.150 42.900 58.950 ;
      RECT 43.240 55.150 43.500 58.950 ;
      RECT 44.120 55.150 44.380 60.150 ;
      RECT 44.720 55.150 44.980 60.750 ;
      RECT 45.600 55.150 45.860 61.350 ;
      RECT 46.200 55.150 46.460 60.750 ;
      RECT 52.580 55.150 52.840 61.350 ;
      RECT 53.180 55.150 53.440 61.950 ;
      RECT 59.560 55.150 59.820 61.950 ;
      RECT 1.430 60.300 33.290 60.600 ;
      RECT 35.480 62.950 60.840 63.250 ;
    LAYER Metal2 ;
      RECT 57.930 1.920 60.970 2.220 ;
      RECT 19.510 8.690 50.210 8.990 ;
      RECT 24.230 9.290 45.490 9.590 ;
      RECT 57.250 9.310 60.030 9.610 ;
      RECT 59.130 9.910 61.910 10.210 ;
      RECT 59.130 10.810 61.910 11.110 ;
      RECT 57.250 11.410 60.030 11.710 ;
      RECT 23.290 15.200 46.430 15.500 ;
      RECT 25.170 15.800 44.550 16.100 ;
      RECT 25.770 16.400 43.950 16.700 ;
      RECT 28.550 17.600 41.170 17.900 ;
      RECT 19.510 18.800 50.210 19.100 ;
      RECT 57.930 18.800 60.970 19.100 ;
      RECT 33.210 20.000 33.510 20.500 ;
      RECT 60.930 20.000 61.230 20.500 ;
      RECT 35.210 21.320 43.430 21.620 ;
      RECT 32.210 22.520 58.230 22.820 ;
      RECT 33.210 24.490 33.510 24.990 ;
      RECT 0.270 25.890 68.450 26.190 ;
      RECT 17.740 26.490 50.980 26.790 ;
      RECT 12.550 30.880 56.170 31.180 ;
      RECT 44.890 31.480 45.790 31.780 ;
      RECT 34.210 32.080 34.810 32.380 ;
      RECT 22.930 32.680 23.830 32.980 ;
      RECT 33.910 33.280 35.510 33.580 ;
      RECT 0.270 33.880 68.450 34.180 ;
      RECT 0.270 34.780 68.450 35.080 ;
      RECT 33.910 35.380 34.510 35.680 ;
      RECT 22.930 35.980 23.830 36.280 ;
      RECT 34.510 36.580 35.510 36.880 ;
      RECT 44.890 37.180 45.790 37.480 ;
      RECT 12.550 37.780 56.170 38.080 ;
      RECT 17.740 42.170 50.980 42.470 ;
      RECT 0.270 42.770 68.450 43.070 ;
      RECT 28.640 45.540 40.430 45.840 ;
      RECT 23.210 46.140 29.940 46.440 ;
      RECT 30.640 46.740 38.430 47.040 ;
      RECT 46.130 46.740 60.230 47.040 ;
      RECT 24.210 47.940 31.940 48.240 ;
      RECT 37.130 47.940 47.430 48.240 ;
      RECT 31.640 48.710 31.940 49.210 ;
      RECT 37.130 49.060 37.430 49.560 ;
      RECT 1.430 50.110 33.590 50.410 ;
      RECT 35.480 50.460 61.140 50.760 ;
      RECT 9.400 50.710 29.940 51.010 ;
      RECT 42.130 51.060 49.670 51.360 ;
      RECT 26.610 51.310 27.940 51.610 ;
      RECT 41.130 51.660 45.440 51.960 ;
      RECT 28.090 51.910 28.940 52.210 ;
      RECT 40.130 52.260 43.960 52.560 ;
      RECT 29.570 52.510 30.940 52.810 ;
      RECT 39.130 52.860 41.730 53.160 ;
      RECT 30.900 53.110 34.360 53.410 ;
      RECT 34.360 53.115 34.505 53.405 ;
      RECT 38.130 53.460 39.500 53.760 ;
      RECT 34.360 54.060 38.170 54.360 ;
      RECT 34.215 54.065 34.360 54.355 ;
      RECT 30.640 56.000 31.790 56.300 ;
      RECT 14.590 56.600 30.910 56.900 ;
      RECT 28.640 57.200 29.430 57.500 ;
      RECT 37.280 57.450 46.430 57.750 ;
      RECT 27.495 57.800 28.095 58.100 ;
      RECT 38.130 58.050 40.540 58.350 ;
      RECT 25.570 58.400 26.470 58.700 ;
      RECT 38.760 58.650 44.430 58.950 ;
      RECT 1.430 59.000 33.590 59.300 ;
      RECT 39.640 59.250 40.430 59.550 ;
      RECT 41.130 59.850 44.400 60.150 ;
      RECT 44.700 60.450 46.480 60.750 ;
      RECT 43.130 61.050 52.860 61.350 ;
      RECT 35.480 61.650 61.140 61.950 ;
    LAYER Metal3 ;
      RECT 57.930 1.920 58.230 20.000 ;
      RECT 32.210 9.290 32.510 20.000 ;
      RECT 58.930 9.310 59.230 20.000 ;
      RECT 59.930 9.910 60.230 20.000 ;
      RECT 37.210 15.200 37.510 20.000 ;
      RECT 36.210 15.800 36.510 20.000 ;
      RECT 35.210 16.400 35.510 20.000 ;
      RECT 34.210 17.600 34.510 20.000 ;
      RECT 32.110 20.000 32.610 20.500 ;
      RECT 33.110 20.000 33.610 20.500 ;
      RECT 34.110 20.000 34.610 20.500 ;
      RECT 35.110 20.000 35.610 20.500 ;
      RECT 36.110 20.000 36.610 20.500 ;
      RECT 37.110 20.000 37.610 20.500 ;
      RECT 57.830 20.000 58.330 20.500 ;
      RECT 58.830 20.000 59.330 20.500 ;
      RECT 59.830 20.000 60.330 20.500 ;
      RECT 60.830 20.000 61.330 20.500 ;
      RECT 32.210 20.500 32.510 22.820 ;
      RECT 33.210 20.500 33.510 22.220 ;
      RECT 34.210 20.500 34.510 24.490 ;
      RECT 35.210 20.500 35.510 21.620 ;
      RECT 36.210 20.500 36.510 22.820 ;
      RECT 37.210 20.500 37.510 23.420 ;
      RECT 57.930 20.500 58.230 22.820 ;
      RECT 58.930 20.500 59.230 23.420 ;
      RECT 59.930 20.500 60.230 47.040 ;
      RECT 60.930 20.500 61.230 22.220 ;
      RECT 43.130 21.320 43.430 49.060 ;
      RECT 47.130 21.920 47.430 48.240 ;
      RECT 35.210 22.520 35.510 24.490 ;
      RECT 42.130 22.520 42.430 49.060 ;
      RECT 23.210 23.120 23.510 46.440 ;
      RECT 36.210 23.120 36.510 24.490 ;
      RECT 44.130 23.120 44.430 49.060 ;
      RECT 24.210 23.720 24.510 48.240 ;
      RECT 32.210 23.720 32.510 24.490 ;
      RECT 33.210 23.720 33.510 24.490 ;
      RECT 32.110 24.490 32.610 24.990 ;
      RECT 33.110 24.490 33.610 24.990 ;
      RECT 34.110 24.490 34.610 24.990 ;
      RECT 35.110 24.490 35.610 24.990 ;
      RECT 36.110 24.490 36.610 24.990 ;
      RECT 32.210 24.990 32.510 38.080 ;
      RECT 34.210 24.990 34.510 54.360 ;
      RECT 35.210 24.990 35.510 36.880 ;
      RECT 36.210 24.990 36.510 42.470 ;
      RECT 27.640 44.940 27.940 48.710 ;
      RECT 41.130 44.940 41.430 49.060 ;
      RECT 28.640 45.540 28.940 48.710 ;
      RECT 40.130 45.540 40.430 49.060 ;
      RECT 29.640 46.140 29.940 48.710 ;
      RECT 39.130 46.140 39.430 49.060 ;
      RECT 30.640 46.640 30.940 48.710 ;
      RECT 38.130 46.740 38.430 49.060 ;
      RECT 46.130 46.740 46.430 49.060 ;
      RECT 45.130 47.340 45.430 49.060 ;
      RECT 31.640 47.940 31.940 48.710 ;
      RECT 37.130 47.940 37.430 49.060 ;
      RECT 27.540 48.710 28.040 49.210 ;
      RECT 28.540 48.710 29.040 49.210 ;
      RECT 29.540 48.710 30.040 49.210 ;
      RECT 30.540 48.710 31.040 49.210 ;
      RECT 31.540 48.710 32.040 49.210 ;
      RECT 37.030 49.060 37.530 49.560 ;
      RECT 38.030 49.060 38.530 49.560 ;
      RECT 39.030 49.060 39.530 49.560 ;
      RECT 40.030 49.060 40.530 49.560 ;
      RECT 41.030 49.060 41.530 49.560 ;
      RECT 42.030 49.060 42.530 49.560 ;
      RECT 43.030 49.060 43.530 49.560 ;
      RECT 44.030 49.060 44.530 49.560 ;
      RECT 45.030 49.060 45.530 49.560 ;
      RECT 46.030 49.060 46.530 49.560 ;
      RECT 27.640 49.210 27.940 58.100 ;
      RECT 28.640 49.210 28.940 57.500 ;
      RECT 29.640 49.210 29.940 51.010 ;
      RECT 30.640 49.210 30.940 56.300 ;
      RECT 38.130 49.560 38.430 58.350 ;
      RECT 39.130 49.560 39.430 53.160 ;
      RECT 40.130 49.560 40.430 59.550 ;
      RECT 41.130 49.560 41.430 60.150 ;
      RECT 42.130 49.560 42.430 51.360 ;
      RECT 43.130 49.560 43.430 61.350 ;
      RECT 44.130 49.560 44.430 58.950 ;
      RECT 45.130 49.560 45.430 60.750 ;
      RECT 46.130 49.560 46.430 57.750 ;
    LAYER Metal4 ;
      RECT 27.640 45.440 27.940 45.940 ;
      RECT 30.640 46.640 30.940 47.140 ;
    LAYER Metal5 ;
      RECT 27.180 45.390 30.180 48.390 ;
      RECT 30.480 46.580 31.100 47.200 ;
    LAYER TopMetal1 ;
      RECT 28.050 46.070 31.420 47.710 ;
  END
END pumrect_comparator

END LIBRARY
