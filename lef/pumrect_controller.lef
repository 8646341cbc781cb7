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
  SIZE 90.300 BY 120.540 ;
  PIN GATE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 86.580 102.210 90.300 102.510 ;
    END
  END GATE
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 104.010 26.040 104.310 ;
    END
  END NVC
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 84.990 37.810 85.290 ;
    END
  END VB
  PIN VDRV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 84.430 113.120 84.730 120.040 ;
        RECT 84.330 120.040 84.830 120.540 ;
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
      RECT 25.530 56.870 86.210 57.170 ;
      RECT 25.530 57.170 25.830 64.860 ;
      RECT 81.260 57.170 81.560 57.270 ;
      RECT 85.910 57.170 86.210 65.160 ;
      RECT 46.000 58.170 46.260 59.970 ;
      RECT 78.940 58.170 79.200 59.970 ;
      RECT 28.040 58.770 28.300 59.970 ;
      RECT 35.020 59.370 35.280 59.970 ;
      RECT 56.980 59.370 57.240 59.970 ;
      RECT 67.960 59.370 68.220 59.970 ;
      RECT 27.190 59.970 29.150 60.230 ;
      RECT 30.260 59.970 40.040 60.230 ;
      RECT 41.240 59.970 51.020 60.230 ;
      RECT 52.220 59.970 62.000 60.230 ;
      RECT 63.200 59.970 72.980 60.230 ;
      RECT 74.180 59.970 83.960 60.230 ;
      RECT 26.850 60.460 27.110 62.060 ;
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
      RECT 25.530 64.860 85.910 65.160 ;
      RECT 27.070 72.480 45.250 72.780 ;
      RECT 14.070 72.580 21.330 72.880 ;
      RECT 27.070 72.780 27.370 83.170 ;
      RECT 44.950 72.780 45.250 83.470 ;
      RECT 14.070 72.880 14.370 83.170 ;
      RECT 21.030 72.880 21.330 83.170 ;
      RECT 29.330 73.780 29.590 74.980 ;
      RECT 42.730 73.780 42.990 74.980 ;
      RECT 16.330 73.880 16.590 74.480 ;
      RECT 18.810 73.880 19.070 74.480 ;
      RECT 31.810 74.380 32.070 74.980 ;
      RECT 34.540 74.380 34.800 74.980 ;
      RECT 37.520 74.380 37.780 74.980 ;
      RECT 40.250 74.380 40.510 74.980 ;
      RECT 15.820 74.480 17.100 74.740 ;
      RECT 18.300 74.480 19.580 74.740 ;
      RECT 15.390 74.970 15.650 82.170 ;
      RECT 17.270 74.970 17.530 81.570 ;
      RECT 17.870 74.970 18.130 82.170 ;
      RECT 19.750 74.970 20.010 81.570 ;
      RECT 28.820 74.980 30.100 75.240 ;
      RECT 31.300 74.980 32.580 75.240 ;
      RECT 33.690 74.980 35.650 75.240 ;
      RECT 36.670 74.980 38.630 75.240 ;
      RECT 39.740 74.980 41.020 75.240 ;
      RECT 42.220 74.980 43.500 75.240 ;
      RECT 28.390 75.470 28.650 82.170 ;
      RECT 30.270 75.470 30.530 82.170 ;
      RECT 30.870 75.470 31.130 79.770 ;
      RECT 32.750 75.470 33.010 80.370 ;
      RECT 33.350 75.470 33.610 80.970 ;
      RECT 35.730 75.470 35.990 81.570 ;
      RECT 36.330 75.470 36.590 81.570 ;
      RECT 38.710 75.470 38.970 80.970 ;
      RECT 39.310 75.470 39.570 80.370 ;
      RECT 41.190 75.470 41.450 79.770 ;
      RECT 41.790 75.470 42.050 82.170 ;
      RECT 43.670 75.470 43.930 82.170 ;
      RECT 16.050 83.070 16.350 83.170 ;
      RECT 37.510 83.070 37.810 83.170 ;
      RECT 14.070 83.170 21.330 83.470 ;
      RECT 27.070 83.170 44.950 83.470 ;
      RECT 16.050 83.470 16.350 83.570 ;
      RECT 37.510 83.470 37.810 83.570 ;
      RECT 37.510 87.560 37.810 87.660 ;
      RECT 2.570 87.660 70.750 87.960 ;
      RECT 2.570 87.960 2.870 100.740 ;
      RECT 37.510 87.960 37.810 88.060 ;
      RECT 70.450 87.960 70.750 101.040 ;
      RECT 20.060 88.960 20.320 90.160 ;
      RECT 53.000 88.960 53.260 90.160 ;
      RECT 31.040 89.560 31.300 90.160 ;
      RECT 42.020 89.560 42.280 90.160 ;
      RECT 15.300 90.160 25.080 90.420 ;
      RECT 26.280 90.160 36.060 90.420 ;
      RECT 37.260 90.160 47.040 90.420 ;
      RECT 48.240 90.160 58.020 90.420 ;
      RECT 14.870 90.650 15.130 94.050 ;
      RECT 25.250 90.650 25.510 94.050 ;
      RECT 25.850 90.650 26.110 92.250 ;
      RECT 36.230 90.650 36.490 92.850 ;
      RECT 36.830 90.650 37.090 93.450 ;
      RECT 47.210 90.650 47.470 92.250 ;
      RECT 47.810 90.650 48.070 94.050 ;
      RECT 58.190 90.650 58.450 94.050 ;
      RECT 88.530 90.850 88.830 90.950 ;
      RECT 82.440 90.950 89.680 91.250 ;
      RECT 82.440 91.250 82.740 100.740 ;
      RECT 88.530 91.250 88.830 91.350 ;
      RECT 89.380 91.250 89.680 100.740 ;
      RECT 85.680 92.250 85.940 93.710 ;
      RECT 87.160 92.250 87.420 93.710 ;
      RECT 84.200 92.850 84.460 93.710 ;
      RECT 83.760 93.940 84.020 99.740 ;
      RECT 84.640 93.940 84.900 98.540 ;
      RECT 85.240 93.940 85.500 99.740 ;
      RECT 86.120 93.940 86.380 99.140 ;
      RECT 86.720 93.940 86.980 99.740 ;
      RECT 87.600 93.940 87.860 99.140 ;
      RECT 3.890 94.650 4.150 98.050 ;
      RECT 14.270 94.650 14.530 98.050 ;
      RECT 58.790 94.650 59.050 98.050 ;
      RECT 69.170 94.650 69.430 98.050 ;
      RECT 36.230 95.250 36.490 98.050 ;
      RECT 36.830 95.250 37.090 98.050 ;
      RECT 25.250 95.850 25.510 98.050 ;
      RECT 47.810 95.850 48.070 98.050 ;
      RECT 14.870 96.450 15.130 98.050 ;
      RECT 25.850 96.450 26.110 98.050 ;
      RECT 47.210 96.450 47.470 98.050 ;
      RECT 58.190 96.450 58.450 98.050 ;
      RECT 4.320 98.280 14.100 98.540 ;
      RECT 15.300 98.280 25.080 98.540 ;
      RECT 26.280 98.280 36.060 98.540 ;
      RECT 37.260 98.280 47.040 98.540 ;
      RECT 48.240 98.280 58.020 98.540 ;
      RECT 59.220 98.280 69.000 98.540 ;
      RECT 9.080 98.540 9.340 99.740 ;
      RECT 20.060 98.540 20.320 99.140 ;
      RECT 31.040 98.540 31.300 99.140 ;
      RECT 42.020 98.540 42.280 99.140 ;
      RECT 53.000 98.540 53.260 99.140 ;
      RECT 63.980 98.540 64.240 99.740 ;
      RECT 87.730 100.640 88.030 100.740 ;
      RECT 2.570 100.740 70.450 101.040 ;
      RECT 82.440 100.740 89.680 101.040 ;
      RECT 87.730 101.040 88.030 101.140 ;
      RECT 87.730 103.330 88.030 103.430 ;
      RECT 79.480 103.430 89.680 103.730 ;
      RECT 79.480 103.730 79.780 113.220 ;
      RECT 87.730 103.730 88.030 103.830 ;
      RECT 89.380 103.730 89.680 113.520 ;
      RECT 82.720 104.730 82.980 106.190 ;
      RECT 84.200 104.730 84.460 106.190 ;
      RECT 85.680 104.730 85.940 106.190 ;
      RECT 87.160 104.730 87.420 106.190 ;
      RECT 81.240 105.330 81.500 106.190 ;
      RECT 39.080 105.380 39.380 105.480 ;
      RECT 37.430 105.480 57.130 105.780 ;
      RECT 33.590 105.730 33.890 105.830 ;
      RECT 37.430 105.780 37.730 114.770 ;
      RECT 39.080 105.780 39.380 105.880 ;
      RECT 56.830 105.780 57.130 115.070 ;
      RECT 9.880 105.830 35.540 106.130 ;
      RECT 9.880 106.130 10.180 119.620 ;
      RECT 33.590 106.130 33.890 106.230 ;
      RECT 35.240 106.130 35.540 119.920 ;
      RECT 80.800 106.420 81.060 112.220 ;
      RECT 81.680 106.420 81.940 111.020 ;
      RECT 82.280 106.420 82.540 112.220 ;
      RECT 83.160 106.420 83.420 111.620 ;
      RECT 83.760 106.420 84.020 112.220 ;
      RECT 84.640 106.420 84.900 111.620 ;
      RECT 85.240 106.420 85.500 112.220 ;
      RECT 86.120 106.420 86.380 111.620 ;
      RECT 86.720 106.420 86.980 112.220 ;
      RECT 87.600 106.420 87.860 111.620 ;
      RECT 55.110 106.780 55.370 110.040 ;
      RECT 14.390 107.130 14.650 111.330 ;
      RECT 48.880 107.380 49.140 109.780 ;
      RECT 21.370 107.730 21.630 111.330 ;
      RECT 42.650 107.980 42.910 110.040 ;
      RECT 25.600 108.330 25.860 111.590 ;
      RECT 41.170 108.580 41.430 110.040 ;
      RECT 27.080 108.930 27.340 111.590 ;
      RECT 39.690 109.180 39.950 110.040 ;
      RECT 29.310 109.530 29.570 111.330 ;
      RECT 44.120 109.780 53.900 110.040 ;
      RECT 31.540 110.130 31.800 111.590 ;
      RECT 39.250 110.270 39.510 111.370 ;
      RECT 40.130 110.270 40.390 111.970 ;
      RECT 40.730 110.270 40.990 113.770 ;
      RECT 41.610 110.270 41.870 112.570 ;
      RECT 42.210 110.270 42.470 113.770 ;
      RECT 43.090 110.270 43.350 113.170 ;
      RECT 43.690 110.270 43.950 111.970 ;
      RECT 54.070 110.270 54.330 113.770 ;
      RECT 54.670 110.270 54.930 113.770 ;
      RECT 55.550 110.270 55.810 113.770 ;
      RECT 33.020 110.730 33.280 111.590 ;
      RECT 11.670 111.330 17.370 111.590 ;
      RECT 18.650 111.330 24.350 111.590 ;
      RECT 28.460 111.330 30.420 111.590 ;
      RECT 11.200 111.820 11.460 118.620 ;
      RECT 17.580 111.820 17.840 118.620 ;
      RECT 18.180 111.820 18.440 118.020 ;
      RECT 24.560 111.820 24.820 117.420 ;
      RECT 25.160 111.820 25.420 118.020 ;
      RECT 26.040 111.820 26.300 117.420 ;
      RECT 26.640 111.820 26.900 116.820 ;
      RECT 27.520 111.820 27.780 115.620 ;
      RECT 28.120 111.820 28.380 115.620 ;
      RECT 30.500 111.820 30.760 115.020 ;
      RECT 31.100 111.820 31.360 116.220 ;
      RECT 31.980 111.820 32.240 115.620 ;
      RECT 32.580 111.820 32.840 115.020 ;
      RECT 33.460 111.820 33.720 114.420 ;
      RECT 84.430 113.120 84.730 113.220 ;
      RECT 79.480 113.220 89.380 113.520 ;
      RECT 84.430 113.520 84.730 113.620 ;
      RECT 37.430 114.770 56.830 115.070 ;
      RECT 9.880 119.620 35.240 119.920 ;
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
      RECT 25.530 58.170 86.210 58.470 ;
      RECT 28.020 58.770 82.560 59.070 ;
      RECT 35.000 59.370 83.560 59.670 ;
      RECT 26.830 61.760 84.560 62.060 ;
      RECT 51.770 62.360 83.560 62.660 ;
      RECT 29.810 62.960 82.560 63.260 ;
      RECT 25.530 63.560 86.210 63.860 ;
      RECT 27.070 73.780 45.250 74.080 ;
      RECT 16.310 73.880 19.350 74.180 ;
      RECT 31.790 74.380 40.530 74.680 ;
      RECT 30.850 79.470 41.470 79.770 ;
      RECT 32.730 80.070 39.590 80.370 ;
      RECT 33.330 80.670 38.990 80.970 ;
      RECT 17.250 81.270 20.030 81.570 ;
      RECT 35.710 81.270 36.810 81.570 ;
      RECT 15.370 81.870 18.150 82.170 ;
      RECT 27.070 81.870 45.250 82.170 ;
      RECT 16.050 83.070 16.350 83.570 ;
      RECT 37.510 83.070 37.810 83.570 ;
      RECT 27.590 84.390 35.810 84.690 ;
      RECT 19.050 85.590 38.810 85.890 ;
      RECT 1.700 86.190 33.810 86.490 ;
      RECT 34.510 86.190 88.080 86.490 ;
      RECT 1.555 86.195 1.700 86.485 ;
      RECT 88.080 86.195 88.225 86.485 ;
      RECT 37.510 86.790 88.680 87.090 ;
      RECT 88.680 86.795 88.825 87.085 ;
      RECT 37.510 87.560 37.810 88.060 ;
      RECT 2.570 88.960 70.750 89.260 ;
      RECT 31.020 89.560 42.300 89.860 ;
      RECT 88.530 90.850 88.830 91.350 ;
      RECT 25.830 91.950 47.490 92.250 ;
      RECT 85.660 92.250 87.440 92.550 ;
      RECT 35.510 92.550 36.510 92.850 ;
      RECT 84.180 92.850 85.030 93.150 ;
      RECT 36.510 93.150 37.110 93.450 ;
      RECT 2.570 93.750 70.750 94.050 ;
      RECT 2.570 94.650 70.750 94.950 ;
      RECT 36.210 95.250 37.110 95.550 ;
      RECT 25.230 95.850 48.090 96.150 ;
      RECT 14.850 96.450 58.470 96.750 ;
      RECT 84.620 98.240 86.030 98.540 ;
      RECT 20.040 98.840 53.280 99.140 ;
      RECT 86.100 98.840 87.880 99.140 ;
      RECT 2.570 99.440 70.750 99.740 ;
      RECT 82.440 99.440 89.680 99.740 ;
      RECT 87.730 100.640 88.030 101.140 ;
      RECT 29.590 101.610 85.180 101.910 ;
      RECT 30.590 102.210 42.380 102.510 ;
      RECT 1.100 102.810 32.040 103.110 ;
      RECT 41.080 102.810 47.810 103.110 ;
      RECT 0.955 102.815 1.100 103.105 ;
      RECT 87.730 103.330 88.030 103.830 ;
      RECT 17.050 103.410 24.890 103.710 ;
      RECT 32.590 103.410 40.380 103.710 ;
      RECT 23.590 104.610 33.890 104.910 ;
      RECT 39.080 104.610 46.810 104.910 ;
      RECT 82.700 104.730 87.440 105.030 ;
      RECT 81.220 105.330 85.030 105.630 ;
      RECT 39.080 105.380 39.380 105.880 ;
      RECT 33.590 105.730 33.890 106.230 ;
      RECT 37.430 106.780 57.130 107.080 ;
      RECT 9.880 107.130 35.540 107.430 ;
      RECT 41.080 107.380 49.160 107.680 ;
      RECT 21.350 107.730 28.890 108.030 ;
      RECT 42.080 107.980 42.930 108.280 ;
      RECT 25.580 108.330 29.890 108.630 ;
      RECT 40.080 108.580 41.450 108.880 ;
      RECT 27.060 108.930 30.890 109.230 ;
      RECT 36.660 109.180 40.120 109.480 ;
      RECT 36.515 109.185 36.660 109.475 ;
      RECT 29.290 109.530 31.890 109.830 ;
      RECT 31.520 110.130 32.890 110.430 ;
      RECT 81.660 110.720 86.030 111.020 ;
      RECT 32.850 110.730 36.660 111.030 ;
      RECT 36.660 110.735 36.805 111.025 ;
      RECT 39.230 111.070 40.380 111.370 ;
      RECT 83.140 111.320 87.880 111.620 ;
      RECT 40.110 111.670 43.970 111.970 ;
      RECT 79.480 111.920 89.680 112.220 ;
      RECT 41.590 112.270 42.380 112.570 ;
      RECT 42.925 112.870 43.525 113.170 ;
      RECT 84.430 113.120 84.730 113.620 ;
      RECT 37.430 113.470 57.130 113.770 ;
      RECT 24.590 114.120 33.740 114.420 ;
      RECT 30.480 114.720 32.890 115.020 ;
      RECT 26.590 115.320 32.260 115.620 ;
      RECT 30.590 115.920 31.380 116.220 ;
      RECT 26.620 116.520 29.890 116.820 ;
      RECT 24.540 117.120 26.320 117.420 ;
      RECT 18.160 117.720 27.890 118.020 ;
      RECT 9.880 118.320 35.540 118.620 ;
    LAYER Metal3 ;
      RECT 88.535 0.355 88.825 0.500 ;
      RECT 88.530 0.500 88.830 91.350 ;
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
      RECT 0.955 55.655 1.245 103.105 ;
      RECT 87.935 55.655 88.225 86.485 ;
      RECT 0.950 55.800 0.955 102.960 ;
      RECT 1.245 55.800 1.250 102.960 ;
      RECT 87.930 55.800 87.935 86.340 ;
      RECT 88.225 55.800 88.230 86.340 ;
      RECT 81.160 56.770 81.660 57.270 ;
      RECT 82.160 56.770 82.660 57.270 ;
      RECT 83.160 56.770 83.660 57.270 ;
      RECT 84.160 56.770 84.660 57.270 ;
      RECT 82.260 57.270 82.560 63.260 ;
      RECT 83.260 57.270 83.560 62.660 ;
      RECT 84.260 57.270 84.560 62.060 ;
      RECT 1.555 65.215 1.845 86.485 ;
      RECT 1.550 65.360 1.555 86.340 ;
      RECT 1.845 65.360 1.850 86.340 ;
      RECT 19.050 73.880 19.350 83.070 ;
      RECT 38.510 74.380 38.810 83.070 ;
      RECT 33.510 79.470 33.810 83.070 ;
      RECT 34.510 80.070 34.810 83.070 ;
      RECT 35.510 80.670 35.810 83.070 ;
      RECT 18.050 81.270 18.350 83.070 ;
      RECT 36.510 81.270 36.810 83.070 ;
      RECT 17.050 81.870 17.350 83.070 ;
      RECT 15.950 83.070 16.450 83.570 ;
      RECT 16.950 83.070 17.450 83.570 ;
      RECT 17.950 83.070 18.450 83.570 ;
      RECT 18.950 83.070 19.450 83.570 ;
      RECT 33.410 83.070 33.910 83.570 ;
      RECT 34.410 83.070 34.910 83.570 ;
      RECT 35.410 83.070 35.910 83.570 ;
      RECT 36.410 83.070 36.910 83.570 ;
      RECT 37.410 83.070 37.910 83.570 ;
      RECT 38.410 83.070 38.910 83.570 ;
      RECT 16.050 83.570 16.350 85.290 ;
      RECT 17.050 83.570 17.350 103.710 ;
      RECT 18.050 83.570 18.350 86.490 ;
      RECT 19.050 83.570 19.350 85.890 ;
      RECT 33.510 83.570 33.810 86.490 ;
      RECT 34.510 83.570 34.810 85.890 ;
      RECT 35.510 83.570 35.810 84.690 ;
      RECT 36.510 83.570 36.810 87.560 ;
      RECT 37.510 83.570 37.810 85.290 ;
      RECT 38.510 83.570 38.810 85.890 ;
      RECT 27.590 84.390 27.890 105.730 ;
      RECT 23.590 84.990 23.890 104.910 ;
      RECT 28.590 85.590 28.890 105.730 ;
      RECT 35.510 85.590 35.810 87.560 ;
      RECT 26.590 86.190 26.890 105.730 ;
      RECT 34.510 86.190 34.810 87.560 ;
      RECT 47.510 86.190 47.810 103.110 ;
      RECT 37.510 86.790 37.810 87.560 ;
      RECT 38.510 86.790 38.810 87.560 ;
      RECT 46.510 86.790 46.810 104.910 ;
      RECT 34.410 87.560 34.910 88.060 ;
      RECT 35.410 87.560 35.910 88.060 ;
      RECT 36.410 87.560 36.910 88.060 ;
      RECT 37.410 87.560 37.910 88.060 ;
      RECT 38.410 87.560 38.910 88.060 ;
      RECT 34.510 88.060 34.810 99.140 ;
      RECT 35.510 88.060 35.810 96.150 ;
      RECT 36.510 88.060 36.810 111.030 ;
      RECT 38.510 88.060 38.810 96.750 ;
      RECT 85.730 92.250 86.030 100.640 ;
      RECT 84.730 92.850 85.030 100.640 ;
      RECT 86.730 98.840 87.030 100.640 ;
      RECT 84.630 100.640 85.130 101.140 ;
      RECT 85.630 100.640 86.130 101.140 ;
      RECT 86.630 100.640 87.130 101.140 ;
      RECT 87.630 100.640 88.130 101.140 ;
      RECT 84.730 101.140 85.030 103.330 ;
      RECT 85.730 101.140 86.030 103.330 ;
      RECT 86.730 101.140 87.030 103.330 ;
      RECT 29.590 101.610 29.890 105.730 ;
      RECT 43.080 101.610 43.380 105.380 ;
      RECT 30.590 102.210 30.890 105.730 ;
      RECT 42.080 102.210 42.380 105.380 ;
      RECT 31.590 102.810 31.890 105.730 ;
      RECT 41.080 102.810 41.380 105.380 ;
      RECT 40.080 103.310 40.380 105.380 ;
      RECT 84.630 103.330 85.130 103.830 ;
      RECT 85.630 103.330 86.130 103.830 ;
      RECT 86.630 103.330 87.130 103.830 ;
      RECT 87.630 103.330 88.130 103.830 ;
      RECT 24.590 103.410 24.890 105.730 ;
      RECT 32.590 103.410 32.890 105.730 ;
      RECT 84.730 103.830 85.030 105.630 ;
      RECT 85.730 103.830 86.030 111.020 ;
      RECT 86.730 103.830 87.030 111.620 ;
      RECT 25.590 104.010 25.890 105.730 ;
      RECT 33.590 104.610 33.890 105.730 ;
      RECT 39.080 104.610 39.380 105.380 ;
      RECT 38.980 105.380 39.480 105.880 ;
      RECT 39.980 105.380 40.480 105.880 ;
      RECT 40.980 105.380 41.480 105.880 ;
      RECT 41.980 105.380 42.480 105.880 ;
      RECT 42.980 105.380 43.480 105.880 ;
      RECT 24.490 105.730 24.990 106.230 ;
      RECT 25.490 105.730 25.990 106.230 ;
      RECT 26.490 105.730 26.990 106.230 ;
      RECT 27.490 105.730 27.990 106.230 ;
      RECT 28.490 105.730 28.990 106.230 ;
      RECT 29.490 105.730 29.990 106.230 ;
      RECT 30.490 105.730 30.990 106.230 ;
      RECT 31.490 105.730 31.990 106.230 ;
      RECT 32.490 105.730 32.990 106.230 ;
      RECT 33.490 105.730 33.990 106.230 ;
      RECT 40.080 105.880 40.380 111.370 ;
      RECT 41.080 105.880 41.380 107.680 ;
      RECT 42.080 105.880 42.380 112.570 ;
      RECT 43.080 105.880 43.380 113.170 ;
      RECT 24.590 106.230 24.890 114.420 ;
      RECT 25.590 106.230 25.890 117.420 ;
      RECT 26.590 106.230 26.890 115.620 ;
      RECT 27.590 106.230 27.890 118.020 ;
      RECT 28.590 106.230 28.890 108.030 ;
      RECT 29.590 106.230 29.890 116.820 ;
      RECT 30.590 106.230 30.890 116.220 ;
      RECT 31.590 106.230 31.890 109.830 ;
      RECT 32.590 106.230 32.890 115.020 ;
    LAYER Metal4 ;
      RECT 43.080 102.110 43.380 102.610 ;
      RECT 40.080 103.310 40.380 103.810 ;
    LAYER Metal5 ;
      RECT 40.840 102.060 43.840 105.060 ;
      RECT 39.920 103.250 40.540 103.870 ;
    LAYER TopMetal1 ;
      RECT 39.600 102.740 42.970 104.380 ;
  END
END pumrect_controller

END LIBRARY
