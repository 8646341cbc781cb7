VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_rectifier
  CLASS BLOCK ;
  ORIGIN 2.900 2.900 ;
  FOREIGN pumrect_rectifier ;
  SIZE 99.400 BY 227.040 ;
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 90.180 203.540 93.600 209.540 ;
    END
  END INN
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 203.540 55.460 209.540 ;
    END
  END INP
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 62.460 136.630 93.600 144.130 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 -2.800 93.600 4.500 ;
        RECT 57.460 4.500 60.460 218.240 ;
        RECT 57.460 218.240 93.600 221.240 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -2.800 -2.800 96.400 -2.500 ;
      RECT -2.800 -2.500 -2.500 223.740 ;
      RECT 0.000 -2.500 93.600 -0.600 ;
      RECT 96.100 -2.500 96.400 223.740 ;
      RECT 15.430 2.500 79.150 2.800 ;
      RECT 79.150 2.500 79.450 46.020 ;
      RECT 15.430 2.800 15.730 46.020 ;
      RECT 16.950 3.980 18.090 4.280 ;
      RECT 18.310 3.980 19.450 4.280 ;
      RECT 19.670 3.980 20.810 4.280 ;
      RECT 21.030 3.980 22.170 4.280 ;
      RECT 22.390 3.980 23.530 4.280 ;
      RECT 23.750 3.980 24.890 4.280 ;
      RECT 25.110 3.980 26.250 4.280 ;
      RECT 26.470 3.980 27.610 4.280 ;
      RECT 27.830 3.980 28.970 4.280 ;
      RECT 29.190 3.980 30.330 4.280 ;
      RECT 30.550 3.980 31.690 4.280 ;
      RECT 31.910 3.980 33.050 4.280 ;
      RECT 33.270 3.980 34.410 4.280 ;
      RECT 34.630 3.980 35.770 4.280 ;
      RECT 35.990 3.980 37.130 4.280 ;
      RECT 37.350 3.980 38.490 4.280 ;
      RECT 38.710 3.980 39.850 4.280 ;
      RECT 40.070 3.980 41.210 4.280 ;
      RECT 41.430 3.980 42.570 4.280 ;
      RECT 42.790 3.980 43.930 4.280 ;
      RECT 44.150 3.980 45.290 4.280 ;
      RECT 45.510 3.980 46.650 4.280 ;
      RECT 46.870 3.980 48.010 4.280 ;
      RECT 48.230 3.980 49.370 4.280 ;
      RECT 49.590 3.980 50.730 4.280 ;
      RECT 50.950 3.980 52.090 4.280 ;
      RECT 52.310 3.980 53.450 4.280 ;
      RECT 53.670 3.980 54.810 4.280 ;
      RECT 55.030 3.980 56.170 4.280 ;
      RECT 56.390 3.980 57.530 4.280 ;
      RECT 57.750 3.980 58.890 4.280 ;
      RECT 59.110 3.980 60.250 4.280 ;
      RECT 60.470 3.980 61.610 4.280 ;
      RECT 61.830 3.980 62.970 4.280 ;
      RECT 63.190 3.980 64.330 4.280 ;
      RECT 64.550 3.980 65.690 4.280 ;
      RECT 65.910 3.980 67.050 4.280 ;
      RECT 67.270 3.980 68.410 4.280 ;
      RECT 68.630 3.980 69.770 4.280 ;
      RECT 69.990 3.980 71.130 4.280 ;
      RECT 71.350 3.980 72.490 4.280 ;
      RECT 72.710 3.980 73.850 4.280 ;
      RECT 74.070 3.980 75.210 4.280 ;
      RECT 75.430 3.980 76.570 4.280 ;
      RECT 76.790 3.980 77.930 4.280 ;
      RECT 17.030 44.440 17.330 44.540 ;
      RECT 77.550 44.440 77.850 44.540 ;
      RECT 16.950 44.540 17.410 44.840 ;
      RECT 17.630 44.540 18.770 44.840 ;
      RECT 18.990 44.540 20.130 44.840 ;
      RECT 20.350 44.540 21.490 44.840 ;
      RECT 21.710 44.540 22.850 44.840 ;
      RECT 23.070 44.540 24.210 44.840 ;
      RECT 24.430 44.540 25.570 44.840 ;
      RECT 25.790 44.540 26.930 44.840 ;
      RECT 27.150 44.540 28.290 44.840 ;
      RECT 28.510 44.540 29.650 44.840 ;
      RECT 29.870 44.540 31.010 44.840 ;
      RECT 31.230 44.540 32.370 44.840 ;
      RECT 32.590 44.540 33.730 44.840 ;
      RECT 33.950 44.540 35.090 44.840 ;
      RECT 35.310 44.540 36.450 44.840 ;
      RECT 36.670 44.540 37.810 44.840 ;
      RECT 38.030 44.540 39.170 44.840 ;
      RECT 39.390 44.540 40.530 44.840 ;
      RECT 40.750 44.540 41.890 44.840 ;
      RECT 42.110 44.540 43.250 44.840 ;
      RECT 43.470 44.540 44.610 44.840 ;
      RECT 44.830 44.540 45.970 44.840 ;
      RECT 46.190 44.540 47.330 44.840 ;
      RECT 47.550 44.540 48.690 44.840 ;
      RECT 48.910 44.540 50.050 44.840 ;
      RECT 50.270 44.540 51.410 44.840 ;
      RECT 51.630 44.540 52.770 44.840 ;
      RECT 52.990 44.540 54.130 44.840 ;
      RECT 54.350 44.540 55.490 44.840 ;
      RECT 55.710 44.540 56.850 44.840 ;
      RECT 57.070 44.540 58.210 44.840 ;
      RECT 58.430 44.540 59.570 44.840 ;
      RECT 59.790 44.540 60.930 44.840 ;
      RECT 61.150 44.540 62.290 44.840 ;
      RECT 62.510 44.540 63.650 44.840 ;
      RECT 63.870 44.540 65.010 44.840 ;
      RECT 65.230 44.540 66.370 44.840 ;
      RECT 66.590 44.540 67.730 44.840 ;
      RECT 67.950 44.540 69.090 44.840 ;
      RECT 69.310 44.540 70.450 44.840 ;
      RECT 70.670 44.540 71.810 44.840 ;
      RECT 72.030 44.540 73.170 44.840 ;
      RECT 73.390 44.540 74.530 44.840 ;
      RECT 74.750 44.540 75.890 44.840 ;
      RECT 76.110 44.540 77.250 44.840 ;
      RECT 77.470 44.540 77.930 44.840 ;
      RECT 17.030 44.840 17.330 44.940 ;
      RECT 77.550 44.840 77.850 44.940 ;
      RECT 18.030 45.920 18.330 46.020 ;
      RECT 15.430 46.020 79.450 46.320 ;
      RECT 18.030 46.320 18.330 46.420 ;
      RECT 17.030 47.490 17.330 47.590 ;
      RECT 5.120 47.590 89.760 47.890 ;
      RECT 5.120 47.890 5.420 56.580 ;
      RECT 17.030 47.890 17.330 47.990 ;
      RECT 89.460 47.890 89.760 56.880 ;
      RECT 16.610 48.890 16.870 50.690 ;
      RECT 82.490 48.890 82.750 50.690 ;
      RECT 8.630 49.490 8.890 50.690 ;
      RECT 27.590 50.090 27.850 50.690 ;
      RECT 38.570 50.090 38.830 50.690 ;
      RECT 49.550 50.090 49.810 50.690 ;
      RECT 60.530 50.090 60.790 50.690 ;
      RECT 71.510 50.090 71.770 50.690 ;
      RECT 6.930 50.690 10.590 50.950 ;
      RECT 11.850 50.690 21.630 50.950 ;
      RECT 22.830 50.690 32.610 50.950 ;
      RECT 33.810 50.690 43.590 50.950 ;
      RECT 44.790 50.690 54.570 50.950 ;
      RECT 55.770 50.690 65.550 50.950 ;
      RECT 66.750 50.690 76.530 50.950 ;
      RECT 77.730 50.690 87.510 50.950 ;
      RECT 6.440 51.180 6.700 55.580 ;
      RECT 10.820 51.180 11.080 55.580 ;
      RECT 11.420 51.180 11.680 55.580 ;
      RECT 21.800 51.180 22.060 55.580 ;
      RECT 22.400 51.180 22.660 54.380 ;
      RECT 32.780 51.180 33.040 53.780 ;
      RECT 33.380 51.180 33.640 54.380 ;
      RECT 43.760 51.180 44.020 53.780 ;
      RECT 44.360 51.180 44.620 54.980 ;
      RECT 54.740 51.180 55.000 55.580 ;
      RECT 55.340 51.180 55.600 54.380 ;
      RECT 65.720 51.180 65.980 53.780 ;
      RECT 66.320 51.180 66.580 54.380 ;
      RECT 76.700 51.180 76.960 53.780 ;
      RECT 77.300 51.180 77.560 55.580 ;
      RECT 87.680 51.180 87.940 55.580 ;
      RECT 83.810 56.480 84.110 56.580 ;
      RECT 5.120 56.580 89.460 56.880 ;
      RECT 83.810 56.880 84.110 56.980 ;
      RECT 83.810 58.570 84.110 58.670 ;
      RECT 29.080 58.670 88.760 58.970 ;
      RECT 29.080 58.970 29.380 66.660 ;
      RECT 83.810 58.970 84.110 59.070 ;
      RECT 88.460 58.970 88.760 66.960 ;
      RECT 48.550 59.970 48.810 61.770 ;
      RECT 81.490 59.970 81.750 61.770 ;
      RECT 31.090 60.570 31.350 61.770 ;
      RECT 37.570 61.170 37.830 61.770 ;
      RECT 59.530 61.170 59.790 61.770 ;
      RECT 70.510 61.170 70.770 61.770 ;
      RECT 30.750 61.770 31.690 62.030 ;
      RECT 32.810 61.770 42.590 62.030 ;
      RECT 43.790 61.770 53.570 62.030 ;
      RECT 54.770 61.770 64.550 62.030 ;
      RECT 65.750 61.770 75.530 62.030 ;
      RECT 76.730 61.770 86.510 62.030 ;
      RECT 30.400 62.260 30.660 63.860 ;
      RECT 31.780 62.260 32.040 65.660 ;
      RECT 32.380 62.260 32.640 65.060 ;
      RECT 42.760 62.260 43.020 65.660 ;
      RECT 43.360 62.260 43.620 65.660 ;
      RECT 53.740 62.260 54.000 65.660 ;
      RECT 54.340 62.260 54.600 64.460 ;
      RECT 64.720 62.260 64.980 65.660 ;
      RECT 65.320 62.260 65.580 63.860 ;
      RECT 75.700 62.260 75.960 65.660 ;
      RECT 76.300 62.260 76.560 65.660 ;
      RECT 86.680 62.260 86.940 65.660 ;
      RECT 29.080 66.660 88.460 66.960 ;
      RECT 10.360 74.280 17.620 74.580 ;
      RECT 10.360 74.580 10.660 93.760 ;
      RECT 17.320 74.580 17.620 93.760 ;
      RECT 12.620 75.580 12.880 76.180 ;
      RECT 15.100 75.580 15.360 76.180 ;
      RECT 12.110 76.180 13.390 76.440 ;
      RECT 14.590 76.180 15.870 76.440 ;
      RECT 11.680 76.670 11.940 83.870 ;
      RECT 13.560 76.670 13.820 83.270 ;
      RECT 14.160 76.670 14.420 83.870 ;
      RECT 16.040 76.670 16.300 83.270 ;
      RECT 23.360 81.050 54.060 81.350 ;
      RECT 23.360 81.350 23.660 93.760 ;
      RECT 53.760 81.350 54.060 94.060 ;
      RECT 25.620 82.350 25.880 83.550 ;
      RECT 51.540 82.350 51.800 83.550 ;
      RECT 28.100 82.950 28.360 83.550 ;
      RECT 31.030 82.950 31.290 83.550 ;
      RECT 34.410 82.950 34.670 83.550 ;
      RECT 37.340 82.950 37.600 83.550 ;
      RECT 39.820 82.950 40.080 83.550 ;
      RECT 42.750 82.950 43.010 83.550 ;
      RECT 46.130 82.950 46.390 83.550 ;
      RECT 49.060 82.950 49.320 83.550 ;
      RECT 25.110 83.550 26.390 83.810 ;
      RECT 27.590 83.550 28.870 83.810 ;
      RECT 30.010 83.550 32.310 83.810 ;
      RECT 33.390 83.550 35.690 83.810 ;
      RECT 36.830 83.550 38.110 83.810 ;
      RECT 39.310 83.550 40.590 83.810 ;
      RECT 41.730 83.550 44.030 83.810 ;
      RECT 45.110 83.550 47.410 83.810 ;
      RECT 48.550 83.550 49.830 83.810 ;
      RECT 51.030 83.550 52.310 83.810 ;
      RECT 24.680 84.040 24.940 92.760 ;
      RECT 26.560 84.040 26.820 92.760 ;
      RECT 27.160 84.040 27.420 89.160 ;
      RECT 29.040 84.040 29.300 89.760 ;
      RECT 29.640 84.040 29.900 90.360 ;
      RECT 32.420 84.040 32.680 91.560 ;
      RECT 33.020 84.040 33.280 90.360 ;
      RECT 35.800 84.040 36.060 91.560 ;
      RECT 36.400 84.040 36.660 89.160 ;
      RECT 38.280 84.040 38.540 89.760 ;
      RECT 38.880 84.040 39.140 89.760 ;
      RECT 40.760 84.040 41.020 89.160 ;
      RECT 41.360 84.040 41.620 91.560 ;
      RECT 44.140 84.040 44.400 90.360 ;
      RECT 44.740 84.040 45.000 91.560 ;
      RECT 47.520 84.040 47.780 90.360 ;
      RECT 48.120 84.040 48.380 89.760 ;
      RECT 50.000 84.040 50.260 89.160 ;
      RECT 50.600 84.040 50.860 92.760 ;
      RECT 52.480 84.040 52.740 92.760 ;
      RECT 11.680 84.470 11.940 91.670 ;
      RECT 14.160 84.470 14.420 91.670 ;
      RECT 13.560 85.070 13.820 91.670 ;
      RECT 16.040 85.070 16.300 91.670 ;
      RECT 12.110 91.900 13.390 92.160 ;
      RECT 14.590 91.900 15.870 92.160 ;
      RECT 12.620 92.160 12.880 92.760 ;
      RECT 15.100 92.160 15.360 92.760 ;
      RECT 12.340 93.660 12.640 93.760 ;
      RECT 40.060 93.660 40.360 93.760 ;
      RECT 10.360 93.760 17.620 94.060 ;
      RECT 23.360 93.760 53.760 94.060 ;
      RECT 12.340 94.060 12.640 94.160 ;
      RECT 40.060 94.060 40.360 94.160 ;
      RECT 40.060 98.150 40.360 98.250 ;
      RECT 5.120 98.250 73.300 98.550 ;
      RECT 5.120 98.550 5.420 117.730 ;
      RECT 40.060 98.550 40.360 98.650 ;
      RECT 73.000 98.550 73.300 118.030 ;
      RECT 11.630 99.550 11.890 100.750 ;
      RECT 66.530 99.550 66.790 100.750 ;
      RECT 22.610 100.150 22.870 100.750 ;
      RECT 33.590 100.150 33.850 100.750 ;
      RECT 44.570 100.150 44.830 100.750 ;
      RECT 55.550 100.150 55.810 100.750 ;
      RECT 6.870 100.750 16.650 101.010 ;
      RECT 17.850 100.750 27.630 101.010 ;
      RECT 28.830 100.750 38.610 101.010 ;
      RECT 39.810 100.750 49.590 101.010 ;
      RECT 50.790 100.750 60.570 101.010 ;
      RECT 61.770 100.750 71.550 101.010 ;
      RECT 6.440 101.240 6.700 107.840 ;
      RECT 16.820 101.240 17.080 107.840 ;
      RECT 17.420 101.240 17.680 104.840 ;
      RECT 27.800 101.240 28.060 105.440 ;
      RECT 28.400 101.240 28.660 105.440 ;
      RECT 38.780 101.240 39.040 106.040 ;
      RECT 39.380 101.240 39.640 107.240 ;
      RECT 49.760 101.240 50.020 106.640 ;
      RECT 50.360 101.240 50.620 106.640 ;
      RECT 60.740 101.240 61.000 104.840 ;
      RECT 61.340 101.240 61.600 107.840 ;
      RECT 71.720 101.240 71.980 107.840 ;
      RECT 91.080 107.840 91.380 107.940 ;
      RECT 84.990 107.940 92.230 108.240 ;
      RECT 84.990 108.240 85.290 117.730 ;
      RECT 91.080 108.240 91.380 108.340 ;
      RECT 91.930 108.240 92.230 117.730 ;
      RECT 6.440 108.440 6.700 115.040 ;
      RECT 16.820 108.440 17.080 115.040 ;
      RECT 61.340 108.440 61.600 115.040 ;
      RECT 71.720 108.440 71.980 115.040 ;
      RECT 39.380 109.040 39.640 115.040 ;
      RECT 88.230 109.240 88.490 110.700 ;
      RECT 89.710 109.240 89.970 110.700 ;
      RECT 49.760 109.640 50.020 115.040 ;
      RECT 50.360 109.640 50.620 115.040 ;
      RECT 86.750 109.840 87.010 110.700 ;
      RECT 38.780 110.240 39.040 115.040 ;
      RECT 27.800 110.840 28.060 115.040 ;
      RECT 28.400 110.840 28.660 115.040 ;
      RECT 86.310 110.930 86.570 116.730 ;
      RECT 87.190 110.930 87.450 115.530 ;
      RECT 87.790 110.930 88.050 116.730 ;
      RECT 88.670 110.930 88.930 116.130 ;
      RECT 89.270 110.930 89.530 116.730 ;
      RECT 90.150 110.930 90.410 116.130 ;
      RECT 17.420 111.440 17.680 115.040 ;
      RECT 60.740 111.440 61.000 115.040 ;
      RECT 6.870 115.270 16.650 115.530 ;
      RECT 17.850 115.270 27.630 115.530 ;
      RECT 28.830 115.270 38.610 115.530 ;
      RECT 39.810 115.270 49.590 115.530 ;
      RECT 50.790 115.270 60.570 115.530 ;
      RECT 61.770 115.270 71.550 115.530 ;
      RECT 11.630 115.530 11.890 116.730 ;
      RECT 22.610 115.530 22.870 116.130 ;
      RECT 33.590 115.530 33.850 116.130 ;
      RECT 44.570 115.530 44.830 116.130 ;
      RECT 55.550 115.530 55.810 116.130 ;
      RECT 66.530 115.530 66.790 116.730 ;
      RECT 90.280 117.630 90.580 117.730 ;
      RECT 5.120 117.730 73.000 118.030 ;
      RECT 84.990 117.730 92.230 118.030 ;
      RECT 90.280 118.030 90.580 118.130 ;
      RECT 90.280 120.320 90.580 120.420 ;
      RECT 82.030 120.420 92.230 120.720 ;
      RECT 82.030 120.720 82.330 130.210 ;
      RECT 90.280 120.720 90.580 120.820 ;
      RECT 91.930 120.720 92.230 130.510 ;
      RECT 85.270 121.720 85.530 123.180 ;
      RECT 86.750 121.720 87.010 123.180 ;
      RECT 88.230 121.720 88.490 123.180 ;
      RECT 89.710 121.720 89.970 123.180 ;
      RECT 83.790 122.320 84.050 123.180 ;
      RECT 41.630 122.370 41.930 122.470 ;
      RECT 39.980 122.470 72.140 122.770 ;
      RECT 36.140 122.720 36.440 122.820 ;
      RECT 39.980 122.770 40.280 133.960 ;
      RECT 41.630 122.770 41.930 122.870 ;
      RECT 71.840 122.770 72.140 134.260 ;
      RECT 12.430 122.820 38.090 123.120 ;
      RECT 12.430 123.120 12.730 136.610 ;
      RECT 36.140 123.120 36.440 123.220 ;
      RECT 37.790 123.120 38.090 136.910 ;
      RECT 83.350 123.410 83.610 129.210 ;
      RECT 84.230 123.410 84.490 128.010 ;
      RECT 84.830 123.410 85.090 129.210 ;
      RECT 85.710 123.410 85.970 128.610 ;
      RECT 86.310 123.410 86.570 129.210 ;
      RECT 87.190 123.410 87.450 128.610 ;
      RECT 87.790 123.410 88.050 129.210 ;
      RECT 88.670 123.410 88.930 128.610 ;
      RECT 89.270 123.410 89.530 129.210 ;
      RECT 90.150 123.410 90.410 128.610 ;
      RECT 70.120 123.770 70.380 127.630 ;
      RECT 16.940 124.120 17.200 128.320 ;
      RECT 52.910 124.370 53.170 127.370 ;
      RECT 63.890 124.370 64.150 127.370 ;
      RECT 23.920 124.720 24.180 128.320 ;
      RECT 46.680 124.970 46.940 127.630 ;
      RECT 28.150 125.320 28.410 128.580 ;
      RECT 45.200 125.570 45.460 127.630 ;
      RECT 29.630 125.920 29.890 128.580 ;
      RECT 43.720 126.170 43.980 127.630 ;
      RECT 31.860 126.520 32.120 128.320 ;
      RECT 42.240 126.770 42.500 127.630 ;
      RECT 34.090 127.120 34.350 128.580 ;
      RECT 48.150 127.370 57.930 127.630 ;
      RECT 59.130 127.370 68.910 127.630 ;
      RECT 35.570 127.720 35.830 128.580 ;
      RECT 41.800 127.860 42.060 129.960 ;
      RECT 42.680 127.860 42.940 130.560 ;
      RECT 43.280 127.860 43.540 132.960 ;
      RECT 44.160 127.860 44.420 131.160 ;
      RECT 44.760 127.860 45.020 132.960 ;
      RECT 45.640 127.860 45.900 131.760 ;
      RECT 46.240 127.860 46.500 130.560 ;
      RECT 47.120 127.860 47.380 132.360 ;
      RECT 47.720 127.860 47.980 132.360 ;
      RECT 58.100 127.860 58.360 132.960 ;
      RECT 58.700 127.860 58.960 130.560 ;
      RECT 69.080 127.860 69.340 132.960 ;
      RECT 69.680 127.860 69.940 132.960 ;
      RECT 70.560 127.860 70.820 132.960 ;
      RECT 14.220 128.320 19.920 128.580 ;
      RECT 21.200 128.320 26.900 128.580 ;
      RECT 31.010 128.320 32.970 128.580 ;
      RECT 13.750 128.810 14.010 135.610 ;
      RECT 20.130 128.810 20.390 135.610 ;
      RECT 20.730 128.810 20.990 135.010 ;
      RECT 27.110 128.810 27.370 134.410 ;
      RECT 27.710 128.810 27.970 135.010 ;
      RECT 28.590 128.810 28.850 134.410 ;
      RECT 29.190 128.810 29.450 133.810 ;
      RECT 30.070 128.810 30.330 132.610 ;
      RECT 30.670 128.810 30.930 132.610 ;
      RECT 33.050 128.810 33.310 132.010 ;
      RECT 33.650 128.810 33.910 133.210 ;
      RECT 34.530 128.810 34.790 132.610 ;
      RECT 35.130 128.810 35.390 132.010 ;
      RECT 36.010 128.810 36.270 131.410 ;
      RECT 86.980 130.110 87.280 130.210 ;
      RECT 82.030 130.210 91.930 130.510 ;
      RECT 86.980 130.510 87.280 130.610 ;
      RECT 39.980 133.960 71.840 134.260 ;
      RECT 12.430 136.610 37.790 136.910 ;
      RECT 54.190 141.930 54.490 142.030 ;
      RECT 46.540 142.030 92.980 142.330 ;
      RECT 46.540 142.330 46.840 150.420 ;
      RECT 54.190 142.330 54.490 142.430 ;
      RECT 55.840 142.330 56.140 150.720 ;
      RECT 56.440 142.330 56.740 150.410 ;
      RECT 69.280 142.330 69.580 150.710 ;
      RECT 69.880 142.330 70.180 166.130 ;
      RECT 92.680 142.330 92.980 166.130 ;
      RECT 52.340 143.330 52.600 147.730 ;
      RECT 58.930 143.380 67.090 143.640 ;
      RECT 72.440 143.380 90.420 143.640 ;
      RECT 58.930 143.640 59.190 149.100 ;
      RECT 66.830 143.640 67.090 149.360 ;
      RECT 72.440 143.640 72.700 154.100 ;
      RECT 90.160 143.640 90.420 164.820 ;
      RECT 59.490 143.870 59.890 148.870 ;
      RECT 60.320 143.870 60.720 148.870 ;
      RECT 61.150 143.870 61.550 148.870 ;
      RECT 61.980 143.870 62.380 148.870 ;
      RECT 62.810 143.870 63.210 148.870 ;
      RECT 63.640 143.870 64.040 148.870 ;
      RECT 64.470 143.870 64.870 148.870 ;
      RECT 65.300 143.870 65.700 148.870 ;
      RECT 66.130 143.870 66.530 148.870 ;
      RECT 73.000 143.870 73.260 153.870 ;
      RECT 73.830 143.870 74.090 153.870 ;
      RECT 74.660 143.870 74.920 153.870 ;
      RECT 75.490 143.870 75.750 153.870 ;
      RECT 76.320 143.870 76.580 153.870 ;
      RECT 77.150 143.870 77.410 153.870 ;
      RECT 77.980 143.870 78.240 153.870 ;
      RECT 78.810 143.870 79.070 153.870 ;
      RECT 79.640 143.870 79.900 153.870 ;
      RECT 80.470 143.870 80.730 153.870 ;
      RECT 81.300 143.870 81.560 153.870 ;
      RECT 82.130 143.870 82.390 153.870 ;
      RECT 82.960 143.870 83.220 153.870 ;
      RECT 83.790 143.870 84.050 153.870 ;
      RECT 84.620 143.870 84.880 153.870 ;
      RECT 85.450 143.870 85.710 153.870 ;
      RECT 86.280 143.870 86.540 153.870 ;
      RECT 87.110 143.870 87.370 153.870 ;
      RECT 87.940 143.870 88.200 153.870 ;
      RECT 88.770 143.870 89.030 153.870 ;
      RECT 89.600 143.870 89.860 153.870 ;
      RECT 51.510 143.930 51.770 147.730 ;
      RECT 50.910 144.530 51.170 147.730 ;
      RECT 50.080 145.130 50.340 147.730 ;
      RECT 50.495 147.960 50.755 148.820 ;
      RECT 51.925 147.960 52.185 149.420 ;
      RECT 58.930 149.100 66.830 149.360 ;
      RECT 56.440 150.410 69.280 150.710 ;
      RECT 46.540 150.420 55.840 150.720 ;
      RECT 72.440 154.100 90.160 154.360 ;
      RECT 72.440 154.360 72.700 164.820 ;
      RECT 73.000 154.590 73.260 164.590 ;
      RECT 73.830 154.590 74.090 164.590 ;
      RECT 74.660 154.590 74.920 164.590 ;
      RECT 75.490 154.590 75.750 164.590 ;
      RECT 76.320 154.590 76.580 164.590 ;
      RECT 77.150 154.590 77.410 164.590 ;
      RECT 77.980 154.590 78.240 164.590 ;
      RECT 78.810 154.590 79.070 164.590 ;
      RECT 79.640 154.590 79.900 164.590 ;
      RECT 80.470 154.590 80.730 164.590 ;
      RECT 81.300 154.590 81.560 164.590 ;
      RECT 82.130 154.590 82.390 164.590 ;
      RECT 82.960 154.590 83.220 164.590 ;
      RECT 83.790 154.590 84.050 164.590 ;
      RECT 84.620 154.590 84.880 164.590 ;
      RECT 85.450 154.590 85.710 164.590 ;
      RECT 86.280 154.590 86.540 164.590 ;
      RECT 87.110 154.590 87.370 164.590 ;
      RECT 87.940 154.590 88.200 164.590 ;
      RECT 88.770 154.590 89.030 164.590 ;
      RECT 89.600 154.590 89.860 164.590 ;
      RECT 72.440 164.820 90.420 165.080 ;
      RECT 69.880 166.130 92.980 166.430 ;
      RECT 63.080 170.670 77.880 170.970 ;
      RECT 78.180 170.670 92.980 170.970 ;
      RECT 63.080 170.970 63.380 205.490 ;
      RECT 77.580 170.970 77.880 205.490 ;
      RECT 78.180 170.970 78.480 205.490 ;
      RECT 92.680 170.970 92.980 205.490 ;
      RECT 65.640 172.020 75.320 172.280 ;
      RECT 80.740 172.020 90.420 172.280 ;
      RECT 65.640 172.280 65.900 182.740 ;
      RECT 75.060 172.280 75.320 204.180 ;
      RECT 80.740 172.280 81.000 182.740 ;
      RECT 90.160 172.280 90.420 204.180 ;
      RECT 66.200 172.510 66.460 182.510 ;
      RECT 67.030 172.510 67.290 182.510 ;
      RECT 67.860 172.510 68.120 182.510 ;
      RECT 68.690 172.510 68.950 182.510 ;
      RECT 69.520 172.510 69.780 182.510 ;
      RECT 70.350 172.510 70.610 182.510 ;
      RECT 71.180 172.510 71.440 182.510 ;
      RECT 72.010 172.510 72.270 182.510 ;
      RECT 72.840 172.510 73.100 182.510 ;
      RECT 73.670 172.510 73.930 182.510 ;
      RECT 74.500 172.510 74.760 182.510 ;
      RECT 81.300 172.510 81.560 182.510 ;
      RECT 82.130 172.510 82.390 182.510 ;
      RECT 82.960 172.510 83.220 182.510 ;
      RECT 83.790 172.510 84.050 182.510 ;
      RECT 84.620 172.510 84.880 182.510 ;
      RECT 85.450 172.510 85.710 182.510 ;
      RECT 86.280 172.510 86.540 182.510 ;
      RECT 87.110 172.510 87.370 182.510 ;
      RECT 87.940 172.510 88.200 182.510 ;
      RECT 88.770 172.510 89.030 182.510 ;
      RECT 89.600 172.510 89.860 182.510 ;
      RECT 65.640 182.740 75.060 183.000 ;
      RECT 80.740 182.740 90.160 183.000 ;
      RECT 65.640 183.000 65.900 193.460 ;
      RECT 80.740 183.000 81.000 193.460 ;
      RECT 66.200 183.230 66.460 193.230 ;
      RECT 67.030 183.230 67.290 193.230 ;
      RECT 67.860 183.230 68.120 193.230 ;
      RECT 68.690 183.230 68.950 193.230 ;
      RECT 69.520 183.230 69.780 193.230 ;
      RECT 70.350 183.230 70.610 193.230 ;
      RECT 71.180 183.230 71.440 193.230 ;
      RECT 72.010 183.230 72.270 193.230 ;
      RECT 72.840 183.230 73.100 193.230 ;
      RECT 73.670 183.230 73.930 193.230 ;
      RECT 74.500 183.230 74.760 193.230 ;
      RECT 81.300 183.230 81.560 193.230 ;
      RECT 82.130 183.230 82.390 193.230 ;
      RECT 82.960 183.230 83.220 193.230 ;
      RECT 83.790 183.230 84.050 193.230 ;
      RECT 84.620 183.230 84.880 193.230 ;
      RECT 85.450 183.230 85.710 193.230 ;
      RECT 86.280 183.230 86.540 193.230 ;
      RECT 87.110 183.230 87.370 193.230 ;
      RECT 87.940 183.230 88.200 193.230 ;
      RECT 88.770 183.230 89.030 193.230 ;
      RECT 89.600 183.230 89.860 193.230 ;
      RECT 65.640 193.460 75.060 193.720 ;
      RECT 80.740 193.460 90.160 193.720 ;
      RECT 65.640 193.720 65.900 204.180 ;
      RECT 80.740 193.720 81.000 204.180 ;
      RECT 66.200 193.950 66.460 203.950 ;
      RECT 67.030 193.950 67.290 203.950 ;
      RECT 67.860 193.950 68.120 203.950 ;
      RECT 68.690 193.950 68.950 203.950 ;
      RECT 69.520 193.950 69.780 203.950 ;
      RECT 70.350 193.950 70.610 203.950 ;
      RECT 71.180 193.950 71.440 203.950 ;
      RECT 72.010 193.950 72.270 203.950 ;
      RECT 72.840 193.950 73.100 203.950 ;
      RECT 73.670 193.950 73.930 203.950 ;
      RECT 74.500 193.950 74.760 203.950 ;
      RECT 81.300 193.950 81.560 203.950 ;
      RECT 82.130 193.950 82.390 203.950 ;
      RECT 82.960 193.950 83.220 203.950 ;
      RECT 83.790 193.950 84.050 203.950 ;
      RECT 84.620 193.950 84.880 203.950 ;
      RECT 85.450 193.950 85.710 203.950 ;
      RECT 86.280 193.950 86.540 203.950 ;
      RECT 87.110 193.950 87.370 203.950 ;
      RECT 87.940 193.950 88.200 203.950 ;
      RECT 88.770 193.950 89.030 203.950 ;
      RECT 89.600 193.950 89.860 203.950 ;
      RECT 65.640 204.180 75.320 204.440 ;
      RECT 80.740 204.180 90.420 204.440 ;
      RECT 63.080 205.490 77.880 205.790 ;
      RECT 78.180 205.490 92.980 205.790 ;
      RECT 63.080 207.290 77.880 207.590 ;
      RECT 78.180 207.290 92.980 207.590 ;
      RECT 63.080 207.590 63.380 220.670 ;
      RECT 77.580 207.590 77.880 220.970 ;
      RECT 78.180 207.590 78.480 220.670 ;
      RECT 92.680 207.590 92.980 220.970 ;
      RECT 65.615 208.640 75.345 208.900 ;
      RECT 80.715 208.640 90.445 208.900 ;
      RECT 65.615 208.900 65.875 219.360 ;
      RECT 75.085 208.900 75.345 219.360 ;
      RECT 80.715 208.900 80.975 219.360 ;
      RECT 90.185 208.900 90.445 219.360 ;
      RECT 66.175 209.130 66.485 219.130 ;
      RECT 67.005 209.130 67.315 219.130 ;
      RECT 67.835 209.130 68.145 219.130 ;
      RECT 68.665 209.130 68.975 219.130 ;
      RECT 69.495 209.130 69.805 219.130 ;
      RECT 70.325 209.130 70.635 219.130 ;
      RECT 71.155 209.130 71.465 219.130 ;
      RECT 71.985 209.130 72.295 219.130 ;
      RECT 72.815 209.130 73.125 219.130 ;
      RECT 73.645 209.130 73.955 219.130 ;
      RECT 74.475 209.130 74.785 219.130 ;
      RECT 81.275 209.130 81.585 219.130 ;
      RECT 82.105 209.130 82.415 219.130 ;
      RECT 82.935 209.130 83.245 219.130 ;
      RECT 83.765 209.130 84.075 219.130 ;
      RECT 84.595 209.130 84.905 219.130 ;
      RECT 85.425 209.130 85.735 219.130 ;
      RECT 86.255 209.130 86.565 219.130 ;
      RECT 87.085 209.130 87.395 219.130 ;
      RECT 87.915 209.130 88.225 219.130 ;
      RECT 88.745 209.130 89.055 219.130 ;
      RECT 89.575 209.130 89.885 219.130 ;
      RECT 65.615 219.360 75.345 219.620 ;
      RECT 80.715 219.360 90.445 219.620 ;
      RECT 63.080 220.670 77.580 220.970 ;
      RECT 78.180 220.670 92.680 220.970 ;
      RECT -2.800 223.740 96.400 224.040 ;
    LAYER Metal2 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 4.850 0.000 91.380 2.800 ;
      RECT 79.150 24.160 79.450 24.660 ;
      RECT 17.030 44.440 17.330 44.940 ;
      RECT 77.550 44.440 77.850 44.940 ;
      RECT 18.030 45.920 18.330 46.420 ;
      RECT 17.030 46.720 18.330 47.020 ;
      RECT 77.550 46.720 88.110 47.020 ;
      RECT 17.030 47.490 17.330 47.990 ;
      RECT 5.120 48.890 89.760 49.190 ;
      RECT 8.610 49.490 85.110 49.790 ;
      RECT 27.570 50.090 87.110 50.390 ;
      RECT 32.760 53.480 88.110 53.780 ;
      RECT 22.380 54.080 86.110 54.380 ;
      RECT 44.340 54.680 87.110 54.980 ;
      RECT 5.120 55.280 89.760 55.580 ;
      RECT 83.810 56.480 84.110 56.980 ;
      RECT 3.650 57.450 85.260 57.750 ;
      RECT 86.660 57.450 90.630 57.750 ;
      RECT 3.505 57.455 3.650 57.745 ;
      RECT 90.630 57.455 90.775 57.745 ;
      RECT 83.810 58.570 84.110 59.070 ;
      RECT 29.080 59.970 88.760 60.270 ;
      RECT 31.070 60.570 85.110 60.870 ;
      RECT 37.550 61.170 86.110 61.470 ;
      RECT 30.380 63.560 87.110 63.860 ;
      RECT 54.320 64.160 86.110 64.460 ;
      RECT 32.360 64.760 85.110 65.060 ;
      RECT 29.080 65.360 88.760 65.660 ;
      RECT 2.550 66.660 90.030 67.660 ;
      RECT 0.750 67.010 2.550 67.310 ;
      RECT 0.605 67.015 0.750 67.305 ;
      RECT 12.600 75.580 15.640 75.880 ;
      RECT 23.360 82.350 54.060 82.650 ;
      RECT 28.080 82.950 49.340 83.250 ;
      RECT 13.540 82.970 16.320 83.270 ;
      RECT 11.660 83.570 14.440 83.870 ;
      RECT 11.660 84.470 14.440 84.770 ;
      RECT 13.540 85.070 16.320 85.370 ;
      RECT 27.140 88.860 50.280 89.160 ;
      RECT 29.020 89.460 48.400 89.760 ;
      RECT 29.620 90.060 47.800 90.360 ;
      RECT 32.400 91.260 45.020 91.560 ;
      RECT 12.600 92.460 15.640 92.760 ;
      RECT 23.360 92.460 54.060 92.760 ;
      RECT 12.340 93.660 12.640 94.160 ;
      RECT 40.060 93.660 40.360 94.160 ;
      RECT 30.140 94.980 38.360 95.280 ;
      RECT 1.350 95.580 40.360 95.880 ;
      RECT 1.205 95.585 1.350 95.875 ;
      RECT 15.340 96.180 41.360 96.480 ;
      RECT 4.250 96.780 36.360 97.080 ;
      RECT 37.060 96.780 90.630 97.080 ;
      RECT 4.105 96.785 4.250 97.075 ;
      RECT 90.630 96.785 90.775 97.075 ;
      RECT 40.060 97.380 91.230 97.680 ;
      RECT 91.230 97.385 91.375 97.675 ;
      RECT 40.060 98.150 40.360 98.650 ;
      RECT 5.120 99.550 73.300 99.850 ;
      RECT 22.590 100.150 55.830 100.450 ;
      RECT 17.400 104.540 61.020 104.840 ;
      RECT 27.780 105.140 28.680 105.440 ;
      RECT 38.760 105.740 39.360 106.040 ;
      RECT 49.740 106.340 50.640 106.640 ;
      RECT 38.060 106.940 39.660 107.240 ;
      RECT 5.120 107.540 73.300 107.840 ;
      RECT 91.080 107.840 91.380 108.340 ;
      RECT 5.120 108.440 73.300 108.740 ;
      RECT 39.060 109.040 39.660 109.340 ;
      RECT 88.210 109.240 89.990 109.540 ;
      RECT 49.740 109.640 50.640 109.940 ;
      RECT 86.730 109.840 87.580 110.140 ;
      RECT 38.060 110.240 39.060 110.540 ;
      RECT 27.780 110.840 28.680 111.140 ;
      RECT 17.400 111.440 61.020 111.740 ;
      RECT 87.170 115.230 88.580 115.530 ;
      RECT 22.590 115.830 55.830 116.130 ;
      RECT 88.650 115.830 90.430 116.130 ;
      RECT 5.120 116.430 73.300 116.730 ;
      RECT 84.990 116.430 92.230 116.730 ;
      RECT 90.280 117.630 90.580 118.130 ;
      RECT 32.140 118.600 87.730 118.900 ;
      RECT 33.140 119.200 44.930 119.500 ;
      RECT 89.130 119.200 93.450 119.500 ;
      RECT 93.450 119.205 93.595 119.495 ;
      RECT 3.650 119.800 34.590 120.100 ;
      RECT 43.630 119.800 50.360 120.100 ;
      RECT 3.505 119.805 3.650 120.095 ;
      RECT 90.280 120.320 90.580 120.820 ;
      RECT 13.340 120.400 27.440 120.700 ;
      RECT 35.140 120.400 42.930 120.700 ;
      RECT 1.950 121.000 28.590 121.300 ;
      RECT 1.805 121.005 1.950 121.295 ;
      RECT 26.140 121.600 36.440 121.900 ;
      RECT 41.630 121.600 49.360 121.900 ;
      RECT 85.250 121.720 89.990 122.020 ;
      RECT 83.770 122.320 87.580 122.620 ;
      RECT 41.630 122.370 41.930 122.870 ;
      RECT 36.140 122.720 36.440 123.220 ;
      RECT 39.980 123.770 72.140 124.070 ;
      RECT 12.430 124.120 38.090 124.420 ;
      RECT 43.630 124.370 64.170 124.670 ;
      RECT 23.900 124.720 31.440 125.020 ;
      RECT 45.630 124.970 46.960 125.270 ;
      RECT 28.130 125.320 32.440 125.620 ;
      RECT 44.630 125.570 45.480 125.870 ;
      RECT 29.610 125.920 33.440 126.220 ;
      RECT 42.630 126.170 44.000 126.470 ;
      RECT 31.840 126.520 34.440 126.820 ;
      RECT 39.210 126.770 42.670 127.070 ;
      RECT 39.065 126.775 39.210 127.065 ;
      RECT 34.070 127.120 35.440 127.420 ;
      RECT 84.210 127.710 88.580 128.010 ;
      RECT 35.400 127.720 39.210 128.020 ;
      RECT 39.210 127.725 39.355 128.015 ;
      RECT 85.690 128.310 90.430 128.610 ;
      RECT 82.030 128.910 92.230 129.210 ;
      RECT 41.780 129.660 42.930 129.960 ;
      RECT 86.980 130.110 87.280 130.610 ;
      RECT 42.660 130.260 58.980 130.560 ;
      RECT 44.140 130.860 44.930 131.160 ;
      RECT 27.140 131.110 36.290 131.410 ;
      RECT 45.475 131.460 46.075 131.760 ;
      RECT 33.030 131.710 35.440 132.010 ;
      RECT 47.100 132.060 48.000 132.360 ;
      RECT 29.140 132.310 34.810 132.610 ;
      RECT 39.980 132.660 72.140 132.960 ;
      RECT 33.140 132.910 33.930 133.210 ;
      RECT 29.170 133.510 32.440 133.810 ;
      RECT 27.090 134.110 28.870 134.410 ;
      RECT 20.710 134.710 30.440 135.010 ;
      RECT 12.430 135.310 38.090 135.610 ;
      RECT 1.800 137.830 91.080 138.130 ;
      RECT 0.600 138.430 72.080 138.730 ;
      RECT 0.000 139.030 52.490 139.330 ;
      RECT 81.280 139.030 93.600 139.330 ;
      RECT 45.170 141.430 50.490 141.730 ;
      RECT 54.190 141.930 54.490 142.430 ;
      RECT 48.190 142.030 54.190 142.330 ;
      RECT 51.190 143.330 52.620 143.630 ;
      RECT 62.635 143.410 63.385 143.610 ;
      RECT 81.055 143.410 81.805 143.610 ;
      RECT 59.540 143.870 68.280 146.220 ;
      RECT 72.980 143.870 91.680 148.720 ;
      RECT 51.490 143.930 53.490 144.230 ;
      RECT 48.190 144.530 51.190 144.830 ;
      RECT 49.975 145.130 50.575 145.430 ;
      RECT 57.740 146.520 66.480 148.870 ;
      RECT 49.190 148.520 50.775 148.820 ;
      RECT 90.180 148.720 91.680 159.440 ;
      RECT 71.180 149.020 72.680 159.740 ;
      RECT 72.680 149.020 89.880 153.870 ;
      RECT 51.895 149.120 52.500 149.420 ;
      RECT 72.980 154.590 90.180 159.440 ;
      RECT 71.180 159.740 89.880 164.590 ;
      RECT 81.055 164.850 81.805 165.050 ;
      RECT 64.380 170.670 65.880 170.970 ;
      RECT 79.480 170.670 80.980 170.970 ;
      RECT 64.380 172.510 65.880 193.950 ;
      RECT 65.880 172.510 74.780 177.360 ;
      RECT 79.480 172.510 80.980 193.950 ;
      RECT 80.980 172.510 89.880 177.360 ;
      RECT 66.180 177.660 76.580 182.510 ;
      RECT 81.280 177.660 91.680 182.510 ;
      RECT 75.080 182.510 76.580 203.950 ;
      RECT 90.180 182.510 91.680 203.950 ;
      RECT 65.880 183.230 74.780 188.080 ;
      RECT 80.980 183.230 89.880 188.080 ;
      RECT 66.180 188.380 75.080 193.230 ;
      RECT 81.280 188.380 90.180 193.230 ;
      RECT 64.380 193.950 74.780 198.800 ;
      RECT 79.480 193.950 89.880 198.800 ;
      RECT 66.180 199.100 75.080 203.950 ;
      RECT 81.280 199.100 90.180 203.950 ;
      RECT 70.105 204.210 70.855 204.410 ;
      RECT 85.205 204.210 85.955 204.410 ;
      RECT 75.680 206.090 85.730 206.390 ;
      RECT 70.330 206.690 91.080 206.990 ;
      RECT 70.105 208.670 70.855 208.870 ;
      RECT 85.205 208.670 85.955 208.870 ;
      RECT 64.380 209.130 74.780 213.980 ;
      RECT 79.480 209.130 89.880 213.980 ;
      RECT 66.180 214.280 76.580 219.130 ;
      RECT 81.280 214.280 91.680 219.130 ;
      RECT 64.380 220.670 65.880 220.970 ;
      RECT 79.480 220.670 80.980 220.970 ;
    LAYER Metal3 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 0.000 0.000 0.300 139.330 ;
      RECT 4.850 0.000 6.350 1.500 ;
      RECT 47.365 0.000 48.865 1.500 ;
      RECT 89.880 0.000 91.380 1.500 ;
      RECT 91.085 2.155 91.375 2.300 ;
      RECT 91.080 2.300 91.380 108.340 ;
      RECT 79.050 24.160 79.550 24.660 ;
      RECT 17.030 44.440 17.330 47.990 ;
      RECT 77.550 44.440 77.850 47.020 ;
      RECT 18.030 45.920 18.330 47.020 ;
      RECT 87.810 46.720 88.110 56.480 ;
      RECT 84.810 49.490 85.110 56.480 ;
      RECT 86.810 50.090 87.110 56.480 ;
      RECT 85.810 54.080 86.110 56.480 ;
      RECT 83.710 56.480 84.210 56.980 ;
      RECT 84.710 56.480 85.210 56.980 ;
      RECT 85.710 56.480 86.210 56.980 ;
      RECT 86.710 56.480 87.210 56.980 ;
      RECT 87.710 56.480 88.210 56.980 ;
      RECT 84.810 56.980 85.110 58.570 ;
      RECT 85.810 56.980 86.110 58.570 ;
      RECT 86.810 56.980 87.110 58.570 ;
      RECT 3.505 57.455 3.795 120.095 ;
      RECT 90.485 57.455 90.775 97.075 ;
      RECT 3.500 57.600 3.505 119.950 ;
      RECT 3.795 57.600 3.800 119.950 ;
      RECT 90.480 57.600 90.485 96.930 ;
      RECT 90.775 57.600 90.780 96.930 ;
      RECT 83.710 58.570 84.210 59.070 ;
      RECT 84.710 58.570 85.210 59.070 ;
      RECT 85.710 58.570 86.210 59.070 ;
      RECT 86.710 58.570 87.210 59.070 ;
      RECT 84.810 59.070 85.110 65.060 ;
      RECT 85.810 59.070 86.110 64.460 ;
      RECT 86.810 59.070 87.110 63.860 ;
      RECT 0.605 67.015 0.895 67.160 ;
      RECT 4.105 67.015 4.395 97.075 ;
      RECT 0.600 67.160 0.900 138.730 ;
      RECT 4.100 67.160 4.105 96.930 ;
      RECT 4.395 67.160 4.400 96.930 ;
      RECT 15.340 75.580 15.640 93.660 ;
      RECT 41.060 82.950 41.360 93.660 ;
      RECT 14.340 82.970 14.640 93.660 ;
      RECT 13.340 83.570 13.640 93.660 ;
      RECT 36.060 88.860 36.360 93.660 ;
      RECT 37.060 89.460 37.360 93.660 ;
      RECT 38.060 90.060 38.360 93.660 ;
      RECT 39.060 91.260 39.360 93.660 ;
      RECT 12.240 93.660 12.740 94.160 ;
      RECT 13.240 93.660 13.740 94.160 ;
      RECT 14.240 93.660 14.740 94.160 ;
      RECT 15.240 93.660 15.740 94.160 ;
      RECT 35.960 93.660 36.460 94.160 ;
      RECT 36.960 93.660 37.460 94.160 ;
      RECT 37.960 93.660 38.460 94.160 ;
      RECT 38.960 93.660 39.460 94.160 ;
      RECT 39.960 93.660 40.460 94.160 ;
      RECT 40.960 93.660 41.460 94.160 ;
      RECT 12.340 94.160 12.640 95.880 ;
      RECT 13.340 94.160 13.640 120.700 ;
      RECT 14.340 94.160 14.640 97.080 ;
      RECT 15.340 94.160 15.640 96.480 ;
      RECT 36.060 94.160 36.360 97.080 ;
      RECT 37.060 94.160 37.360 96.480 ;
      RECT 38.060 94.160 38.360 95.280 ;
      RECT 39.060 94.160 39.360 98.150 ;
      RECT 40.060 94.160 40.360 95.880 ;
      RECT 41.060 94.160 41.360 96.480 ;
      RECT 30.140 94.980 30.440 122.720 ;
      RECT 26.140 95.580 26.440 121.900 ;
      RECT 1.205 95.585 1.495 95.730 ;
      RECT 1.200 95.730 1.500 141.130 ;
      RECT 31.140 96.180 31.440 122.720 ;
      RECT 38.060 96.180 38.360 98.150 ;
      RECT 29.140 96.780 29.440 122.720 ;
      RECT 37.060 96.780 37.360 98.150 ;
      RECT 50.060 96.780 50.360 120.100 ;
      RECT 40.060 97.380 40.360 98.150 ;
      RECT 41.060 97.380 41.360 98.150 ;
      RECT 49.060 97.380 49.360 121.900 ;
      RECT 36.960 98.150 37.460 98.650 ;
      RECT 37.960 98.150 38.460 98.650 ;
      RECT 38.960 98.150 39.460 98.650 ;
      RECT 39.960 98.150 40.460 98.650 ;
      RECT 40.960 98.150 41.460 98.650 ;
      RECT 37.060 98.650 37.360 116.130 ;
      RECT 38.060 98.650 38.360 110.540 ;
      RECT 39.060 98.650 39.360 128.020 ;
      RECT 41.060 98.650 41.360 111.740 ;
      RECT 88.280 109.240 88.580 117.630 ;
      RECT 87.280 109.840 87.580 117.630 ;
      RECT 89.280 115.830 89.580 117.630 ;
      RECT 87.180 117.630 87.680 118.130 ;
      RECT 88.180 117.630 88.680 118.130 ;
      RECT 89.180 117.630 89.680 118.130 ;
      RECT 90.180 117.630 90.680 118.130 ;
      RECT 87.280 118.130 87.580 120.320 ;
      RECT 88.280 118.130 88.580 120.320 ;
      RECT 89.280 118.130 89.580 120.320 ;
      RECT 32.140 118.600 32.440 122.720 ;
      RECT 45.630 118.600 45.930 122.370 ;
      RECT 33.140 119.200 33.440 122.720 ;
      RECT 44.630 119.200 44.930 122.370 ;
      RECT 93.305 119.205 93.595 119.350 ;
      RECT 93.300 119.350 93.600 139.330 ;
      RECT 34.140 119.800 34.440 122.720 ;
      RECT 43.630 119.800 43.930 122.370 ;
      RECT 42.630 120.300 42.930 122.370 ;
      RECT 87.180 120.320 87.680 120.820 ;
      RECT 88.180 120.320 88.680 120.820 ;
      RECT 89.180 120.320 89.680 120.820 ;
      RECT 90.180 120.320 90.680 120.820 ;
      RECT 27.140 120.400 27.440 122.720 ;
      RECT 35.140 120.400 35.440 122.720 ;
      RECT 87.280 120.820 87.580 122.620 ;
      RECT 88.280 120.820 88.580 128.010 ;
      RECT 89.280 120.820 89.580 128.610 ;
      RECT 28.140 121.000 28.440 122.720 ;
      RECT 1.805 121.005 2.095 121.150 ;
      RECT 1.800 121.150 2.100 138.130 ;
      RECT 36.140 121.600 36.440 122.720 ;
      RECT 41.630 121.600 41.930 122.370 ;
      RECT 41.530 122.370 42.030 122.870 ;
      RECT 42.530 122.370 43.030 122.870 ;
      RECT 43.530 122.370 44.030 122.870 ;
      RECT 44.530 122.370 45.030 122.870 ;
      RECT 45.530 122.370 46.030 122.870 ;
      RECT 27.040 122.720 27.540 123.220 ;
      RECT 28.040 122.720 28.540 123.220 ;
      RECT 29.040 122.720 29.540 123.220 ;
      RECT 30.040 122.720 30.540 123.220 ;
      RECT 31.040 122.720 31.540 123.220 ;
      RECT 32.040 122.720 32.540 123.220 ;
      RECT 33.040 122.720 33.540 123.220 ;
      RECT 34.040 122.720 34.540 123.220 ;
      RECT 35.040 122.720 35.540 123.220 ;
      RECT 36.040 122.720 36.540 123.220 ;
      RECT 42.630 122.870 42.930 129.960 ;
      RECT 43.630 122.870 43.930 124.670 ;
      RECT 44.630 122.870 44.930 131.160 ;
      RECT 45.630 122.870 45.930 131.760 ;
      RECT 27.140 123.220 27.440 131.410 ;
      RECT 28.140 123.220 28.440 134.410 ;
      RECT 29.140 123.220 29.440 132.610 ;
      RECT 30.140 123.220 30.440 135.010 ;
      RECT 31.140 123.220 31.440 125.020 ;
      RECT 32.140 123.220 32.440 133.810 ;
      RECT 33.140 123.220 33.440 133.210 ;
      RECT 34.140 123.220 34.440 126.820 ;
      RECT 35.140 123.220 35.440 132.010 ;
      RECT 86.980 130.110 87.280 137.030 ;
      RECT 86.880 137.030 87.380 137.530 ;
      RECT 86.980 137.530 87.280 141.130 ;
      RECT 90.780 137.830 91.080 144.370 ;
      RECT 71.780 138.430 72.080 149.520 ;
      RECT 52.190 139.030 52.490 141.930 ;
      RECT 81.280 139.030 81.580 165.200 ;
      RECT 49.190 139.630 49.490 141.930 ;
      RECT 53.190 139.630 53.490 141.930 ;
      RECT 62.860 139.630 63.160 143.760 ;
      RECT 66.780 139.630 68.280 146.220 ;
      RECT 69.680 139.630 71.180 164.590 ;
      RECT 45.170 141.430 45.470 168.550 ;
      RECT 50.190 141.430 50.490 141.930 ;
      RECT 48.090 141.930 48.590 142.430 ;
      RECT 49.090 141.930 49.590 142.430 ;
      RECT 50.090 141.930 50.590 142.430 ;
      RECT 51.090 141.930 51.590 142.430 ;
      RECT 52.090 141.930 52.590 142.430 ;
      RECT 53.090 141.930 53.590 142.430 ;
      RECT 54.090 141.930 54.590 142.430 ;
      RECT 48.190 142.430 48.490 144.830 ;
      RECT 49.190 142.430 49.490 148.820 ;
      RECT 50.190 142.430 50.490 145.430 ;
      RECT 51.190 142.430 51.490 143.630 ;
      RECT 52.190 142.430 52.490 149.420 ;
      RECT 53.190 142.430 53.490 144.230 ;
      RECT 90.180 144.670 91.680 168.550 ;
      RECT 57.740 146.520 59.240 168.550 ;
      RECT 71.180 149.820 72.680 164.590 ;
      RECT 64.380 170.050 65.880 198.800 ;
      RECT 79.480 170.050 80.980 198.800 ;
      RECT 75.080 177.660 76.580 219.130 ;
      RECT 90.180 177.660 91.680 219.130 ;
      RECT 70.330 204.060 70.630 209.020 ;
      RECT 85.430 204.060 85.730 209.020 ;
      RECT 64.380 209.130 65.880 221.240 ;
      RECT 79.480 209.130 80.980 221.240 ;
    LAYER Metal4 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 0.000 0.000 93.600 1.500 ;
      RECT 45.630 119.100 45.930 119.600 ;
      RECT 42.630 120.300 42.930 120.800 ;
      RECT 0.000 139.630 93.600 141.130 ;
      RECT 0.000 167.050 62.460 168.550 ;
      RECT 62.460 167.050 93.600 171.550 ;
      RECT 0.000 203.540 62.460 209.540 ;
      RECT 90.180 203.540 93.600 209.540 ;
      RECT 62.460 205.790 76.580 207.290 ;
      RECT 62.460 219.740 93.600 221.240 ;
    LAYER Metal5 ;
      RECT 43.390 119.050 46.390 122.050 ;
      RECT 42.470 120.240 43.090 120.860 ;
      RECT 62.460 161.050 93.600 171.550 ;
    LAYER TopMetal1 ;
      RECT 42.150 119.730 45.520 121.370 ;
  END
END pumrect_rectifier

END LIBRARY
