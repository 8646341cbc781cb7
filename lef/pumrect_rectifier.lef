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
  SIZE 99.400 BY 228.880 ;
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 90.180 205.380 93.600 211.380 ;
    END
  END INN
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 205.380 55.460 211.380 ;
    END
  END INP
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 62.460 138.470 93.600 145.970 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 -2.800 93.600 4.500 ;
        RECT 57.460 4.500 60.460 220.080 ;
        RECT 57.460 220.080 93.600 223.080 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -2.800 -2.800 96.400 -2.500 ;
      RECT -2.800 -2.500 -2.500 225.580 ;
      RECT 0.000 -2.500 93.600 -0.600 ;
      RECT 96.100 -2.500 96.400 225.580 ;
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
      RECT 28.320 74.280 49.100 74.580 ;
      RECT 28.320 74.580 28.620 95.600 ;
      RECT 48.800 74.580 49.100 95.600 ;
      RECT 31.480 75.580 31.740 76.780 ;
      RECT 45.680 75.580 45.940 76.780 ;
      RECT 15.320 76.120 22.580 76.420 ;
      RECT 33.960 76.180 34.220 76.780 ;
      RECT 36.890 76.180 37.150 76.780 ;
      RECT 40.270 76.180 40.530 76.780 ;
      RECT 43.200 76.180 43.460 76.780 ;
      RECT 15.320 76.420 15.620 95.600 ;
      RECT 22.280 76.420 22.580 95.600 ;
      RECT 30.970 76.780 32.250 77.040 ;
      RECT 33.450 76.780 34.730 77.040 ;
      RECT 35.870 76.780 38.170 77.040 ;
      RECT 39.250 76.780 41.550 77.040 ;
      RECT 42.690 76.780 43.970 77.040 ;
      RECT 45.170 76.780 46.450 77.040 ;
      RECT 30.540 77.270 30.800 84.790 ;
      RECT 32.420 77.270 32.680 84.790 ;
      RECT 33.020 77.270 33.280 82.390 ;
      RECT 34.900 77.270 35.160 82.990 ;
      RECT 35.500 77.270 35.760 83.590 ;
      RECT 38.280 77.270 38.540 84.190 ;
      RECT 38.880 77.270 39.140 84.190 ;
      RECT 41.660 77.270 41.920 83.590 ;
      RECT 42.260 77.270 42.520 82.990 ;
      RECT 44.140 77.270 44.400 82.390 ;
      RECT 44.740 77.270 45.000 84.790 ;
      RECT 46.620 77.270 46.880 84.790 ;
      RECT 17.580 77.420 17.840 78.020 ;
      RECT 20.060 77.420 20.320 78.020 ;
      RECT 17.070 78.020 18.350 78.280 ;
      RECT 19.550 78.020 20.830 78.280 ;
      RECT 16.640 78.510 16.900 85.710 ;
      RECT 18.520 78.510 18.780 85.110 ;
      RECT 19.120 78.510 19.380 85.710 ;
      RECT 21.000 78.510 21.260 85.110 ;
      RECT 29.640 85.390 29.900 92.910 ;
      RECT 32.420 85.390 32.680 92.910 ;
      RECT 44.740 85.390 45.000 92.910 ;
      RECT 47.520 85.390 47.780 92.910 ;
      RECT 38.280 85.990 38.540 92.910 ;
      RECT 38.880 85.990 39.140 92.910 ;
      RECT 16.640 86.310 16.900 93.510 ;
      RECT 19.120 86.310 19.380 93.510 ;
      RECT 36.400 86.590 36.660 92.910 ;
      RECT 40.760 86.590 41.020 92.910 ;
      RECT 18.520 86.910 18.780 93.510 ;
      RECT 21.000 86.910 21.260 93.510 ;
      RECT 35.800 87.190 36.060 92.910 ;
      RECT 41.360 87.190 41.620 92.910 ;
      RECT 33.020 87.790 33.280 92.910 ;
      RECT 44.140 87.790 44.400 92.910 ;
      RECT 30.010 93.140 32.310 93.400 ;
      RECT 33.390 93.140 35.690 93.400 ;
      RECT 36.830 93.140 38.110 93.400 ;
      RECT 39.310 93.140 40.590 93.400 ;
      RECT 41.730 93.140 44.030 93.400 ;
      RECT 45.110 93.140 47.410 93.400 ;
      RECT 31.030 93.400 31.290 94.600 ;
      RECT 34.410 93.400 34.670 94.000 ;
      RECT 37.340 93.400 37.600 94.000 ;
      RECT 39.820 93.400 40.080 94.000 ;
      RECT 42.750 93.400 43.010 94.000 ;
      RECT 46.130 93.400 46.390 94.600 ;
      RECT 17.070 93.740 18.350 94.000 ;
      RECT 19.550 93.740 20.830 94.000 ;
      RECT 17.580 94.000 17.840 94.600 ;
      RECT 20.060 94.000 20.320 94.600 ;
      RECT 17.300 95.500 17.600 95.600 ;
      RECT 40.060 95.500 40.360 95.600 ;
      RECT 15.320 95.600 22.580 95.900 ;
      RECT 28.320 95.600 49.100 95.900 ;
      RECT 17.300 95.900 17.600 96.000 ;
      RECT 40.060 95.900 40.360 96.000 ;
      RECT 40.060 99.990 40.360 100.090 ;
      RECT 5.120 100.090 73.300 100.390 ;
      RECT 5.120 100.390 5.420 119.570 ;
      RECT 40.060 100.390 40.360 100.490 ;
      RECT 73.000 100.390 73.300 119.870 ;
      RECT 11.630 101.390 11.890 102.590 ;
      RECT 66.530 101.390 66.790 102.590 ;
      RECT 22.610 101.990 22.870 102.590 ;
      RECT 33.590 101.990 33.850 102.590 ;
      RECT 44.570 101.990 44.830 102.590 ;
      RECT 55.550 101.990 55.810 102.590 ;
      RECT 6.870 102.590 16.650 102.850 ;
      RECT 17.850 102.590 27.630 102.850 ;
      RECT 28.830 102.590 38.610 102.850 ;
      RECT 39.810 102.590 49.590 102.850 ;
      RECT 50.790 102.590 60.570 102.850 ;
      RECT 61.770 102.590 71.550 102.850 ;
      RECT 6.440 103.080 6.700 109.680 ;
      RECT 16.820 103.080 17.080 109.680 ;
      RECT 17.420 103.080 17.680 106.680 ;
      RECT 27.800 103.080 28.060 107.280 ;
      RECT 28.400 103.080 28.660 107.280 ;
      RECT 38.780 103.080 39.040 107.880 ;
      RECT 39.380 103.080 39.640 109.080 ;
      RECT 49.760 103.080 50.020 108.480 ;
      RECT 50.360 103.080 50.620 108.480 ;
      RECT 60.740 103.080 61.000 106.680 ;
      RECT 61.340 103.080 61.600 109.680 ;
      RECT 71.720 103.080 71.980 109.680 ;
      RECT 91.080 109.680 91.380 109.780 ;
      RECT 84.990 109.780 92.230 110.080 ;
      RECT 84.990 110.080 85.290 119.570 ;
      RECT 91.080 110.080 91.380 110.180 ;
      RECT 91.930 110.080 92.230 119.570 ;
      RECT 6.440 110.280 6.700 116.880 ;
      RECT 16.820 110.280 17.080 116.880 ;
      RECT 61.340 110.280 61.600 116.880 ;
      RECT 71.720 110.280 71.980 116.880 ;
      RECT 39.380 110.880 39.640 116.880 ;
      RECT 88.230 111.080 88.490 112.540 ;
      RECT 89.710 111.080 89.970 112.540 ;
      RECT 49.760 111.480 50.020 116.880 ;
      RECT 50.360 111.480 50.620 116.880 ;
      RECT 86.750 111.680 87.010 112.540 ;
      RECT 38.780 112.080 39.040 116.880 ;
      RECT 27.800 112.680 28.060 116.880 ;
      RECT 28.400 112.680 28.660 116.880 ;
      RECT 86.310 112.770 86.570 118.570 ;
      RECT 87.190 112.770 87.450 117.370 ;
      RECT 87.790 112.770 88.050 118.570 ;
      RECT 88.670 112.770 88.930 117.970 ;
      RECT 89.270 112.770 89.530 118.570 ;
      RECT 90.150 112.770 90.410 117.970 ;
      RECT 17.420 113.280 17.680 116.880 ;
      RECT 60.740 113.280 61.000 116.880 ;
      RECT 6.870 117.110 16.650 117.370 ;
      RECT 17.850 117.110 27.630 117.370 ;
      RECT 28.830 117.110 38.610 117.370 ;
      RECT 39.810 117.110 49.590 117.370 ;
      RECT 50.790 117.110 60.570 117.370 ;
      RECT 61.770 117.110 71.550 117.370 ;
      RECT 11.630 117.370 11.890 118.570 ;
      RECT 22.610 117.370 22.870 117.970 ;
      RECT 33.590 117.370 33.850 117.970 ;
      RECT 44.570 117.370 44.830 117.970 ;
      RECT 55.550 117.370 55.810 117.970 ;
      RECT 66.530 117.370 66.790 118.570 ;
      RECT 90.280 119.470 90.580 119.570 ;
      RECT 5.120 119.570 73.000 119.870 ;
      RECT 84.990 119.570 92.230 119.870 ;
      RECT 90.280 119.870 90.580 119.970 ;
      RECT 90.280 122.160 90.580 122.260 ;
      RECT 82.030 122.260 92.230 122.560 ;
      RECT 82.030 122.560 82.330 132.050 ;
      RECT 90.280 122.560 90.580 122.660 ;
      RECT 91.930 122.560 92.230 132.350 ;
      RECT 85.270 123.560 85.530 125.020 ;
      RECT 86.750 123.560 87.010 125.020 ;
      RECT 88.230 123.560 88.490 125.020 ;
      RECT 89.710 123.560 89.970 125.020 ;
      RECT 83.790 124.160 84.050 125.020 ;
      RECT 41.630 124.210 41.930 124.310 ;
      RECT 39.980 124.310 59.680 124.610 ;
      RECT 36.140 124.560 36.440 124.660 ;
      RECT 39.980 124.610 40.280 133.600 ;
      RECT 41.630 124.610 41.930 124.710 ;
      RECT 59.380 124.610 59.680 133.900 ;
      RECT 12.430 124.660 38.090 124.960 ;
      RECT 12.430 124.960 12.730 138.450 ;
      RECT 36.140 124.960 36.440 125.060 ;
      RECT 37.790 124.960 38.090 138.750 ;
      RECT 83.350 125.250 83.610 131.050 ;
      RECT 84.230 125.250 84.490 129.850 ;
      RECT 84.830 125.250 85.090 131.050 ;
      RECT 85.710 125.250 85.970 130.450 ;
      RECT 86.310 125.250 86.570 131.050 ;
      RECT 87.190 125.250 87.450 130.450 ;
      RECT 87.790 125.250 88.050 131.050 ;
      RECT 88.670 125.250 88.930 130.450 ;
      RECT 89.270 125.250 89.530 131.050 ;
      RECT 90.150 125.250 90.410 130.450 ;
      RECT 57.660 125.610 57.920 128.870 ;
      RECT 16.940 125.960 17.200 130.160 ;
      RECT 51.430 126.210 51.690 128.610 ;
      RECT 23.920 126.560 24.180 130.160 ;
      RECT 45.200 126.810 45.460 128.870 ;
      RECT 28.150 127.160 28.410 130.420 ;
      RECT 43.720 127.410 43.980 128.870 ;
      RECT 29.630 127.760 29.890 130.420 ;
      RECT 42.240 128.010 42.500 128.870 ;
      RECT 31.860 128.360 32.120 130.160 ;
      RECT 46.670 128.610 56.450 128.870 ;
      RECT 34.090 128.960 34.350 130.420 ;
      RECT 41.800 129.100 42.060 130.200 ;
      RECT 42.680 129.100 42.940 130.800 ;
      RECT 43.280 129.100 43.540 132.600 ;
      RECT 44.160 129.100 44.420 131.400 ;
      RECT 44.760 129.100 45.020 132.600 ;
      RECT 45.640 129.100 45.900 132.000 ;
      RECT 46.240 129.100 46.500 130.800 ;
      RECT 56.620 129.100 56.880 132.600 ;
      RECT 57.220 129.100 57.480 132.600 ;
      RECT 58.100 129.100 58.360 132.600 ;
      RECT 35.570 129.560 35.830 130.420 ;
      RECT 14.220 130.160 19.920 130.420 ;
      RECT 21.200 130.160 26.900 130.420 ;
      RECT 31.010 130.160 32.970 130.420 ;
      RECT 13.750 130.650 14.010 137.450 ;
      RECT 20.130 130.650 20.390 137.450 ;
      RECT 20.730 130.650 20.990 136.850 ;
      RECT 27.110 130.650 27.370 136.250 ;
      RECT 27.710 130.650 27.970 136.850 ;
      RECT 28.590 130.650 28.850 136.250 ;
      RECT 29.190 130.650 29.450 135.650 ;
      RECT 30.070 130.650 30.330 134.450 ;
      RECT 30.670 130.650 30.930 134.450 ;
      RECT 33.050 130.650 33.310 133.850 ;
      RECT 33.650 130.650 33.910 135.050 ;
      RECT 34.530 130.650 34.790 134.450 ;
      RECT 35.130 130.650 35.390 133.850 ;
      RECT 36.010 130.650 36.270 133.250 ;
      RECT 86.980 131.950 87.280 132.050 ;
      RECT 82.030 132.050 91.930 132.350 ;
      RECT 86.980 132.350 87.280 132.450 ;
      RECT 39.980 133.600 59.380 133.900 ;
      RECT 12.430 138.450 37.790 138.750 ;
      RECT 54.190 143.770 54.490 143.870 ;
      RECT 46.540 143.870 92.980 144.170 ;
      RECT 46.540 144.170 46.840 152.260 ;
      RECT 54.190 144.170 54.490 144.270 ;
      RECT 55.840 144.170 56.140 152.560 ;
      RECT 56.440 144.170 56.740 152.250 ;
      RECT 69.280 144.170 69.580 152.550 ;
      RECT 69.880 144.170 70.180 167.970 ;
      RECT 92.680 144.170 92.980 167.970 ;
      RECT 52.340 145.170 52.600 149.570 ;
      RECT 58.930 145.220 67.090 145.480 ;
      RECT 72.440 145.220 90.420 145.480 ;
      RECT 58.930 145.480 59.190 150.940 ;
      RECT 66.830 145.480 67.090 151.200 ;
      RECT 72.440 145.480 72.700 155.940 ;
      RECT 90.160 145.480 90.420 166.660 ;
      RECT 59.490 145.710 59.890 150.710 ;
      RECT 60.320 145.710 60.720 150.710 ;
      RECT 61.150 145.710 61.550 150.710 ;
      RECT 61.980 145.710 62.380 150.710 ;
      RECT 62.810 145.710 63.210 150.710 ;
      RECT 63.640 145.710 64.040 150.710 ;
      RECT 64.470 145.710 64.870 150.710 ;
      RECT 65.300 145.710 65.700 150.710 ;
      RECT 66.130 145.710 66.530 150.710 ;
      RECT 73.000 145.710 73.260 155.710 ;
      RECT 73.830 145.710 74.090 155.710 ;
      RECT 74.660 145.710 74.920 155.710 ;
      RECT 75.490 145.710 75.750 155.710 ;
      RECT 76.320 145.710 76.580 155.710 ;
      RECT 77.150 145.710 77.410 155.710 ;
      RECT 77.980 145.710 78.240 155.710 ;
      RECT 78.810 145.710 79.070 155.710 ;
      RECT 79.640 145.710 79.900 155.710 ;
      RECT 80.470 145.710 80.730 155.710 ;
      RECT 81.300 145.710 81.560 155.710 ;
      RECT 82.130 145.710 82.390 155.710 ;
      RECT 82.960 145.710 83.220 155.710 ;
      RECT 83.790 145.710 84.050 155.710 ;
      RECT 84.620 145.710 84.880 155.710 ;
      RECT 85.450 145.710 85.710 155.710 ;
      RECT 86.280 145.710 86.540 155.710 ;
      RECT 87.110 145.710 87.370 155.710 ;
      RECT 87.940 145.710 88.200 155.710 ;
      RECT 88.770 145.710 89.030 155.710 ;
      RECT 89.600 145.710 89.860 155.710 ;
      RECT 51.510 145.770 51.770 149.570 ;
      RECT 50.910 146.370 51.170 149.570 ;
      RECT 50.080 146.970 50.340 149.570 ;
      RECT 50.495 149.800 50.755 150.660 ;
      RECT 51.925 149.800 52.185 151.260 ;
      RECT 58.930 150.940 66.830 151.200 ;
      RECT 56.440 152.250 69.280 152.550 ;
      RECT 46.540 152.260 55.840 152.560 ;
      RECT 72.440 155.940 90.160 156.200 ;
      RECT 72.440 156.200 72.700 166.660 ;
      RECT 73.000 156.430 73.260 166.430 ;
      RECT 73.830 156.430 74.090 166.430 ;
      RECT 74.660 156.430 74.920 166.430 ;
      RECT 75.490 156.430 75.750 166.430 ;
      RECT 76.320 156.430 76.580 166.430 ;
      RECT 77.150 156.430 77.410 166.430 ;
      RECT 77.980 156.430 78.240 166.430 ;
      RECT 78.810 156.430 79.070 166.430 ;
      RECT 79.640 156.430 79.900 166.430 ;
      RECT 80.470 156.430 80.730 166.430 ;
      RECT 81.300 156.430 81.560 166.430 ;
      RECT 82.130 156.430 82.390 166.430 ;
      RECT 82.960 156.430 83.220 166.430 ;
      RECT 83.790 156.430 84.050 166.430 ;
      RECT 84.620 156.430 84.880 166.430 ;
      RECT 85.450 156.430 85.710 166.430 ;
      RECT 86.280 156.430 86.540 166.430 ;
      RECT 87.110 156.430 87.370 166.430 ;
      RECT 87.940 156.430 88.200 166.430 ;
      RECT 88.770 156.430 89.030 166.430 ;
      RECT 89.600 156.430 89.860 166.430 ;
      RECT 72.440 166.660 90.420 166.920 ;
      RECT 69.880 167.970 92.980 168.270 ;
      RECT 63.080 172.510 77.880 172.810 ;
      RECT 78.180 172.510 92.980 172.810 ;
      RECT 63.080 172.810 63.380 207.330 ;
      RECT 77.580 172.810 77.880 207.330 ;
      RECT 78.180 172.810 78.480 207.330 ;
      RECT 92.680 172.810 92.980 207.330 ;
      RECT 65.640 173.860 75.320 174.120 ;
      RECT 80.740 173.860 90.420 174.120 ;
      RECT 65.640 174.120 65.900 184.580 ;
      RECT 75.060 174.120 75.320 206.020 ;
      RECT 80.740 174.120 81.000 184.580 ;
      RECT 90.160 174.120 90.420 206.020 ;
      RECT 66.200 174.350 66.460 184.350 ;
      RECT 67.030 174.350 67.290 184.350 ;
      RECT 67.860 174.350 68.120 184.350 ;
      RECT 68.690 174.350 68.950 184.350 ;
      RECT 69.520 174.350 69.780 184.350 ;
      RECT 70.350 174.350 70.610 184.350 ;
      RECT 71.180 174.350 71.440 184.350 ;
      RECT 72.010 174.350 72.270 184.350 ;
      RECT 72.840 174.350 73.100 184.350 ;
      RECT 73.670 174.350 73.930 184.350 ;
      RECT 74.500 174.350 74.760 184.350 ;
      RECT 81.300 174.350 81.560 184.350 ;
      RECT 82.130 174.350 82.390 184.350 ;
      RECT 82.960 174.350 83.220 184.350 ;
      RECT 83.790 174.350 84.050 184.350 ;
      RECT 84.620 174.350 84.880 184.350 ;
      RECT 85.450 174.350 85.710 184.350 ;
      RECT 86.280 174.350 86.540 184.350 ;
      RECT 87.110 174.350 87.370 184.350 ;
      RECT 87.940 174.350 88.200 184.350 ;
      RECT 88.770 174.350 89.030 184.350 ;
      RECT 89.600 174.350 89.860 184.350 ;
      RECT 65.640 184.580 75.060 184.840 ;
      RECT 80.740 184.580 90.160 184.840 ;
      RECT 65.640 184.840 65.900 195.300 ;
      RECT 80.740 184.840 81.000 195.300 ;
      RECT 66.200 185.070 66.460 195.070 ;
      RECT 67.030 185.070 67.290 195.070 ;
      RECT 67.860 185.070 68.120 195.070 ;
      RECT 68.690 185.070 68.950 195.070 ;
      RECT 69.520 185.070 69.780 195.070 ;
      RECT 70.350 185.070 70.610 195.070 ;
      RECT 71.180 185.070 71.440 195.070 ;
      RECT 72.010 185.070 72.270 195.070 ;
      RECT 72.840 185.070 73.100 195.070 ;
      RECT 73.670 185.070 73.930 195.070 ;
      RECT 74.500 185.070 74.760 195.070 ;
      RECT 81.300 185.070 81.560 195.070 ;
      RECT 82.130 185.070 82.390 195.070 ;
      RECT 82.960 185.070 83.220 195.070 ;
      RECT 83.790 185.070 84.050 195.070 ;
      RECT 84.620 185.070 84.880 195.070 ;
      RECT 85.450 185.070 85.710 195.070 ;
      RECT 86.280 185.070 86.540 195.070 ;
      RECT 87.110 185.070 87.370 195.070 ;
      RECT 87.940 185.070 88.200 195.070 ;
      RECT 88.770 185.070 89.030 195.070 ;
      RECT 89.600 185.070 89.860 195.070 ;
      RECT 65.640 195.300 75.060 195.560 ;
      RECT 80.740 195.300 90.160 195.560 ;
      RECT 65.640 195.560 65.900 206.020 ;
      RECT 80.740 195.560 81.000 206.020 ;
      RECT 66.200 195.790 66.460 205.790 ;
      RECT 67.030 195.790 67.290 205.790 ;
      RECT 67.860 195.790 68.120 205.790 ;
      RECT 68.690 195.790 68.950 205.790 ;
      RECT 69.520 195.790 69.780 205.790 ;
      RECT 70.350 195.790 70.610 205.790 ;
      RECT 71.180 195.790 71.440 205.790 ;
      RECT 72.010 195.790 72.270 205.790 ;
      RECT 72.840 195.790 73.100 205.790 ;
      RECT 73.670 195.790 73.930 205.790 ;
      RECT 74.500 195.790 74.760 205.790 ;
      RECT 81.300 195.790 81.560 205.790 ;
      RECT 82.130 195.790 82.390 205.790 ;
      RECT 82.960 195.790 83.220 205.790 ;
      RECT 83.790 195.790 84.050 205.790 ;
      RECT 84.620 195.790 84.880 205.790 ;
      RECT 85.450 195.790 85.710 205.790 ;
      RECT 86.280 195.790 86.540 205.790 ;
      RECT 87.110 195.790 87.370 205.790 ;
      RECT 87.940 195.790 88.200 205.790 ;
      RECT 88.770 195.790 89.030 205.790 ;
      RECT 89.600 195.790 89.860 205.790 ;
      RECT 65.640 206.020 75.320 206.280 ;
      RECT 80.740 206.020 90.420 206.280 ;
      RECT 63.080 207.330 77.880 207.630 ;
      RECT 78.180 207.330 92.980 207.630 ;
      RECT 63.080 209.130 77.880 209.430 ;
      RECT 78.180 209.130 92.980 209.430 ;
      RECT 63.080 209.430 63.380 222.510 ;
      RECT 77.580 209.430 77.880 222.810 ;
      RECT 78.180 209.430 78.480 222.510 ;
      RECT 92.680 209.430 92.980 222.810 ;
      RECT 65.615 210.480 75.345 210.740 ;
      RECT 80.715 210.480 90.445 210.740 ;
      RECT 65.615 210.740 65.875 221.200 ;
      RECT 75.085 210.740 75.345 221.200 ;
      RECT 80.715 210.740 80.975 221.200 ;
      RECT 90.185 210.740 90.445 221.200 ;
      RECT 66.175 210.970 66.485 220.970 ;
      RECT 67.005 210.970 67.315 220.970 ;
      RECT 67.835 210.970 68.145 220.970 ;
      RECT 68.665 210.970 68.975 220.970 ;
      RECT 69.495 210.970 69.805 220.970 ;
      RECT 70.325 210.970 70.635 220.970 ;
      RECT 71.155 210.970 71.465 220.970 ;
      RECT 71.985 210.970 72.295 220.970 ;
      RECT 72.815 210.970 73.125 220.970 ;
      RECT 73.645 210.970 73.955 220.970 ;
      RECT 74.475 210.970 74.785 220.970 ;
      RECT 81.275 210.970 81.585 220.970 ;
      RECT 82.105 210.970 82.415 220.970 ;
      RECT 82.935 210.970 83.245 220.970 ;
      RECT 83.765 210.970 84.075 220.970 ;
      RECT 84.595 210.970 84.905 220.970 ;
      RECT 85.425 210.970 85.735 220.970 ;
      RECT 86.255 210.970 86.565 220.970 ;
      RECT 87.085 210.970 87.395 220.970 ;
      RECT 87.915 210.970 88.225 220.970 ;
      RECT 88.745 210.970 89.055 220.970 ;
      RECT 89.575 210.970 89.885 220.970 ;
      RECT 65.615 221.200 75.345 221.460 ;
      RECT 80.715 221.200 90.445 221.460 ;
      RECT 63.080 222.510 77.580 222.810 ;
      RECT 78.180 222.510 92.680 222.810 ;
      RECT -2.800 225.580 96.400 225.880 ;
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
      RECT 28.320 75.580 49.100 75.880 ;
      RECT 33.940 76.180 43.480 76.480 ;
      RECT 17.560 77.420 20.600 77.720 ;
      RECT 33.000 82.090 44.420 82.390 ;
      RECT 34.880 82.690 42.540 82.990 ;
      RECT 35.480 83.290 41.940 83.590 ;
      RECT 38.260 83.890 39.360 84.190 ;
      RECT 28.320 84.490 49.100 84.790 ;
      RECT 18.500 84.810 21.280 85.110 ;
      RECT 28.320 85.390 49.100 85.690 ;
      RECT 16.620 85.410 19.400 85.710 ;
      RECT 37.060 85.990 39.160 86.290 ;
      RECT 16.620 86.310 19.400 86.610 ;
      RECT 36.060 86.590 41.040 86.890 ;
      RECT 18.500 86.910 21.280 87.210 ;
      RECT 35.780 87.190 41.640 87.490 ;
      RECT 33.000 87.790 44.420 88.090 ;
      RECT 34.390 93.700 43.030 94.000 ;
      RECT 17.560 94.300 20.600 94.600 ;
      RECT 28.320 94.300 49.100 94.600 ;
      RECT 17.300 95.500 17.600 96.000 ;
      RECT 40.060 95.500 40.360 96.000 ;
      RECT 30.140 96.820 38.360 97.120 ;
      RECT 1.350 97.420 40.360 97.720 ;
      RECT 1.205 97.425 1.350 97.715 ;
      RECT 20.300 98.020 41.360 98.320 ;
      RECT 4.250 98.620 36.360 98.920 ;
      RECT 37.060 98.620 90.630 98.920 ;
      RECT 4.105 98.625 4.250 98.915 ;
      RECT 90.630 98.625 90.775 98.915 ;
      RECT 40.060 99.220 91.230 99.520 ;
      RECT 91.230 99.225 91.375 99.515 ;
      RECT 40.060 99.990 40.360 100.490 ;
      RECT 5.120 101.390 73.300 101.690 ;
      RECT 22.590 101.990 55.830 102.290 ;
      RECT 17.400 106.380 61.020 106.680 ;
      RECT 27.780 106.980 28.680 107.280 ;
      RECT 38.760 107.580 39.360 107.880 ;
      RECT 49.740 108.180 50.640 108.480 ;
      RECT 38.060 108.780 39.660 109.080 ;
      RECT 5.120 109.380 73.300 109.680 ;
      RECT 91.080 109.680 91.380 110.180 ;
      RECT 5.120 110.280 73.300 110.580 ;
      RECT 39.060 110.880 39.660 111.180 ;
      RECT 88.210 111.080 89.990 111.380 ;
      RECT 49.740 111.480 50.640 111.780 ;
      RECT 86.730 111.680 87.580 111.980 ;
      RECT 38.060 112.080 39.060 112.380 ;
      RECT 27.780 112.680 28.680 112.980 ;
      RECT 17.400 113.280 61.020 113.580 ;
      RECT 87.170 117.070 88.580 117.370 ;
      RECT 22.590 117.670 55.830 117.970 ;
      RECT 88.650 117.670 90.430 117.970 ;
      RECT 5.120 118.270 73.300 118.570 ;
      RECT 84.990 118.270 92.230 118.570 ;
      RECT 90.280 119.470 90.580 119.970 ;
      RECT 32.140 120.440 87.730 120.740 ;
      RECT 33.140 121.040 44.930 121.340 ;
      RECT 89.130 121.040 93.450 121.340 ;
      RECT 93.450 121.045 93.595 121.335 ;
      RECT 3.650 121.640 34.590 121.940 ;
      RECT 43.630 121.640 50.360 121.940 ;
      RECT 3.505 121.645 3.650 121.935 ;
      RECT 90.280 122.160 90.580 122.660 ;
      RECT 18.300 122.240 27.440 122.540 ;
      RECT 35.140 122.240 42.930 122.540 ;
      RECT 1.950 122.840 28.590 123.140 ;
      RECT 1.805 122.845 1.950 123.135 ;
      RECT 26.140 123.440 36.440 123.740 ;
      RECT 41.630 123.440 49.360 123.740 ;
      RECT 85.250 123.560 89.990 123.860 ;
      RECT 83.770 124.160 87.580 124.460 ;
      RECT 41.630 124.210 41.930 124.710 ;
      RECT 36.140 124.560 36.440 125.060 ;
      RECT 39.980 125.610 59.680 125.910 ;
      RECT 12.430 125.960 38.090 126.260 ;
      RECT 43.630 126.210 51.710 126.510 ;
      RECT 23.900 126.560 31.440 126.860 ;
      RECT 44.630 126.810 45.480 127.110 ;
      RECT 28.130 127.160 32.440 127.460 ;
      RECT 42.630 127.410 44.000 127.710 ;
      RECT 29.610 127.760 33.440 128.060 ;
      RECT 39.210 128.010 42.670 128.310 ;
      RECT 39.065 128.015 39.210 128.305 ;
      RECT 31.840 128.360 34.440 128.660 ;
      RECT 34.070 128.960 35.440 129.260 ;
      RECT 84.210 129.550 88.580 129.850 ;
      RECT 35.400 129.560 39.210 129.860 ;
      RECT 39.210 129.565 39.355 129.855 ;
      RECT 41.780 129.900 42.930 130.200 ;
      RECT 85.690 130.150 90.430 130.450 ;
      RECT 42.660 130.500 46.520 130.800 ;
      RECT 82.030 130.750 92.230 131.050 ;
      RECT 44.140 131.100 44.930 131.400 ;
      RECT 45.475 131.700 46.075 132.000 ;
      RECT 86.980 131.950 87.280 132.450 ;
      RECT 39.980 132.300 59.680 132.600 ;
      RECT 27.140 132.950 36.290 133.250 ;
      RECT 33.030 133.550 35.440 133.850 ;
      RECT 29.140 134.150 34.810 134.450 ;
      RECT 33.140 134.750 33.930 135.050 ;
      RECT 29.170 135.350 32.440 135.650 ;
      RECT 27.090 135.950 28.870 136.250 ;
      RECT 20.710 136.550 30.440 136.850 ;
      RECT 12.430 137.150 38.090 137.450 ;
      RECT 1.800 139.670 91.080 139.970 ;
      RECT 0.600 140.270 72.080 140.570 ;
      RECT 0.000 140.870 52.490 141.170 ;
      RECT 81.280 140.870 93.600 141.170 ;
      RECT 45.170 143.270 50.490 143.570 ;
      RECT 54.190 143.770 54.490 144.270 ;
      RECT 48.190 143.870 54.190 144.170 ;
      RECT 51.190 145.170 52.620 145.470 ;
      RECT 62.635 145.250 63.385 145.450 ;
      RECT 81.055 145.250 81.805 145.450 ;
      RECT 59.540 145.710 68.280 148.060 ;
      RECT 72.980 145.710 91.680 150.560 ;
      RECT 51.490 145.770 53.490 146.070 ;
      RECT 48.190 146.370 51.190 146.670 ;
      RECT 49.975 146.970 50.575 147.270 ;
      RECT 57.740 148.360 66.480 150.710 ;
      RECT 49.190 150.360 50.775 150.660 ;
      RECT 90.180 150.560 91.680 161.280 ;
      RECT 71.180 150.860 72.680 161.580 ;
      RECT 72.680 150.860 89.880 155.710 ;
      RECT 51.895 150.960 52.500 151.260 ;
      RECT 72.980 156.430 90.180 161.280 ;
      RECT 71.180 161.580 89.880 166.430 ;
      RECT 81.055 166.690 81.805 166.890 ;
      RECT 64.380 172.510 65.880 172.810 ;
      RECT 79.480 172.510 80.980 172.810 ;
      RECT 64.380 174.350 65.880 195.790 ;
      RECT 65.880 174.350 74.780 179.200 ;
      RECT 79.480 174.350 80.980 195.790 ;
      RECT 80.980 174.350 89.880 179.200 ;
      RECT 66.180 179.500 76.580 184.350 ;
      RECT 81.280 179.500 91.680 184.350 ;
      RECT 75.080 184.350 76.580 205.790 ;
      RECT 90.180 184.350 91.680 205.790 ;
      RECT 65.880 185.070 74.780 189.920 ;
      RECT 80.980 185.070 89.880 189.920 ;
      RECT 66.180 190.220 75.080 195.070 ;
      RECT 81.280 190.220 90.180 195.070 ;
      RECT 64.380 195.790 74.780 200.640 ;
      RECT 79.480 195.790 89.880 200.640 ;
      RECT 66.180 200.940 75.080 205.790 ;
      RECT 81.280 200.940 90.180 205.790 ;
      RECT 70.105 206.050 70.855 206.250 ;
      RECT 85.205 206.050 85.955 206.250 ;
      RECT 75.680 207.930 85.730 208.230 ;
      RECT 70.330 208.530 91.080 208.830 ;
      RECT 70.105 210.510 70.855 210.710 ;
      RECT 85.205 210.510 85.955 210.710 ;
      RECT 64.380 210.970 74.780 215.820 ;
      RECT 79.480 210.970 89.880 215.820 ;
      RECT 66.180 216.120 76.580 220.970 ;
      RECT 81.280 216.120 91.680 220.970 ;
      RECT 64.380 222.510 65.880 222.810 ;
      RECT 79.480 222.510 80.980 222.810 ;
    LAYER Metal3 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 0.000 0.000 0.300 141.170 ;
      RECT 4.850 0.000 6.350 1.500 ;
      RECT 47.365 0.000 48.865 1.500 ;
      RECT 89.880 0.000 91.380 1.500 ;
      RECT 91.085 2.155 91.375 2.300 ;
      RECT 91.080 2.300 91.380 110.180 ;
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
      RECT 3.505 57.455 3.795 121.935 ;
      RECT 90.485 57.455 90.775 98.915 ;
      RECT 3.500 57.600 3.505 121.790 ;
      RECT 3.795 57.600 3.800 121.790 ;
      RECT 90.480 57.600 90.485 98.770 ;
      RECT 90.775 57.600 90.780 98.770 ;
      RECT 83.710 58.570 84.210 59.070 ;
      RECT 84.710 58.570 85.210 59.070 ;
      RECT 85.710 58.570 86.210 59.070 ;
      RECT 86.710 58.570 87.210 59.070 ;
      RECT 84.810 59.070 85.110 65.060 ;
      RECT 85.810 59.070 86.110 64.460 ;
      RECT 86.810 59.070 87.110 63.860 ;
      RECT 0.605 67.015 0.895 67.160 ;
      RECT 4.105 67.015 4.395 98.915 ;
      RECT 0.600 67.160 0.900 140.570 ;
      RECT 4.100 67.160 4.105 98.770 ;
      RECT 4.395 67.160 4.400 98.770 ;
      RECT 41.060 76.180 41.360 95.500 ;
      RECT 20.300 77.420 20.600 95.500 ;
      RECT 36.060 82.090 36.360 95.500 ;
      RECT 37.060 82.690 37.360 95.500 ;
      RECT 38.060 83.290 38.360 95.500 ;
      RECT 39.060 83.890 39.360 95.500 ;
      RECT 19.300 84.810 19.600 95.500 ;
      RECT 18.300 85.410 18.600 95.500 ;
      RECT 17.200 95.500 17.700 96.000 ;
      RECT 18.200 95.500 18.700 96.000 ;
      RECT 19.200 95.500 19.700 96.000 ;
      RECT 20.200 95.500 20.700 96.000 ;
      RECT 35.960 95.500 36.460 96.000 ;
      RECT 36.960 95.500 37.460 96.000 ;
      RECT 37.960 95.500 38.460 96.000 ;
      RECT 38.960 95.500 39.460 96.000 ;
      RECT 39.960 95.500 40.460 96.000 ;
      RECT 40.960 95.500 41.460 96.000 ;
      RECT 17.300 96.000 17.600 97.720 ;
      RECT 18.300 96.000 18.600 122.540 ;
      RECT 19.300 96.000 19.600 98.920 ;
      RECT 20.300 96.000 20.600 98.320 ;
      RECT 36.060 96.000 36.360 98.920 ;
      RECT 37.060 96.000 37.360 98.320 ;
      RECT 38.060 96.000 38.360 97.120 ;
      RECT 39.060 96.000 39.360 99.990 ;
      RECT 40.060 96.000 40.360 97.720 ;
      RECT 41.060 96.000 41.360 98.320 ;
      RECT 30.140 96.820 30.440 124.560 ;
      RECT 26.140 97.420 26.440 123.740 ;
      RECT 1.205 97.425 1.495 97.570 ;
      RECT 1.200 97.570 1.500 142.970 ;
      RECT 31.140 98.020 31.440 124.560 ;
      RECT 38.060 98.020 38.360 99.990 ;
      RECT 29.140 98.620 29.440 124.560 ;
      RECT 37.060 98.620 37.360 99.990 ;
      RECT 50.060 98.620 50.360 121.940 ;
      RECT 40.060 99.220 40.360 99.990 ;
      RECT 41.060 99.220 41.360 99.990 ;
      RECT 49.060 99.220 49.360 123.740 ;
      RECT 36.960 99.990 37.460 100.490 ;
      RECT 37.960 99.990 38.460 100.490 ;
      RECT 38.960 99.990 39.460 100.490 ;
      RECT 39.960 99.990 40.460 100.490 ;
      RECT 40.960 99.990 41.460 100.490 ;
      RECT 37.060 100.490 37.360 117.970 ;
      RECT 38.060 100.490 38.360 112.380 ;
      RECT 39.060 100.490 39.360 129.860 ;
      RECT 41.060 100.490 41.360 113.580 ;
      RECT 88.280 111.080 88.580 119.470 ;
      RECT 87.280 111.680 87.580 119.470 ;
      RECT 89.280 117.670 89.580 119.470 ;
      RECT 87.180 119.470 87.680 119.970 ;
      RECT 88.180 119.470 88.680 119.970 ;
      RECT 89.180 119.470 89.680 119.970 ;
      RECT 90.180 119.470 90.680 119.970 ;
      RECT 87.280 119.970 87.580 122.160 ;
      RECT 88.280 119.970 88.580 122.160 ;
      RECT 89.280 119.970 89.580 122.160 ;
      RECT 32.140 120.440 32.440 124.560 ;
      RECT 45.630 120.440 45.930 124.210 ;
      RECT 33.140 121.040 33.440 124.560 ;
      RECT 44.630 121.040 44.930 124.210 ;
      RECT 93.305 121.045 93.595 121.190 ;
      RECT 93.300 121.190 93.600 141.170 ;
      RECT 34.140 121.640 34.440 124.560 ;
      RECT 43.630 121.640 43.930 124.210 ;
      RECT 42.630 122.140 42.930 124.210 ;
      RECT 87.180 122.160 87.680 122.660 ;
      RECT 88.180 122.160 88.680 122.660 ;
      RECT 89.180 122.160 89.680 122.660 ;
      RECT 90.180 122.160 90.680 122.660 ;
      RECT 27.140 122.240 27.440 124.560 ;
      RECT 35.140 122.240 35.440 124.560 ;
      RECT 87.280 122.660 87.580 124.460 ;
      RECT 88.280 122.660 88.580 129.850 ;
      RECT 89.280 122.660 89.580 130.450 ;
      RECT 28.140 122.840 28.440 124.560 ;
      RECT 1.805 122.845 2.095 122.990 ;
      RECT 1.800 122.990 2.100 139.970 ;
      RECT 36.140 123.440 36.440 124.560 ;
      RECT 41.630 123.440 41.930 124.210 ;
      RECT 41.530 124.210 42.030 124.710 ;
      RECT 42.530 124.210 43.030 124.710 ;
      RECT 43.530 124.210 44.030 124.710 ;
      RECT 44.530 124.210 45.030 124.710 ;
      RECT 45.530 124.210 46.030 124.710 ;
      RECT 27.040 124.560 27.540 125.060 ;
      RECT 28.040 124.560 28.540 125.060 ;
      RECT 29.040 124.560 29.540 125.060 ;
      RECT 30.040 124.560 30.540 125.060 ;
      RECT 31.040 124.560 31.540 125.060 ;
      RECT 32.040 124.560 32.540 125.060 ;
      RECT 33.040 124.560 33.540 125.060 ;
      RECT 34.040 124.560 34.540 125.060 ;
      RECT 35.040 124.560 35.540 125.060 ;
      RECT 36.040 124.560 36.540 125.060 ;
      RECT 42.630 124.710 42.930 130.200 ;
      RECT 43.630 124.710 43.930 126.510 ;
      RECT 44.630 124.710 44.930 131.400 ;
      RECT 45.630 124.710 45.930 132.000 ;
      RECT 27.140 125.060 27.440 133.250 ;
      RECT 28.140 125.060 28.440 136.250 ;
      RECT 29.140 125.060 29.440 134.450 ;
      RECT 30.140 125.060 30.440 136.850 ;
      RECT 31.140 125.060 31.440 126.860 ;
      RECT 32.140 125.060 32.440 135.650 ;
      RECT 33.140 125.060 33.440 135.050 ;
      RECT 34.140 125.060 34.440 128.660 ;
      RECT 35.140 125.060 35.440 133.850 ;
      RECT 86.980 131.950 87.280 138.870 ;
      RECT 86.880 138.870 87.380 139.370 ;
      RECT 86.980 139.370 87.280 142.970 ;
      RECT 90.780 139.670 91.080 146.210 ;
      RECT 71.780 140.270 72.080 151.360 ;
      RECT 52.190 140.870 52.490 143.770 ;
      RECT 81.280 140.870 81.580 167.040 ;
      RECT 49.190 141.470 49.490 143.770 ;
      RECT 53.190 141.470 53.490 143.770 ;
      RECT 62.860 141.470 63.160 145.600 ;
      RECT 66.780 141.470 68.280 148.060 ;
      RECT 69.680 141.470 71.180 166.430 ;
      RECT 45.170 143.270 45.470 170.390 ;
      RECT 50.190 143.270 50.490 143.770 ;
      RECT 48.090 143.770 48.590 144.270 ;
      RECT 49.090 143.770 49.590 144.270 ;
      RECT 50.090 143.770 50.590 144.270 ;
      RECT 51.090 143.770 51.590 144.270 ;
      RECT 52.090 143.770 52.590 144.270 ;
      RECT 53.090 143.770 53.590 144.270 ;
      RECT 54.090 143.770 54.590 144.270 ;
      RECT 48.190 144.270 48.490 146.670 ;
      RECT 49.190 144.270 49.490 150.660 ;
      RECT 50.190 144.270 50.490 147.270 ;
      RECT 51.190 144.270 51.490 145.470 ;
      RECT 52.190 144.270 52.490 151.260 ;
      RECT 53.190 144.270 53.490 146.070 ;
      RECT 90.180 146.510 91.680 170.390 ;
      RECT 57.740 148.360 59.240 170.390 ;
      RECT 71.180 151.660 72.680 166.430 ;
      RECT 64.380 171.890 65.880 200.640 ;
      RECT 79.480 171.890 80.980 200.640 ;
      RECT 75.080 179.500 76.580 220.970 ;
      RECT 90.180 179.500 91.680 220.970 ;
      RECT 70.330 205.900 70.630 210.860 ;
      RECT 85.430 205.900 85.730 210.860 ;
      RECT 64.380 210.970 65.880 223.080 ;
      RECT 79.480 210.970 80.980 223.080 ;
    LAYER Metal4 ;
      RECT 0.000 -2.800 93.600 -0.600 ;
      RECT 0.000 0.000 93.600 1.500 ;
      RECT 45.630 120.940 45.930 121.440 ;
      RECT 42.630 122.140 42.930 122.640 ;
      RECT 0.000 141.470 93.600 142.970 ;
      RECT 0.000 168.890 62.460 170.390 ;
      RECT 62.460 168.890 93.600 173.390 ;
      RECT 0.000 205.380 62.460 211.380 ;
      RECT 90.180 205.380 93.600 211.380 ;
      RECT 62.460 207.630 76.580 209.130 ;
      RECT 62.460 221.580 93.600 223.080 ;
    LAYER Metal5 ;
      RECT 43.390 120.890 46.390 123.890 ;
      RECT 42.470 122.080 43.090 122.700 ;
      RECT 62.460 162.890 93.600 173.390 ;
    LAYER TopMetal1 ;
      RECT 42.150 121.570 45.520 123.210 ;
  END
END pumrect_rectifier

END LIBRARY
