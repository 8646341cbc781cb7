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
  SIZE 90.300 BY 137.570 ;
  PIN GATE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 86.580 119.240 90.300 119.540 ;
    END
  END GATE
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 121.040 26.040 121.340 ;
    END
  END NVC
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 95.620 37.810 95.920 ;
    END
  END VB
  PIN VDRV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 84.430 130.150 84.730 137.070 ;
        RECT 84.330 137.070 84.830 137.570 ;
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
      RECT 25.770 72.480 46.550 72.780 ;
      RECT 25.770 72.780 26.070 93.800 ;
      RECT 46.250 72.780 46.550 93.800 ;
      RECT 28.930 73.780 29.190 74.980 ;
      RECT 43.130 73.780 43.390 74.980 ;
      RECT 12.770 74.320 20.030 74.620 ;
      RECT 31.410 74.380 31.670 74.980 ;
      RECT 34.340 74.380 34.600 74.980 ;
      RECT 37.720 74.380 37.980 74.980 ;
      RECT 40.650 74.380 40.910 74.980 ;
      RECT 12.770 74.620 13.070 93.800 ;
      RECT 19.730 74.620 20.030 93.800 ;
      RECT 28.420 74.980 29.700 75.240 ;
      RECT 30.900 74.980 32.180 75.240 ;
      RECT 33.320 74.980 35.620 75.240 ;
      RECT 36.700 74.980 39.000 75.240 ;
      RECT 40.140 74.980 41.420 75.240 ;
      RECT 42.620 74.980 43.900 75.240 ;
      RECT 27.990 75.470 28.250 82.990 ;
      RECT 29.870 75.470 30.130 82.990 ;
      RECT 30.470 75.470 30.730 80.590 ;
      RECT 32.350 75.470 32.610 81.190 ;
      RECT 32.950 75.470 33.210 81.790 ;
      RECT 35.730 75.470 35.990 82.390 ;
      RECT 36.330 75.470 36.590 82.390 ;
      RECT 39.110 75.470 39.370 81.790 ;
      RECT 39.710 75.470 39.970 81.190 ;
      RECT 41.590 75.470 41.850 80.590 ;
      RECT 42.190 75.470 42.450 82.990 ;
      RECT 44.070 75.470 44.330 82.990 ;
      RECT 15.030 75.620 15.290 76.220 ;
      RECT 17.510 75.620 17.770 76.220 ;
      RECT 14.520 76.220 15.800 76.480 ;
      RECT 17.000 76.220 18.280 76.480 ;
      RECT 14.090 76.710 14.350 83.910 ;
      RECT 15.970 76.710 16.230 83.310 ;
      RECT 16.570 76.710 16.830 83.910 ;
      RECT 18.450 76.710 18.710 83.310 ;
      RECT 27.090 83.590 27.350 91.110 ;
      RECT 29.870 83.590 30.130 91.110 ;
      RECT 42.190 83.590 42.450 91.110 ;
      RECT 44.970 83.590 45.230 91.110 ;
      RECT 35.730 84.190 35.990 91.110 ;
      RECT 36.330 84.190 36.590 91.110 ;
      RECT 14.090 84.510 14.350 91.710 ;
      RECT 16.570 84.510 16.830 91.710 ;
      RECT 33.850 84.790 34.110 91.110 ;
      RECT 38.210 84.790 38.470 91.110 ;
      RECT 15.970 85.110 16.230 91.710 ;
      RECT 18.450 85.110 18.710 91.710 ;
      RECT 33.250 85.390 33.510 91.110 ;
      RECT 38.810 85.390 39.070 91.110 ;
      RECT 30.470 85.990 30.730 91.110 ;
      RECT 41.590 85.990 41.850 91.110 ;
      RECT 27.460 91.340 29.760 91.600 ;
      RECT 30.840 91.340 33.140 91.600 ;
      RECT 34.280 91.340 35.560 91.600 ;
      RECT 36.760 91.340 38.040 91.600 ;
      RECT 39.180 91.340 41.480 91.600 ;
      RECT 42.560 91.340 44.860 91.600 ;
      RECT 28.480 91.600 28.740 92.800 ;
      RECT 31.860 91.600 32.120 92.200 ;
      RECT 34.790 91.600 35.050 92.200 ;
      RECT 37.270 91.600 37.530 92.200 ;
      RECT 40.200 91.600 40.460 92.200 ;
      RECT 43.580 91.600 43.840 92.800 ;
      RECT 14.520 91.940 15.800 92.200 ;
      RECT 17.000 91.940 18.280 92.200 ;
      RECT 15.030 92.200 15.290 92.800 ;
      RECT 17.510 92.200 17.770 92.800 ;
      RECT 14.750 93.700 15.050 93.800 ;
      RECT 37.510 93.700 37.810 93.800 ;
      RECT 12.770 93.800 20.030 94.100 ;
      RECT 25.770 93.800 46.550 94.100 ;
      RECT 14.750 94.100 15.050 94.200 ;
      RECT 37.510 94.100 37.810 94.200 ;
      RECT 37.510 98.190 37.810 98.290 ;
      RECT 2.570 98.290 70.750 98.590 ;
      RECT 2.570 98.590 2.870 117.770 ;
      RECT 37.510 98.590 37.810 98.690 ;
      RECT 70.450 98.590 70.750 118.070 ;
      RECT 9.080 99.590 9.340 100.790 ;
      RECT 63.980 99.590 64.240 100.790 ;
      RECT 20.060 100.190 20.320 100.790 ;
      RECT 31.040 100.190 31.300 100.790 ;
      RECT 42.020 100.190 42.280 100.790 ;
      RECT 53.000 100.190 53.260 100.790 ;
      RECT 4.320 100.790 14.100 101.050 ;
      RECT 15.300 100.790 25.080 101.050 ;
      RECT 26.280 100.790 36.060 101.050 ;
      RECT 37.260 100.790 47.040 101.050 ;
      RECT 48.240 100.790 58.020 101.050 ;
      RECT 59.220 100.790 69.000 101.050 ;
      RECT 3.890 101.280 4.150 107.880 ;
      RECT 14.270 101.280 14.530 107.880 ;
      RECT 14.870 101.280 15.130 104.880 ;
      RECT 25.250 101.280 25.510 105.480 ;
      RECT 25.850 101.280 26.110 105.480 ;
      RECT 36.230 101.280 36.490 106.080 ;
      RECT 36.830 101.280 37.090 107.280 ;
      RECT 47.210 101.280 47.470 106.680 ;
      RECT 47.810 101.280 48.070 106.680 ;
      RECT 58.190 101.280 58.450 104.880 ;
      RECT 58.790 101.280 59.050 107.880 ;
      RECT 69.170 101.280 69.430 107.880 ;
      RECT 88.530 107.880 88.830 107.980 ;
      RECT 82.440 107.980 89.680 108.280 ;
      RECT 82.440 108.280 82.740 117.770 ;
      RECT 88.530 108.280 88.830 108.380 ;
      RECT 89.380 108.280 89.680 117.770 ;
      RECT 3.890 108.480 4.150 115.080 ;
      RECT 14.270 108.480 14.530 115.080 ;
      RECT 58.790 108.480 59.050 115.080 ;
      RECT 69.170 108.480 69.430 115.080 ;
      RECT 36.830 109.080 37.090 115.080 ;
      RECT 85.680 109.280 85.940 110.740 ;
      RECT 87.160 109.280 87.420 110.740 ;
      RECT 47.210 109.680 47.470 115.080 ;
      RECT 47.810 109.680 48.070 115.080 ;
      RECT 84.200 109.880 84.460 110.740 ;
      RECT 36.230 110.280 36.490 115.080 ;
      RECT 25.250 110.880 25.510 115.080 ;
      RECT 25.850 110.880 26.110 115.080 ;
      RECT 83.760 110.970 84.020 116.770 ;
      RECT 84.640 110.970 84.900 115.570 ;
      RECT 85.240 110.970 85.500 116.770 ;
      RECT 86.120 110.970 86.380 116.170 ;
      RECT 86.720 110.970 86.980 116.770 ;
      RECT 87.600 110.970 87.860 116.170 ;
      RECT 14.870 111.480 15.130 115.080 ;
      RECT 58.190 111.480 58.450 115.080 ;
      RECT 4.320 115.310 14.100 115.570 ;
      RECT 15.300 115.310 25.080 115.570 ;
      RECT 26.280 115.310 36.060 115.570 ;
      RECT 37.260 115.310 47.040 115.570 ;
      RECT 48.240 115.310 58.020 115.570 ;
      RECT 59.220 115.310 69.000 115.570 ;
      RECT 9.080 115.570 9.340 116.770 ;
      RECT 20.060 115.570 20.320 116.170 ;
      RECT 31.040 115.570 31.300 116.170 ;
      RECT 42.020 115.570 42.280 116.170 ;
      RECT 53.000 115.570 53.260 116.170 ;
      RECT 63.980 115.570 64.240 116.770 ;
      RECT 87.730 117.670 88.030 117.770 ;
      RECT 2.570 117.770 70.450 118.070 ;
      RECT 82.440 117.770 89.680 118.070 ;
      RECT 87.730 118.070 88.030 118.170 ;
      RECT 87.730 120.360 88.030 120.460 ;
      RECT 79.480 120.460 89.680 120.760 ;
      RECT 79.480 120.760 79.780 130.250 ;
      RECT 87.730 120.760 88.030 120.860 ;
      RECT 89.380 120.760 89.680 130.550 ;
      RECT 82.720 121.760 82.980 123.220 ;
      RECT 84.200 121.760 84.460 123.220 ;
      RECT 85.680 121.760 85.940 123.220 ;
      RECT 87.160 121.760 87.420 123.220 ;
      RECT 81.240 122.360 81.500 123.220 ;
      RECT 39.080 122.410 39.380 122.510 ;
      RECT 37.430 122.510 57.130 122.810 ;
      RECT 33.590 122.760 33.890 122.860 ;
      RECT 37.430 122.810 37.730 131.800 ;
      RECT 39.080 122.810 39.380 122.910 ;
      RECT 56.830 122.810 57.130 132.100 ;
      RECT 9.880 122.860 35.540 123.160 ;
      RECT 9.880 123.160 10.180 136.650 ;
      RECT 33.590 123.160 33.890 123.260 ;
      RECT 35.240 123.160 35.540 136.950 ;
      RECT 80.800 123.450 81.060 129.250 ;
      RECT 81.680 123.450 81.940 128.050 ;
      RECT 82.280 123.450 82.540 129.250 ;
      RECT 83.160 123.450 83.420 128.650 ;
      RECT 83.760 123.450 84.020 129.250 ;
      RECT 84.640 123.450 84.900 128.650 ;
      RECT 85.240 123.450 85.500 129.250 ;
      RECT 86.120 123.450 86.380 128.650 ;
      RECT 86.720 123.450 86.980 129.250 ;
      RECT 87.600 123.450 87.860 128.650 ;
      RECT 55.110 123.810 55.370 127.070 ;
      RECT 14.390 124.160 14.650 128.360 ;
      RECT 48.880 124.410 49.140 126.810 ;
      RECT 21.370 124.760 21.630 128.360 ;
      RECT 42.650 125.010 42.910 127.070 ;
      RECT 25.600 125.360 25.860 128.620 ;
      RECT 41.170 125.610 41.430 127.070 ;
      RECT 27.080 125.960 27.340 128.620 ;
      RECT 39.690 126.210 39.950 127.070 ;
      RECT 29.310 126.560 29.570 128.360 ;
      RECT 44.120 126.810 53.900 127.070 ;
      RECT 31.540 127.160 31.800 128.620 ;
      RECT 39.250 127.300 39.510 128.400 ;
      RECT 40.130 127.300 40.390 129.000 ;
      RECT 40.730 127.300 40.990 130.800 ;
      RECT 41.610 127.300 41.870 129.600 ;
      RECT 42.210 127.300 42.470 130.800 ;
      RECT 43.090 127.300 43.350 130.200 ;
      RECT 43.690 127.300 43.950 129.000 ;
      RECT 54.070 127.300 54.330 130.800 ;
      RECT 54.670 127.300 54.930 130.800 ;
      RECT 55.550 127.300 55.810 130.800 ;
      RECT 33.020 127.760 33.280 128.620 ;
      RECT 11.670 128.360 17.370 128.620 ;
      RECT 18.650 128.360 24.350 128.620 ;
      RECT 28.460 128.360 30.420 128.620 ;
      RECT 11.200 128.850 11.460 135.650 ;
      RECT 17.580 128.850 17.840 135.650 ;
      RECT 18.180 128.850 18.440 135.050 ;
      RECT 24.560 128.850 24.820 134.450 ;
      RECT 25.160 128.850 25.420 135.050 ;
      RECT 26.040 128.850 26.300 134.450 ;
      RECT 26.640 128.850 26.900 133.850 ;
      RECT 27.520 128.850 27.780 132.650 ;
      RECT 28.120 128.850 28.380 132.650 ;
      RECT 30.500 128.850 30.760 132.050 ;
      RECT 31.100 128.850 31.360 133.250 ;
      RECT 31.980 128.850 32.240 132.650 ;
      RECT 32.580 128.850 32.840 132.050 ;
      RECT 33.460 128.850 33.720 131.450 ;
      RECT 84.430 130.150 84.730 130.250 ;
      RECT 79.480 130.250 89.380 130.550 ;
      RECT 84.430 130.550 84.730 130.650 ;
      RECT 37.430 131.800 56.830 132.100 ;
      RECT 9.880 136.650 35.240 136.950 ;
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
      RECT 25.770 73.780 46.550 74.080 ;
      RECT 31.390 74.380 40.930 74.680 ;
      RECT 15.010 75.620 18.050 75.920 ;
      RECT 30.450 80.290 41.870 80.590 ;
      RECT 32.330 80.890 39.990 81.190 ;
      RECT 32.930 81.490 39.390 81.790 ;
      RECT 35.710 82.090 36.810 82.390 ;
      RECT 25.770 82.690 46.550 82.990 ;
      RECT 15.950 83.010 18.730 83.310 ;
      RECT 25.770 83.590 46.550 83.890 ;
      RECT 14.070 83.610 16.850 83.910 ;
      RECT 34.510 84.190 36.610 84.490 ;
      RECT 14.070 84.510 16.850 84.810 ;
      RECT 33.510 84.790 38.490 85.090 ;
      RECT 15.950 85.110 18.730 85.410 ;
      RECT 33.230 85.390 39.090 85.690 ;
      RECT 30.450 85.990 41.870 86.290 ;
      RECT 31.840 91.900 40.480 92.200 ;
      RECT 15.010 92.500 18.050 92.800 ;
      RECT 25.770 92.500 46.550 92.800 ;
      RECT 14.750 93.700 15.050 94.200 ;
      RECT 37.510 93.700 37.810 94.200 ;
      RECT 27.590 95.020 35.810 95.320 ;
      RECT 17.750 96.220 38.810 96.520 ;
      RECT 1.700 96.820 33.810 97.120 ;
      RECT 34.510 96.820 88.080 97.120 ;
      RECT 1.555 96.825 1.700 97.115 ;
      RECT 88.080 96.825 88.225 97.115 ;
      RECT 37.510 97.420 88.680 97.720 ;
      RECT 88.680 97.425 88.825 97.715 ;
      RECT 37.510 98.190 37.810 98.690 ;
      RECT 2.570 99.590 70.750 99.890 ;
      RECT 20.040 100.190 53.280 100.490 ;
      RECT 14.850 104.580 58.470 104.880 ;
      RECT 25.230 105.180 26.130 105.480 ;
      RECT 36.210 105.780 36.810 106.080 ;
      RECT 47.190 106.380 48.090 106.680 ;
      RECT 35.510 106.980 37.110 107.280 ;
      RECT 2.570 107.580 70.750 107.880 ;
      RECT 88.530 107.880 88.830 108.380 ;
      RECT 2.570 108.480 70.750 108.780 ;
      RECT 36.510 109.080 37.110 109.380 ;
      RECT 85.660 109.280 87.440 109.580 ;
      RECT 47.190 109.680 48.090 109.980 ;
      RECT 84.180 109.880 85.030 110.180 ;
      RECT 35.510 110.280 36.510 110.580 ;
      RECT 25.230 110.880 26.130 111.180 ;
      RECT 14.850 111.480 58.470 111.780 ;
      RECT 84.620 115.270 86.030 115.570 ;
      RECT 20.040 115.870 53.280 116.170 ;
      RECT 86.100 115.870 87.880 116.170 ;
      RECT 2.570 116.470 70.750 116.770 ;
      RECT 82.440 116.470 89.680 116.770 ;
      RECT 87.730 117.670 88.030 118.170 ;
      RECT 29.590 118.640 85.180 118.940 ;
      RECT 30.590 119.240 42.380 119.540 ;
      RECT 1.100 119.840 32.040 120.140 ;
      RECT 41.080 119.840 47.810 120.140 ;
      RECT 0.955 119.845 1.100 120.135 ;
      RECT 87.730 120.360 88.030 120.860 ;
      RECT 15.750 120.440 24.890 120.740 ;
      RECT 32.590 120.440 40.380 120.740 ;
      RECT 23.590 121.640 33.890 121.940 ;
      RECT 39.080 121.640 46.810 121.940 ;
      RECT 82.700 121.760 87.440 122.060 ;
      RECT 81.220 122.360 85.030 122.660 ;
      RECT 39.080 122.410 39.380 122.910 ;
      RECT 33.590 122.760 33.890 123.260 ;
      RECT 37.430 123.810 57.130 124.110 ;
      RECT 9.880 124.160 35.540 124.460 ;
      RECT 41.080 124.410 49.160 124.710 ;
      RECT 21.350 124.760 28.890 125.060 ;
      RECT 42.080 125.010 42.930 125.310 ;
      RECT 25.580 125.360 29.890 125.660 ;
      RECT 40.080 125.610 41.450 125.910 ;
      RECT 27.060 125.960 30.890 126.260 ;
      RECT 36.660 126.210 40.120 126.510 ;
      RECT 36.515 126.215 36.660 126.505 ;
      RECT 29.290 126.560 31.890 126.860 ;
      RECT 31.520 127.160 32.890 127.460 ;
      RECT 81.660 127.750 86.030 128.050 ;
      RECT 32.850 127.760 36.660 128.060 ;
      RECT 36.660 127.765 36.805 128.055 ;
      RECT 39.230 128.100 40.380 128.400 ;
      RECT 83.140 128.350 87.880 128.650 ;
      RECT 40.110 128.700 43.970 129.000 ;
      RECT 79.480 128.950 89.680 129.250 ;
      RECT 41.590 129.300 42.380 129.600 ;
      RECT 42.925 129.900 43.525 130.200 ;
      RECT 84.430 130.150 84.730 130.650 ;
      RECT 37.430 130.500 57.130 130.800 ;
      RECT 24.590 131.150 33.740 131.450 ;
      RECT 30.480 131.750 32.890 132.050 ;
      RECT 26.590 132.350 32.260 132.650 ;
      RECT 30.590 132.950 31.380 133.250 ;
      RECT 26.620 133.550 29.890 133.850 ;
      RECT 24.540 134.150 26.320 134.450 ;
      RECT 18.160 134.750 27.890 135.050 ;
      RECT 9.880 135.350 35.540 135.650 ;
    LAYER Metal3 ;
      RECT 88.535 0.355 88.825 0.500 ;
      RECT 88.530 0.500 88.830 108.380 ;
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
      RECT 0.955 55.655 1.245 120.135 ;
      RECT 87.935 55.655 88.225 97.115 ;
      RECT 0.950 55.800 0.955 119.990 ;
      RECT 1.245 55.800 1.250 119.990 ;
      RECT 87.930 55.800 87.935 96.970 ;
      RECT 88.225 55.800 88.230 96.970 ;
      RECT 81.160 56.770 81.660 57.270 ;
      RECT 82.160 56.770 82.660 57.270 ;
      RECT 83.160 56.770 83.660 57.270 ;
      RECT 84.160 56.770 84.660 57.270 ;
      RECT 82.260 57.270 82.560 63.260 ;
      RECT 83.260 57.270 83.560 62.660 ;
      RECT 84.260 57.270 84.560 62.060 ;
      RECT 1.555 65.215 1.845 97.115 ;
      RECT 1.550 65.360 1.555 96.970 ;
      RECT 1.845 65.360 1.850 96.970 ;
      RECT 38.510 74.380 38.810 93.700 ;
      RECT 17.750 75.620 18.050 93.700 ;
      RECT 33.510 80.290 33.810 93.700 ;
      RECT 34.510 80.890 34.810 93.700 ;
      RECT 35.510 81.490 35.810 93.700 ;
      RECT 36.510 82.090 36.810 93.700 ;
      RECT 16.750 83.010 17.050 93.700 ;
      RECT 15.750 83.610 16.050 93.700 ;
      RECT 14.650 93.700 15.150 94.200 ;
      RECT 15.650 93.700 16.150 94.200 ;
      RECT 16.650 93.700 17.150 94.200 ;
      RECT 17.650 93.700 18.150 94.200 ;
      RECT 33.410 93.700 33.910 94.200 ;
      RECT 34.410 93.700 34.910 94.200 ;
      RECT 35.410 93.700 35.910 94.200 ;
      RECT 36.410 93.700 36.910 94.200 ;
      RECT 37.410 93.700 37.910 94.200 ;
      RECT 38.410 93.700 38.910 94.200 ;
      RECT 14.750 94.200 15.050 95.920 ;
      RECT 15.750 94.200 16.050 120.740 ;
      RECT 16.750 94.200 17.050 97.120 ;
      RECT 17.750 94.200 18.050 96.520 ;
      RECT 33.510 94.200 33.810 97.120 ;
      RECT 34.510 94.200 34.810 96.520 ;
      RECT 35.510 94.200 35.810 95.320 ;
      RECT 36.510 94.200 36.810 98.190 ;
      RECT 37.510 94.200 37.810 95.920 ;
      RECT 38.510 94.200 38.810 96.520 ;
      RECT 27.590 95.020 27.890 122.760 ;
      RECT 23.590 95.620 23.890 121.940 ;
      RECT 28.590 96.220 28.890 122.760 ;
      RECT 35.510 96.220 35.810 98.190 ;
      RECT 26.590 96.820 26.890 122.760 ;
      RECT 34.510 96.820 34.810 98.190 ;
      RECT 47.510 96.820 47.810 120.140 ;
      RECT 37.510 97.420 37.810 98.190 ;
      RECT 38.510 97.420 38.810 98.190 ;
      RECT 46.510 97.420 46.810 121.940 ;
      RECT 34.410 98.190 34.910 98.690 ;
      RECT 35.410 98.190 35.910 98.690 ;
      RECT 36.410 98.190 36.910 98.690 ;
      RECT 37.410 98.190 37.910 98.690 ;
      RECT 38.410 98.190 38.910 98.690 ;
      RECT 34.510 98.690 34.810 116.170 ;
      RECT 35.510 98.690 35.810 110.580 ;
      RECT 36.510 98.690 36.810 128.060 ;
      RECT 38.510 98.690 38.810 111.780 ;
      RECT 85.730 109.280 86.030 117.670 ;
      RECT 84.730 109.880 85.030 117.670 ;
      RECT 86.730 115.870 87.030 117.670 ;
      RECT 84.630 117.670 85.130 118.170 ;
      RECT 85.630 117.670 86.130 118.170 ;
      RECT 86.630 117.670 87.130 118.170 ;
      RECT 87.630 117.670 88.130 118.170 ;
      RECT 84.730 118.170 85.030 120.360 ;
      RECT 85.730 118.170 86.030 120.360 ;
      RECT 86.730 118.170 87.030 120.360 ;
      RECT 29.590 118.640 29.890 122.760 ;
      RECT 43.080 118.640 43.380 122.410 ;
      RECT 30.590 119.240 30.890 122.760 ;
      RECT 42.080 119.240 42.380 122.410 ;
      RECT 31.590 119.840 31.890 122.760 ;
      RECT 41.080 119.840 41.380 122.410 ;
      RECT 40.080 120.340 40.380 122.410 ;
      RECT 84.630 120.360 85.130 120.860 ;
      RECT 85.630 120.360 86.130 120.860 ;
      RECT 86.630 120.360 87.130 120.860 ;
      RECT 87.630 120.360 88.130 120.860 ;
      RECT 24.590 120.440 24.890 122.760 ;
      RECT 32.590 120.440 32.890 122.760 ;
      RECT 84.730 120.860 85.030 122.660 ;
      RECT 85.730 120.860 86.030 128.050 ;
      RECT 86.730 120.860 87.030 128.650 ;
      RECT 25.590 121.040 25.890 122.760 ;
      RECT 33.590 121.640 33.890 122.760 ;
      RECT 39.080 121.640 39.380 122.410 ;
      RECT 38.980 122.410 39.480 122.910 ;
      RECT 39.980 122.410 40.480 122.910 ;
      RECT 40.980 122.410 41.480 122.910 ;
      RECT 41.980 122.410 42.480 122.910 ;
      RECT 42.980 122.410 43.480 122.910 ;
      RECT 24.490 122.760 24.990 123.260 ;
      RECT 25.490 122.760 25.990 123.260 ;
      RECT 26.490 122.760 26.990 123.260 ;
      RECT 27.490 122.760 27.990 123.260 ;
      RECT 28.490 122.760 28.990 123.260 ;
      RECT 29.490 122.760 29.990 123.260 ;
      RECT 30.490 122.760 30.990 123.260 ;
      RECT 31.490 122.760 31.990 123.260 ;
      RECT 32.490 122.760 32.990 123.260 ;
      RECT 33.490 122.760 33.990 123.260 ;
      RECT 40.080 122.910 40.380 128.400 ;
      RECT 41.080 122.910 41.380 124.710 ;
      RECT 42.080 122.910 42.380 129.600 ;
      RECT 43.080 122.910 43.380 130.200 ;
      RECT 24.590 123.260 24.890 131.450 ;
      RECT 25.590 123.260 25.890 134.450 ;
      RECT 26.590 123.260 26.890 132.650 ;
      RECT 27.590 123.260 27.890 135.050 ;
      RECT 28.590 123.260 28.890 125.060 ;
      RECT 29.590 123.260 29.890 133.850 ;
      RECT 30.590 123.260 30.890 133.250 ;
      RECT 31.590 123.260 31.890 126.860 ;
      RECT 32.590 123.260 32.890 132.050 ;
    LAYER Metal4 ;
      RECT 43.080 119.140 43.380 119.640 ;
      RECT 40.080 120.340 40.380 120.840 ;
    LAYER Metal5 ;
      RECT 40.840 119.090 43.840 122.090 ;
      RECT 39.920 120.280 40.540 120.900 ;
    LAYER TopMetal1 ;
      RECT 39.600 119.770 42.970 121.410 ;
  END
END pumrect_controller

END LIBRARY
