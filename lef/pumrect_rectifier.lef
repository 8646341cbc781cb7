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
  SIZE 99.400 BY 211.850 ;
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 90.180 188.350 93.600 194.350 ;
    END
  END INN
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 188.350 55.460 194.350 ;
    END
  END INP
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 62.460 121.440 93.600 128.940 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 -2.800 93.600 4.500 ;
        RECT 57.460 4.500 60.460 203.050 ;
        RECT 57.460 203.050 93.600 206.050 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -2.800 -2.800 96.400 -2.500 ;
      RECT -2.800 -2.500 -2.500 208.550 ;
      RECT 0.000 -2.500 93.600 -0.600 ;
      RECT 96.100 -2.500 96.400 208.550 ;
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
      RECT 28.080 58.670 88.760 58.970 ;
      RECT 28.080 58.970 28.380 66.660 ;
      RECT 83.810 58.970 84.110 59.070 ;
      RECT 88.460 58.970 88.760 66.960 ;
      RECT 48.550 59.970 48.810 61.770 ;
      RECT 81.490 59.970 81.750 61.770 ;
      RECT 30.590 60.570 30.850 61.770 ;
      RECT 37.570 61.170 37.830 61.770 ;
      RECT 59.530 61.170 59.790 61.770 ;
      RECT 70.510 61.170 70.770 61.770 ;
      RECT 29.740 61.770 31.700 62.030 ;
      RECT 32.810 61.770 42.590 62.030 ;
      RECT 43.790 61.770 53.570 62.030 ;
      RECT 54.770 61.770 64.550 62.030 ;
      RECT 65.750 61.770 75.530 62.030 ;
      RECT 76.730 61.770 86.510 62.030 ;
      RECT 29.400 62.260 29.660 63.860 ;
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
      RECT 28.080 66.660 88.460 66.960 ;
      RECT 29.620 74.280 47.800 74.580 ;
      RECT 16.620 74.380 23.880 74.680 ;
      RECT 29.620 74.580 29.920 84.970 ;
      RECT 47.500 74.580 47.800 85.270 ;
      RECT 16.620 74.680 16.920 84.970 ;
      RECT 23.580 74.680 23.880 84.970 ;
      RECT 31.880 75.580 32.140 76.780 ;
      RECT 45.280 75.580 45.540 76.780 ;
      RECT 18.880 75.680 19.140 76.280 ;
      RECT 21.360 75.680 21.620 76.280 ;
      RECT 34.360 76.180 34.620 76.780 ;
      RECT 37.090 76.180 37.350 76.780 ;
      RECT 40.070 76.180 40.330 76.780 ;
      RECT 42.800 76.180 43.060 76.780 ;
      RECT 18.370 76.280 19.650 76.540 ;
      RECT 20.850 76.280 22.130 76.540 ;
      RECT 17.940 76.770 18.200 83.970 ;
      RECT 19.820 76.770 20.080 83.370 ;
      RECT 20.420 76.770 20.680 83.970 ;
      RECT 22.300 76.770 22.560 83.370 ;
      RECT 31.370 76.780 32.650 77.040 ;
      RECT 33.850 76.780 35.130 77.040 ;
      RECT 36.240 76.780 38.200 77.040 ;
      RECT 39.220 76.780 41.180 77.040 ;
      RECT 42.290 76.780 43.570 77.040 ;
      RECT 44.770 76.780 46.050 77.040 ;
      RECT 30.940 77.270 31.200 83.970 ;
      RECT 32.820 77.270 33.080 83.970 ;
      RECT 33.420 77.270 33.680 81.570 ;
      RECT 35.300 77.270 35.560 82.170 ;
      RECT 35.900 77.270 36.160 82.770 ;
      RECT 38.280 77.270 38.540 83.370 ;
      RECT 38.880 77.270 39.140 83.370 ;
      RECT 41.260 77.270 41.520 82.770 ;
      RECT 41.860 77.270 42.120 82.170 ;
      RECT 43.740 77.270 44.000 81.570 ;
      RECT 44.340 77.270 44.600 83.970 ;
      RECT 46.220 77.270 46.480 83.970 ;
      RECT 18.600 84.870 18.900 84.970 ;
      RECT 40.060 84.870 40.360 84.970 ;
      RECT 16.620 84.970 23.880 85.270 ;
      RECT 29.620 84.970 47.500 85.270 ;
      RECT 18.600 85.270 18.900 85.370 ;
      RECT 40.060 85.270 40.360 85.370 ;
      RECT 40.060 89.360 40.360 89.460 ;
      RECT 5.120 89.460 73.300 89.760 ;
      RECT 5.120 89.760 5.420 102.540 ;
      RECT 40.060 89.760 40.360 89.860 ;
      RECT 73.000 89.760 73.300 102.840 ;
      RECT 22.610 90.760 22.870 91.960 ;
      RECT 55.550 90.760 55.810 91.960 ;
      RECT 33.590 91.360 33.850 91.960 ;
      RECT 44.570 91.360 44.830 91.960 ;
      RECT 17.850 91.960 27.630 92.220 ;
      RECT 28.830 91.960 38.610 92.220 ;
      RECT 39.810 91.960 49.590 92.220 ;
      RECT 50.790 91.960 60.570 92.220 ;
      RECT 17.420 92.450 17.680 95.850 ;
      RECT 27.800 92.450 28.060 95.850 ;
      RECT 28.400 92.450 28.660 94.050 ;
      RECT 38.780 92.450 39.040 94.650 ;
      RECT 39.380 92.450 39.640 95.250 ;
      RECT 49.760 92.450 50.020 94.050 ;
      RECT 50.360 92.450 50.620 95.850 ;
      RECT 60.740 92.450 61.000 95.850 ;
      RECT 91.080 92.650 91.380 92.750 ;
      RECT 84.990 92.750 92.230 93.050 ;
      RECT 84.990 93.050 85.290 102.540 ;
      RECT 91.080 93.050 91.380 93.150 ;
      RECT 91.930 93.050 92.230 102.540 ;
      RECT 88.230 94.050 88.490 95.510 ;
      RECT 89.710 94.050 89.970 95.510 ;
      RECT 86.750 94.650 87.010 95.510 ;
      RECT 86.310 95.740 86.570 101.540 ;
      RECT 87.190 95.740 87.450 100.340 ;
      RECT 87.790 95.740 88.050 101.540 ;
      RECT 88.670 95.740 88.930 100.940 ;
      RECT 89.270 95.740 89.530 101.540 ;
      RECT 90.150 95.740 90.410 100.940 ;
      RECT 6.440 96.450 6.700 99.850 ;
      RECT 16.820 96.450 17.080 99.850 ;
      RECT 61.340 96.450 61.600 99.850 ;
      RECT 71.720 96.450 71.980 99.850 ;
      RECT 38.780 97.050 39.040 99.850 ;
      RECT 39.380 97.050 39.640 99.850 ;
      RECT 27.800 97.650 28.060 99.850 ;
      RECT 50.360 97.650 50.620 99.850 ;
      RECT 17.420 98.250 17.680 99.850 ;
      RECT 28.400 98.250 28.660 99.850 ;
      RECT 49.760 98.250 50.020 99.850 ;
      RECT 60.740 98.250 61.000 99.850 ;
      RECT 6.870 100.080 16.650 100.340 ;
      RECT 17.850 100.080 27.630 100.340 ;
      RECT 28.830 100.080 38.610 100.340 ;
      RECT 39.810 100.080 49.590 100.340 ;
      RECT 50.790 100.080 60.570 100.340 ;
      RECT 61.770 100.080 71.550 100.340 ;
      RECT 11.630 100.340 11.890 101.540 ;
      RECT 22.610 100.340 22.870 100.940 ;
      RECT 33.590 100.340 33.850 100.940 ;
      RECT 44.570 100.340 44.830 100.940 ;
      RECT 55.550 100.340 55.810 100.940 ;
      RECT 66.530 100.340 66.790 101.540 ;
      RECT 90.280 102.440 90.580 102.540 ;
      RECT 5.120 102.540 73.000 102.840 ;
      RECT 84.990 102.540 92.230 102.840 ;
      RECT 90.280 102.840 90.580 102.940 ;
      RECT 90.280 105.130 90.580 105.230 ;
      RECT 82.030 105.230 92.230 105.530 ;
      RECT 82.030 105.530 82.330 115.020 ;
      RECT 90.280 105.530 90.580 105.630 ;
      RECT 91.930 105.530 92.230 115.320 ;
      RECT 85.270 106.530 85.530 107.990 ;
      RECT 86.750 106.530 87.010 107.990 ;
      RECT 88.230 106.530 88.490 107.990 ;
      RECT 89.710 106.530 89.970 107.990 ;
      RECT 83.790 107.130 84.050 107.990 ;
      RECT 41.630 107.180 41.930 107.280 ;
      RECT 39.980 107.280 59.680 107.580 ;
      RECT 36.140 107.530 36.440 107.630 ;
      RECT 39.980 107.580 40.280 116.570 ;
      RECT 41.630 107.580 41.930 107.680 ;
      RECT 59.380 107.580 59.680 116.870 ;
      RECT 12.430 107.630 38.090 107.930 ;
      RECT 12.430 107.930 12.730 121.420 ;
      RECT 36.140 107.930 36.440 108.030 ;
      RECT 37.790 107.930 38.090 121.720 ;
      RECT 83.350 108.220 83.610 114.020 ;
      RECT 84.230 108.220 84.490 112.820 ;
      RECT 84.830 108.220 85.090 114.020 ;
      RECT 85.710 108.220 85.970 113.420 ;
      RECT 86.310 108.220 86.570 114.020 ;
      RECT 87.190 108.220 87.450 113.420 ;
      RECT 87.790 108.220 88.050 114.020 ;
      RECT 88.670 108.220 88.930 113.420 ;
      RECT 89.270 108.220 89.530 114.020 ;
      RECT 90.150 108.220 90.410 113.420 ;
      RECT 57.660 108.580 57.920 111.840 ;
      RECT 16.940 108.930 17.200 113.130 ;
      RECT 51.430 109.180 51.690 111.580 ;
      RECT 23.920 109.530 24.180 113.130 ;
      RECT 45.200 109.780 45.460 111.840 ;
      RECT 28.150 110.130 28.410 113.390 ;
      RECT 43.720 110.380 43.980 111.840 ;
      RECT 29.630 110.730 29.890 113.390 ;
      RECT 42.240 110.980 42.500 111.840 ;
      RECT 31.860 111.330 32.120 113.130 ;
      RECT 46.670 111.580 56.450 111.840 ;
      RECT 34.090 111.930 34.350 113.390 ;
      RECT 41.800 112.070 42.060 113.170 ;
      RECT 42.680 112.070 42.940 113.770 ;
      RECT 43.280 112.070 43.540 115.570 ;
      RECT 44.160 112.070 44.420 114.370 ;
      RECT 44.760 112.070 45.020 115.570 ;
      RECT 45.640 112.070 45.900 114.970 ;
      RECT 46.240 112.070 46.500 113.770 ;
      RECT 56.620 112.070 56.880 115.570 ;
      RECT 57.220 112.070 57.480 115.570 ;
      RECT 58.100 112.070 58.360 115.570 ;
      RECT 35.570 112.530 35.830 113.390 ;
      RECT 14.220 113.130 19.920 113.390 ;
      RECT 21.200 113.130 26.900 113.390 ;
      RECT 31.010 113.130 32.970 113.390 ;
      RECT 13.750 113.620 14.010 120.420 ;
      RECT 20.130 113.620 20.390 120.420 ;
      RECT 20.730 113.620 20.990 119.820 ;
      RECT 27.110 113.620 27.370 119.220 ;
      RECT 27.710 113.620 27.970 119.820 ;
      RECT 28.590 113.620 28.850 119.220 ;
      RECT 29.190 113.620 29.450 118.620 ;
      RECT 30.070 113.620 30.330 117.420 ;
      RECT 30.670 113.620 30.930 117.420 ;
      RECT 33.050 113.620 33.310 116.820 ;
      RECT 33.650 113.620 33.910 118.020 ;
      RECT 34.530 113.620 34.790 117.420 ;
      RECT 35.130 113.620 35.390 116.820 ;
      RECT 36.010 113.620 36.270 116.220 ;
      RECT 86.980 114.920 87.280 115.020 ;
      RECT 82.030 115.020 91.930 115.320 ;
      RECT 86.980 115.320 87.280 115.420 ;
      RECT 39.980 116.570 59.380 116.870 ;
      RECT 12.430 121.420 37.790 121.720 ;
      RECT 54.190 126.740 54.490 126.840 ;
      RECT 46.540 126.840 92.980 127.140 ;
      RECT 46.540 127.140 46.840 135.230 ;
      RECT 54.190 127.140 54.490 127.240 ;
      RECT 55.840 127.140 56.140 135.530 ;
      RECT 56.440 127.140 56.740 135.220 ;
      RECT 69.280 127.140 69.580 135.520 ;
      RECT 69.880 127.140 70.180 150.940 ;
      RECT 92.680 127.140 92.980 150.940 ;
      RECT 52.340 128.140 52.600 132.540 ;
      RECT 58.930 128.190 67.090 128.450 ;
      RECT 72.440 128.190 90.420 128.450 ;
      RECT 58.930 128.450 59.190 133.910 ;
      RECT 66.830 128.450 67.090 134.170 ;
      RECT 72.440 128.450 72.700 138.910 ;
      RECT 90.160 128.450 90.420 149.630 ;
      RECT 59.490 128.680 59.890 133.680 ;
      RECT 60.320 128.680 60.720 133.680 ;
      RECT 61.150 128.680 61.550 133.680 ;
      RECT 61.980 128.680 62.380 133.680 ;
      RECT 62.810 128.680 63.210 133.680 ;
      RECT 63.640 128.680 64.040 133.680 ;
      RECT 64.470 128.680 64.870 133.680 ;
      RECT 65.300 128.680 65.700 133.680 ;
      RECT 66.130 128.680 66.530 133.680 ;
      RECT 73.000 128.680 73.260 138.680 ;
      RECT 73.830 128.680 74.090 138.680 ;
      RECT 74.660 128.680 74.920 138.680 ;
      RECT 75.490 128.680 75.750 138.680 ;
      RECT 76.320 128.680 76.580 138.680 ;
      RECT 77.150 128.680 77.410 138.680 ;
      RECT 77.980 128.680 78.240 138.680 ;
      RECT 78.810 128.680 79.070 138.680 ;
      RECT 79.640 128.680 79.900 138.680 ;
      RECT 80.470 128.680 80.730 138.680 ;
      RECT 81.300 128.680 81.560 138.680 ;
      RECT 82.130 128.680 82.390 138.680 ;
      RECT 82.960 128.680 83.220 138.680 ;
      RECT 83.790 128.680 84.050 138.680 ;
      RECT 84.620 128.680 84.880 138.680 ;
      RECT 85.450 128.680 85.710 138.680 ;
      RECT 86.280 128.680 86.540 138.680 ;
      RECT 87.110 128.680 87.370 138.680 ;
      RECT 87.940 128.680 88.200 138.680 ;
      RECT 88.770 128.680 89.030 138.680 ;
      RECT 89.600 128.680 89.860 138.680 ;
      RECT 51.510 128.740 51.770 132.540 ;
      RECT 50.910 129.340 51.170 132.540 ;
      RECT 50.080 129.940 50.340 132.540 ;
      RECT 50.495 132.770 50.755 133.630 ;
      RECT 51.925 132.770 52.185 134.230 ;
      RECT 58.930 133.910 66.830 134.170 ;
      RECT 56.440 135.220 69.280 135.520 ;
      RECT 46.540 135.230 55.840 135.530 ;
      RECT 72.440 138.910 90.160 139.170 ;
      RECT 72.440 139.170 72.700 149.630 ;
      RECT 73.000 139.400 73.260 149.400 ;
      RECT 73.830 139.400 74.090 149.400 ;
      RECT 74.660 139.400 74.920 149.400 ;
      RECT 75.490 139.400 75.750 149.400 ;
      RECT 76.320 139.400 76.580 149.400 ;
      RECT 77.150 139.400 77.410 149.400 ;
      RECT 77.980 139.400 78.240 149.400 ;
      RECT 78.810 139.400 79.070 149.400 ;
      RECT 79.640 139.400 79.900 149.400 ;
      RECT 80.470 139.400 80.730 149.400 ;
      RECT 81.300 139.400 81.560 149.400 ;
      RECT 82.130 139.400 82.390 149.400 ;
      RECT 82.960 139.400 83.220 149.400 ;
      RECT 83.790 139.400 84.050 149.400 ;
      RECT 84.620 139.400 84.880 149.400 ;
      RECT 85.450 139.400 85.710 149.400 ;
      RECT 86.280 139.400 86.540 149.400 ;
      RECT 87.110 139.400 87.370 149.400 ;
      RECT 87.940 139.400 88.200 149.400 ;
      RECT 88.770 139.400 89.030 149.400 ;
      RECT 89.600 139.400 89.860 149.400 ;
      RECT 72.440 149.630 90.420 149.890 ;
      RECT 69.880 150.940 92.980 151.240 ;
      RECT 63.080 155.480 77.880 155.780 ;
      RECT 78.180 155.480 92.980 155.780 ;
      RECT 63.080 155.780 63.380 190.300 ;
      RECT 77.580 155.780 77.880 190.300 ;
      RECT 78.180 155.780 78.480 190.300 ;
      RECT 92.680 155.780 92.980 190.300 ;
      RECT 65.640 156.830 75.320 157.090 ;
      RECT 80.740 156.830 90.420 157.090 ;
      RECT 65.640 157.090 65.900 167.550 ;
      RECT 75.060 157.090 75.320 188.990 ;
      RECT 80.740 157.090 81.000 167.550 ;
      RECT 90.160 157.090 90.420 188.990 ;
      RECT 66.200 157.320 66.460 167.320 ;
      RECT 67.030 157.320 67.290 167.320 ;
      RECT 67.860 157.320 68.120 167.320 ;
      RECT 68.690 157.320 68.950 167.320 ;
      RECT 69.520 157.320 69.780 167.320 ;
      RECT 70.350 157.320 70.610 167.320 ;
      RECT 71.180 157.320 71.440 167.320 ;
      RECT 72.010 157.320 72.270 167.320 ;
      RECT 72.840 157.320 73.100 167.320 ;
      RECT 73.670 157.320 73.930 167.320 ;
      RECT 74.500 157.320 74.760 167.320 ;
      RECT 81.300 157.320 81.560 167.320 ;
      RECT 82.130 157.320 82.390 167.320 ;
      RECT 82.960 157.320 83.220 167.320 ;
      RECT 83.790 157.320 84.050 167.320 ;
      RECT 84.620 157.320 84.880 167.320 ;
      RECT 85.450 157.320 85.710 167.320 ;
      RECT 86.280 157.320 86.540 167.320 ;
      RECT 87.110 157.320 87.370 167.320 ;
      RECT 87.940 157.320 88.200 167.320 ;
      RECT 88.770 157.320 89.030 167.320 ;
      RECT 89.600 157.320 89.860 167.320 ;
      RECT 65.640 167.550 75.060 167.810 ;
      RECT 80.740 167.550 90.160 167.810 ;
      RECT 65.640 167.810 65.900 178.270 ;
      RECT 80.740 167.810 81.000 178.270 ;
      RECT 66.200 168.040 66.460 178.040 ;
      RECT 67.030 168.040 67.290 178.040 ;
      RECT 67.860 168.040 68.120 178.040 ;
      RECT 68.690 168.040 68.950 178.040 ;
      RECT 69.520 168.040 69.780 178.040 ;
      RECT 70.350 168.040 70.610 178.040 ;
      RECT 71.180 168.040 71.440 178.040 ;
      RECT 72.010 168.040 72.270 178.040 ;
      RECT 72.840 168.040 73.100 178.040 ;
      RECT 73.670 168.040 73.930 178.040 ;
      RECT 74.500 168.040 74.760 178.040 ;
      RECT 81.300 168.040 81.560 178.040 ;
      RECT 82.130 168.040 82.390 178.040 ;
      RECT 82.960 168.040 83.220 178.040 ;
      RECT 83.790 168.040 84.050 178.040 ;
      RECT 84.620 168.040 84.880 178.040 ;
      RECT 85.450 168.040 85.710 178.040 ;
      RECT 86.280 168.040 86.540 178.040 ;
      RECT 87.110 168.040 87.370 178.040 ;
      RECT 87.940 168.040 88.200 178.040 ;
      RECT 88.770 168.040 89.030 178.040 ;
      RECT 89.600 168.040 89.860 178.040 ;
      RECT 65.640 178.270 75.060 178.530 ;
      RECT 80.740 178.270 90.160 178.530 ;
      RECT 65.640 178.530 65.900 188.990 ;
      RECT 80.740 178.530 81.000 188.990 ;
      RECT 66.200 178.760 66.460 188.760 ;
      RECT 67.030 178.760 67.290 188.760 ;
      RECT 67.860 178.760 68.120 188.760 ;
      RECT 68.690 178.760 68.950 188.760 ;
      RECT 69.520 178.760 69.780 188.760 ;
      RECT 70.350 178.760 70.610 188.760 ;
      RECT 71.180 178.760 71.440 188.760 ;
      RECT 72.010 178.760 72.270 188.760 ;
      RECT 72.840 178.760 73.100 188.760 ;
      RECT 73.670 178.760 73.930 188.760 ;
      RECT 74.500 178.760 74.760 188.760 ;
      RECT 81.300 178.760 81.560 188.760 ;
      RECT 82.130 178.760 82.390 188.760 ;
      RECT 82.960 178.760 83.220 188.760 ;
      RECT 83.790 178.760 84.050 188.760 ;
      RECT 84.620 178.760 84.880 188.760 ;
      RECT 85.450 178.760 85.710 188.760 ;
      RECT 86.280 178.760 86.540 188.760 ;
      RECT 87.110 178.760 87.370 188.760 ;
      RECT 87.940 178.760 88.200 188.760 ;
      RECT 88.770 178.760 89.030 188.760 ;
      RECT 89.600 178.760 89.860 188.760 ;
      RECT 65.640 188.990 75.320 189.250 ;
      RECT 80.740 188.990 90.420 189.250 ;
      RECT 63.080 190.300 77.880 190.600 ;
      RECT 78.180 190.300 92.980 190.600 ;
      RECT 63.080 192.100 77.880 192.400 ;
      RECT 78.180 192.100 92.980 192.400 ;
      RECT 63.080 192.400 63.380 205.480 ;
      RECT 77.580 192.400 77.880 205.780 ;
      RECT 78.180 192.400 78.480 205.480 ;
      RECT 92.680 192.400 92.980 205.780 ;
      RECT 65.615 193.450 75.345 193.710 ;
      RECT 80.715 193.450 90.445 193.710 ;
      RECT 65.615 193.710 65.875 204.170 ;
      RECT 75.085 193.710 75.345 204.170 ;
      RECT 80.715 193.710 80.975 204.170 ;
      RECT 90.185 193.710 90.445 204.170 ;
      RECT 66.175 193.940 66.485 203.940 ;
      RECT 67.005 193.940 67.315 203.940 ;
      RECT 67.835 193.940 68.145 203.940 ;
      RECT 68.665 193.940 68.975 203.940 ;
      RECT 69.495 193.940 69.805 203.940 ;
      RECT 70.325 193.940 70.635 203.940 ;
      RECT 71.155 193.940 71.465 203.940 ;
      RECT 71.985 193.940 72.295 203.940 ;
      RECT 72.815 193.940 73.125 203.940 ;
      RECT 73.645 193.940 73.955 203.940 ;
      RECT 74.475 193.940 74.785 203.940 ;
      RECT 81.275 193.940 81.585 203.940 ;
      RECT 82.105 193.940 82.415 203.940 ;
      RECT 82.935 193.940 83.245 203.940 ;
      RECT 83.765 193.940 84.075 203.940 ;
      RECT 84.595 193.940 84.905 203.940 ;
      RECT 85.425 193.940 85.735 203.940 ;
      RECT 86.255 193.940 86.565 203.940 ;
      RECT 87.085 193.940 87.395 203.940 ;
      RECT 87.915 193.940 88.225 203.940 ;
      RECT 88.745 193.940 89.055 203.940 ;
      RECT 89.575 193.940 89.885 203.940 ;
      RECT 65.615 204.170 75.345 204.430 ;
      RECT 80.715 204.170 90.445 204.430 ;
      RECT 63.080 205.480 77.580 205.780 ;
      RECT 78.180 205.480 92.680 205.780 ;
      RECT -2.800 208.550 96.400 208.850 ;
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
      RECT 28.080 59.970 88.760 60.270 ;
      RECT 30.570 60.570 85.110 60.870 ;
      RECT 37.550 61.170 86.110 61.470 ;
      RECT 29.380 63.560 87.110 63.860 ;
      RECT 54.320 64.160 86.110 64.460 ;
      RECT 32.360 64.760 85.110 65.060 ;
      RECT 28.080 65.360 88.760 65.660 ;
      RECT 2.550 66.660 90.030 67.660 ;
      RECT 0.750 67.010 2.550 67.310 ;
      RECT 0.605 67.015 0.750 67.305 ;
      RECT 29.620 75.580 47.800 75.880 ;
      RECT 18.860 75.680 21.900 75.980 ;
      RECT 34.340 76.180 43.080 76.480 ;
      RECT 33.400 81.270 44.020 81.570 ;
      RECT 35.280 81.870 42.140 82.170 ;
      RECT 35.880 82.470 41.540 82.770 ;
      RECT 19.800 83.070 22.580 83.370 ;
      RECT 38.260 83.070 39.360 83.370 ;
      RECT 17.920 83.670 20.700 83.970 ;
      RECT 29.620 83.670 47.800 83.970 ;
      RECT 18.600 84.870 18.900 85.370 ;
      RECT 40.060 84.870 40.360 85.370 ;
      RECT 30.140 86.190 38.360 86.490 ;
      RECT 1.350 86.790 40.360 87.090 ;
      RECT 1.205 86.795 1.350 87.085 ;
      RECT 21.600 87.390 41.360 87.690 ;
      RECT 4.250 87.990 36.360 88.290 ;
      RECT 37.060 87.990 90.630 88.290 ;
      RECT 4.105 87.995 4.250 88.285 ;
      RECT 90.630 87.995 90.775 88.285 ;
      RECT 40.060 88.590 91.230 88.890 ;
      RECT 91.230 88.595 91.375 88.885 ;
      RECT 40.060 89.360 40.360 89.860 ;
      RECT 5.120 90.760 73.300 91.060 ;
      RECT 33.570 91.360 44.850 91.660 ;
      RECT 91.080 92.650 91.380 93.150 ;
      RECT 28.380 93.750 50.040 94.050 ;
      RECT 88.210 94.050 89.990 94.350 ;
      RECT 38.060 94.350 39.060 94.650 ;
      RECT 86.730 94.650 87.580 94.950 ;
      RECT 39.060 94.950 39.660 95.250 ;
      RECT 5.120 95.550 73.300 95.850 ;
      RECT 5.120 96.450 73.300 96.750 ;
      RECT 38.760 97.050 39.660 97.350 ;
      RECT 27.780 97.650 50.640 97.950 ;
      RECT 17.400 98.250 61.020 98.550 ;
      RECT 87.170 100.040 88.580 100.340 ;
      RECT 22.590 100.640 55.830 100.940 ;
      RECT 88.650 100.640 90.430 100.940 ;
      RECT 5.120 101.240 73.300 101.540 ;
      RECT 84.990 101.240 92.230 101.540 ;
      RECT 90.280 102.440 90.580 102.940 ;
      RECT 32.140 103.410 87.730 103.710 ;
      RECT 33.140 104.010 44.930 104.310 ;
      RECT 89.130 104.010 93.450 104.310 ;
      RECT 93.450 104.015 93.595 104.305 ;
      RECT 3.650 104.610 34.590 104.910 ;
      RECT 43.630 104.610 50.360 104.910 ;
      RECT 3.505 104.615 3.650 104.905 ;
      RECT 90.280 105.130 90.580 105.630 ;
      RECT 19.600 105.210 27.440 105.510 ;
      RECT 35.140 105.210 42.930 105.510 ;
      RECT 1.950 105.810 28.590 106.110 ;
      RECT 1.805 105.815 1.950 106.105 ;
      RECT 26.140 106.410 36.440 106.710 ;
      RECT 41.630 106.410 49.360 106.710 ;
      RECT 85.250 106.530 89.990 106.830 ;
      RECT 83.770 107.130 87.580 107.430 ;
      RECT 41.630 107.180 41.930 107.680 ;
      RECT 36.140 107.530 36.440 108.030 ;
      RECT 39.980 108.580 59.680 108.880 ;
      RECT 12.430 108.930 38.090 109.230 ;
      RECT 43.630 109.180 51.710 109.480 ;
      RECT 23.900 109.530 31.440 109.830 ;
      RECT 44.630 109.780 45.480 110.080 ;
      RECT 28.130 110.130 32.440 110.430 ;
      RECT 42.630 110.380 44.000 110.680 ;
      RECT 29.610 110.730 33.440 111.030 ;
      RECT 39.210 110.980 42.670 111.280 ;
      RECT 39.065 110.985 39.210 111.275 ;
      RECT 31.840 111.330 34.440 111.630 ;
      RECT 34.070 111.930 35.440 112.230 ;
      RECT 84.210 112.520 88.580 112.820 ;
      RECT 35.400 112.530 39.210 112.830 ;
      RECT 39.210 112.535 39.355 112.825 ;
      RECT 41.780 112.870 42.930 113.170 ;
      RECT 85.690 113.120 90.430 113.420 ;
      RECT 42.660 113.470 46.520 113.770 ;
      RECT 82.030 113.720 92.230 114.020 ;
      RECT 44.140 114.070 44.930 114.370 ;
      RECT 45.475 114.670 46.075 114.970 ;
      RECT 86.980 114.920 87.280 115.420 ;
      RECT 39.980 115.270 59.680 115.570 ;
      RECT 27.140 115.920 36.290 116.220 ;
      RECT 33.030 116.520 35.440 116.820 ;
      RECT 29.140 117.120 34.810 117.420 ;
      RECT 33.140 117.720 33.930 118.020 ;
      RECT 29.170 118.320 32.440 118.620 ;
      RECT 27.090 118.920 28.870 119.220 ;
      RECT 20.710 119.520 30.440 119.820 ;
      RECT 12.430 120.120 38.090 120.420 ;
      RECT 1.800 122.640 91.080 122.940 ;
      RECT 0.600 123.240 72.080 123.540 ;
      RECT 0.000 123.840 52.490 124.140 ;
      RECT 81.280 123.840 93.600 124.140 ;
      RECT 45.170 126.240 50.490 126.540 ;
      RECT 54.190 126.740 54.490 127.240 ;
      RECT 48.190 126.840 54.190 127.140 ;
      RECT 51.190 128.140 52.620 128.440 ;
      RECT 62.635 128.220 63.385 128.420 ;
      RECT 81.055 128.220 81.805 128.420 ;
      RECT 59.540 128.680 68.280 131.030 ;
      RECT 72.980 128.680 91.680 133.530 ;
      RECT 51.490 128.740 53.490 129.040 ;
      RECT 48.190 129.340 51.190 129.640 ;
      RECT 49.975 129.940 50.575 130.240 ;
      RECT 57.740 131.330 66.480 133.680 ;
      RECT 49.190 133.330 50.775 133.630 ;
      RECT 90.180 133.530 91.680 144.250 ;
      RECT 71.180 133.830 72.680 144.550 ;
      RECT 72.680 133.830 89.880 138.680 ;
      RECT 51.895 133.930 52.500 134.230 ;
      RECT 72.980 139.400 90.180 144.250 ;
      RECT 71.180 144.550 89.880 149.400 ;
      RECT 81.055 149.660 81.805 149.860 ;
      RECT 64.380 155.480 65.880 155.780 ;
      RECT 79.480 155.480 80.980 155.780 ;
      RECT 64.380 157.320 65.880 178.760 ;
      RECT 65.880 157.320 74.780 162.170 ;
      RECT 79.480 157.320 80.980 178.760 ;
      RECT 80.980 157.320 89.880 162.170 ;
      RECT 66.180 162.470 76.580 167.320 ;
      RECT 81.280 162.470 91.680 167.320 ;
      RECT 75.080 167.320 76.580 188.760 ;
      RECT 90.180 167.320 91.680 188.760 ;
      RECT 65.880 168.040 74.780 172.890 ;
      RECT 80.980 168.040 89.880 172.890 ;
      RECT 66.180 173.190 75.080 178.040 ;
      RECT 81.280 173.190 90.180 178.040 ;
      RECT 64.380 178.760 74.780 183.610 ;
      RECT 79.480 178.760 89.880 183.610 ;
      RECT 66.180 183.910 75.080 188.760 ;
      RECT 81.280 183.910 90.180 188.760 ;
      RECT 70.105 189.020 70.855 189.220 ;
      RECT 85.205 189.020 85.955 189.220 ;
      RECT 75.680 190.900 85.730 191.200 ;
      RECT 70.330 191.500 91.080 191.800 ;
      RECT 70.105 193.480 70.855 193.680 ;
      RECT 85.205 193.480 85.955 193.680 ;
      RECT 64.380 193.940 74.780 198.790 ;
      RECT 79.480 193.940 89.880 198.790 ;
      RECT 66.180 199.090 76.580 203.940 ;
      RECT 81.280 199.090 91.680 203.940 ;
      RECT 64.380 205.480 65.880 205.780 ;
      RECT 79.480 205.480 80.980 205.780 ;
    LAYER Metal3 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 0.000 0.000 0.300 124.140 ;
      RECT 4.850 0.000 6.350 1.500 ;
      RECT 47.365 0.000 48.865 1.500 ;
      RECT 89.880 0.000 91.380 1.500 ;
      RECT 91.085 2.155 91.375 2.300 ;
      RECT 91.080 2.300 91.380 93.150 ;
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
      RECT 3.505 57.455 3.795 104.905 ;
      RECT 90.485 57.455 90.775 88.285 ;
      RECT 3.500 57.600 3.505 104.760 ;
      RECT 3.795 57.600 3.800 104.760 ;
      RECT 90.480 57.600 90.485 88.140 ;
      RECT 90.775 57.600 90.780 88.140 ;
      RECT 83.710 58.570 84.210 59.070 ;
      RECT 84.710 58.570 85.210 59.070 ;
      RECT 85.710 58.570 86.210 59.070 ;
      RECT 86.710 58.570 87.210 59.070 ;
      RECT 84.810 59.070 85.110 65.060 ;
      RECT 85.810 59.070 86.110 64.460 ;
      RECT 86.810 59.070 87.110 63.860 ;
      RECT 0.605 67.015 0.895 67.160 ;
      RECT 4.105 67.015 4.395 88.285 ;
      RECT 0.600 67.160 0.900 123.540 ;
      RECT 4.100 67.160 4.105 88.140 ;
      RECT 4.395 67.160 4.400 88.140 ;
      RECT 21.600 75.680 21.900 84.870 ;
      RECT 41.060 76.180 41.360 84.870 ;
      RECT 36.060 81.270 36.360 84.870 ;
      RECT 37.060 81.870 37.360 84.870 ;
      RECT 38.060 82.470 38.360 84.870 ;
      RECT 20.600 83.070 20.900 84.870 ;
      RECT 39.060 83.070 39.360 84.870 ;
      RECT 19.600 83.670 19.900 84.870 ;
      RECT 18.500 84.870 19.000 85.370 ;
      RECT 19.500 84.870 20.000 85.370 ;
      RECT 20.500 84.870 21.000 85.370 ;
      RECT 21.500 84.870 22.000 85.370 ;
      RECT 35.960 84.870 36.460 85.370 ;
      RECT 36.960 84.870 37.460 85.370 ;
      RECT 37.960 84.870 38.460 85.370 ;
      RECT 38.960 84.870 39.460 85.370 ;
      RECT 39.960 84.870 40.460 85.370 ;
      RECT 40.960 84.870 41.460 85.370 ;
      RECT 18.600 85.370 18.900 87.090 ;
      RECT 19.600 85.370 19.900 105.510 ;
      RECT 20.600 85.370 20.900 88.290 ;
      RECT 21.600 85.370 21.900 87.690 ;
      RECT 36.060 85.370 36.360 88.290 ;
      RECT 37.060 85.370 37.360 87.690 ;
      RECT 38.060 85.370 38.360 86.490 ;
      RECT 39.060 85.370 39.360 89.360 ;
      RECT 40.060 85.370 40.360 87.090 ;
      RECT 41.060 85.370 41.360 87.690 ;
      RECT 30.140 86.190 30.440 107.530 ;
      RECT 26.140 86.790 26.440 106.710 ;
      RECT 1.205 86.795 1.495 86.940 ;
      RECT 1.200 86.940 1.500 125.940 ;
      RECT 31.140 87.390 31.440 107.530 ;
      RECT 38.060 87.390 38.360 89.360 ;
      RECT 29.140 87.990 29.440 107.530 ;
      RECT 37.060 87.990 37.360 89.360 ;
      RECT 50.060 87.990 50.360 104.910 ;
      RECT 40.060 88.590 40.360 89.360 ;
      RECT 41.060 88.590 41.360 89.360 ;
      RECT 49.060 88.590 49.360 106.710 ;
      RECT 36.960 89.360 37.460 89.860 ;
      RECT 37.960 89.360 38.460 89.860 ;
      RECT 38.960 89.360 39.460 89.860 ;
      RECT 39.960 89.360 40.460 89.860 ;
      RECT 40.960 89.360 41.460 89.860 ;
      RECT 37.060 89.860 37.360 100.940 ;
      RECT 38.060 89.860 38.360 97.950 ;
      RECT 39.060 89.860 39.360 112.830 ;
      RECT 41.060 89.860 41.360 98.550 ;
      RECT 88.280 94.050 88.580 102.440 ;
      RECT 87.280 94.650 87.580 102.440 ;
      RECT 89.280 100.640 89.580 102.440 ;
      RECT 87.180 102.440 87.680 102.940 ;
      RECT 88.180 102.440 88.680 102.940 ;
      RECT 89.180 102.440 89.680 102.940 ;
      RECT 90.180 102.440 90.680 102.940 ;
      RECT 87.280 102.940 87.580 105.130 ;
      RECT 88.280 102.940 88.580 105.130 ;
      RECT 89.280 102.940 89.580 105.130 ;
      RECT 32.140 103.410 32.440 107.530 ;
      RECT 45.630 103.410 45.930 107.180 ;
      RECT 33.140 104.010 33.440 107.530 ;
      RECT 44.630 104.010 44.930 107.180 ;
      RECT 93.305 104.015 93.595 104.160 ;
      RECT 93.300 104.160 93.600 124.140 ;
      RECT 34.140 104.610 34.440 107.530 ;
      RECT 43.630 104.610 43.930 107.180 ;
      RECT 42.630 105.110 42.930 107.180 ;
      RECT 87.180 105.130 87.680 105.630 ;
      RECT 88.180 105.130 88.680 105.630 ;
      RECT 89.180 105.130 89.680 105.630 ;
      RECT 90.180 105.130 90.680 105.630 ;
      RECT 27.140 105.210 27.440 107.530 ;
      RECT 35.140 105.210 35.440 107.530 ;
      RECT 87.280 105.630 87.580 107.430 ;
      RECT 88.280 105.630 88.580 112.820 ;
      RECT 89.280 105.630 89.580 113.420 ;
      RECT 28.140 105.810 28.440 107.530 ;
      RECT 1.805 105.815 2.095 105.960 ;
      RECT 1.800 105.960 2.100 122.940 ;
      RECT 36.140 106.410 36.440 107.530 ;
      RECT 41.630 106.410 41.930 107.180 ;
      RECT 41.530 107.180 42.030 107.680 ;
      RECT 42.530 107.180 43.030 107.680 ;
      RECT 43.530 107.180 44.030 107.680 ;
      RECT 44.530 107.180 45.030 107.680 ;
      RECT 45.530 107.180 46.030 107.680 ;
      RECT 27.040 107.530 27.540 108.030 ;
      RECT 28.040 107.530 28.540 108.030 ;
      RECT 29.040 107.530 29.540 108.030 ;
      RECT 30.040 107.530 30.540 108.030 ;
      RECT 31.040 107.530 31.540 108.030 ;
      RECT 32.040 107.530 32.540 108.030 ;
      RECT 33.040 107.530 33.540 108.030 ;
      RECT 34.040 107.530 34.540 108.030 ;
      RECT 35.040 107.530 35.540 108.030 ;
      RECT 36.040 107.530 36.540 108.030 ;
      RECT 42.630 107.680 42.930 113.170 ;
      RECT 43.630 107.680 43.930 109.480 ;
      RECT 44.630 107.680 44.930 114.370 ;
      RECT 45.630 107.680 45.930 114.970 ;
      RECT 27.140 108.030 27.440 116.220 ;
      RECT 28.140 108.030 28.440 119.220 ;
      RECT 29.140 108.030 29.440 117.420 ;
      RECT 30.140 108.030 30.440 119.820 ;
      RECT 31.140 108.030 31.440 109.830 ;
      RECT 32.140 108.030 32.440 118.620 ;
      RECT 33.140 108.030 33.440 118.020 ;
      RECT 34.140 108.030 34.440 111.630 ;
      RECT 35.140 108.030 35.440 116.820 ;
      RECT 86.980 114.920 87.280 121.840 ;
      RECT 86.880 121.840 87.380 122.340 ;
      RECT 86.980 122.340 87.280 125.940 ;
      RECT 90.780 122.640 91.080 129.180 ;
      RECT 71.780 123.240 72.080 134.330 ;
      RECT 52.190 123.840 52.490 126.740 ;
      RECT 81.280 123.840 81.580 150.010 ;
      RECT 49.190 124.440 49.490 126.740 ;
      RECT 53.190 124.440 53.490 126.740 ;
      RECT 62.860 124.440 63.160 128.570 ;
      RECT 66.780 124.440 68.280 131.030 ;
      RECT 69.680 124.440 71.180 149.400 ;
      RECT 45.170 126.240 45.470 153.360 ;
      RECT 50.190 126.240 50.490 126.740 ;
      RECT 48.090 126.740 48.590 127.240 ;
      RECT 49.090 126.740 49.590 127.240 ;
      RECT 50.090 126.740 50.590 127.240 ;
      RECT 51.090 126.740 51.590 127.240 ;
      RECT 52.090 126.740 52.590 127.240 ;
      RECT 53.090 126.740 53.590 127.240 ;
      RECT 54.090 126.740 54.590 127.240 ;
      RECT 48.190 127.240 48.490 129.640 ;
      RECT 49.190 127.240 49.490 133.630 ;
      RECT 50.190 127.240 50.490 130.240 ;
      RECT 51.190 127.240 51.490 128.440 ;
      RECT 52.190 127.240 52.490 134.230 ;
      RECT 53.190 127.240 53.490 129.040 ;
      RECT 90.180 129.480 91.680 153.360 ;
      RECT 57.740 131.330 59.240 153.360 ;
      RECT 71.180 134.630 72.680 149.400 ;
      RECT 64.380 154.860 65.880 183.610 ;
      RECT 79.480 154.860 80.980 183.610 ;
      RECT 75.080 162.470 76.580 203.940 ;
      RECT 90.180 162.470 91.680 203.940 ;
      RECT 70.330 188.870 70.630 193.830 ;
      RECT 85.430 188.870 85.730 193.830 ;
      RECT 64.380 193.940 65.880 206.050 ;
      RECT 79.480 193.940 80.980 206.050 ;
    LAYER Metal4 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 0.000 0.000 93.600 1.500 ;
      RECT 45.630 103.910 45.930 104.410 ;
      RECT 42.630 105.110 42.930 105.610 ;
      RECT 0.000 124.440 93.600 125.940 ;
      RECT 0.000 151.860 62.460 153.360 ;
      RECT 62.460 151.860 93.600 156.360 ;
      RECT 0.000 188.350 62.460 194.350 ;
      RECT 90.180 188.350 93.600 194.350 ;
      RECT 62.460 190.600 76.580 192.100 ;
      RECT 62.460 204.550 93.600 206.050 ;
    LAYER Metal5 ;
      RECT 43.390 103.860 46.390 106.860 ;
      RECT 42.470 105.050 43.090 105.670 ;
      RECT 62.460 145.860 93.600 156.360 ;
    LAYER TopMetal1 ;
      RECT 42.150 104.540 45.520 106.180 ;
  END
END pumrect_rectifier

END LIBRARY
