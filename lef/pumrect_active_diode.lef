VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_active_diode
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pumrect_active_diode ;
  SIZE 93.000 BY 153.360 ;
  PIN NVC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 151.860 93.000 153.360 ;
    END
  END NVC
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 124.440 93.000 125.940 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 93.000 1.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.830 2.500 78.550 2.800 ;
      RECT 78.550 2.500 78.850 46.020 ;
      RECT 14.830 2.800 15.130 46.020 ;
      RECT 16.350 3.980 17.490 4.280 ;
      RECT 17.710 3.980 18.850 4.280 ;
      RECT 19.070 3.980 20.210 4.280 ;
      RECT 20.430 3.980 21.570 4.280 ;
      RECT 21.790 3.980 22.930 4.280 ;
      RECT 23.150 3.980 24.290 4.280 ;
      RECT 24.510 3.980 25.650 4.280 ;
      RECT 25.870 3.980 27.010 4.280 ;
      RECT 27.230 3.980 28.370 4.280 ;
      RECT 28.590 3.980 29.730 4.280 ;
      RECT 29.950 3.980 31.090 4.280 ;
      RECT 31.310 3.980 32.450 4.280 ;
      RECT 32.670 3.980 33.810 4.280 ;
      RECT 34.030 3.980 35.170 4.280 ;
      RECT 35.390 3.980 36.530 4.280 ;
      RECT 36.750 3.980 37.890 4.280 ;
      RECT 38.110 3.980 39.250 4.280 ;
      RECT 39.470 3.980 40.610 4.280 ;
      RECT 40.830 3.980 41.970 4.280 ;
      RECT 42.190 3.980 43.330 4.280 ;
      RECT 43.550 3.980 44.690 4.280 ;
      RECT 44.910 3.980 46.050 4.280 ;
      RECT 46.270 3.980 47.410 4.280 ;
      RECT 47.630 3.980 48.770 4.280 ;
      RECT 48.990 3.980 50.130 4.280 ;
      RECT 50.350 3.980 51.490 4.280 ;
      RECT 51.710 3.980 52.850 4.280 ;
      RECT 53.070 3.980 54.210 4.280 ;
      RECT 54.430 3.980 55.570 4.280 ;
      RECT 55.790 3.980 56.930 4.280 ;
      RECT 57.150 3.980 58.290 4.280 ;
      RECT 58.510 3.980 59.650 4.280 ;
      RECT 59.870 3.980 61.010 4.280 ;
      RECT 61.230 3.980 62.370 4.280 ;
      RECT 62.590 3.980 63.730 4.280 ;
      RECT 63.950 3.980 65.090 4.280 ;
      RECT 65.310 3.980 66.450 4.280 ;
      RECT 66.670 3.980 67.810 4.280 ;
      RECT 68.030 3.980 69.170 4.280 ;
      RECT 69.390 3.980 70.530 4.280 ;
      RECT 70.750 3.980 71.890 4.280 ;
      RECT 72.110 3.980 73.250 4.280 ;
      RECT 73.470 3.980 74.610 4.280 ;
      RECT 74.830 3.980 75.970 4.280 ;
      RECT 76.190 3.980 77.330 4.280 ;
      RECT 16.430 44.440 16.730 44.540 ;
      RECT 76.950 44.440 77.250 44.540 ;
      RECT 16.350 44.540 16.810 44.840 ;
      RECT 17.030 44.540 18.170 44.840 ;
      RECT 18.390 44.540 19.530 44.840 ;
      RECT 19.750 44.540 20.890 44.840 ;
      RECT 21.110 44.540 22.250 44.840 ;
      RECT 22.470 44.540 23.610 44.840 ;
      RECT 23.830 44.540 24.970 44.840 ;
      RECT 25.190 44.540 26.330 44.840 ;
      RECT 26.550 44.540 27.690 44.840 ;
      RECT 27.910 44.540 29.050 44.840 ;
      RECT 29.270 44.540 30.410 44.840 ;
      RECT 30.630 44.540 31.770 44.840 ;
      RECT 31.990 44.540 33.130 44.840 ;
      RECT 33.350 44.540 34.490 44.840 ;
      RECT 34.710 44.540 35.850 44.840 ;
      RECT 36.070 44.540 37.210 44.840 ;
      RECT 37.430 44.540 38.570 44.840 ;
      RECT 38.790 44.540 39.930 44.840 ;
      RECT 40.150 44.540 41.290 44.840 ;
      RECT 41.510 44.540 42.650 44.840 ;
      RECT 42.870 44.540 44.010 44.840 ;
      RECT 44.230 44.540 45.370 44.840 ;
      RECT 45.590 44.540 46.730 44.840 ;
      RECT 46.950 44.540 48.090 44.840 ;
      RECT 48.310 44.540 49.450 44.840 ;
      RECT 49.670 44.540 50.810 44.840 ;
      RECT 51.030 44.540 52.170 44.840 ;
      RECT 52.390 44.540 53.530 44.840 ;
      RECT 53.750 44.540 54.890 44.840 ;
      RECT 55.110 44.540 56.250 44.840 ;
      RECT 56.470 44.540 57.610 44.840 ;
      RECT 57.830 44.540 58.970 44.840 ;
      RECT 59.190 44.540 60.330 44.840 ;
      RECT 60.550 44.540 61.690 44.840 ;
      RECT 61.910 44.540 63.050 44.840 ;
      RECT 63.270 44.540 64.410 44.840 ;
      RECT 64.630 44.540 65.770 44.840 ;
      RECT 65.990 44.540 67.130 44.840 ;
      RECT 67.350 44.540 68.490 44.840 ;
      RECT 68.710 44.540 69.850 44.840 ;
      RECT 70.070 44.540 71.210 44.840 ;
      RECT 71.430 44.540 72.570 44.840 ;
      RECT 72.790 44.540 73.930 44.840 ;
      RECT 74.150 44.540 75.290 44.840 ;
      RECT 75.510 44.540 76.650 44.840 ;
      RECT 76.870 44.540 77.330 44.840 ;
      RECT 16.430 44.840 16.730 44.940 ;
      RECT 76.950 44.840 77.250 44.940 ;
      RECT 17.430 45.920 17.730 46.020 ;
      RECT 14.830 46.020 78.850 46.320 ;
      RECT 17.430 46.320 17.730 46.420 ;
      RECT 16.430 47.490 16.730 47.590 ;
      RECT 4.520 47.590 89.160 47.890 ;
      RECT 4.520 47.890 4.820 56.580 ;
      RECT 16.430 47.890 16.730 47.990 ;
      RECT 88.860 47.890 89.160 56.880 ;
      RECT 16.010 48.890 16.270 50.690 ;
      RECT 81.890 48.890 82.150 50.690 ;
      RECT 8.030 49.490 8.290 50.690 ;
      RECT 26.990 50.090 27.250 50.690 ;
      RECT 37.970 50.090 38.230 50.690 ;
      RECT 48.950 50.090 49.210 50.690 ;
      RECT 59.930 50.090 60.190 50.690 ;
      RECT 70.910 50.090 71.170 50.690 ;
      RECT 6.330 50.690 9.990 50.950 ;
      RECT 11.250 50.690 21.030 50.950 ;
      RECT 22.230 50.690 32.010 50.950 ;
      RECT 33.210 50.690 42.990 50.950 ;
      RECT 44.190 50.690 53.970 50.950 ;
      RECT 55.170 50.690 64.950 50.950 ;
      RECT 66.150 50.690 75.930 50.950 ;
      RECT 77.130 50.690 86.910 50.950 ;
      RECT 5.840 51.180 6.100 55.580 ;
      RECT 10.220 51.180 10.480 55.580 ;
      RECT 10.820 51.180 11.080 55.580 ;
      RECT 21.200 51.180 21.460 55.580 ;
      RECT 21.800 51.180 22.060 54.380 ;
      RECT 32.180 51.180 32.440 53.780 ;
      RECT 32.780 51.180 33.040 54.380 ;
      RECT 43.160 51.180 43.420 53.780 ;
      RECT 43.760 51.180 44.020 54.980 ;
      RECT 54.140 51.180 54.400 55.580 ;
      RECT 54.740 51.180 55.000 54.380 ;
      RECT 65.120 51.180 65.380 53.780 ;
      RECT 65.720 51.180 65.980 54.380 ;
      RECT 76.100 51.180 76.360 53.780 ;
      RECT 76.700 51.180 76.960 55.580 ;
      RECT 87.080 51.180 87.340 55.580 ;
      RECT 83.210 56.480 83.510 56.580 ;
      RECT 4.520 56.580 88.860 56.880 ;
      RECT 83.210 56.880 83.510 56.980 ;
      RECT 83.210 58.570 83.510 58.670 ;
      RECT 27.480 58.670 88.160 58.970 ;
      RECT 27.480 58.970 27.780 66.660 ;
      RECT 83.210 58.970 83.510 59.070 ;
      RECT 87.860 58.970 88.160 66.960 ;
      RECT 47.950 59.970 48.210 61.770 ;
      RECT 80.890 59.970 81.150 61.770 ;
      RECT 29.990 60.570 30.250 61.770 ;
      RECT 36.970 61.170 37.230 61.770 ;
      RECT 58.930 61.170 59.190 61.770 ;
      RECT 69.910 61.170 70.170 61.770 ;
      RECT 29.140 61.770 31.100 62.030 ;
      RECT 32.210 61.770 41.990 62.030 ;
      RECT 43.190 61.770 52.970 62.030 ;
      RECT 54.170 61.770 63.950 62.030 ;
      RECT 65.150 61.770 74.930 62.030 ;
      RECT 76.130 61.770 85.910 62.030 ;
      RECT 28.800 62.260 29.060 63.860 ;
      RECT 31.180 62.260 31.440 65.660 ;
      RECT 31.780 62.260 32.040 65.060 ;
      RECT 42.160 62.260 42.420 65.660 ;
      RECT 42.760 62.260 43.020 65.660 ;
      RECT 53.140 62.260 53.400 65.660 ;
      RECT 53.740 62.260 54.000 64.460 ;
      RECT 64.120 62.260 64.380 65.660 ;
      RECT 64.720 62.260 64.980 63.860 ;
      RECT 75.100 62.260 75.360 65.660 ;
      RECT 75.700 62.260 75.960 65.660 ;
      RECT 86.080 62.260 86.340 65.660 ;
      RECT 27.480 66.660 87.860 66.960 ;
      RECT 29.020 74.280 47.200 74.580 ;
      RECT 16.680 74.380 23.280 74.680 ;
      RECT 29.020 74.580 29.320 84.970 ;
      RECT 46.900 74.580 47.200 85.270 ;
      RECT 16.680 74.680 16.980 84.970 ;
      RECT 22.980 74.680 23.280 84.970 ;
      RECT 31.280 75.580 31.540 76.780 ;
      RECT 44.680 75.580 44.940 76.780 ;
      RECT 19.850 75.680 20.110 76.280 ;
      RECT 33.760 76.180 34.020 76.780 ;
      RECT 36.490 76.180 36.750 76.780 ;
      RECT 39.470 76.180 39.730 76.780 ;
      RECT 42.200 76.180 42.460 76.780 ;
      RECT 19.340 76.280 20.620 76.540 ;
      RECT 18.910 76.770 19.170 83.970 ;
      RECT 20.790 76.770 21.050 83.370 ;
      RECT 30.770 76.780 32.050 77.040 ;
      RECT 33.250 76.780 34.530 77.040 ;
      RECT 35.640 76.780 37.600 77.040 ;
      RECT 38.620 76.780 40.580 77.040 ;
      RECT 41.690 76.780 42.970 77.040 ;
      RECT 44.170 76.780 45.450 77.040 ;
      RECT 30.340 77.270 30.600 83.970 ;
      RECT 32.220 77.270 32.480 83.970 ;
      RECT 32.820 77.270 33.080 81.570 ;
      RECT 34.700 77.270 34.960 82.170 ;
      RECT 35.300 77.270 35.560 82.770 ;
      RECT 37.680 77.270 37.940 83.370 ;
      RECT 38.280 77.270 38.540 83.370 ;
      RECT 40.660 77.270 40.920 82.770 ;
      RECT 41.260 77.270 41.520 82.170 ;
      RECT 43.140 77.270 43.400 81.570 ;
      RECT 43.740 77.270 44.000 83.970 ;
      RECT 45.620 77.270 45.880 83.970 ;
      RECT 18.330 84.870 18.630 84.970 ;
      RECT 39.460 84.870 39.760 84.970 ;
      RECT 16.680 84.970 23.280 85.270 ;
      RECT 29.020 84.970 46.900 85.270 ;
      RECT 18.330 85.270 18.630 85.370 ;
      RECT 39.460 85.270 39.760 85.370 ;
      RECT 39.460 89.360 39.760 89.460 ;
      RECT 4.520 89.460 72.700 89.760 ;
      RECT 4.520 89.760 4.820 102.540 ;
      RECT 39.460 89.760 39.760 89.860 ;
      RECT 72.400 89.760 72.700 102.840 ;
      RECT 22.010 90.760 22.270 91.960 ;
      RECT 54.950 90.760 55.210 91.960 ;
      RECT 32.990 91.360 33.250 91.960 ;
      RECT 43.970 91.360 44.230 91.960 ;
      RECT 17.250 91.960 27.030 92.220 ;
      RECT 28.230 91.960 38.010 92.220 ;
      RECT 39.210 91.960 48.990 92.220 ;
      RECT 50.190 91.960 59.970 92.220 ;
      RECT 16.820 92.450 17.080 95.850 ;
      RECT 27.200 92.450 27.460 95.850 ;
      RECT 27.800 92.450 28.060 94.050 ;
      RECT 38.180 92.450 38.440 94.650 ;
      RECT 38.780 92.450 39.040 95.250 ;
      RECT 49.160 92.450 49.420 94.050 ;
      RECT 49.760 92.450 50.020 95.850 ;
      RECT 60.140 92.450 60.400 95.850 ;
      RECT 90.480 92.650 90.780 92.750 ;
      RECT 84.390 92.750 91.630 93.050 ;
      RECT 84.390 93.050 84.690 102.540 ;
      RECT 90.480 93.050 90.780 93.150 ;
      RECT 91.330 93.050 91.630 102.540 ;
      RECT 87.630 94.050 87.890 95.510 ;
      RECT 89.110 94.050 89.370 95.510 ;
      RECT 86.150 94.650 86.410 95.510 ;
      RECT 85.710 95.740 85.970 101.540 ;
      RECT 86.590 95.740 86.850 100.340 ;
      RECT 87.190 95.740 87.450 101.540 ;
      RECT 88.070 95.740 88.330 100.940 ;
      RECT 88.670 95.740 88.930 101.540 ;
      RECT 89.550 95.740 89.810 100.940 ;
      RECT 5.840 96.450 6.100 99.850 ;
      RECT 16.220 96.450 16.480 99.850 ;
      RECT 60.740 96.450 61.000 99.850 ;
      RECT 71.120 96.450 71.380 99.850 ;
      RECT 38.180 97.050 38.440 99.850 ;
      RECT 38.780 97.050 39.040 99.850 ;
      RECT 27.200 97.650 27.460 99.850 ;
      RECT 49.760 97.650 50.020 99.850 ;
      RECT 16.820 98.250 17.080 99.850 ;
      RECT 27.800 98.250 28.060 99.850 ;
      RECT 49.160 98.250 49.420 99.850 ;
      RECT 60.140 98.250 60.400 99.850 ;
      RECT 6.270 100.080 16.050 100.340 ;
      RECT 17.250 100.080 27.030 100.340 ;
      RECT 28.230 100.080 38.010 100.340 ;
      RECT 39.210 100.080 48.990 100.340 ;
      RECT 50.190 100.080 59.970 100.340 ;
      RECT 61.170 100.080 70.950 100.340 ;
      RECT 11.030 100.340 11.290 101.540 ;
      RECT 22.010 100.340 22.270 100.940 ;
      RECT 32.990 100.340 33.250 100.940 ;
      RECT 43.970 100.340 44.230 100.940 ;
      RECT 54.950 100.340 55.210 100.940 ;
      RECT 65.930 100.340 66.190 101.540 ;
      RECT 89.680 102.440 89.980 102.540 ;
      RECT 4.520 102.540 72.400 102.840 ;
      RECT 84.390 102.540 91.630 102.840 ;
      RECT 89.680 102.840 89.980 102.940 ;
      RECT 89.680 105.130 89.980 105.230 ;
      RECT 81.430 105.230 91.630 105.530 ;
      RECT 81.430 105.530 81.730 115.020 ;
      RECT 89.680 105.530 89.980 105.630 ;
      RECT 91.330 105.530 91.630 115.320 ;
      RECT 84.670 106.530 84.930 107.990 ;
      RECT 86.150 106.530 86.410 107.990 ;
      RECT 87.630 106.530 87.890 107.990 ;
      RECT 89.110 106.530 89.370 107.990 ;
      RECT 83.190 107.130 83.450 107.990 ;
      RECT 41.030 107.180 41.330 107.280 ;
      RECT 39.380 107.280 59.080 107.580 ;
      RECT 35.540 107.530 35.840 107.630 ;
      RECT 39.380 107.580 39.680 116.570 ;
      RECT 41.030 107.580 41.330 107.680 ;
      RECT 58.780 107.580 59.080 116.870 ;
      RECT 11.830 107.630 37.490 107.930 ;
      RECT 11.830 107.930 12.130 121.420 ;
      RECT 35.540 107.930 35.840 108.030 ;
      RECT 37.190 107.930 37.490 121.720 ;
      RECT 82.750 108.220 83.010 114.020 ;
      RECT 83.630 108.220 83.890 112.820 ;
      RECT 84.230 108.220 84.490 114.020 ;
      RECT 85.110 108.220 85.370 113.420 ;
      RECT 85.710 108.220 85.970 114.020 ;
      RECT 86.590 108.220 86.850 113.420 ;
      RECT 87.190 108.220 87.450 114.020 ;
      RECT 88.070 108.220 88.330 113.420 ;
      RECT 88.670 108.220 88.930 114.020 ;
      RECT 89.550 108.220 89.810 113.420 ;
      RECT 57.060 108.580 57.320 111.840 ;
      RECT 16.340 108.930 16.600 113.130 ;
      RECT 50.830 109.180 51.090 111.580 ;
      RECT 23.320 109.530 23.580 113.130 ;
      RECT 44.600 109.780 44.860 111.840 ;
      RECT 27.550 110.130 27.810 113.390 ;
      RECT 43.120 110.380 43.380 111.840 ;
      RECT 29.030 110.730 29.290 113.390 ;
      RECT 41.640 110.980 41.900 111.840 ;
      RECT 31.260 111.330 31.520 113.130 ;
      RECT 46.070 111.580 55.850 111.840 ;
      RECT 33.490 111.930 33.750 113.390 ;
      RECT 41.200 112.070 41.460 113.170 ;
      RECT 42.080 112.070 42.340 113.770 ;
      RECT 42.680 112.070 42.940 115.570 ;
      RECT 43.560 112.070 43.820 114.370 ;
      RECT 44.160 112.070 44.420 115.570 ;
      RECT 45.040 112.070 45.300 114.970 ;
      RECT 45.640 112.070 45.900 113.770 ;
      RECT 56.020 112.070 56.280 115.570 ;
      RECT 56.620 112.070 56.880 115.570 ;
      RECT 57.500 112.070 57.760 115.570 ;
      RECT 34.970 112.530 35.230 113.390 ;
      RECT 13.620 113.130 19.320 113.390 ;
      RECT 20.600 113.130 26.300 113.390 ;
      RECT 30.410 113.130 32.370 113.390 ;
      RECT 13.150 113.620 13.410 120.420 ;
      RECT 19.530 113.620 19.790 120.420 ;
      RECT 20.130 113.620 20.390 119.820 ;
      RECT 26.510 113.620 26.770 119.220 ;
      RECT 27.110 113.620 27.370 119.820 ;
      RECT 27.990 113.620 28.250 119.220 ;
      RECT 28.590 113.620 28.850 118.620 ;
      RECT 29.470 113.620 29.730 117.420 ;
      RECT 30.070 113.620 30.330 117.420 ;
      RECT 32.450 113.620 32.710 116.820 ;
      RECT 33.050 113.620 33.310 118.020 ;
      RECT 33.930 113.620 34.190 117.420 ;
      RECT 34.530 113.620 34.790 116.820 ;
      RECT 35.410 113.620 35.670 116.220 ;
      RECT 86.380 114.920 86.680 115.020 ;
      RECT 81.430 115.020 91.330 115.320 ;
      RECT 86.380 115.320 86.680 115.420 ;
      RECT 39.380 116.570 58.780 116.870 ;
      RECT 11.830 121.420 37.190 121.720 ;
      RECT 53.590 126.740 53.890 126.840 ;
      RECT 45.940 126.840 92.380 127.140 ;
      RECT 45.940 127.140 46.240 135.230 ;
      RECT 53.590 127.140 53.890 127.240 ;
      RECT 55.240 127.140 55.540 135.530 ;
      RECT 55.840 127.140 56.140 135.220 ;
      RECT 68.680 127.140 68.980 135.520 ;
      RECT 69.280 127.140 69.580 150.940 ;
      RECT 92.080 127.140 92.380 150.940 ;
      RECT 51.740 128.140 52.000 132.540 ;
      RECT 58.330 128.190 66.490 128.450 ;
      RECT 71.840 128.190 89.820 128.450 ;
      RECT 58.330 128.450 58.590 133.910 ;
      RECT 66.230 128.450 66.490 134.170 ;
      RECT 71.840 128.450 72.100 138.910 ;
      RECT 89.560 128.450 89.820 149.630 ;
      RECT 58.890 128.680 59.290 133.680 ;
      RECT 59.720 128.680 60.120 133.680 ;
      RECT 60.550 128.680 60.950 133.680 ;
      RECT 61.380 128.680 61.780 133.680 ;
      RECT 62.210 128.680 62.610 133.680 ;
      RECT 63.040 128.680 63.440 133.680 ;
      RECT 63.870 128.680 64.270 133.680 ;
      RECT 64.700 128.680 65.100 133.680 ;
      RECT 65.530 128.680 65.930 133.680 ;
      RECT 72.400 128.680 72.660 138.680 ;
      RECT 73.230 128.680 73.490 138.680 ;
      RECT 74.060 128.680 74.320 138.680 ;
      RECT 74.890 128.680 75.150 138.680 ;
      RECT 75.720 128.680 75.980 138.680 ;
      RECT 76.550 128.680 76.810 138.680 ;
      RECT 77.380 128.680 77.640 138.680 ;
      RECT 78.210 128.680 78.470 138.680 ;
      RECT 79.040 128.680 79.300 138.680 ;
      RECT 79.870 128.680 80.130 138.680 ;
      RECT 80.700 128.680 80.960 138.680 ;
      RECT 81.530 128.680 81.790 138.680 ;
      RECT 82.360 128.680 82.620 138.680 ;
      RECT 83.190 128.680 83.450 138.680 ;
      RECT 84.020 128.680 84.280 138.680 ;
      RECT 84.850 128.680 85.110 138.680 ;
      RECT 85.680 128.680 85.940 138.680 ;
      RECT 86.510 128.680 86.770 138.680 ;
      RECT 87.340 128.680 87.600 138.680 ;
      RECT 88.170 128.680 88.430 138.680 ;
      RECT 89.000 128.680 89.260 138.680 ;
      RECT 50.910 128.740 51.170 132.540 ;
      RECT 50.310 129.340 50.570 132.540 ;
      RECT 49.480 129.940 49.740 132.540 ;
      RECT 49.895 132.770 50.155 133.630 ;
      RECT 51.325 132.770 51.585 134.230 ;
      RECT 58.330 133.910 66.230 134.170 ;
      RECT 55.840 135.220 68.680 135.520 ;
      RECT 45.940 135.230 55.240 135.530 ;
      RECT 71.840 138.910 89.560 139.170 ;
      RECT 71.840 139.170 72.100 149.630 ;
      RECT 72.400 139.400 72.660 149.400 ;
      RECT 73.230 139.400 73.490 149.400 ;
      RECT 74.060 139.400 74.320 149.400 ;
      RECT 74.890 139.400 75.150 149.400 ;
      RECT 75.720 139.400 75.980 149.400 ;
      RECT 76.550 139.400 76.810 149.400 ;
      RECT 77.380 139.400 77.640 149.400 ;
      RECT 78.210 139.400 78.470 149.400 ;
      RECT 79.040 139.400 79.300 149.400 ;
      RECT 79.870 139.400 80.130 149.400 ;
      RECT 80.700 139.400 80.960 149.400 ;
      RECT 81.530 139.400 81.790 149.400 ;
      RECT 82.360 139.400 82.620 149.400 ;
      RECT 83.190 139.400 83.450 149.400 ;
      RECT 84.020 139.400 84.280 149.400 ;
      RECT 84.850 139.400 85.110 149.400 ;
      RECT 85.680 139.400 85.940 149.400 ;
      RECT 86.510 139.400 86.770 149.400 ;
      RECT 87.340 139.400 87.600 149.400 ;
      RECT 88.170 139.400 88.430 149.400 ;
      RECT 89.000 139.400 89.260 149.400 ;
      RECT 71.840 149.630 89.820 149.890 ;
      RECT 69.280 150.940 92.380 151.240 ;
    LAYER Metal2 ;
      RECT 4.250 0.000 90.780 2.800 ;
      RECT 78.550 24.160 78.850 24.660 ;
      RECT 16.430 44.440 16.730 44.940 ;
      RECT 76.950 44.440 77.250 44.940 ;
      RECT 17.430 45.920 17.730 46.420 ;
      RECT 16.430 46.720 17.730 47.020 ;
      RECT 76.950 46.720 87.510 47.020 ;
      RECT 16.430 47.490 16.730 47.990 ;
      RECT 4.520 48.890 89.160 49.190 ;
      RECT 8.010 49.490 84.510 49.790 ;
      RECT 26.970 50.090 86.510 50.390 ;
      RECT 32.160 53.480 87.510 53.780 ;
      RECT 21.780 54.080 85.510 54.380 ;
      RECT 43.740 54.680 86.510 54.980 ;
      RECT 4.520 55.280 89.160 55.580 ;
      RECT 83.210 56.480 83.510 56.980 ;
      RECT 3.050 57.450 84.660 57.750 ;
      RECT 86.060 57.450 90.030 57.750 ;
      RECT 2.905 57.455 3.050 57.745 ;
      RECT 90.030 57.455 90.175 57.745 ;
      RECT 83.210 58.570 83.510 59.070 ;
      RECT 27.480 59.970 88.160 60.270 ;
      RECT 29.970 60.570 84.510 60.870 ;
      RECT 36.950 61.170 85.510 61.470 ;
      RECT 28.780 63.560 86.510 63.860 ;
      RECT 53.720 64.160 85.510 64.460 ;
      RECT 31.760 64.760 84.510 65.060 ;
      RECT 27.480 65.360 88.160 65.660 ;
      RECT 1.950 66.660 89.430 67.660 ;
      RECT 0.150 67.010 1.950 67.310 ;
      RECT 0.005 67.015 0.150 67.305 ;
      RECT 29.020 75.580 47.200 75.880 ;
      RECT 19.830 75.680 21.630 75.980 ;
      RECT 33.740 76.180 42.480 76.480 ;
      RECT 32.800 81.270 43.420 81.570 ;
      RECT 34.680 81.870 41.540 82.170 ;
      RECT 35.280 82.470 40.940 82.770 ;
      RECT 20.330 83.070 21.070 83.370 ;
      RECT 37.660 83.070 38.760 83.370 ;
      RECT 18.890 83.670 19.630 83.970 ;
      RECT 29.020 83.670 47.200 83.970 ;
      RECT 18.330 84.870 18.630 85.370 ;
      RECT 39.460 84.870 39.760 85.370 ;
      RECT 29.540 86.190 37.760 86.490 ;
      RECT 0.750 86.790 39.760 87.090 ;
      RECT 0.605 86.795 0.750 87.085 ;
      RECT 21.330 87.390 40.760 87.690 ;
      RECT 3.650 87.990 35.760 88.290 ;
      RECT 36.460 87.990 90.030 88.290 ;
      RECT 3.505 87.995 3.650 88.285 ;
      RECT 90.030 87.995 90.175 88.285 ;
      RECT 39.460 88.590 90.630 88.890 ;
      RECT 90.630 88.595 90.775 88.885 ;
      RECT 39.460 89.360 39.760 89.860 ;
      RECT 4.520 90.760 72.700 91.060 ;
      RECT 32.970 91.360 44.250 91.660 ;
      RECT 90.480 92.650 90.780 93.150 ;
      RECT 27.780 93.750 49.440 94.050 ;
      RECT 87.610 94.050 89.390 94.350 ;
      RECT 37.460 94.350 38.460 94.650 ;
      RECT 86.130 94.650 86.980 94.950 ;
      RECT 38.460 94.950 39.060 95.250 ;
      RECT 4.520 95.550 72.700 95.850 ;
      RECT 4.520 96.450 72.700 96.750 ;
      RECT 38.160 97.050 39.060 97.350 ;
      RECT 27.180 97.650 50.040 97.950 ;
      RECT 16.800 98.250 60.420 98.550 ;
      RECT 86.570 100.040 87.980 100.340 ;
      RECT 21.990 100.640 55.230 100.940 ;
      RECT 88.050 100.640 89.830 100.940 ;
      RECT 4.520 101.240 72.700 101.540 ;
      RECT 84.390 101.240 91.630 101.540 ;
      RECT 89.680 102.440 89.980 102.940 ;
      RECT 31.540 103.410 87.130 103.710 ;
      RECT 32.540 104.010 44.330 104.310 ;
      RECT 88.530 104.010 92.850 104.310 ;
      RECT 92.850 104.015 92.995 104.305 ;
      RECT 3.050 104.610 33.990 104.910 ;
      RECT 43.030 104.610 49.760 104.910 ;
      RECT 2.905 104.615 3.050 104.905 ;
      RECT 89.680 105.130 89.980 105.630 ;
      RECT 19.330 105.210 26.840 105.510 ;
      RECT 34.540 105.210 42.330 105.510 ;
      RECT 1.350 105.810 27.990 106.110 ;
      RECT 1.205 105.815 1.350 106.105 ;
      RECT 25.540 106.410 35.840 106.710 ;
      RECT 41.030 106.410 48.760 106.710 ;
      RECT 84.650 106.530 89.390 106.830 ;
      RECT 83.170 107.130 86.980 107.430 ;
      RECT 41.030 107.180 41.330 107.680 ;
      RECT 35.540 107.530 35.840 108.030 ;
      RECT 39.380 108.580 59.080 108.880 ;
      RECT 11.830 108.930 37.490 109.230 ;
      RECT 43.030 109.180 51.110 109.480 ;
      RECT 23.300 109.530 30.840 109.830 ;
      RECT 44.030 109.780 44.880 110.080 ;
      RECT 27.530 110.130 31.840 110.430 ;
      RECT 42.030 110.380 43.400 110.680 ;
      RECT 29.010 110.730 32.840 111.030 ;
      RECT 38.610 110.980 42.070 111.280 ;
      RECT 38.465 110.985 38.610 111.275 ;
      RECT 31.240 111.330 33.840 111.630 ;
      RECT 33.470 111.930 34.840 112.230 ;
      RECT 83.610 112.520 87.980 112.820 ;
      RECT 34.800 112.530 38.610 112.830 ;
      RECT 38.610 112.535 38.755 112.825 ;
      RECT 41.180 112.870 42.330 113.170 ;
      RECT 85.090 113.120 89.830 113.420 ;
      RECT 42.060 113.470 45.920 113.770 ;
      RECT 81.430 113.720 91.630 114.020 ;
      RECT 43.540 114.070 44.330 114.370 ;
      RECT 44.875 114.670 45.475 114.970 ;
      RECT 86.380 114.920 86.680 115.420 ;
      RECT 39.380 115.270 59.080 115.570 ;
      RECT 26.540 115.920 35.690 116.220 ;
      RECT 32.430 116.520 34.840 116.820 ;
      RECT 28.540 117.120 34.210 117.420 ;
      RECT 32.540 117.720 33.330 118.020 ;
      RECT 28.570 118.320 31.840 118.620 ;
      RECT 26.490 118.920 28.270 119.220 ;
      RECT 20.110 119.520 29.840 119.820 ;
      RECT 11.830 120.120 37.490 120.420 ;
      RECT 1.200 122.640 90.480 122.940 ;
      RECT 0.000 123.240 71.480 123.540 ;
      RECT 80.680 123.840 93.000 124.140 ;
      RECT 44.570 126.240 51.890 126.540 ;
      RECT 53.590 126.740 53.890 127.240 ;
      RECT 47.590 126.840 53.590 127.140 ;
      RECT 50.590 128.140 52.020 128.440 ;
      RECT 62.035 128.220 62.785 128.420 ;
      RECT 80.455 128.220 81.205 128.420 ;
      RECT 58.940 128.680 67.680 131.030 ;
      RECT 72.380 128.680 91.080 133.530 ;
      RECT 50.890 128.740 52.890 129.040 ;
      RECT 47.590 129.340 50.590 129.640 ;
      RECT 49.375 129.940 49.975 130.240 ;
      RECT 57.140 131.330 65.880 133.680 ;
      RECT 48.590 133.330 50.175 133.630 ;
      RECT 89.580 133.530 91.080 144.250 ;
      RECT 70.580 133.830 72.080 144.550 ;
      RECT 72.080 133.830 89.280 138.680 ;
      RECT 51.295 133.930 51.900 134.230 ;
      RECT 72.380 139.400 89.580 144.250 ;
      RECT 70.580 144.550 89.280 149.400 ;
      RECT 80.455 149.660 81.205 149.860 ;
    LAYER Metal3 ;
      RECT 4.250 0.000 5.750 1.500 ;
      RECT 46.765 0.000 48.265 1.500 ;
      RECT 89.280 0.000 90.780 1.500 ;
      RECT 90.485 2.155 90.775 2.300 ;
      RECT 90.480 2.300 90.780 93.150 ;
      RECT 78.450 24.160 78.950 24.660 ;
      RECT 16.430 44.440 16.730 47.990 ;
      RECT 76.950 44.440 77.250 47.020 ;
      RECT 17.430 45.920 17.730 47.020 ;
      RECT 87.210 46.720 87.510 56.480 ;
      RECT 84.210 49.490 84.510 56.480 ;
      RECT 86.210 50.090 86.510 56.480 ;
      RECT 85.210 54.080 85.510 56.480 ;
      RECT 83.110 56.480 83.610 56.980 ;
      RECT 84.110 56.480 84.610 56.980 ;
      RECT 85.110 56.480 85.610 56.980 ;
      RECT 86.110 56.480 86.610 56.980 ;
      RECT 87.110 56.480 87.610 56.980 ;
      RECT 84.210 56.980 84.510 58.570 ;
      RECT 85.210 56.980 85.510 58.570 ;
      RECT 86.210 56.980 86.510 58.570 ;
      RECT 2.905 57.455 3.195 104.905 ;
      RECT 89.885 57.455 90.175 88.285 ;
      RECT 2.900 57.600 2.905 104.760 ;
      RECT 3.195 57.600 3.200 104.760 ;
      RECT 89.880 57.600 89.885 88.140 ;
      RECT 90.175 57.600 90.180 88.140 ;
      RECT 83.110 58.570 83.610 59.070 ;
      RECT 84.110 58.570 84.610 59.070 ;
      RECT 85.110 58.570 85.610 59.070 ;
      RECT 86.110 58.570 86.610 59.070 ;
      RECT 84.210 59.070 84.510 65.060 ;
      RECT 85.210 59.070 85.510 64.460 ;
      RECT 86.210 59.070 86.510 63.860 ;
      RECT 0.005 67.015 0.295 67.160 ;
      RECT 3.505 67.015 3.795 88.285 ;
      RECT 0.000 67.160 0.300 123.540 ;
      RECT 3.500 67.160 3.505 88.140 ;
      RECT 3.795 67.160 3.800 88.140 ;
      RECT 21.330 75.680 21.630 84.870 ;
      RECT 40.460 76.180 40.760 84.870 ;
      RECT 35.460 81.270 35.760 84.870 ;
      RECT 36.460 81.870 36.760 84.870 ;
      RECT 37.460 82.470 37.760 84.870 ;
      RECT 20.330 83.070 20.630 84.870 ;
      RECT 38.460 83.070 38.760 84.870 ;
      RECT 19.330 83.670 19.630 84.870 ;
      RECT 18.230 84.870 18.730 85.370 ;
      RECT 19.230 84.870 19.730 85.370 ;
      RECT 20.230 84.870 20.730 85.370 ;
      RECT 21.230 84.870 21.730 85.370 ;
      RECT 35.360 84.870 35.860 85.370 ;
      RECT 36.360 84.870 36.860 85.370 ;
      RECT 37.360 84.870 37.860 85.370 ;
      RECT 38.360 84.870 38.860 85.370 ;
      RECT 39.360 84.870 39.860 85.370 ;
      RECT 40.360 84.870 40.860 85.370 ;
      RECT 18.330 85.370 18.630 87.090 ;
      RECT 19.330 85.370 19.630 105.510 ;
      RECT 20.330 85.370 20.630 88.290 ;
      RECT 21.330 85.370 21.630 87.690 ;
      RECT 35.460 85.370 35.760 88.290 ;
      RECT 36.460 85.370 36.760 87.690 ;
      RECT 37.460 85.370 37.760 86.490 ;
      RECT 38.460 85.370 38.760 89.360 ;
      RECT 39.460 85.370 39.760 87.090 ;
      RECT 40.460 85.370 40.760 87.690 ;
      RECT 29.540 86.190 29.840 107.530 ;
      RECT 25.540 86.790 25.840 106.710 ;
      RECT 0.605 86.795 0.895 86.940 ;
      RECT 0.600 86.940 0.900 125.940 ;
      RECT 30.540 87.390 30.840 107.530 ;
      RECT 37.460 87.390 37.760 89.360 ;
      RECT 28.540 87.990 28.840 107.530 ;
      RECT 36.460 87.990 36.760 89.360 ;
      RECT 49.460 87.990 49.760 104.910 ;
      RECT 39.460 88.590 39.760 89.360 ;
      RECT 40.460 88.590 40.760 89.360 ;
      RECT 48.460 88.590 48.760 106.710 ;
      RECT 36.360 89.360 36.860 89.860 ;
      RECT 37.360 89.360 37.860 89.860 ;
      RECT 38.360 89.360 38.860 89.860 ;
      RECT 39.360 89.360 39.860 89.860 ;
      RECT 40.360 89.360 40.860 89.860 ;
      RECT 36.460 89.860 36.760 100.940 ;
      RECT 37.460 89.860 37.760 97.950 ;
      RECT 38.460 89.860 38.760 112.830 ;
      RECT 40.460 89.860 40.760 98.550 ;
      RECT 87.680 94.050 87.980 102.440 ;
      RECT 86.680 94.650 86.980 102.440 ;
      RECT 88.680 100.640 88.980 102.440 ;
      RECT 86.580 102.440 87.080 102.940 ;
      RECT 87.580 102.440 88.080 102.940 ;
      RECT 88.580 102.440 89.080 102.940 ;
      RECT 89.580 102.440 90.080 102.940 ;
      RECT 86.680 102.940 86.980 105.130 ;
      RECT 87.680 102.940 87.980 105.130 ;
      RECT 88.680 102.940 88.980 105.130 ;
      RECT 31.540 103.410 31.840 107.530 ;
      RECT 45.030 103.410 45.330 107.180 ;
      RECT 32.540 104.010 32.840 107.530 ;
      RECT 44.030 104.010 44.330 107.180 ;
      RECT 92.705 104.015 92.995 104.160 ;
      RECT 92.700 104.160 93.000 124.140 ;
      RECT 33.540 104.610 33.840 107.530 ;
      RECT 43.030 104.610 43.330 107.180 ;
      RECT 42.030 105.110 42.330 107.180 ;
      RECT 86.580 105.130 87.080 105.630 ;
      RECT 87.580 105.130 88.080 105.630 ;
      RECT 88.580 105.130 89.080 105.630 ;
      RECT 89.580 105.130 90.080 105.630 ;
      RECT 26.540 105.210 26.840 107.530 ;
      RECT 34.540 105.210 34.840 107.530 ;
      RECT 86.680 105.630 86.980 107.430 ;
      RECT 87.680 105.630 87.980 112.820 ;
      RECT 88.680 105.630 88.980 113.420 ;
      RECT 27.540 105.810 27.840 107.530 ;
      RECT 1.205 105.815 1.495 105.960 ;
      RECT 1.200 105.960 1.500 122.940 ;
      RECT 35.540 106.410 35.840 107.530 ;
      RECT 41.030 106.410 41.330 107.180 ;
      RECT 40.930 107.180 41.430 107.680 ;
      RECT 41.930 107.180 42.430 107.680 ;
      RECT 42.930 107.180 43.430 107.680 ;
      RECT 43.930 107.180 44.430 107.680 ;
      RECT 44.930 107.180 45.430 107.680 ;
      RECT 26.440 107.530 26.940 108.030 ;
      RECT 27.440 107.530 27.940 108.030 ;
      RECT 28.440 107.530 28.940 108.030 ;
      RECT 29.440 107.530 29.940 108.030 ;
      RECT 30.440 107.530 30.940 108.030 ;
      RECT 31.440 107.530 31.940 108.030 ;
      RECT 32.440 107.530 32.940 108.030 ;
      RECT 33.440 107.530 33.940 108.030 ;
      RECT 34.440 107.530 34.940 108.030 ;
      RECT 35.440 107.530 35.940 108.030 ;
      RECT 42.030 107.680 42.330 113.170 ;
      RECT 43.030 107.680 43.330 109.480 ;
      RECT 44.030 107.680 44.330 114.370 ;
      RECT 45.030 107.680 45.330 114.970 ;
      RECT 26.540 108.030 26.840 116.220 ;
      RECT 27.540 108.030 27.840 119.220 ;
      RECT 28.540 108.030 28.840 117.420 ;
      RECT 29.540 108.030 29.840 119.820 ;
      RECT 30.540 108.030 30.840 109.830 ;
      RECT 31.540 108.030 31.840 118.620 ;
      RECT 32.540 108.030 32.840 118.020 ;
      RECT 33.540 108.030 33.840 111.630 ;
      RECT 34.540 108.030 34.840 116.820 ;
      RECT 86.380 114.920 86.680 121.840 ;
      RECT 86.280 121.840 86.780 122.340 ;
      RECT 86.380 122.340 86.680 125.940 ;
      RECT 90.180 122.640 90.480 129.180 ;
      RECT 71.180 123.240 71.480 134.330 ;
      RECT 80.680 123.840 80.980 150.010 ;
      RECT 48.590 124.440 48.890 126.740 ;
      RECT 52.590 124.440 52.890 126.740 ;
      RECT 62.260 124.440 62.560 128.570 ;
      RECT 66.180 124.440 67.680 131.030 ;
      RECT 69.080 124.440 70.580 149.400 ;
      RECT 44.570 126.240 44.870 153.360 ;
      RECT 49.590 126.240 49.890 126.740 ;
      RECT 51.590 126.240 51.890 126.740 ;
      RECT 47.490 126.740 47.990 127.240 ;
      RECT 48.490 126.740 48.990 127.240 ;
      RECT 49.490 126.740 49.990 127.240 ;
      RECT 50.490 126.740 50.990 127.240 ;
      RECT 51.490 126.740 51.990 127.240 ;
      RECT 52.490 126.740 52.990 127.240 ;
      RECT 53.490 126.740 53.990 127.240 ;
      RECT 47.590 127.240 47.890 129.640 ;
      RECT 48.590 127.240 48.890 133.630 ;
      RECT 49.590 127.240 49.890 130.240 ;
      RECT 50.590 127.240 50.890 128.440 ;
      RECT 51.590 127.240 51.890 134.230 ;
      RECT 52.590 127.240 52.890 129.040 ;
      RECT 89.580 129.480 91.080 153.360 ;
      RECT 57.140 131.330 58.640 153.360 ;
      RECT 70.580 134.630 72.080 149.400 ;
    LAYER Metal4 ;
      RECT 45.030 103.910 45.330 104.410 ;
      RECT 42.030 105.110 42.330 105.610 ;
    LAYER Metal5 ;
      RECT 42.790 103.860 45.790 106.860 ;
      RECT 41.870 105.050 42.490 105.670 ;
    LAYER TopMetal1 ;
      RECT 41.550 104.540 44.920 106.180 ;
  END
END pumrect_active_diode

END LIBRARY
