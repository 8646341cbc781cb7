VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1
  CLASS BLOCK ;
  ORIGIN 4.140 1.920 ;
  FOREIGN pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1 ;
  SIZE 10.840 BY 9.930 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.520 -1.300 6.080 -1.000 ;
        RECT -3.520 -1.000 -3.220 7.090 ;
        RECT 5.780 -1.000 6.080 7.390 ;
        RECT 4.130 6.990 4.430 7.090 ;
        RECT -3.520 7.090 5.780 7.390 ;
        RECT 4.130 7.390 4.430 7.490 ;
      LAYER Metal3 ;
        RECT 4.030 6.990 4.530 7.490 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.870 4.590 -1.570 6.990 ;
        RECT -1.970 6.990 -1.470 7.490 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.130 5.790 1.430 6.990 ;
        RECT 1.030 6.990 1.530 7.490 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.870 0.600 -0.570 6.990 ;
        RECT -0.970 6.990 -0.470 7.490 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.130 0.000 2.430 6.990 ;
        RECT 2.030 6.990 2.530 7.490 ;
    END
  END G2
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.130 3.990 0.430 6.990 ;
        RECT 0.030 6.990 0.530 7.490 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.130 5.190 3.430 6.990 ;
        RECT 3.030 6.990 3.530 7.490 ;
    END
  END S2
  OBS
    LAYER Metal1 ;
      RECT 1.865 0.000 2.125 1.460 ;
      RECT 0.435 0.600 0.695 1.460 ;
      RECT 0.020 1.690 0.280 4.290 ;
      RECT 0.850 1.690 1.110 4.890 ;
      RECT 1.450 1.690 1.710 5.490 ;
      RECT 2.280 1.690 2.540 6.090 ;
    LAYER Metal2 ;
      RECT 1.835 0.000 2.440 0.300 ;
      RECT -0.870 0.600 0.715 0.900 ;
      RECT -0.085 3.990 0.515 4.290 ;
      RECT -1.870 4.590 1.130 4.890 ;
      RECT 1.430 5.190 3.430 5.490 ;
      RECT 1.130 5.790 2.560 6.090 ;
      RECT 4.130 6.990 4.430 7.490 ;
  END
END pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1

END LIBRARY
