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
  SIZE 90.680 BY 45.690 ;
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 43.190 9.130 90.680 9.430 ;
    END
  END IBIAS
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 22.960 34.220 23.260 ;
    END
  END NVC
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.770 22.960 90.680 23.260 ;
    END
  END OUT
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 10.330 43.490 10.630 ;
    END
  END VB
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 11.530 41.490 11.830 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 46.190 9.730 90.680 10.030 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.270 0.270 90.410 0.570 ;
      RECT 0.270 0.570 0.570 8.260 ;
      RECT 90.110 0.570 90.410 8.560 ;
      RECT 6.780 1.570 7.040 2.770 ;
      RECT 83.640 1.570 83.900 2.770 ;
      RECT 17.760 2.170 18.020 2.770 ;
      RECT 28.740 2.170 29.000 2.770 ;
      RECT 39.720 2.170 39.980 2.770 ;
      RECT 50.700 2.170 50.960 2.770 ;
      RECT 61.680 2.170 61.940 2.770 ;
      RECT 72.660 2.170 72.920 2.770 ;
      RECT 2.020 2.770 11.800 3.030 ;
      RECT 13.000 2.770 22.780 3.030 ;
      RECT 23.980 2.770 33.760 3.030 ;
      RECT 34.960 2.770 44.740 3.030 ;
      RECT 45.940 2.770 55.720 3.030 ;
      RECT 56.920 2.770 66.700 3.030 ;
      RECT 67.900 2.770 77.680 3.030 ;
      RECT 78.880 2.770 88.660 3.030 ;
      RECT 1.590 3.260 1.850 7.260 ;
      RECT 11.970 3.260 12.230 7.260 ;
      RECT 12.570 3.260 12.830 4.860 ;
      RECT 22.950 3.260 23.210 5.460 ;
      RECT 23.550 3.260 23.810 4.860 ;
      RECT 33.930 3.260 34.190 6.060 ;
      RECT 34.530 3.260 34.790 4.860 ;
      RECT 44.910 3.260 45.170 6.660 ;
      RECT 45.510 3.260 45.770 6.660 ;
      RECT 55.890 3.260 56.150 4.860 ;
      RECT 56.490 3.260 56.750 6.060 ;
      RECT 66.870 3.260 67.130 4.860 ;
      RECT 67.470 3.260 67.730 5.460 ;
      RECT 77.850 3.260 78.110 4.860 ;
      RECT 78.450 3.260 78.710 7.260 ;
      RECT 88.830 3.260 89.090 7.260 ;
      RECT 47.190 8.160 47.490 8.260 ;
      RECT 0.270 8.260 90.110 8.560 ;
      RECT 47.190 8.560 47.490 8.660 ;
      RECT 43.190 12.650 43.490 12.750 ;
      RECT 26.750 12.750 58.930 13.050 ;
      RECT 26.750 13.050 27.050 21.740 ;
      RECT 43.190 13.050 43.490 13.150 ;
      RECT 58.630 13.050 58.930 22.040 ;
      RECT 28.070 14.050 28.330 19.050 ;
      RECT 32.450 14.050 32.710 19.050 ;
      RECT 52.970 14.050 53.230 19.050 ;
      RECT 57.350 14.050 57.610 19.050 ;
      RECT 42.410 14.650 42.670 19.050 ;
      RECT 43.010 14.650 43.270 19.050 ;
      RECT 38.030 15.250 38.290 19.050 ;
      RECT 47.390 15.250 47.650 19.050 ;
      RECT 37.430 15.850 37.690 19.050 ;
      RECT 47.990 15.850 48.250 19.050 ;
      RECT 33.050 16.450 33.310 19.050 ;
      RECT 52.370 16.450 52.630 19.050 ;
      RECT 28.560 19.280 32.220 19.540 ;
      RECT 33.540 19.280 37.200 19.540 ;
      RECT 38.520 19.280 42.180 19.540 ;
      RECT 43.500 19.280 47.160 19.540 ;
      RECT 48.480 19.280 52.140 19.540 ;
      RECT 53.460 19.280 57.120 19.540 ;
      RECT 30.260 19.540 30.520 20.740 ;
      RECT 35.240 19.540 35.500 20.140 ;
      RECT 40.220 19.540 40.480 20.140 ;
      RECT 45.200 19.540 45.460 20.140 ;
      RECT 50.180 19.540 50.440 20.140 ;
      RECT 55.160 19.540 55.420 20.740 ;
      RECT 26.750 21.740 58.630 22.040 ;
      RECT 49.260 27.330 49.560 27.430 ;
      RECT 46.610 27.430 77.290 27.730 ;
      RECT 34.770 27.680 35.070 27.780 ;
      RECT 46.610 27.730 46.910 37.320 ;
      RECT 49.260 27.730 49.560 27.830 ;
      RECT 76.990 27.730 77.290 37.620 ;
      RECT 20.080 27.780 43.720 28.080 ;
      RECT 20.080 28.080 20.380 44.770 ;
      RECT 34.770 28.080 35.070 28.180 ;
      RECT 43.420 28.080 43.720 45.070 ;
      RECT 48.870 28.730 49.130 32.590 ;
      RECT 70.520 28.730 70.780 32.330 ;
      RECT 21.840 29.080 22.100 33.540 ;
      RECT 41.200 29.080 41.460 33.540 ;
      RECT 59.540 29.330 59.800 32.330 ;
      RECT 23.320 29.680 23.580 33.540 ;
      RECT 53.310 29.930 53.570 32.590 ;
      RECT 31.780 30.280 32.040 33.540 ;
      RECT 51.830 30.530 52.090 32.590 ;
      RECT 33.260 30.880 33.520 33.540 ;
      RECT 27.550 31.480 27.810 33.280 ;
      RECT 36.490 31.480 36.750 33.280 ;
      RECT 50.350 31.730 50.610 32.590 ;
      RECT 54.780 32.330 64.560 32.590 ;
      RECT 65.760 32.330 75.540 32.590 ;
      RECT 39.720 32.680 39.980 33.540 ;
      RECT 48.430 32.820 48.690 36.320 ;
      RECT 49.310 32.820 49.570 36.320 ;
      RECT 49.910 32.820 50.170 33.920 ;
      RECT 50.790 32.820 51.050 34.520 ;
      RECT 51.390 32.820 51.650 36.320 ;
      RECT 52.270 32.820 52.530 35.120 ;
      RECT 52.870 32.820 53.130 36.320 ;
      RECT 53.750 32.820 54.010 35.720 ;
      RECT 54.350 32.820 54.610 34.520 ;
      RECT 64.730 32.820 64.990 36.320 ;
      RECT 65.330 32.820 65.590 36.320 ;
      RECT 75.710 32.820 75.970 36.320 ;
      RECT 24.830 33.280 30.530 33.540 ;
      RECT 34.790 33.280 38.450 33.540 ;
      RECT 21.400 33.770 21.660 43.770 ;
      RECT 22.280 33.770 22.540 43.770 ;
      RECT 22.880 33.770 23.140 42.570 ;
      RECT 23.760 33.770 24.020 41.370 ;
      RECT 24.360 33.770 24.620 42.570 ;
      RECT 30.740 33.770 31.000 41.370 ;
      RECT 31.340 33.770 31.600 40.770 ;
      RECT 32.220 33.770 32.480 39.570 ;
      RECT 32.820 33.770 33.080 40.170 ;
      RECT 33.700 33.770 33.960 39.570 ;
      RECT 34.300 33.770 34.560 39.570 ;
      RECT 38.680 33.770 38.940 38.370 ;
      RECT 39.280 33.770 39.540 38.370 ;
      RECT 40.160 33.770 40.420 38.970 ;
      RECT 40.760 33.770 41.020 43.770 ;
      RECT 41.640 33.770 41.900 43.770 ;
      RECT 46.610 37.320 76.990 37.620 ;
      RECT 20.080 44.770 43.420 45.070 ;
    LAYER Metal2 ;
      RECT 0.270 1.570 90.410 1.870 ;
      RECT 17.740 2.170 72.940 2.470 ;
      RECT 12.550 4.560 78.130 4.860 ;
      RECT 22.930 5.160 67.750 5.460 ;
      RECT 33.910 5.760 56.770 6.060 ;
      RECT 44.890 6.360 45.790 6.660 ;
      RECT 0.270 6.960 90.410 7.260 ;
      RECT 47.190 8.160 47.490 8.660 ;
      RECT 37.770 9.730 44.490 10.030 ;
      RECT 36.770 10.930 44.490 11.230 ;
      RECT 43.190 12.650 43.490 13.150 ;
      RECT 26.750 14.050 58.930 14.350 ;
      RECT 42.390 14.650 45.490 14.950 ;
      RECT 38.010 15.250 47.670 15.550 ;
      RECT 37.410 15.850 48.270 16.150 ;
      RECT 33.030 16.450 52.650 16.750 ;
      RECT 35.220 19.840 50.460 20.140 ;
      RECT 26.750 20.440 58.930 20.740 ;
      RECT 39.770 24.160 51.560 24.460 ;
      RECT 40.770 25.360 50.560 25.660 ;
      RECT 41.770 26.560 48.560 26.860 ;
      RECT 49.260 27.330 49.560 27.830 ;
      RECT 34.770 27.680 35.070 28.180 ;
      RECT 46.610 28.730 77.290 29.030 ;
      RECT 20.080 29.080 43.720 29.380 ;
      RECT 53.260 29.330 59.820 29.630 ;
      RECT 23.300 29.680 39.070 29.980 ;
      RECT 51.260 29.930 53.590 30.230 ;
      RECT 31.760 30.280 40.070 30.580 ;
      RECT 50.260 30.530 52.110 30.830 ;
      RECT 33.240 30.880 41.070 31.180 ;
      RECT 27.530 31.480 38.070 31.780 ;
      RECT 48.260 31.730 50.630 32.030 ;
      RECT 39.700 32.680 42.070 32.980 ;
      RECT 49.890 33.620 50.560 33.920 ;
      RECT 50.770 34.220 54.630 34.520 ;
      RECT 51.260 34.820 52.550 35.120 ;
      RECT 52.260 35.420 54.030 35.720 ;
      RECT 46.610 36.020 77.290 36.320 ;
      RECT 38.660 38.070 39.560 38.370 ;
      RECT 40.140 38.670 41.070 38.970 ;
      RECT 32.200 39.270 36.070 39.570 ;
      RECT 32.800 39.870 40.070 40.170 ;
      RECT 31.320 40.470 39.070 40.770 ;
      RECT 23.740 41.070 34.070 41.370 ;
      RECT 22.860 42.270 37.070 42.570 ;
      RECT 20.080 43.470 43.720 43.770 ;
    LAYER Metal3 ;
      RECT 43.190 2.170 43.490 8.160 ;
      RECT 46.190 4.560 46.490 8.160 ;
      RECT 44.190 5.760 44.490 8.160 ;
      RECT 45.190 6.360 45.490 8.160 ;
      RECT 43.090 8.160 43.590 8.660 ;
      RECT 44.090 8.160 44.590 8.660 ;
      RECT 45.090 8.160 45.590 8.660 ;
      RECT 46.090 8.160 46.590 8.660 ;
      RECT 47.090 8.160 47.590 8.660 ;
      RECT 43.190 8.660 43.490 9.430 ;
      RECT 44.190 8.660 44.490 10.030 ;
      RECT 45.190 8.660 45.490 12.650 ;
      RECT 46.190 8.660 46.490 10.030 ;
      RECT 47.190 8.660 47.490 10.030 ;
      RECT 53.260 9.130 53.560 27.330 ;
      RECT 37.770 9.730 38.070 27.680 ;
      RECT 40.190 9.730 40.490 12.650 ;
      RECT 42.190 9.730 42.490 12.650 ;
      RECT 49.260 9.730 49.560 27.330 ;
      RECT 34.770 10.330 35.070 27.680 ;
      RECT 43.190 10.330 43.490 12.650 ;
      RECT 36.770 10.930 37.070 27.680 ;
      RECT 44.190 10.930 44.490 12.650 ;
      RECT 35.770 11.530 36.070 27.680 ;
      RECT 41.190 11.530 41.490 12.650 ;
      RECT 40.090 12.650 40.590 13.150 ;
      RECT 41.090 12.650 41.590 13.150 ;
      RECT 42.090 12.650 42.590 13.150 ;
      RECT 43.090 12.650 43.590 13.150 ;
      RECT 44.090 12.650 44.590 13.150 ;
      RECT 45.090 12.650 45.590 13.150 ;
      RECT 40.190 13.150 40.490 16.150 ;
      RECT 41.190 13.150 41.490 16.750 ;
      RECT 42.190 13.150 42.490 20.140 ;
      RECT 44.190 13.150 44.490 15.550 ;
      RECT 45.190 13.150 45.490 26.860 ;
      RECT 33.770 22.960 34.070 27.680 ;
      RECT 38.770 22.960 39.070 27.680 ;
      RECT 52.260 22.960 52.560 27.330 ;
      RECT 39.770 24.160 40.070 27.680 ;
      RECT 51.260 24.160 51.560 27.330 ;
      RECT 40.770 25.360 41.070 27.680 ;
      RECT 50.260 25.360 50.560 27.330 ;
      RECT 41.770 26.560 42.070 27.680 ;
      RECT 48.260 26.560 48.560 27.330 ;
      RECT 48.160 27.330 48.660 27.830 ;
      RECT 49.160 27.330 49.660 27.830 ;
      RECT 50.160 27.330 50.660 27.830 ;
      RECT 51.160 27.330 51.660 27.830 ;
      RECT 52.160 27.330 52.660 27.830 ;
      RECT 53.160 27.330 53.660 27.830 ;
      RECT 33.670 27.680 34.170 28.180 ;
      RECT 34.670 27.680 35.170 28.180 ;
      RECT 35.670 27.680 36.170 28.180 ;
      RECT 36.670 27.680 37.170 28.180 ;
      RECT 37.670 27.680 38.170 28.180 ;
      RECT 38.670 27.680 39.170 28.180 ;
      RECT 39.670 27.680 40.170 28.180 ;
      RECT 40.670 27.680 41.170 28.180 ;
      RECT 41.670 27.680 42.170 28.180 ;
      RECT 48.260 27.830 48.560 32.030 ;
      RECT 50.260 27.830 50.560 33.920 ;
      RECT 51.260 27.830 51.560 35.120 ;
      RECT 52.260 27.830 52.560 35.720 ;
      RECT 53.260 27.830 53.560 29.630 ;
      RECT 33.770 28.180 34.070 41.370 ;
      RECT 35.770 28.180 36.070 39.570 ;
      RECT 36.770 28.180 37.070 42.570 ;
      RECT 37.770 28.180 38.070 31.780 ;
      RECT 38.770 28.180 39.070 40.770 ;
      RECT 39.770 28.180 40.070 40.170 ;
      RECT 40.770 28.180 41.070 38.970 ;
      RECT 41.770 28.180 42.070 32.980 ;
  END
END pumrect_comparator

END LIBRARY
