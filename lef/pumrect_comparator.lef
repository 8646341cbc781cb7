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
  SIZE 175.700 BY 23.680 ;
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.180 4.180 48.480 16.060 ;
        RECT 48.080 16.060 48.580 16.560 ;
        RECT 48.180 16.560 48.480 23.180 ;
        RECT 48.080 23.180 48.580 23.680 ;
    END
  END IBIAS
  PIN NVC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 159.360 10.310 159.660 15.710 ;
        RECT 159.260 15.710 159.760 16.210 ;
        RECT 159.360 16.210 159.660 23.180 ;
        RECT 159.260 23.180 159.760 23.680 ;
    END
  END NVC
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 145.550 14.260 145.850 16.060 ;
        RECT 145.450 16.060 145.950 16.560 ;
        RECT 145.550 16.560 145.850 23.180 ;
        RECT 145.450 23.180 145.950 23.680 ;
    END
  END OUT
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 120.620 15.710 121.120 16.210 ;
        RECT 120.720 16.210 121.020 23.180 ;
        RECT 120.620 23.180 121.120 23.680 ;
    END
  END VB
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 118.720 12.110 119.020 15.710 ;
        RECT 118.620 15.710 119.120 16.210 ;
        RECT 118.720 16.210 119.020 23.180 ;
        RECT 118.620 23.180 119.120 23.680 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 52.180 6.070 52.480 16.060 ;
        RECT 52.080 16.060 52.580 16.560 ;
        RECT 52.180 16.560 52.480 23.180 ;
        RECT 52.080 23.180 52.580 23.680 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 151.940 0.620 175.080 0.920 ;
      RECT 151.940 0.920 152.240 15.810 ;
      RECT 174.780 0.920 175.080 16.110 ;
      RECT 153.700 1.920 153.960 5.780 ;
      RECT 173.060 1.920 173.320 5.780 ;
      RECT 0.270 2.280 101.390 2.580 ;
      RECT 171.580 2.520 171.840 5.780 ;
      RECT 0.270 2.580 0.570 16.160 ;
      RECT 101.090 2.580 101.390 16.460 ;
      RECT 170.100 3.120 170.360 5.780 ;
      RECT 6.780 3.580 7.040 4.780 ;
      RECT 94.620 3.580 94.880 4.780 ;
      RECT 168.620 3.720 168.880 5.780 ;
      RECT 17.760 4.180 18.020 4.780 ;
      RECT 28.740 4.180 29.000 4.780 ;
      RECT 39.720 4.180 39.980 4.780 ;
      RECT 50.700 4.180 50.960 4.780 ;
      RECT 61.680 4.180 61.940 4.780 ;
      RECT 72.660 4.180 72.920 4.780 ;
      RECT 83.640 4.180 83.900 4.780 ;
      RECT 159.410 4.320 159.670 5.520 ;
      RECT 165.390 4.320 165.650 5.520 ;
      RECT 2.020 4.780 11.800 5.040 ;
      RECT 13.000 4.780 22.780 5.040 ;
      RECT 23.980 4.780 33.760 5.040 ;
      RECT 34.960 4.780 44.740 5.040 ;
      RECT 45.940 4.780 55.720 5.040 ;
      RECT 56.920 4.780 66.700 5.040 ;
      RECT 67.900 4.780 77.680 5.040 ;
      RECT 78.880 4.780 88.660 5.040 ;
      RECT 89.860 4.780 99.640 5.040 ;
      RECT 155.180 4.920 155.440 5.780 ;
      RECT 1.590 5.270 1.850 9.370 ;
      RECT 11.970 5.270 12.230 9.370 ;
      RECT 12.570 5.270 12.830 6.370 ;
      RECT 22.950 5.270 23.210 6.970 ;
      RECT 23.550 5.270 23.810 6.370 ;
      RECT 33.930 5.270 34.190 7.570 ;
      RECT 34.530 5.270 34.790 6.370 ;
      RECT 44.910 5.270 45.170 8.170 ;
      RECT 45.510 5.270 45.770 6.370 ;
      RECT 55.890 5.270 56.150 8.770 ;
      RECT 56.490 5.270 56.750 6.370 ;
      RECT 66.870 5.270 67.130 8.170 ;
      RECT 67.470 5.270 67.730 6.370 ;
      RECT 77.850 5.270 78.110 7.570 ;
      RECT 78.450 5.270 78.710 6.370 ;
      RECT 88.830 5.270 89.090 6.970 ;
      RECT 89.430 5.270 89.690 9.370 ;
      RECT 99.810 5.270 100.070 9.370 ;
      RECT 156.690 5.520 162.390 5.780 ;
      RECT 163.690 5.520 167.350 5.780 ;
      RECT 153.260 6.010 153.520 14.810 ;
      RECT 154.140 6.010 154.400 14.810 ;
      RECT 154.740 6.010 155.000 10.610 ;
      RECT 155.620 6.010 155.880 11.210 ;
      RECT 156.220 6.010 156.480 10.610 ;
      RECT 162.600 6.010 162.860 11.210 ;
      RECT 163.200 6.010 163.460 11.810 ;
      RECT 167.580 6.010 167.840 12.410 ;
      RECT 168.180 6.010 168.440 12.410 ;
      RECT 169.060 6.010 169.320 13.010 ;
      RECT 169.660 6.010 169.920 11.810 ;
      RECT 170.540 6.010 170.800 13.610 ;
      RECT 171.140 6.010 171.400 11.810 ;
      RECT 172.020 6.010 172.280 14.210 ;
      RECT 172.620 6.010 172.880 14.810 ;
      RECT 173.500 6.010 173.760 14.810 ;
      RECT 104.280 6.820 136.460 7.120 ;
      RECT 139.350 6.970 149.050 7.270 ;
      RECT 104.280 7.120 104.580 15.810 ;
      RECT 136.160 7.120 136.460 16.110 ;
      RECT 139.350 7.270 139.650 16.160 ;
      RECT 148.750 7.270 149.050 16.460 ;
      RECT 107.790 8.120 108.050 9.320 ;
      RECT 132.690 8.120 132.950 9.320 ;
      RECT 141.110 8.270 141.370 10.930 ;
      RECT 147.030 8.270 147.290 10.930 ;
      RECT 112.770 8.720 113.030 9.320 ;
      RECT 117.750 8.720 118.010 9.320 ;
      RECT 122.730 8.720 122.990 9.320 ;
      RECT 127.710 8.720 127.970 9.320 ;
      RECT 145.550 8.870 145.810 10.930 ;
      RECT 106.090 9.320 109.750 9.580 ;
      RECT 111.070 9.320 114.730 9.580 ;
      RECT 116.050 9.320 119.710 9.580 ;
      RECT 121.030 9.320 124.690 9.580 ;
      RECT 126.010 9.320 129.670 9.580 ;
      RECT 130.990 9.320 134.650 9.580 ;
      RECT 144.070 9.470 144.330 10.930 ;
      RECT 105.600 9.810 105.860 14.810 ;
      RECT 109.980 9.810 110.240 14.810 ;
      RECT 110.580 9.810 110.840 12.410 ;
      RECT 114.960 9.810 115.220 13.010 ;
      RECT 115.560 9.810 115.820 13.610 ;
      RECT 119.940 9.810 120.200 14.210 ;
      RECT 120.540 9.810 120.800 13.610 ;
      RECT 124.920 9.810 125.180 14.210 ;
      RECT 125.520 9.810 125.780 12.410 ;
      RECT 129.900 9.810 130.160 13.010 ;
      RECT 130.500 9.810 130.760 14.810 ;
      RECT 134.880 9.810 135.140 14.810 ;
      RECT 7.080 9.970 7.340 13.470 ;
      RECT 17.460 9.970 17.720 13.470 ;
      RECT 83.940 9.970 84.200 13.470 ;
      RECT 94.320 9.970 94.580 13.470 ;
      RECT 142.590 10.070 142.850 10.930 ;
      RECT 50.400 10.570 50.660 13.470 ;
      RECT 61.380 10.570 61.640 13.470 ;
      RECT 140.670 11.160 140.930 15.160 ;
      RECT 141.550 11.160 141.810 15.160 ;
      RECT 142.150 11.160 142.410 12.760 ;
      RECT 143.030 11.160 143.290 13.360 ;
      RECT 143.630 11.160 143.890 15.160 ;
      RECT 144.510 11.160 144.770 13.960 ;
      RECT 145.110 11.160 145.370 15.160 ;
      RECT 145.990 11.160 146.250 14.560 ;
      RECT 146.590 11.160 146.850 15.160 ;
      RECT 147.470 11.160 147.730 15.160 ;
      RECT 39.420 11.170 39.680 13.470 ;
      RECT 72.360 11.170 72.620 13.470 ;
      RECT 28.440 11.770 28.700 13.470 ;
      RECT 83.340 11.770 83.600 13.470 ;
      RECT 18.060 12.370 18.320 13.470 ;
      RECT 29.040 12.370 29.300 13.470 ;
      RECT 40.020 12.370 40.280 13.470 ;
      RECT 51.000 12.370 51.260 13.470 ;
      RECT 61.980 12.370 62.240 13.470 ;
      RECT 72.960 12.370 73.220 13.470 ;
      RECT 7.510 13.700 17.290 13.960 ;
      RECT 18.490 13.700 28.270 13.960 ;
      RECT 29.470 13.700 39.250 13.960 ;
      RECT 40.450 13.700 50.230 13.960 ;
      RECT 51.430 13.700 61.210 13.960 ;
      RECT 62.410 13.700 72.190 13.960 ;
      RECT 73.390 13.700 83.170 13.960 ;
      RECT 84.370 13.700 94.150 13.960 ;
      RECT 12.270 13.960 12.530 15.160 ;
      RECT 23.250 13.960 23.510 14.560 ;
      RECT 34.230 13.960 34.490 14.560 ;
      RECT 45.210 13.960 45.470 14.560 ;
      RECT 56.190 13.960 56.450 14.560 ;
      RECT 67.170 13.960 67.430 14.560 ;
      RECT 78.150 13.960 78.410 14.560 ;
      RECT 89.130 13.960 89.390 15.160 ;
      RECT 120.720 15.710 121.020 15.810 ;
      RECT 167.360 15.710 167.660 15.810 ;
      RECT 104.280 15.810 136.160 16.110 ;
      RECT 151.940 15.810 174.780 16.110 ;
      RECT 53.180 16.060 53.480 16.160 ;
      RECT 146.550 16.060 146.850 16.160 ;
      RECT 120.720 16.110 121.020 16.210 ;
      RECT 167.360 16.110 167.660 16.210 ;
      RECT 0.270 16.160 101.090 16.460 ;
      RECT 139.350 16.160 148.750 16.460 ;
      RECT 53.180 16.460 53.480 16.560 ;
      RECT 146.550 16.460 146.850 16.560 ;
    LAYER Metal2 ;
      RECT 151.940 1.920 175.080 2.220 ;
      RECT 166.360 2.520 171.860 2.820 ;
      RECT 165.360 3.120 170.380 3.420 ;
      RECT 0.270 3.580 101.390 3.880 ;
      RECT 164.360 3.720 168.900 4.020 ;
      RECT 17.740 4.180 83.920 4.480 ;
      RECT 159.390 4.320 165.670 4.620 ;
      RECT 155.160 4.920 161.660 5.220 ;
      RECT 12.550 6.070 78.730 6.370 ;
      RECT 22.930 6.670 89.110 6.970 ;
      RECT 33.910 7.270 78.130 7.570 ;
      RECT 44.890 7.870 67.150 8.170 ;
      RECT 104.280 8.120 136.460 8.420 ;
      RECT 139.350 8.270 149.050 8.570 ;
      RECT 51.180 8.470 56.170 8.770 ;
      RECT 112.750 8.720 127.990 9.020 ;
      RECT 144.550 8.870 145.830 9.170 ;
      RECT 0.270 9.070 101.390 9.370 ;
      RECT 143.550 9.470 144.350 9.770 ;
      RECT 0.270 9.970 101.390 10.270 ;
      RECT 141.550 10.070 142.870 10.370 ;
      RECT 154.720 10.310 159.660 10.610 ;
      RECT 48.180 10.570 61.660 10.870 ;
      RECT 155.600 10.910 162.880 11.210 ;
      RECT 39.400 11.170 72.640 11.470 ;
      RECT 163.180 11.510 171.420 11.810 ;
      RECT 28.420 11.770 83.620 12.070 ;
      RECT 110.560 12.110 125.800 12.410 ;
      RECT 167.560 12.110 168.460 12.410 ;
      RECT 18.040 12.370 73.240 12.670 ;
      RECT 142.130 12.460 142.850 12.760 ;
      RECT 114.940 12.710 130.180 13.010 ;
      RECT 165.360 12.710 169.340 13.010 ;
      RECT 143.010 13.060 143.850 13.360 ;
      RECT 115.540 13.310 122.020 13.610 ;
      RECT 166.360 13.310 170.820 13.610 ;
      RECT 144.370 13.660 144.970 13.960 ;
      RECT 119.920 13.910 125.200 14.210 ;
      RECT 161.360 13.910 172.300 14.210 ;
      RECT 23.230 14.260 78.430 14.560 ;
      RECT 145.550 14.260 146.270 14.560 ;
      RECT 104.280 14.510 136.460 14.810 ;
      RECT 151.940 14.510 175.080 14.810 ;
      RECT 0.270 14.860 101.390 15.160 ;
      RECT 139.350 14.860 149.050 15.160 ;
      RECT 120.720 15.710 121.020 16.210 ;
      RECT 167.360 15.710 167.660 16.210 ;
      RECT 53.180 16.060 53.480 16.560 ;
      RECT 146.550 16.060 146.850 16.560 ;
      RECT 49.180 17.030 162.660 17.330 ;
      RECT 50.180 17.630 164.660 17.930 ;
      RECT 51.180 18.230 142.850 18.530 ;
      RECT 52.180 18.830 146.850 19.130 ;
      RECT 118.720 19.430 163.660 19.730 ;
      RECT 120.720 20.030 167.660 20.330 ;
      RECT 121.720 20.630 160.660 20.930 ;
      RECT 143.550 21.230 165.660 21.530 ;
      RECT 144.550 21.830 166.660 22.130 ;
      RECT 145.550 22.430 161.660 22.730 ;
    LAYER Metal3 ;
      RECT 166.360 2.520 166.660 15.710 ;
      RECT 165.360 3.120 165.660 15.710 ;
      RECT 164.360 3.720 164.660 15.710 ;
      RECT 162.360 4.320 162.660 15.710 ;
      RECT 161.360 4.920 161.660 15.710 ;
      RECT 49.180 7.270 49.480 16.060 ;
      RECT 50.180 7.870 50.480 16.060 ;
      RECT 51.180 8.470 51.480 16.060 ;
      RECT 119.720 8.720 120.020 15.710 ;
      RECT 144.550 8.870 144.850 16.060 ;
      RECT 143.550 9.470 143.850 16.060 ;
      RECT 141.550 10.070 141.850 16.060 ;
      RECT 160.360 10.910 160.660 15.710 ;
      RECT 163.360 11.510 163.660 15.710 ;
      RECT 142.550 12.460 142.850 16.060 ;
      RECT 117.720 12.710 118.020 15.710 ;
      RECT 121.720 13.310 122.020 15.710 ;
      RECT 122.720 13.910 123.020 15.710 ;
      RECT 117.620 15.710 118.120 16.210 ;
      RECT 119.620 15.710 120.120 16.210 ;
      RECT 121.620 15.710 122.120 16.210 ;
      RECT 122.620 15.710 123.120 16.210 ;
      RECT 160.260 15.710 160.760 16.210 ;
      RECT 161.260 15.710 161.760 16.210 ;
      RECT 162.260 15.710 162.760 16.210 ;
      RECT 163.260 15.710 163.760 16.210 ;
      RECT 164.260 15.710 164.760 16.210 ;
      RECT 165.260 15.710 165.760 16.210 ;
      RECT 166.260 15.710 166.760 16.210 ;
      RECT 167.260 15.710 167.760 16.210 ;
      RECT 49.080 16.060 49.580 16.560 ;
      RECT 50.080 16.060 50.580 16.560 ;
      RECT 51.080 16.060 51.580 16.560 ;
      RECT 53.080 16.060 53.580 16.560 ;
      RECT 141.450 16.060 141.950 16.560 ;
      RECT 142.450 16.060 142.950 16.560 ;
      RECT 143.450 16.060 143.950 16.560 ;
      RECT 144.450 16.060 144.950 16.560 ;
      RECT 146.450 16.060 146.950 16.560 ;
      RECT 117.720 16.210 118.020 17.330 ;
      RECT 119.720 16.210 120.020 17.330 ;
      RECT 121.720 16.210 122.020 20.930 ;
      RECT 122.720 16.210 123.020 17.930 ;
      RECT 160.360 16.210 160.660 20.930 ;
      RECT 161.360 16.210 161.660 22.730 ;
      RECT 162.360 16.210 162.660 17.330 ;
      RECT 163.360 16.210 163.660 19.730 ;
      RECT 164.360 16.210 164.660 17.930 ;
      RECT 165.360 16.210 165.660 21.530 ;
      RECT 166.360 16.210 166.660 22.130 ;
      RECT 167.360 16.210 167.660 20.330 ;
      RECT 49.180 16.560 49.480 17.330 ;
      RECT 50.180 16.560 50.480 17.930 ;
      RECT 51.180 16.560 51.480 18.530 ;
      RECT 53.180 16.560 53.480 19.130 ;
      RECT 141.550 16.560 141.850 17.930 ;
      RECT 142.550 16.560 142.850 18.530 ;
      RECT 143.550 16.560 143.850 21.530 ;
      RECT 144.550 16.560 144.850 22.130 ;
      RECT 146.550 16.560 146.850 19.130 ;
  END
END pumrect_comparator

END LIBRARY
