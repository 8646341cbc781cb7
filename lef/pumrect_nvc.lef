VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_nvc
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pumrect_nvc ;
  SIZE 31.140 BY 51.190 ;
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 27.720 13.950 31.140 15.450 ;
    END
  END INN
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 13.950 14.120 15.450 ;
    END
  END INP
  PIN NVC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 49.690 31.140 51.190 ;
    END
  END NVC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 31.140 1.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 0.270 15.420 0.570 ;
      RECT 15.720 0.270 30.520 0.570 ;
      RECT 0.620 0.570 0.920 13.650 ;
      RECT 15.120 0.570 15.420 13.950 ;
      RECT 15.720 0.570 16.020 13.650 ;
      RECT 30.220 0.570 30.520 13.950 ;
      RECT 3.155 1.620 12.885 1.880 ;
      RECT 18.255 1.620 27.985 1.880 ;
      RECT 3.155 1.880 3.415 12.340 ;
      RECT 12.625 1.880 12.885 12.340 ;
      RECT 18.255 1.880 18.515 12.340 ;
      RECT 27.725 1.880 27.985 12.340 ;
      RECT 3.715 2.110 4.025 12.110 ;
      RECT 4.545 2.110 4.855 12.110 ;
      RECT 5.375 2.110 5.685 12.110 ;
      RECT 6.205 2.110 6.515 12.110 ;
      RECT 7.035 2.110 7.345 12.110 ;
      RECT 7.865 2.110 8.175 12.110 ;
      RECT 8.695 2.110 9.005 12.110 ;
      RECT 9.525 2.110 9.835 12.110 ;
      RECT 10.355 2.110 10.665 12.110 ;
      RECT 11.185 2.110 11.495 12.110 ;
      RECT 12.015 2.110 12.325 12.110 ;
      RECT 18.815 2.110 19.125 12.110 ;
      RECT 19.645 2.110 19.955 12.110 ;
      RECT 20.475 2.110 20.785 12.110 ;
      RECT 21.305 2.110 21.615 12.110 ;
      RECT 22.135 2.110 22.445 12.110 ;
      RECT 22.965 2.110 23.275 12.110 ;
      RECT 23.795 2.110 24.105 12.110 ;
      RECT 24.625 2.110 24.935 12.110 ;
      RECT 25.455 2.110 25.765 12.110 ;
      RECT 26.285 2.110 26.595 12.110 ;
      RECT 27.115 2.110 27.425 12.110 ;
      RECT 3.155 12.340 12.885 12.600 ;
      RECT 18.255 12.340 27.985 12.600 ;
      RECT 0.620 13.650 15.120 13.950 ;
      RECT 15.720 13.650 30.220 13.950 ;
      RECT 0.620 15.450 15.420 15.750 ;
      RECT 15.720 15.450 30.520 15.750 ;
      RECT 0.620 15.750 0.920 50.270 ;
      RECT 15.120 15.750 15.420 50.270 ;
      RECT 15.720 15.750 16.020 50.270 ;
      RECT 30.220 15.750 30.520 50.270 ;
      RECT 3.180 16.800 12.860 17.060 ;
      RECT 18.280 16.800 27.960 17.060 ;
      RECT 3.180 17.060 3.440 27.520 ;
      RECT 12.600 17.060 12.860 48.960 ;
      RECT 18.280 17.060 18.540 27.520 ;
      RECT 27.700 17.060 27.960 48.960 ;
      RECT 3.740 17.290 4.000 27.290 ;
      RECT 4.570 17.290 4.830 27.290 ;
      RECT 5.400 17.290 5.660 27.290 ;
      RECT 6.230 17.290 6.490 27.290 ;
      RECT 7.060 17.290 7.320 27.290 ;
      RECT 7.890 17.290 8.150 27.290 ;
      RECT 8.720 17.290 8.980 27.290 ;
      RECT 9.550 17.290 9.810 27.290 ;
      RECT 10.380 17.290 10.640 27.290 ;
      RECT 11.210 17.290 11.470 27.290 ;
      RECT 12.040 17.290 12.300 27.290 ;
      RECT 18.840 17.290 19.100 27.290 ;
      RECT 19.670 17.290 19.930 27.290 ;
      RECT 20.500 17.290 20.760 27.290 ;
      RECT 21.330 17.290 21.590 27.290 ;
      RECT 22.160 17.290 22.420 27.290 ;
      RECT 22.990 17.290 23.250 27.290 ;
      RECT 23.820 17.290 24.080 27.290 ;
      RECT 24.650 17.290 24.910 27.290 ;
      RECT 25.480 17.290 25.740 27.290 ;
      RECT 26.310 17.290 26.570 27.290 ;
      RECT 27.140 17.290 27.400 27.290 ;
      RECT 3.180 27.520 12.600 27.780 ;
      RECT 18.280 27.520 27.700 27.780 ;
      RECT 3.180 27.780 3.440 38.240 ;
      RECT 18.280 27.780 18.540 38.240 ;
      RECT 3.740 28.010 4.000 38.010 ;
      RECT 4.570 28.010 4.830 38.010 ;
      RECT 5.400 28.010 5.660 38.010 ;
      RECT 6.230 28.010 6.490 38.010 ;
      RECT 7.060 28.010 7.320 38.010 ;
      RECT 7.890 28.010 8.150 38.010 ;
      RECT 8.720 28.010 8.980 38.010 ;
      RECT 9.550 28.010 9.810 38.010 ;
      RECT 10.380 28.010 10.640 38.010 ;
      RECT 11.210 28.010 11.470 38.010 ;
      RECT 12.040 28.010 12.300 38.010 ;
      RECT 18.840 28.010 19.100 38.010 ;
      RECT 19.670 28.010 19.930 38.010 ;
      RECT 20.500 28.010 20.760 38.010 ;
      RECT 21.330 28.010 21.590 38.010 ;
      RECT 22.160 28.010 22.420 38.010 ;
      RECT 22.990 28.010 23.250 38.010 ;
      RECT 23.820 28.010 24.080 38.010 ;
      RECT 24.650 28.010 24.910 38.010 ;
      RECT 25.480 28.010 25.740 38.010 ;
      RECT 26.310 28.010 26.570 38.010 ;
      RECT 27.140 28.010 27.400 38.010 ;
      RECT 3.180 38.240 12.600 38.500 ;
      RECT 18.280 38.240 27.700 38.500 ;
      RECT 3.180 38.500 3.440 48.960 ;
      RECT 18.280 38.500 18.540 48.960 ;
      RECT 3.740 38.730 4.000 48.730 ;
      RECT 4.570 38.730 4.830 48.730 ;
      RECT 5.400 38.730 5.660 48.730 ;
      RECT 6.230 38.730 6.490 48.730 ;
      RECT 7.060 38.730 7.320 48.730 ;
      RECT 7.890 38.730 8.150 48.730 ;
      RECT 8.720 38.730 8.980 48.730 ;
      RECT 9.550 38.730 9.810 48.730 ;
      RECT 10.380 38.730 10.640 48.730 ;
      RECT 11.210 38.730 11.470 48.730 ;
      RECT 12.040 38.730 12.300 48.730 ;
      RECT 18.840 38.730 19.100 48.730 ;
      RECT 19.670 38.730 19.930 48.730 ;
      RECT 20.500 38.730 20.760 48.730 ;
      RECT 21.330 38.730 21.590 48.730 ;
      RECT 22.160 38.730 22.420 48.730 ;
      RECT 22.990 38.730 23.250 48.730 ;
      RECT 23.820 38.730 24.080 48.730 ;
      RECT 24.650 38.730 24.910 48.730 ;
      RECT 25.480 38.730 25.740 48.730 ;
      RECT 26.310 38.730 26.570 48.730 ;
      RECT 27.140 38.730 27.400 48.730 ;
      RECT 3.180 48.960 12.860 49.220 ;
      RECT 18.280 48.960 27.960 49.220 ;
      RECT 0.620 50.270 15.420 50.570 ;
      RECT 15.720 50.270 30.520 50.570 ;
    LAYER Metal2 ;
      RECT 1.920 0.270 3.420 0.570 ;
      RECT 17.020 0.270 18.520 0.570 ;
      RECT 3.720 2.110 14.120 6.960 ;
      RECT 18.820 2.110 29.220 6.960 ;
      RECT 1.920 7.260 12.320 12.110 ;
      RECT 17.020 7.260 27.420 12.110 ;
      RECT 7.645 12.370 8.395 12.570 ;
      RECT 22.745 12.370 23.495 12.570 ;
      RECT 7.870 14.250 28.620 14.550 ;
      RECT 13.220 14.850 23.270 15.150 ;
      RECT 7.645 16.830 8.395 17.030 ;
      RECT 22.745 16.830 23.495 17.030 ;
      RECT 3.720 17.290 14.120 22.140 ;
      RECT 18.820 17.290 29.220 22.140 ;
      RECT 12.620 22.140 14.120 43.580 ;
      RECT 27.720 22.140 29.220 43.580 ;
      RECT 1.920 22.440 3.420 43.880 ;
      RECT 3.420 22.440 12.320 27.290 ;
      RECT 17.020 22.440 18.520 43.880 ;
      RECT 18.520 22.440 27.420 27.290 ;
      RECT 3.720 28.010 12.620 32.860 ;
      RECT 18.820 28.010 27.720 32.860 ;
      RECT 3.420 33.160 12.320 38.010 ;
      RECT 18.520 33.160 27.420 38.010 ;
      RECT 3.720 38.730 12.620 43.580 ;
      RECT 18.820 38.730 27.720 43.580 ;
      RECT 1.920 43.880 12.320 48.730 ;
      RECT 17.020 43.880 27.420 48.730 ;
      RECT 1.920 50.270 3.420 50.570 ;
      RECT 17.020 50.270 18.520 50.570 ;
    LAYER Metal3 ;
      RECT 1.920 0.000 3.420 12.110 ;
      RECT 17.020 0.000 18.520 12.110 ;
      RECT 12.620 2.110 14.120 43.580 ;
      RECT 27.720 2.110 29.220 43.580 ;
      RECT 7.870 12.220 8.170 17.180 ;
      RECT 22.970 12.220 23.270 17.180 ;
      RECT 1.920 22.440 3.420 51.190 ;
      RECT 17.020 22.440 18.520 51.190 ;
  END
END pumrect_nvc

END LIBRARY
