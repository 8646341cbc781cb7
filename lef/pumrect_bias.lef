VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_bias
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pumrect_bias ;
  SIZE 85.180 BY 65.860 ;
  PIN NBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 55.650 3.370 55.950 ;
    END
  END NBIAS
  PIN READY
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.770 55.650 85.180 55.950 ;
    END
  END READY
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 64.860 85.180 65.860 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 85.180 1.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 10.580 0.700 74.300 1.000 ;
      RECT 74.300 0.700 74.600 44.220 ;
      RECT 10.580 1.000 10.880 44.220 ;
      RECT 12.100 2.180 13.240 2.480 ;
      RECT 13.460 2.180 14.600 2.480 ;
      RECT 14.820 2.180 15.960 2.480 ;
      RECT 16.180 2.180 17.320 2.480 ;
      RECT 17.540 2.180 18.680 2.480 ;
      RECT 18.900 2.180 20.040 2.480 ;
      RECT 20.260 2.180 21.400 2.480 ;
      RECT 21.620 2.180 22.760 2.480 ;
      RECT 22.980 2.180 24.120 2.480 ;
      RECT 24.340 2.180 25.480 2.480 ;
      RECT 25.700 2.180 26.840 2.480 ;
      RECT 27.060 2.180 28.200 2.480 ;
      RECT 28.420 2.180 29.560 2.480 ;
      RECT 29.780 2.180 30.920 2.480 ;
      RECT 31.140 2.180 32.280 2.480 ;
      RECT 32.500 2.180 33.640 2.480 ;
      RECT 33.860 2.180 35.000 2.480 ;
      RECT 35.220 2.180 36.360 2.480 ;
      RECT 36.580 2.180 37.720 2.480 ;
      RECT 37.940 2.180 39.080 2.480 ;
      RECT 39.300 2.180 40.440 2.480 ;
      RECT 40.660 2.180 41.800 2.480 ;
      RECT 42.020 2.180 43.160 2.480 ;
      RECT 43.380 2.180 44.520 2.480 ;
      RECT 44.740 2.180 45.880 2.480 ;
      RECT 46.100 2.180 47.240 2.480 ;
      RECT 47.460 2.180 48.600 2.480 ;
      RECT 48.820 2.180 49.960 2.480 ;
      RECT 50.180 2.180 51.320 2.480 ;
      RECT 51.540 2.180 52.680 2.480 ;
      RECT 52.900 2.180 54.040 2.480 ;
      RECT 54.260 2.180 55.400 2.480 ;
      RECT 55.620 2.180 56.760 2.480 ;
      RECT 56.980 2.180 58.120 2.480 ;
      RECT 58.340 2.180 59.480 2.480 ;
      RECT 59.700 2.180 60.840 2.480 ;
      RECT 61.060 2.180 62.200 2.480 ;
      RECT 62.420 2.180 63.560 2.480 ;
      RECT 63.780 2.180 64.920 2.480 ;
      RECT 65.140 2.180 66.280 2.480 ;
      RECT 66.500 2.180 67.640 2.480 ;
      RECT 67.860 2.180 69.000 2.480 ;
      RECT 69.220 2.180 70.360 2.480 ;
      RECT 70.580 2.180 71.720 2.480 ;
      RECT 71.940 2.180 73.080 2.480 ;
      RECT 12.180 42.640 12.480 42.740 ;
      RECT 72.700 42.640 73.000 42.740 ;
      RECT 12.100 42.740 12.560 43.040 ;
      RECT 12.780 42.740 13.920 43.040 ;
      RECT 14.140 42.740 15.280 43.040 ;
      RECT 15.500 42.740 16.640 43.040 ;
      RECT 16.860 42.740 18.000 43.040 ;
      RECT 18.220 42.740 19.360 43.040 ;
      RECT 19.580 42.740 20.720 43.040 ;
      RECT 20.940 42.740 22.080 43.040 ;
      RECT 22.300 42.740 23.440 43.040 ;
      RECT 23.660 42.740 24.800 43.040 ;
      RECT 25.020 42.740 26.160 43.040 ;
      RECT 26.380 42.740 27.520 43.040 ;
      RECT 27.740 42.740 28.880 43.040 ;
      RECT 29.100 42.740 30.240 43.040 ;
      RECT 30.460 42.740 31.600 43.040 ;
      RECT 31.820 42.740 32.960 43.040 ;
      RECT 33.180 42.740 34.320 43.040 ;
      RECT 34.540 42.740 35.680 43.040 ;
      RECT 35.900 42.740 37.040 43.040 ;
      RECT 37.260 42.740 38.400 43.040 ;
      RECT 38.620 42.740 39.760 43.040 ;
      RECT 39.980 42.740 41.120 43.040 ;
      RECT 41.340 42.740 42.480 43.040 ;
      RECT 42.700 42.740 43.840 43.040 ;
      RECT 44.060 42.740 45.200 43.040 ;
      RECT 45.420 42.740 46.560 43.040 ;
      RECT 46.780 42.740 47.920 43.040 ;
      RECT 48.140 42.740 49.280 43.040 ;
      RECT 49.500 42.740 50.640 43.040 ;
      RECT 50.860 42.740 52.000 43.040 ;
      RECT 52.220 42.740 53.360 43.040 ;
      RECT 53.580 42.740 54.720 43.040 ;
      RECT 54.940 42.740 56.080 43.040 ;
      RECT 56.300 42.740 57.440 43.040 ;
      RECT 57.660 42.740 58.800 43.040 ;
      RECT 59.020 42.740 60.160 43.040 ;
      RECT 60.380 42.740 61.520 43.040 ;
      RECT 61.740 42.740 62.880 43.040 ;
      RECT 63.100 42.740 64.240 43.040 ;
      RECT 64.460 42.740 65.600 43.040 ;
      RECT 65.820 42.740 66.960 43.040 ;
      RECT 67.180 42.740 68.320 43.040 ;
      RECT 68.540 42.740 69.680 43.040 ;
      RECT 69.900 42.740 71.040 43.040 ;
      RECT 71.260 42.740 72.400 43.040 ;
      RECT 72.620 42.740 73.080 43.040 ;
      RECT 12.180 43.040 12.480 43.140 ;
      RECT 72.700 43.040 73.000 43.140 ;
      RECT 71.700 44.120 72.000 44.220 ;
      RECT 10.580 44.220 74.600 44.520 ;
      RECT 71.700 44.520 72.000 44.620 ;
      RECT 72.700 45.690 73.000 45.790 ;
      RECT 0.270 45.790 84.910 46.090 ;
      RECT 0.270 46.090 0.570 54.780 ;
      RECT 72.700 46.090 73.000 46.190 ;
      RECT 84.610 46.090 84.910 55.080 ;
      RECT 7.280 47.090 7.540 48.890 ;
      RECT 73.160 47.090 73.420 48.890 ;
      RECT 81.140 47.690 81.400 48.890 ;
      RECT 18.260 48.290 18.520 48.890 ;
      RECT 29.240 48.290 29.500 48.890 ;
      RECT 40.220 48.290 40.480 48.890 ;
      RECT 51.200 48.290 51.460 48.890 ;
      RECT 62.180 48.290 62.440 48.890 ;
      RECT 2.520 48.890 12.300 49.150 ;
      RECT 13.500 48.890 23.280 49.150 ;
      RECT 24.480 48.890 34.260 49.150 ;
      RECT 35.460 48.890 45.240 49.150 ;
      RECT 46.440 48.890 56.220 49.150 ;
      RECT 57.420 48.890 67.200 49.150 ;
      RECT 68.400 48.890 78.180 49.150 ;
      RECT 79.440 48.890 83.100 49.150 ;
      RECT 2.090 49.380 2.350 53.780 ;
      RECT 12.470 49.380 12.730 53.780 ;
      RECT 13.070 49.380 13.330 51.980 ;
      RECT 23.450 49.380 23.710 52.580 ;
      RECT 24.050 49.380 24.310 51.980 ;
      RECT 34.430 49.380 34.690 52.580 ;
      RECT 35.030 49.380 35.290 53.780 ;
      RECT 45.410 49.380 45.670 53.180 ;
      RECT 46.010 49.380 46.270 51.980 ;
      RECT 56.390 49.380 56.650 52.580 ;
      RECT 56.990 49.380 57.250 51.980 ;
      RECT 67.370 49.380 67.630 52.580 ;
      RECT 67.970 49.380 68.230 53.780 ;
      RECT 78.350 49.380 78.610 53.780 ;
      RECT 78.950 49.380 79.210 53.780 ;
      RECT 83.330 49.380 83.590 53.780 ;
      RECT 5.920 54.680 6.220 54.780 ;
      RECT 0.270 54.780 84.610 55.080 ;
      RECT 5.920 55.080 6.220 55.180 ;
      RECT 5.920 56.770 6.220 56.870 ;
      RECT 1.270 56.870 60.950 57.170 ;
      RECT 1.270 57.170 1.570 64.860 ;
      RECT 5.920 57.170 6.220 57.270 ;
      RECT 60.650 57.170 60.950 65.160 ;
      RECT 8.280 58.170 8.540 59.970 ;
      RECT 41.220 58.170 41.480 59.970 ;
      RECT 58.680 58.770 58.940 59.970 ;
      RECT 19.260 59.370 19.520 59.970 ;
      RECT 30.240 59.370 30.500 59.970 ;
      RECT 52.200 59.370 52.460 59.970 ;
      RECT 3.520 59.970 13.300 60.230 ;
      RECT 14.500 59.970 24.280 60.230 ;
      RECT 25.480 59.970 35.260 60.230 ;
      RECT 36.460 59.970 46.240 60.230 ;
      RECT 47.440 59.970 57.220 60.230 ;
      RECT 58.340 59.970 59.280 60.230 ;
      RECT 3.090 60.460 3.350 63.860 ;
      RECT 13.470 60.460 13.730 63.860 ;
      RECT 14.070 60.460 14.330 63.860 ;
      RECT 24.450 60.460 24.710 62.060 ;
      RECT 25.050 60.460 25.310 63.860 ;
      RECT 35.430 60.460 35.690 62.660 ;
      RECT 36.030 60.460 36.290 63.860 ;
      RECT 46.410 60.460 46.670 63.860 ;
      RECT 47.010 60.460 47.270 63.860 ;
      RECT 57.390 60.460 57.650 63.260 ;
      RECT 57.990 60.460 58.250 63.860 ;
      RECT 59.370 60.460 59.630 62.060 ;
      RECT 1.270 64.860 60.650 65.160 ;
    LAYER Metal2 ;
      RECT 10.580 22.360 10.880 22.860 ;
      RECT 12.180 42.640 12.480 43.140 ;
      RECT 72.700 42.640 73.000 43.140 ;
      RECT 71.700 44.120 72.000 44.620 ;
      RECT 1.920 44.920 12.480 45.220 ;
      RECT 71.700 44.920 73.000 45.220 ;
      RECT 72.700 45.690 73.000 46.190 ;
      RECT 0.270 47.090 84.910 47.390 ;
      RECT 4.920 47.690 81.420 47.990 ;
      RECT 2.920 48.290 62.460 48.590 ;
      RECT 1.920 51.680 57.270 51.980 ;
      RECT 3.920 52.280 67.650 52.580 ;
      RECT 2.920 52.880 45.690 53.180 ;
      RECT 0.270 53.480 84.910 53.780 ;
      RECT 5.920 54.680 6.220 55.180 ;
      RECT 5.920 56.770 6.220 57.270 ;
      RECT 1.270 58.170 60.950 58.470 ;
      RECT 4.920 58.770 58.960 59.070 ;
      RECT 3.920 59.370 52.480 59.670 ;
      RECT 2.920 61.760 59.650 62.060 ;
      RECT 3.920 62.360 35.710 62.660 ;
      RECT 4.920 62.960 57.670 63.260 ;
      RECT 1.270 63.560 60.950 63.860 ;
    LAYER Metal3 ;
      RECT 10.480 22.360 10.980 22.860 ;
      RECT 12.180 42.640 12.480 45.220 ;
      RECT 72.700 42.640 73.000 46.190 ;
      RECT 71.700 44.120 72.000 45.220 ;
      RECT 1.920 44.920 2.220 54.680 ;
      RECT 4.920 47.690 5.220 54.680 ;
      RECT 2.920 48.290 3.220 54.680 ;
      RECT 3.920 52.280 4.220 54.680 ;
      RECT 1.820 54.680 2.320 55.180 ;
      RECT 2.820 54.680 3.320 55.180 ;
      RECT 3.820 54.680 4.320 55.180 ;
      RECT 4.820 54.680 5.320 55.180 ;
      RECT 5.820 54.680 6.320 55.180 ;
      RECT 2.920 55.180 3.220 56.770 ;
      RECT 3.920 55.180 4.220 56.770 ;
      RECT 4.920 55.180 5.220 56.770 ;
      RECT 2.820 56.770 3.320 57.270 ;
      RECT 3.820 56.770 4.320 57.270 ;
      RECT 4.820 56.770 5.320 57.270 ;
      RECT 5.820 56.770 6.320 57.270 ;
      RECT 2.920 57.270 3.220 62.060 ;
      RECT 3.920 57.270 4.220 62.660 ;
      RECT 4.920 57.270 5.220 63.260 ;
  END
END pumrect_bias

END LIBRARY
