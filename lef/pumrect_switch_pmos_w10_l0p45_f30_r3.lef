VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_switch_pmos_w10_l0p45_f30_r3
  CLASS BLOCK ;
  ORIGIN 3.720 2.460 ;
  FOREIGN pumrect_switch_pmos_w10_l0p45_f30_r3 ;
  SIZE 16.040 BY 36.360 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.100 -1.840 11.700 -1.540 ;
        RECT -3.100 -1.540 -2.800 32.980 ;
        RECT 11.400 -1.540 11.700 32.980 ;
        RECT -3.100 32.980 11.700 33.280 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 10.400 4.850 ;
        RECT 8.900 4.850 10.400 26.290 ;
        RECT 0.000 10.720 8.900 15.570 ;
        RECT 0.000 21.440 8.900 26.290 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.540 -0.490 9.140 -0.230 ;
        RECT -0.540 -0.230 -0.280 10.230 ;
        RECT 8.880 -0.230 9.140 31.670 ;
        RECT -0.540 10.230 8.880 10.490 ;
        RECT -0.540 10.490 -0.280 20.950 ;
        RECT -0.540 20.950 8.880 21.210 ;
        RECT -0.540 21.210 -0.280 31.670 ;
        RECT -0.540 31.670 9.140 31.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.800 5.150 -0.300 26.590 ;
        RECT -0.300 5.150 8.600 10.000 ;
        RECT -0.300 15.870 8.600 20.720 ;
        RECT -1.800 26.590 8.600 31.440 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.020 0.000 0.280 10.000 ;
      RECT 0.850 0.000 1.110 10.000 ;
      RECT 1.680 0.000 1.940 10.000 ;
      RECT 2.510 0.000 2.770 10.000 ;
      RECT 3.340 0.000 3.600 10.000 ;
      RECT 4.170 0.000 4.430 10.000 ;
      RECT 5.000 0.000 5.260 10.000 ;
      RECT 5.830 0.000 6.090 10.000 ;
      RECT 6.660 0.000 6.920 10.000 ;
      RECT 7.490 0.000 7.750 10.000 ;
      RECT 8.320 0.000 8.580 10.000 ;
      RECT 0.020 10.720 0.280 20.720 ;
      RECT 0.850 10.720 1.110 20.720 ;
      RECT 1.680 10.720 1.940 20.720 ;
      RECT 2.510 10.720 2.770 20.720 ;
      RECT 3.340 10.720 3.600 20.720 ;
      RECT 4.170 10.720 4.430 20.720 ;
      RECT 5.000 10.720 5.260 20.720 ;
      RECT 5.830 10.720 6.090 20.720 ;
      RECT 6.660 10.720 6.920 20.720 ;
      RECT 7.490 10.720 7.750 20.720 ;
      RECT 8.320 10.720 8.580 20.720 ;
      RECT 0.020 21.440 0.280 31.440 ;
      RECT 0.850 21.440 1.110 31.440 ;
      RECT 1.680 21.440 1.940 31.440 ;
      RECT 2.510 21.440 2.770 31.440 ;
      RECT 3.340 21.440 3.600 31.440 ;
      RECT 4.170 21.440 4.430 31.440 ;
      RECT 5.000 21.440 5.260 31.440 ;
      RECT 5.830 21.440 6.090 31.440 ;
      RECT 6.660 21.440 6.920 31.440 ;
      RECT 7.490 21.440 7.750 31.440 ;
      RECT 8.320 21.440 8.580 31.440 ;
  END
END pumrect_switch_pmos_w10_l0p45_f30_r3

END LIBRARY
