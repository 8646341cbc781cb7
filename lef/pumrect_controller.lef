VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_controller
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pumrect_controller ;
  SIZE 90.300 BY 135.730 ;
  PIN GATE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 86.580 117.400 90.300 117.700 ;
    END
  END GATE
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 119.200 26.040 119.500 ;
    END
  END NVC
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 93.780 37.810 94.080 ;
    END
  END VB
  PIN VDRV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 84.430 128.310 84.730 135.230 ;
        RECT 84.330 135.230 84.830 135.730 ;
    END
  END VDRV
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 64.860 87.480 65.860 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 0.000 88.830 1.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 12.880 0.700 76.600 1.000 ;
      RECT 76.600 0.700 76.900 44.220 ;
      RECT 12.880 1.000 13.180 44.220 ;
      RECT 14.400 2.180 15.540 2.480 ;
      RECT 15.760 2.180 16.900 2.480 ;
      RECT 17.120 2.180 18.260 2.480 ;
      RECT 18.480 2.180 19.620 2.480 ;
      RECT 19.840 2.180 20.980 2.480 ;
      RECT 21.200 2.180 22.340 2.480 ;
      RECT 22.560 2.180 23.700 2.480 ;
      RECT 23.920 2.180 25.060 2.480 ;
      RECT 25.280 2.180 26.420 2.480 ;
      RECT 26.640 2.180 27.780 2.480 ;
      RECT 28.000 2.180 29.140 2.480 ;
      RECT 29.360 2.180 30.500 2.480 ;
      RECT 30.720 2.180 31.860 2.480 ;
      RECT 32.080 2.180 33.220 2.480 ;
      RECT 33.440 2.180 34.580 2.480 ;
      RECT 34.800 2.180 35.940 2.480 ;
      RECT 36.160 2.180 37.300 2.480 ;
      RECT 37.520 2.180 38.660 2.480 ;
      RECT 38.880 2.180 40.020 2.480 ;
      RECT 40.240 2.180 41.380 2.480 ;
      RECT 41.600 2.180 42.740 2.480 ;
      RECT 42.960 2.180 44.100 2.480 ;
      RECT 44.320 2.180 45.460 2.480 ;
      RECT 45.680 2.180 46.820 2.480 ;
      RECT 47.040 2.180 48.180 2.480 ;
      RECT 48.400 2.180 49.540 2.480 ;
      RECT 49.760 2.180 50.900 2.480 ;
      RECT 51.120 2.180 52.260 2.480 ;
      RECT 52.480 2.180 53.620 2.480 ;
      RECT 53.840 2.180 54.980 2.480 ;
      RECT 55.200 2.180 56.340 2.480 ;
      RECT 56.560 2.180 57.700 2.480 ;
      RECT 57.920 2.180 59.060 2.480 ;
      RECT 59.280 2.180 60.420 2.480 ;
      RECT 60.640 2.180 61.780 2.480 ;
      RECT 62.000 2.180 63.140 2.480 ;
      RECT 63.360 2.180 64.500 2.480 ;
      RECT 64.720 2.180 65.860 2.480 ;
      RECT 66.080 2.180 67.220 2.480 ;
      RECT 67.440 2.180 68.580 2.480 ;
      RECT 68.800 2.180 69.940 2.480 ;
      RECT 70.160 2.180 71.300 2.480 ;
      RECT 71.520 2.180 72.660 2.480 ;
      RECT 72.880 2.180 74.020 2.480 ;
      RECT 74.240 2.180 75.380 2.480 ;
      RECT 14.480 42.640 14.780 42.740 ;
      RECT 75.000 42.640 75.300 42.740 ;
      RECT 14.400 42.740 14.860 43.040 ;
      RECT 15.080 42.740 16.220 43.040 ;
      RECT 16.440 42.740 17.580 43.040 ;
      RECT 17.800 42.740 18.940 43.040 ;
      RECT 19.160 42.740 20.300 43.040 ;
      RECT 20.520 42.740 21.660 43.040 ;
      RECT 21.880 42.740 23.020 43.040 ;
      RECT 23.240 42.740 24.380 43.040 ;
      RECT 24.600 42.740 25.740 43.040 ;
      RECT 25.960 42.740 27.100 43.040 ;
      RECT 27.320 42.740 28.460 43.040 ;
      RECT 28.680 42.740 29.820 43.040 ;
      RECT 30.040 42.740 31.180 43.040 ;
      RECT 31.400 42.740 32.540 43.040 ;
      RECT 32.760 42.740 33.900 43.040 ;
      RECT 34.120 42.740 35.260 43.040 ;
      RECT 35.480 42.740 36.620 43.040 ;
      RECT 36.840 42.740 37.980 43.040 ;
      RECT 38.200 42.740 39.340 43.040 ;
      RECT 39.560 42.740 40.700 43.040 ;
      RECT 40.920 42.740 42.060 43.040 ;
      RECT 42.280 42.740 43.420 43.040 ;
      RECT 43.640 42.740 44.780 43.040 ;
      RECT 45.000 42.740 46.140 43.040 ;
      RECT 46.360 42.740 47.500 43.040 ;
      RECT 47.720 42.740 48.860 43.040 ;
      RECT 49.080 42.740 50.220 43.040 ;
      RECT 50.440 42.740 51.580 43.040 ;
      RECT 51.800 42.740 52.940 43.040 ;
      RECT 53.160 42.740 54.300 43.040 ;
      RECT 54.520 42.740 55.660 43.040 ;
      RECT 55.880 42.740 57.020 43.040 ;
      RECT 57.240 42.740 58.380 43.040 ;
      RECT 58.600 42.740 59.740 43.040 ;
      RECT 59.960 42.740 61.100 43.040 ;
      RECT 61.320 42.740 62.460 43.040 ;
      RECT 62.680 42.740 63.820 43.040 ;
      RECT 64.040 42.740 65.180 43.040 ;
      RECT 65.400 42.740 66.540 43.040 ;
      RECT 66.760 42.740 67.900 43.040 ;
      RECT 68.120 42.740 69.260 43.040 ;
      RECT 69.480 42.740 70.620 43.040 ;
      RECT 70.840 42.740 71.980 43.040 ;
      RECT 72.200 42.740 73.340 43.040 ;
      RECT 73.560 42.740 74.700 43.040 ;
      RECT 74.920 42.740 75.380 43.040 ;
      RECT 14.480 43.040 14.780 43.140 ;
      RECT 75.000 43.040 75.300 43.140 ;
      RECT 15.480 44.120 15.780 44.220 ;
      RECT 12.880 44.220 76.900 44.520 ;
      RECT 15.480 44.520 15.780 44.620 ;
      RECT 14.480 45.690 14.780 45.790 ;
      RECT 2.570 45.790 87.210 46.090 ;
      RECT 2.570 46.090 2.870 54.780 ;
      RECT 14.480 46.090 14.780 46.190 ;
      RECT 86.910 46.090 87.210 55.080 ;
      RECT 14.060 47.090 14.320 48.890 ;
      RECT 79.940 47.090 80.200 48.890 ;
      RECT 6.080 47.690 6.340 48.890 ;
      RECT 25.040 48.290 25.300 48.890 ;
      RECT 36.020 48.290 36.280 48.890 ;
      RECT 47.000 48.290 47.260 48.890 ;
      RECT 57.980 48.290 58.240 48.890 ;
      RECT 68.960 48.290 69.220 48.890 ;
      RECT 4.380 48.890 8.040 49.150 ;
      RECT 9.300 48.890 19.080 49.150 ;
      RECT 20.280 48.890 30.060 49.150 ;
      RECT 31.260 48.890 41.040 49.150 ;
      RECT 42.240 48.890 52.020 49.150 ;
      RECT 53.220 48.890 63.000 49.150 ;
      RECT 64.200 48.890 73.980 49.150 ;
      RECT 75.180 48.890 84.960 49.150 ;
      RECT 3.890 49.380 4.150 53.780 ;
      RECT 8.270 49.380 8.530 53.780 ;
      RECT 8.870 49.380 9.130 53.780 ;
      RECT 19.250 49.380 19.510 53.780 ;
      RECT 19.850 49.380 20.110 52.580 ;
      RECT 30.230 49.380 30.490 51.980 ;
      RECT 30.830 49.380 31.090 52.580 ;
      RECT 41.210 49.380 41.470 51.980 ;
      RECT 41.810 49.380 42.070 53.180 ;
      RECT 52.190 49.380 52.450 53.780 ;
      RECT 52.790 49.380 53.050 52.580 ;
      RECT 63.170 49.380 63.430 51.980 ;
      RECT 63.770 49.380 64.030 52.580 ;
      RECT 74.150 49.380 74.410 51.980 ;
      RECT 74.750 49.380 75.010 53.780 ;
      RECT 85.130 49.380 85.390 53.780 ;
      RECT 81.260 54.680 81.560 54.780 ;
      RECT 2.570 54.780 86.910 55.080 ;
      RECT 81.260 55.080 81.560 55.180 ;
      RECT 81.260 56.770 81.560 56.870 ;
      RECT 26.530 56.870 86.210 57.170 ;
      RECT 26.530 57.170 26.830 64.860 ;
      RECT 81.260 57.170 81.560 57.270 ;
      RECT 85.910 57.170 86.210 65.160 ;
      RECT 46.000 58.170 46.260 59.970 ;
      RECT 78.940 58.170 79.200 59.970 ;
      RECT 28.540 58.770 28.800 59.970 ;
      RECT 35.020 59.370 35.280 59.970 ;
      RECT 56.980 59.370 57.240 59.970 ;
      RECT 67.960 59.370 68.220 59.970 ;
      RECT 28.200 59.970 29.140 60.230 ;
      RECT 30.260 59.970 40.040 60.230 ;
      RECT 41.240 59.970 51.020 60.230 ;
      RECT 52.220 59.970 62.000 60.230 ;
      RECT 63.200 59.970 72.980 60.230 ;
      RECT 74.180 59.970 83.960 60.230 ;
      RECT 27.850 60.460 28.110 62.060 ;
      RECT 29.230 60.460 29.490 63.860 ;
      RECT 29.830 60.460 30.090 63.260 ;
      RECT 40.210 60.460 40.470 63.860 ;
      RECT 40.810 60.460 41.070 63.860 ;
      RECT 51.190 60.460 51.450 63.860 ;
      RECT 51.790 60.460 52.050 62.660 ;
      RECT 62.170 60.460 62.430 63.860 ;
      RECT 62.770 60.460 63.030 62.060 ;
      RECT 73.150 60.460 73.410 63.860 ;
      RECT 73.750 60.460 74.010 63.860 ;
      RECT 84.130 60.460 84.390 63.860 ;
      RECT 26.530 64.860 85.910 65.160 ;
      RECT 7.810 72.480 15.070 72.780 ;
      RECT 7.810 72.780 8.110 91.960 ;
      RECT 14.770 72.780 15.070 91.960 ;
      RECT 10.070 73.780 10.330 74.380 ;
      RECT 12.550 73.780 12.810 74.380 ;
      RECT 9.560 74.380 10.840 74.640 ;
      RECT 12.040 74.380 13.320 74.640 ;
      RECT 9.130 74.870 9.390 82.070 ;
      RECT 11.010 74.870 11.270 81.470 ;
      RECT 11.610 74.870 11.870 82.070 ;
      RECT 13.490 74.870 13.750 81.470 ;
      RECT 20.810 79.250 51.510 79.550 ;
      RECT 20.810 79.550 21.110 91.960 ;
      RECT 51.210 79.550 51.510 92.260 ;
      RECT 23.070 80.550 23.330 81.750 ;
      RECT 48.990 80.550 49.250 81.750 ;
      RECT 25.550 81.150 25.810 81.750 ;
      RECT 28.480 81.150 28.740 81.750 ;
      RECT 31.860 81.150 32.120 81.750 ;
      RECT 34.790 81.150 35.050 81.750 ;
      RECT 37.270 81.150 37.530 81.750 ;
      RECT 40.200 81.150 40.460 81.750 ;
      RECT 43.580 81.150 43.840 81.750 ;
      RECT 46.510 81.150 46.770 81.750 ;
      RECT 22.560 81.750 23.840 82.010 ;
      RECT 25.040 81.750 26.320 82.010 ;
      RECT 27.460 81.750 29.760 82.010 ;
      RECT 30.840 81.750 33.140 82.010 ;
      RECT 34.280 81.750 35.560 82.010 ;
      RECT 36.760 81.750 38.040 82.010 ;
      RECT 39.180 81.750 41.480 82.010 ;
      RECT 42.560 81.750 44.860 82.010 ;
      RECT 46.000 81.750 47.280 82.010 ;
      RECT 48.480 81.750 49.760 82.010 ;
      RECT 22.130 82.240 22.390 90.960 ;
      RECT 24.010 82.240 24.270 90.960 ;
      RECT 24.610 82.240 24.870 87.360 ;
      RECT 26.490 82.240 26.750 87.960 ;
      RECT 27.090 82.240 27.350 88.560 ;
      RECT 29.870 82.240 30.130 89.760 ;
      RECT 30.470 82.240 30.730 88.560 ;
      RECT 33.250 82.240 33.510 89.760 ;
      RECT 33.850 82.240 34.110 87.360 ;
      RECT 35.730 82.240 35.990 87.960 ;
      RECT 36.330 82.240 36.590 87.960 ;
      RECT 38.210 82.240 38.470 87.360 ;
      RECT 38.810 82.240 39.070 89.760 ;
      RECT 41.590 82.240 41.850 88.560 ;
      RECT 42.190 82.240 42.450 89.760 ;
      RECT 44.970 82.240 45.230 88.560 ;
      RECT 45.570 82.240 45.830 87.960 ;
      RECT 47.450 82.240 47.710 87.360 ;
      RECT 48.050 82.240 48.310 90.960 ;
      RECT 49.930 82.240 50.190 90.960 ;
      RECT 9.130 82.670 9.390 89.870 ;
      RECT 11.610 82.670 11.870 89.870 ;
      RECT 11.010 83.270 11.270 89.870 ;
      RECT 13.490 83.270 13.750 89.870 ;
      RECT 9.560 90.100 10.840 90.360 ;
      RECT 12.040 90.100 13.320 90.360 ;
      RECT 10.070 90.360 10.330 90.960 ;
      RECT 12.550 90.360 12.810 90.960 ;
      RECT 9.790 91.860 10.090 91.960 ;
      RECT 37.510 91.860 37.810 91.960 ;
      RECT 7.810 91.960 15.070 92.260 ;
      RECT 20.810 91.960 51.210 92.260 ;
      RECT 9.790 92.260 10.090 92.360 ;
      RECT 37.510 92.260 37.810 92.360 ;
      RECT 37.510 96.350 37.810 96.450 ;
      RECT 2.570 96.450 70.750 96.750 ;
      RECT 2.570 96.750 2.870 115.930 ;
      RECT 37.510 96.750 37.810 96.850 ;
      RECT 70.450 96.750 70.750 116.230 ;
      RECT 9.080 97.750 9.340 98.950 ;
      RECT 63.980 97.750 64.240 98.950 ;
      RECT 20.060 98.350 20.320 98.950 ;
      RECT 31.040 98.350 31.300 98.950 ;
      RECT 42.020 98.350 42.280 98.950 ;
      RECT 53.000 98.350 53.260 98.950 ;
      RECT 4.320 98.950 14.100 99.210 ;
      RECT 15.300 98.950 25.080 99.210 ;
      RECT 26.280 98.950 36.060 99.210 ;
      RECT 37.260 98.950 47.040 99.210 ;
      RECT 48.240 98.950 58.020 99.210 ;
      RECT 59.220 98.950 69.000 99.210 ;
      RECT 3.890 99.440 4.150 106.040 ;
      RECT 14.270 99.440 14.530 106.040 ;
      RECT 14.870 99.440 15.130 103.040 ;
      RECT 25.250 99.440 25.510 103.640 ;
      RECT 25.850 99.440 26.110 103.640 ;
      RECT 36.230 99.440 36.490 104.240 ;
      RECT 36.830 99.440 37.090 105.440 ;
      RECT 47.210 99.440 47.470 104.840 ;
      RECT 47.810 99.440 48.070 104.840 ;
      RECT 58.190 99.440 58.450 103.040 ;
      RECT 58.790 99.440 59.050 106.040 ;
      RECT 69.170 99.440 69.430 106.040 ;
      RECT 88.530 106.040 88.830 106.140 ;
      RECT 82.440 106.140 89.680 106.440 ;
      RECT 82.440 106.440 82.740 115.930 ;
      RECT 88.530 106.440 88.830 106.540 ;
      RECT 89.380 106.440 89.680 115.930 ;
      RECT 3.890 106.640 4.150 113.240 ;
      RECT 14.270 106.640 14.530 113.240 ;
      RECT 58.790 106.640 59.050 113.240 ;
      RECT 69.170 106.640 69.430 113.240 ;
      RECT 36.830 107.240 37.090 113.240 ;
      RECT 85.680 107.440 85.940 108.900 ;
      RECT 87.160 107.440 87.420 108.900 ;
      RECT 47.210 107.840 47.470 113.240 ;
      RECT 47.810 107.840 48.070 113.240 ;
      RECT 84.200 108.040 84.460 108.900 ;
      RECT 36.230 108.440 36.490 113.240 ;
      RECT 25.250 109.040 25.510 113.240 ;
      RECT 25.850 109.040 26.110 113.240 ;
      RECT 83.760 109.130 84.020 114.930 ;
      RECT 84.640 109.130 84.900 113.730 ;
      RECT 85.240 109.130 85.500 114.930 ;
      RECT 86.120 109.130 86.380 114.330 ;
      RECT 86.720 109.130 86.980 114.930 ;
      RECT 87.600 109.130 87.860 114.330 ;
      RECT 14.870 109.640 15.130 113.240 ;
      RECT 58.190 109.640 58.450 113.240 ;
      RECT 4.320 113.470 14.100 113.730 ;
      RECT 15.300 113.470 25.080 113.730 ;
      RECT 26.280 113.470 36.060 113.730 ;
      RECT 37.260 113.470 47.040 113.730 ;
      RECT 48.240 113.470 58.020 113.730 ;
      RECT 59.220 113.470 69.000 113.730 ;
      RECT 9.080 113.730 9.340 114.930 ;
      RECT 20.060 113.730 20.320 114.330 ;
      RECT 31.040 113.730 31.300 114.330 ;
      RECT 42.020 113.730 42.280 114.330 ;
      RECT 53.000 113.730 53.260 114.330 ;
      RECT 63.980 113.730 64.240 114.930 ;
      RECT 87.730 115.830 88.030 115.930 ;
      RECT 2.570 115.930 70.450 116.230 ;
      RECT 82.440 115.930 89.680 116.230 ;
      RECT 87.730 116.230 88.030 116.330 ;
      RECT 87.730 118.520 88.030 118.620 ;
      RECT 79.480 118.620 89.680 118.920 ;
      RECT 79.480 118.920 79.780 128.410 ;
      RECT 87.730 118.920 88.030 119.020 ;
      RECT 89.380 118.920 89.680 128.710 ;
      RECT 82.720 119.920 82.980 121.380 ;
      RECT 84.200 119.920 84.460 121.380 ;
      RECT 85.680 119.920 85.940 121.380 ;
      RECT 87.160 119.920 87.420 121.380 ;
      RECT 81.240 120.520 81.500 121.380 ;
      RECT 39.080 120.570 39.380 120.670 ;
      RECT 37.430 120.670 69.590 120.970 ;
      RECT 33.590 120.920 33.890 121.020 ;
      RECT 37.430 120.970 37.730 132.160 ;
      RECT 39.080 120.970 39.380 121.070 ;
      RECT 69.290 120.970 69.590 132.460 ;
      RECT 9.880 121.020 35.540 121.320 ;
      RECT 9.880 121.320 10.180 134.810 ;
      RECT 33.590 121.320 33.890 121.420 ;
      RECT 35.240 121.320 35.540 135.110 ;
      RECT 80.800 121.610 81.060 127.410 ;
      RECT 81.680 121.610 81.940 126.210 ;
      RECT 82.280 121.610 82.540 127.410 ;
      RECT 83.160 121.610 83.420 126.810 ;
      RECT 83.760 121.610 84.020 127.410 ;
      RECT 84.640 121.610 84.900 126.810 ;
      RECT 85.240 121.610 85.500 127.410 ;
      RECT 86.120 121.610 86.380 126.810 ;
      RECT 86.720 121.610 86.980 127.410 ;
      RECT 87.600 121.610 87.860 126.810 ;
      RECT 67.570 121.970 67.830 125.830 ;
      RECT 14.390 122.320 14.650 126.520 ;
      RECT 50.360 122.570 50.620 125.570 ;
      RECT 61.340 122.570 61.600 125.570 ;
      RECT 21.370 122.920 21.630 126.520 ;
      RECT 44.130 123.170 44.390 125.830 ;
      RECT 25.600 123.520 25.860 126.780 ;
      RECT 42.650 123.770 42.910 125.830 ;
      RECT 27.080 124.120 27.340 126.780 ;
      RECT 41.170 124.370 41.430 125.830 ;
      RECT 29.310 124.720 29.570 126.520 ;
      RECT 39.690 124.970 39.950 125.830 ;
      RECT 31.540 125.320 31.800 126.780 ;
      RECT 45.600 125.570 55.380 125.830 ;
      RECT 56.580 125.570 66.360 125.830 ;
      RECT 33.020 125.920 33.280 126.780 ;
      RECT 39.250 126.060 39.510 128.160 ;
      RECT 40.130 126.060 40.390 128.760 ;
      RECT 40.730 126.060 40.990 131.160 ;
      RECT 41.610 126.060 41.870 129.360 ;
      RECT 42.210 126.060 42.470 131.160 ;
      RECT 43.090 126.060 43.350 129.960 ;
      RECT 43.690 126.060 43.950 128.760 ;
      RECT 44.570 126.060 44.830 130.560 ;
      RECT 45.170 126.060 45.430 130.560 ;
      RECT 55.550 126.060 55.810 131.160 ;
      RECT 56.150 126.060 56.410 128.760 ;
      RECT 66.530 126.060 66.790 131.160 ;
      RECT 67.130 126.060 67.390 131.160 ;
      RECT 68.010 126.060 68.270 131.160 ;
      RECT 11.670 126.520 17.370 126.780 ;
      RECT 18.650 126.520 24.350 126.780 ;
      RECT 28.460 126.520 30.420 126.780 ;
      RECT 11.200 127.010 11.460 133.810 ;
      RECT 17.580 127.010 17.840 133.810 ;
      RECT 18.180 127.010 18.440 133.210 ;
      RECT 24.560 127.010 24.820 132.610 ;
      RECT 25.160 127.010 25.420 133.210 ;
      RECT 26.040 127.010 26.300 132.610 ;
      RECT 26.640 127.010 26.900 132.010 ;
      RECT 27.520 127.010 27.780 130.810 ;
      RECT 28.120 127.010 28.380 130.810 ;
      RECT 30.500 127.010 30.760 130.210 ;
      RECT 31.100 127.010 31.360 131.410 ;
      RECT 31.980 127.010 32.240 130.810 ;
      RECT 32.580 127.010 32.840 130.210 ;
      RECT 33.460 127.010 33.720 129.610 ;
      RECT 84.430 128.310 84.730 128.410 ;
      RECT 79.480 128.410 89.380 128.710 ;
      RECT 84.430 128.710 84.730 128.810 ;
      RECT 37.430 132.160 69.290 132.460 ;
      RECT 9.880 134.810 35.240 135.110 ;
    LAYER Metal2 ;
      RECT 76.600 22.360 76.900 22.860 ;
      RECT 14.480 42.640 14.780 43.140 ;
      RECT 75.000 42.640 75.300 43.140 ;
      RECT 15.480 44.120 15.780 44.620 ;
      RECT 14.480 44.920 15.780 45.220 ;
      RECT 75.000 44.920 85.560 45.220 ;
      RECT 14.480 45.690 14.780 46.190 ;
      RECT 2.570 47.090 87.210 47.390 ;
      RECT 6.060 47.690 82.560 47.990 ;
      RECT 25.020 48.290 84.560 48.590 ;
      RECT 30.210 51.680 85.560 51.980 ;
      RECT 19.830 52.280 83.560 52.580 ;
      RECT 41.790 52.880 84.560 53.180 ;
      RECT 2.570 53.480 87.210 53.780 ;
      RECT 81.260 54.680 81.560 55.180 ;
      RECT 1.100 55.650 82.710 55.950 ;
      RECT 84.110 55.650 88.080 55.950 ;
      RECT 0.955 55.655 1.100 55.945 ;
      RECT 88.080 55.655 88.225 55.945 ;
      RECT 81.260 56.770 81.560 57.270 ;
      RECT 26.530 58.170 86.210 58.470 ;
      RECT 28.520 58.770 82.560 59.070 ;
      RECT 35.000 59.370 83.560 59.670 ;
      RECT 27.830 61.760 84.560 62.060 ;
      RECT 51.770 62.360 83.560 62.660 ;
      RECT 29.810 62.960 82.560 63.260 ;
      RECT 26.530 63.560 86.210 63.860 ;
      RECT 10.050 73.780 13.090 74.080 ;
      RECT 20.810 80.550 51.510 80.850 ;
      RECT 25.530 81.150 46.790 81.450 ;
      RECT 10.990 81.170 13.770 81.470 ;
      RECT 9.110 81.770 11.890 82.070 ;
      RECT 9.110 82.670 11.890 82.970 ;
      RECT 10.990 83.270 13.770 83.570 ;
      RECT 24.590 87.060 47.730 87.360 ;
      RECT 26.470 87.660 45.850 87.960 ;
      RECT 27.070 88.260 45.250 88.560 ;
      RECT 29.850 89.460 42.470 89.760 ;
      RECT 10.050 90.660 13.090 90.960 ;
      RECT 20.810 90.660 51.510 90.960 ;
      RECT 9.790 91.860 10.090 92.360 ;
      RECT 37.510 91.860 37.810 92.360 ;
      RECT 27.590 93.180 35.810 93.480 ;
      RECT 12.790 94.380 38.810 94.680 ;
      RECT 1.700 94.980 33.810 95.280 ;
      RECT 34.510 94.980 88.080 95.280 ;
      RECT 1.555 94.985 1.700 95.275 ;
      RECT 88.080 94.985 88.225 95.275 ;
      RECT 37.510 95.580 88.680 95.880 ;
      RECT 88.680 95.585 88.825 95.875 ;
      RECT 37.510 96.350 37.810 96.850 ;
      RECT 2.570 97.750 70.750 98.050 ;
      RECT 20.040 98.350 53.280 98.650 ;
      RECT 14.850 102.740 58.470 103.040 ;
      RECT 25.230 103.340 26.130 103.640 ;
      RECT 36.210 103.940 36.810 104.240 ;
      RECT 47.190 104.540 48.090 104.840 ;
      RECT 35.510 105.140 37.110 105.440 ;
      RECT 2.570 105.740 70.750 106.040 ;
      RECT 88.530 106.040 88.830 106.540 ;
      RECT 2.570 106.640 70.750 106.940 ;
      RECT 36.510 107.240 37.110 107.540 ;
      RECT 85.660 107.440 87.440 107.740 ;
      RECT 47.190 107.840 48.090 108.140 ;
      RECT 84.180 108.040 85.030 108.340 ;
      RECT 35.510 108.440 36.510 108.740 ;
      RECT 25.230 109.040 26.130 109.340 ;
      RECT 14.850 109.640 58.470 109.940 ;
      RECT 84.620 113.430 86.030 113.730 ;
      RECT 20.040 114.030 53.280 114.330 ;
      RECT 86.100 114.030 87.880 114.330 ;
      RECT 2.570 114.630 70.750 114.930 ;
      RECT 82.440 114.630 89.680 114.930 ;
      RECT 87.730 115.830 88.030 116.330 ;
      RECT 29.590 116.800 85.180 117.100 ;
      RECT 30.590 117.400 42.380 117.700 ;
      RECT 1.100 118.000 32.040 118.300 ;
      RECT 41.080 118.000 47.810 118.300 ;
      RECT 0.955 118.005 1.100 118.295 ;
      RECT 87.730 118.520 88.030 119.020 ;
      RECT 10.790 118.600 24.890 118.900 ;
      RECT 32.590 118.600 40.380 118.900 ;
      RECT 23.590 119.800 33.890 120.100 ;
      RECT 39.080 119.800 46.810 120.100 ;
      RECT 82.700 119.920 87.440 120.220 ;
      RECT 81.220 120.520 85.030 120.820 ;
      RECT 39.080 120.570 39.380 121.070 ;
      RECT 33.590 120.920 33.890 121.420 ;
      RECT 37.430 121.970 69.590 122.270 ;
      RECT 9.880 122.320 35.540 122.620 ;
      RECT 41.080 122.570 61.620 122.870 ;
      RECT 21.350 122.920 28.890 123.220 ;
      RECT 43.080 123.170 44.410 123.470 ;
      RECT 25.580 123.520 29.890 123.820 ;
      RECT 42.080 123.770 42.930 124.070 ;
      RECT 27.060 124.120 30.890 124.420 ;
      RECT 40.080 124.370 41.450 124.670 ;
      RECT 29.290 124.720 31.890 125.020 ;
      RECT 36.660 124.970 40.120 125.270 ;
      RECT 36.515 124.975 36.660 125.265 ;
      RECT 31.520 125.320 32.890 125.620 ;
      RECT 81.660 125.910 86.030 126.210 ;
      RECT 32.850 125.920 36.660 126.220 ;
      RECT 36.660 125.925 36.805 126.215 ;
      RECT 83.140 126.510 87.880 126.810 ;
      RECT 79.480 127.110 89.680 127.410 ;
      RECT 39.230 127.860 40.380 128.160 ;
      RECT 84.430 128.310 84.730 128.810 ;
      RECT 40.110 128.460 56.430 128.760 ;
      RECT 41.590 129.060 42.380 129.360 ;
      RECT 24.590 129.310 33.740 129.610 ;
      RECT 42.925 129.660 43.525 129.960 ;
      RECT 30.480 129.910 32.890 130.210 ;
      RECT 44.550 130.260 45.450 130.560 ;
      RECT 26.590 130.510 32.260 130.810 ;
      RECT 37.430 130.860 69.590 131.160 ;
      RECT 30.590 131.110 31.380 131.410 ;
      RECT 26.620 131.710 29.890 132.010 ;
      RECT 24.540 132.310 26.320 132.610 ;
      RECT 18.160 132.910 27.890 133.210 ;
      RECT 9.880 133.510 35.540 133.810 ;
    LAYER Metal3 ;
      RECT 88.535 0.355 88.825 0.500 ;
      RECT 88.530 0.500 88.830 106.540 ;
      RECT 76.500 22.360 77.000 22.860 ;
      RECT 14.480 42.640 14.780 46.190 ;
      RECT 75.000 42.640 75.300 45.220 ;
      RECT 15.480 44.120 15.780 45.220 ;
      RECT 85.260 44.920 85.560 54.680 ;
      RECT 82.260 47.690 82.560 54.680 ;
      RECT 84.260 48.290 84.560 54.680 ;
      RECT 83.260 52.280 83.560 54.680 ;
      RECT 81.160 54.680 81.660 55.180 ;
      RECT 82.160 54.680 82.660 55.180 ;
      RECT 83.160 54.680 83.660 55.180 ;
      RECT 84.160 54.680 84.660 55.180 ;
      RECT 85.160 54.680 85.660 55.180 ;
      RECT 82.260 55.180 82.560 56.770 ;
      RECT 83.260 55.180 83.560 56.770 ;
      RECT 84.260 55.180 84.560 56.770 ;
      RECT 0.955 55.655 1.245 118.295 ;
      RECT 87.935 55.655 88.225 95.275 ;
      RECT 0.950 55.800 0.955 118.150 ;
      RECT 1.245 55.800 1.250 118.150 ;
      RECT 87.930 55.800 87.935 95.130 ;
      RECT 88.225 55.800 88.230 95.130 ;
      RECT 81.160 56.770 81.660 57.270 ;
      RECT 82.160 56.770 82.660 57.270 ;
      RECT 83.160 56.770 83.660 57.270 ;
      RECT 84.160 56.770 84.660 57.270 ;
      RECT 82.260 57.270 82.560 63.260 ;
      RECT 83.260 57.270 83.560 62.660 ;
      RECT 84.260 57.270 84.560 62.060 ;
      RECT 1.555 65.215 1.845 95.275 ;
      RECT 1.550 65.360 1.555 95.130 ;
      RECT 1.845 65.360 1.850 95.130 ;
      RECT 12.790 73.780 13.090 91.860 ;
      RECT 38.510 81.150 38.810 91.860 ;
      RECT 11.790 81.170 12.090 91.860 ;
      RECT 10.790 81.770 11.090 91.860 ;
      RECT 33.510 87.060 33.810 91.860 ;
      RECT 34.510 87.660 34.810 91.860 ;
      RECT 35.510 88.260 35.810 91.860 ;
      RECT 36.510 89.460 36.810 91.860 ;
      RECT 9.690 91.860 10.190 92.360 ;
      RECT 10.690 91.860 11.190 92.360 ;
      RECT 11.690 91.860 12.190 92.360 ;
      RECT 12.690 91.860 13.190 92.360 ;
      RECT 33.410 91.860 33.910 92.360 ;
      RECT 34.410 91.860 34.910 92.360 ;
      RECT 35.410 91.860 35.910 92.360 ;
      RECT 36.410 91.860 36.910 92.360 ;
      RECT 37.410 91.860 37.910 92.360 ;
      RECT 38.410 91.860 38.910 92.360 ;
      RECT 9.790 92.360 10.090 94.080 ;
      RECT 10.790 92.360 11.090 118.900 ;
      RECT 11.790 92.360 12.090 95.280 ;
      RECT 12.790 92.360 13.090 94.680 ;
      RECT 33.510 92.360 33.810 95.280 ;
      RECT 34.510 92.360 34.810 94.680 ;
      RECT 35.510 92.360 35.810 93.480 ;
      RECT 36.510 92.360 36.810 96.350 ;
      RECT 37.510 92.360 37.810 94.080 ;
      RECT 38.510 92.360 38.810 94.680 ;
      RECT 27.590 93.180 27.890 120.920 ;
      RECT 23.590 93.780 23.890 120.100 ;
      RECT 28.590 94.380 28.890 120.920 ;
      RECT 35.510 94.380 35.810 96.350 ;
      RECT 26.590 94.980 26.890 120.920 ;
      RECT 34.510 94.980 34.810 96.350 ;
      RECT 47.510 94.980 47.810 118.300 ;
      RECT 37.510 95.580 37.810 96.350 ;
      RECT 38.510 95.580 38.810 96.350 ;
      RECT 46.510 95.580 46.810 120.100 ;
      RECT 34.410 96.350 34.910 96.850 ;
      RECT 35.410 96.350 35.910 96.850 ;
      RECT 36.410 96.350 36.910 96.850 ;
      RECT 37.410 96.350 37.910 96.850 ;
      RECT 38.410 96.350 38.910 96.850 ;
      RECT 34.510 96.850 34.810 114.330 ;
      RECT 35.510 96.850 35.810 108.740 ;
      RECT 36.510 96.850 36.810 126.220 ;
      RECT 38.510 96.850 38.810 109.940 ;
      RECT 85.730 107.440 86.030 115.830 ;
      RECT 84.730 108.040 85.030 115.830 ;
      RECT 86.730 114.030 87.030 115.830 ;
      RECT 84.630 115.830 85.130 116.330 ;
      RECT 85.630 115.830 86.130 116.330 ;
      RECT 86.630 115.830 87.130 116.330 ;
      RECT 87.630 115.830 88.130 116.330 ;
      RECT 84.730 116.330 85.030 118.520 ;
      RECT 85.730 116.330 86.030 118.520 ;
      RECT 86.730 116.330 87.030 118.520 ;
      RECT 29.590 116.800 29.890 120.920 ;
      RECT 43.080 116.800 43.380 120.570 ;
      RECT 30.590 117.400 30.890 120.920 ;
      RECT 42.080 117.400 42.380 120.570 ;
      RECT 31.590 118.000 31.890 120.920 ;
      RECT 41.080 118.000 41.380 120.570 ;
      RECT 40.080 118.500 40.380 120.570 ;
      RECT 84.630 118.520 85.130 119.020 ;
      RECT 85.630 118.520 86.130 119.020 ;
      RECT 86.630 118.520 87.130 119.020 ;
      RECT 87.630 118.520 88.130 119.020 ;
      RECT 24.590 118.600 24.890 120.920 ;
      RECT 32.590 118.600 32.890 120.920 ;
      RECT 84.730 119.020 85.030 120.820 ;
      RECT 85.730 119.020 86.030 126.210 ;
      RECT 86.730 119.020 87.030 126.810 ;
      RECT 25.590 119.200 25.890 120.920 ;
      RECT 33.590 119.800 33.890 120.920 ;
      RECT 39.080 119.800 39.380 120.570 ;
      RECT 38.980 120.570 39.480 121.070 ;
      RECT 39.980 120.570 40.480 121.070 ;
      RECT 40.980 120.570 41.480 121.070 ;
      RECT 41.980 120.570 42.480 121.070 ;
      RECT 42.980 120.570 43.480 121.070 ;
      RECT 24.490 120.920 24.990 121.420 ;
      RECT 25.490 120.920 25.990 121.420 ;
      RECT 26.490 120.920 26.990 121.420 ;
      RECT 27.490 120.920 27.990 121.420 ;
      RECT 28.490 120.920 28.990 121.420 ;
      RECT 29.490 120.920 29.990 121.420 ;
      RECT 30.490 120.920 30.990 121.420 ;
      RECT 31.490 120.920 31.990 121.420 ;
      RECT 32.490 120.920 32.990 121.420 ;
      RECT 33.490 120.920 33.990 121.420 ;
      RECT 40.080 121.070 40.380 128.160 ;
      RECT 41.080 121.070 41.380 122.870 ;
      RECT 42.080 121.070 42.380 129.360 ;
      RECT 43.080 121.070 43.380 129.960 ;
      RECT 24.590 121.420 24.890 129.610 ;
      RECT 25.590 121.420 25.890 132.610 ;
      RECT 26.590 121.420 26.890 130.810 ;
      RECT 27.590 121.420 27.890 133.210 ;
      RECT 28.590 121.420 28.890 123.220 ;
      RECT 29.590 121.420 29.890 132.010 ;
      RECT 30.590 121.420 30.890 131.410 ;
      RECT 31.590 121.420 31.890 125.020 ;
      RECT 32.590 121.420 32.890 130.210 ;
    LAYER Metal4 ;
      RECT 43.080 117.300 43.380 117.800 ;
      RECT 40.080 118.500 40.380 119.000 ;
    LAYER Metal5 ;
      RECT 40.840 117.250 43.840 120.250 ;
      RECT 39.920 118.440 40.540 119.060 ;
    LAYER TopMetal1 ;
      RECT 39.600 117.930 42.970 119.570 ;
  END
END pumrect_controller

END LIBRARY
