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
  SIZE 68.720 BY 48.680 ;
  PIN NBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.330 36.510 14.630 ;
    END
  END NBIAS
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.980 32.150 68.720 32.450 ;
    END
  END NVC
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 29.750 41.430 30.050 ;
    END
  END OUT
  PIN READY
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.980 30.950 68.720 31.250 ;
    END
  END READY
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.210 13.130 68.720 13.430 ;
    END
  END VB
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 37.210 14.330 68.720 14.630 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.930 33.510 15.230 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 25.770 0.620 43.950 0.920 ;
      RECT 49.690 0.720 56.950 1.020 ;
      RECT 25.770 0.920 26.070 11.310 ;
      RECT 43.650 0.920 43.950 11.610 ;
      RECT 49.690 1.020 49.990 11.310 ;
      RECT 56.650 1.020 56.950 11.310 ;
      RECT 28.030 1.920 28.290 3.120 ;
      RECT 41.430 1.920 41.690 3.120 ;
      RECT 51.950 2.020 52.210 2.620 ;
      RECT 54.430 2.020 54.690 2.620 ;
      RECT 30.510 2.520 30.770 3.120 ;
      RECT 33.240 2.520 33.500 3.120 ;
      RECT 36.220 2.520 36.480 3.120 ;
      RECT 38.950 2.520 39.210 3.120 ;
      RECT 51.440 2.620 52.720 2.880 ;
      RECT 53.920 2.620 55.200 2.880 ;
      RECT 51.010 3.110 51.270 9.710 ;
      RECT 52.890 3.110 53.150 10.310 ;
      RECT 53.490 3.110 53.750 9.710 ;
      RECT 55.370 3.110 55.630 10.310 ;
      RECT 27.520 3.120 28.800 3.380 ;
      RECT 30.000 3.120 31.280 3.380 ;
      RECT 32.390 3.120 34.350 3.380 ;
      RECT 35.370 3.120 37.330 3.380 ;
      RECT 38.440 3.120 39.720 3.380 ;
      RECT 40.920 3.120 42.200 3.380 ;
      RECT 27.090 3.610 27.350 10.310 ;
      RECT 28.970 3.610 29.230 10.310 ;
      RECT 29.570 3.610 29.830 7.910 ;
      RECT 31.450 3.610 31.710 8.510 ;
      RECT 32.050 3.610 32.310 9.110 ;
      RECT 34.430 3.610 34.690 9.710 ;
      RECT 35.030 3.610 35.290 9.710 ;
      RECT 37.410 3.610 37.670 9.110 ;
      RECT 38.010 3.610 38.270 8.510 ;
      RECT 39.890 3.610 40.150 7.910 ;
      RECT 40.490 3.610 40.750 10.310 ;
      RECT 42.370 3.610 42.630 10.310 ;
      RECT 33.210 11.210 33.510 11.310 ;
      RECT 54.670 11.210 54.970 11.310 ;
      RECT 25.770 11.310 43.650 11.610 ;
      RECT 49.690 11.310 56.950 11.610 ;
      RECT 33.210 11.610 33.510 11.710 ;
      RECT 54.670 11.610 54.970 11.710 ;
      RECT 33.210 15.700 33.510 15.800 ;
      RECT 0.270 15.800 68.450 16.100 ;
      RECT 0.270 16.100 0.570 28.880 ;
      RECT 33.210 16.100 33.510 16.200 ;
      RECT 68.150 16.100 68.450 29.180 ;
      RECT 17.760 17.100 18.020 18.300 ;
      RECT 50.700 17.100 50.960 18.300 ;
      RECT 28.740 17.700 29.000 18.300 ;
      RECT 39.720 17.700 39.980 18.300 ;
      RECT 13.000 18.300 22.780 18.560 ;
      RECT 23.980 18.300 33.760 18.560 ;
      RECT 34.960 18.300 44.740 18.560 ;
      RECT 45.940 18.300 55.720 18.560 ;
      RECT 12.570 18.790 12.830 22.190 ;
      RECT 22.950 18.790 23.210 22.190 ;
      RECT 23.550 18.790 23.810 20.390 ;
      RECT 33.930 18.790 34.190 21.590 ;
      RECT 34.530 18.790 34.790 20.990 ;
      RECT 44.910 18.790 45.170 20.390 ;
      RECT 45.510 18.790 45.770 22.190 ;
      RECT 55.890 18.790 56.150 22.190 ;
      RECT 1.590 22.790 1.850 26.190 ;
      RECT 11.970 22.790 12.230 26.190 ;
      RECT 56.490 22.790 56.750 26.190 ;
      RECT 66.870 22.790 67.130 26.190 ;
      RECT 33.930 23.390 34.190 26.190 ;
      RECT 34.530 23.390 34.790 26.190 ;
      RECT 22.950 23.990 23.210 26.190 ;
      RECT 45.510 23.990 45.770 26.190 ;
      RECT 12.570 24.590 12.830 26.190 ;
      RECT 23.550 24.590 23.810 26.190 ;
      RECT 44.910 24.590 45.170 26.190 ;
      RECT 55.890 24.590 56.150 26.190 ;
      RECT 2.020 26.420 11.800 26.680 ;
      RECT 13.000 26.420 22.780 26.680 ;
      RECT 23.980 26.420 33.760 26.680 ;
      RECT 34.960 26.420 44.740 26.680 ;
      RECT 45.940 26.420 55.720 26.680 ;
      RECT 56.920 26.420 66.700 26.680 ;
      RECT 6.780 26.680 7.040 27.880 ;
      RECT 17.760 26.680 18.020 27.280 ;
      RECT 28.740 26.680 29.000 27.280 ;
      RECT 39.720 26.680 39.980 27.280 ;
      RECT 50.700 26.680 50.960 27.280 ;
      RECT 61.680 26.680 61.940 27.880 ;
      RECT 0.270 28.880 68.150 29.180 ;
      RECT 31.640 33.520 31.940 33.620 ;
      RECT 13.890 33.620 33.590 33.920 ;
      RECT 37.130 33.870 37.430 33.970 ;
      RECT 13.890 33.920 14.190 42.910 ;
      RECT 31.640 33.920 31.940 34.020 ;
      RECT 33.290 33.920 33.590 43.210 ;
      RECT 35.480 33.970 61.140 34.270 ;
      RECT 35.480 34.270 35.780 47.760 ;
      RECT 37.130 34.270 37.430 34.370 ;
      RECT 60.840 34.270 61.140 48.060 ;
      RECT 15.650 34.920 15.910 38.180 ;
      RECT 56.370 35.270 56.630 39.470 ;
      RECT 21.880 35.520 22.140 37.920 ;
      RECT 49.390 35.870 49.650 39.470 ;
      RECT 28.110 36.120 28.370 38.180 ;
      RECT 45.160 36.470 45.420 39.730 ;
      RECT 29.590 36.720 29.850 38.180 ;
      RECT 43.680 37.070 43.940 39.730 ;
      RECT 31.070 37.320 31.330 38.180 ;
      RECT 41.450 37.670 41.710 39.470 ;
      RECT 17.120 37.920 26.900 38.180 ;
      RECT 39.220 38.270 39.480 39.730 ;
      RECT 15.210 38.410 15.470 41.910 ;
      RECT 16.090 38.410 16.350 41.910 ;
      RECT 16.690 38.410 16.950 41.910 ;
      RECT 27.070 38.410 27.330 40.110 ;
      RECT 27.670 38.410 27.930 41.310 ;
      RECT 28.550 38.410 28.810 41.910 ;
      RECT 29.150 38.410 29.410 40.710 ;
      RECT 30.030 38.410 30.290 41.910 ;
      RECT 30.630 38.410 30.890 40.110 ;
      RECT 31.510 38.410 31.770 39.510 ;
      RECT 37.740 38.870 38.000 39.730 ;
      RECT 40.600 39.470 42.560 39.730 ;
      RECT 46.670 39.470 52.370 39.730 ;
      RECT 53.650 39.470 59.350 39.730 ;
      RECT 37.300 39.960 37.560 42.560 ;
      RECT 38.180 39.960 38.440 43.160 ;
      RECT 38.780 39.960 39.040 43.760 ;
      RECT 39.660 39.960 39.920 44.360 ;
      RECT 40.260 39.960 40.520 43.160 ;
      RECT 42.640 39.960 42.900 43.760 ;
      RECT 43.240 39.960 43.500 43.760 ;
      RECT 44.120 39.960 44.380 44.960 ;
      RECT 44.720 39.960 44.980 45.560 ;
      RECT 45.600 39.960 45.860 46.160 ;
      RECT 46.200 39.960 46.460 45.560 ;
      RECT 52.580 39.960 52.840 46.160 ;
      RECT 53.180 39.960 53.440 46.760 ;
      RECT 59.560 39.960 59.820 46.760 ;
      RECT 13.890 42.910 33.290 43.210 ;
      RECT 35.480 47.760 60.840 48.060 ;
    LAYER Metal2 ;
      RECT 25.770 1.920 43.950 2.220 ;
      RECT 51.670 2.020 54.710 2.320 ;
      RECT 30.490 2.520 39.230 2.820 ;
      RECT 29.550 7.610 40.170 7.910 ;
      RECT 31.430 8.210 38.290 8.510 ;
      RECT 32.030 8.810 37.690 9.110 ;
      RECT 34.210 9.410 35.310 9.710 ;
      RECT 50.990 9.410 53.770 9.710 ;
      RECT 25.770 10.010 43.950 10.310 ;
      RECT 52.870 10.010 55.650 10.310 ;
      RECT 33.210 11.210 33.510 11.710 ;
      RECT 54.670 11.210 54.970 11.710 ;
      RECT 35.210 12.530 43.430 12.830 ;
      RECT 32.210 13.730 51.970 14.030 ;
      RECT 33.210 15.700 33.510 16.200 ;
      RECT 0.270 17.100 68.450 17.400 ;
      RECT 28.720 17.700 40.000 18.000 ;
      RECT 23.530 20.090 45.190 20.390 ;
      RECT 34.510 20.690 35.510 20.990 ;
      RECT 33.910 21.290 34.510 21.590 ;
      RECT 0.270 21.890 68.450 22.190 ;
      RECT 0.270 22.790 68.450 23.090 ;
      RECT 33.910 23.390 34.810 23.690 ;
      RECT 22.930 23.990 45.790 24.290 ;
      RECT 12.550 24.590 56.170 24.890 ;
      RECT 17.740 26.980 50.980 27.280 ;
      RECT 0.270 27.580 68.450 27.880 ;
      RECT 28.640 30.350 40.430 30.650 ;
      RECT 23.210 30.950 29.940 31.250 ;
      RECT 30.640 31.550 38.430 31.850 ;
      RECT 46.130 31.550 53.970 31.850 ;
      RECT 24.210 32.750 31.940 33.050 ;
      RECT 37.130 32.750 47.430 33.050 ;
      RECT 31.640 33.520 31.940 34.020 ;
      RECT 37.130 33.870 37.430 34.370 ;
      RECT 13.890 34.920 33.590 35.220 ;
      RECT 35.480 35.270 61.140 35.570 ;
      RECT 21.860 35.520 29.940 35.820 ;
      RECT 42.130 35.870 49.670 36.170 ;
      RECT 28.090 36.120 28.940 36.420 ;
      RECT 41.130 36.470 45.440 36.770 ;
      RECT 29.570 36.720 30.940 37.020 ;
      RECT 40.130 37.070 43.960 37.370 ;
      RECT 30.900 37.320 34.360 37.620 ;
      RECT 34.360 37.325 34.505 37.615 ;
      RECT 39.130 37.670 41.730 37.970 ;
      RECT 38.130 38.270 39.500 38.570 ;
      RECT 34.360 38.870 38.170 39.170 ;
      RECT 34.215 38.875 34.360 39.165 ;
      RECT 30.640 39.210 31.790 39.510 ;
      RECT 27.050 39.810 30.910 40.110 ;
      RECT 28.640 40.410 29.430 40.710 ;
      RECT 27.495 41.010 28.095 41.310 ;
      RECT 13.890 41.610 33.590 41.910 ;
      RECT 37.280 42.260 46.430 42.560 ;
      RECT 38.130 42.860 40.540 43.160 ;
      RECT 38.760 43.460 44.430 43.760 ;
      RECT 39.640 44.060 40.430 44.360 ;
      RECT 41.130 44.660 44.400 44.960 ;
      RECT 44.700 45.260 46.480 45.560 ;
      RECT 43.130 45.860 52.860 46.160 ;
      RECT 35.480 46.460 61.140 46.760 ;
    LAYER Metal3 ;
      RECT 51.670 2.020 51.970 11.210 ;
      RECT 32.210 2.520 32.510 11.210 ;
      RECT 37.210 7.610 37.510 11.210 ;
      RECT 36.210 8.210 36.510 11.210 ;
      RECT 35.210 8.810 35.510 11.210 ;
      RECT 34.210 9.410 34.510 11.210 ;
      RECT 52.670 9.410 52.970 11.210 ;
      RECT 53.670 10.010 53.970 11.210 ;
      RECT 32.110 11.210 32.610 11.710 ;
      RECT 33.110 11.210 33.610 11.710 ;
      RECT 34.110 11.210 34.610 11.710 ;
      RECT 35.110 11.210 35.610 11.710 ;
      RECT 36.110 11.210 36.610 11.710 ;
      RECT 37.110 11.210 37.610 11.710 ;
      RECT 51.570 11.210 52.070 11.710 ;
      RECT 52.570 11.210 53.070 11.710 ;
      RECT 53.570 11.210 54.070 11.710 ;
      RECT 54.570 11.210 55.070 11.710 ;
      RECT 32.210 11.710 32.510 14.030 ;
      RECT 33.210 11.710 33.510 13.430 ;
      RECT 34.210 11.710 34.510 15.700 ;
      RECT 35.210 11.710 35.510 12.830 ;
      RECT 36.210 11.710 36.510 14.030 ;
      RECT 37.210 11.710 37.510 14.630 ;
      RECT 51.670 11.710 51.970 14.030 ;
      RECT 52.670 11.710 52.970 14.630 ;
      RECT 53.670 11.710 53.970 31.850 ;
      RECT 54.670 11.710 54.970 13.430 ;
      RECT 43.130 12.530 43.430 33.870 ;
      RECT 47.130 13.130 47.430 33.050 ;
      RECT 35.210 13.730 35.510 15.700 ;
      RECT 42.130 13.730 42.430 33.870 ;
      RECT 23.210 14.330 23.510 31.250 ;
      RECT 36.210 14.330 36.510 15.700 ;
      RECT 44.130 14.330 44.430 33.870 ;
      RECT 24.210 14.930 24.510 33.050 ;
      RECT 32.210 14.930 32.510 15.700 ;
      RECT 33.210 14.930 33.510 15.700 ;
      RECT 32.110 15.700 32.610 16.200 ;
      RECT 33.110 15.700 33.610 16.200 ;
      RECT 34.110 15.700 34.610 16.200 ;
      RECT 35.110 15.700 35.610 16.200 ;
      RECT 36.110 15.700 36.610 16.200 ;
      RECT 32.210 16.200 32.510 24.890 ;
      RECT 34.210 16.200 34.510 39.170 ;
      RECT 35.210 16.200 35.510 24.290 ;
      RECT 36.210 16.200 36.510 27.280 ;
      RECT 27.640 29.750 27.940 33.520 ;
      RECT 41.130 29.750 41.430 33.870 ;
      RECT 28.640 30.350 28.940 33.520 ;
      RECT 40.130 30.350 40.430 33.870 ;
      RECT 29.640 30.950 29.940 33.520 ;
      RECT 39.130 30.950 39.430 33.870 ;
      RECT 30.640 31.450 30.940 33.520 ;
      RECT 38.130 31.550 38.430 33.870 ;
      RECT 46.130 31.550 46.430 33.870 ;
      RECT 45.130 32.150 45.430 33.870 ;
      RECT 31.640 32.750 31.940 33.520 ;
      RECT 37.130 32.750 37.430 33.870 ;
      RECT 27.540 33.520 28.040 34.020 ;
      RECT 28.540 33.520 29.040 34.020 ;
      RECT 29.540 33.520 30.040 34.020 ;
      RECT 30.540 33.520 31.040 34.020 ;
      RECT 31.540 33.520 32.040 34.020 ;
      RECT 37.030 33.870 37.530 34.370 ;
      RECT 38.030 33.870 38.530 34.370 ;
      RECT 39.030 33.870 39.530 34.370 ;
      RECT 40.030 33.870 40.530 34.370 ;
      RECT 41.030 33.870 41.530 34.370 ;
      RECT 42.030 33.870 42.530 34.370 ;
      RECT 43.030 33.870 43.530 34.370 ;
      RECT 44.030 33.870 44.530 34.370 ;
      RECT 45.030 33.870 45.530 34.370 ;
      RECT 46.030 33.870 46.530 34.370 ;
      RECT 27.640 34.020 27.940 41.310 ;
      RECT 28.640 34.020 28.940 40.710 ;
      RECT 29.640 34.020 29.940 35.820 ;
      RECT 30.640 34.020 30.940 39.510 ;
      RECT 38.130 34.370 38.430 43.160 ;
      RECT 39.130 34.370 39.430 37.970 ;
      RECT 40.130 34.370 40.430 44.360 ;
      RECT 41.130 34.370 41.430 44.960 ;
      RECT 42.130 34.370 42.430 36.170 ;
      RECT 43.130 34.370 43.430 46.160 ;
      RECT 44.130 34.370 44.430 43.760 ;
      RECT 45.130 34.370 45.430 45.560 ;
      RECT 46.130 34.370 46.430 42.560 ;
    LAYER Metal4 ;
      RECT 27.640 30.250 27.940 30.750 ;
      RECT 30.640 31.450 30.940 31.950 ;
    LAYER Metal5 ;
      RECT 27.180 30.200 30.180 33.200 ;
      RECT 30.480 31.390 31.100 32.010 ;
    LAYER TopMetal1 ;
      RECT 28.050 30.880 31.420 32.520 ;
  END
END pumrect_comparator

END LIBRARY
