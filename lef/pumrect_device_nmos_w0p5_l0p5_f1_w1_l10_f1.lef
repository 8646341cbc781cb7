VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_device_nmos_w0p5_l0p5_f1_w1_l10_f1
  CLASS BLOCK ;
  ORIGIN 1.570 1.570 ;
  FOREIGN pumrect_device_nmos_w0p5_l0p5_f1_w1_l10_f1 ;
  SIZE 15.300 BY 8.230 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 13.460 -1.000 ;
        RECT -1.300 -1.000 -1.000 6.090 ;
        RECT 13.160 -1.000 13.460 6.390 ;
        RECT 8.930 5.990 9.230 6.090 ;
        RECT -1.300 6.090 13.160 6.390 ;
        RECT 8.930 6.390 9.230 6.490 ;
      LAYER Metal3 ;
        RECT 8.830 5.990 9.330 6.490 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.930 3.590 3.230 5.990 ;
        RECT 2.830 5.990 3.330 6.490 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.930 4.790 6.230 5.990 ;
        RECT 5.830 5.990 6.330 6.490 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.930 0.600 4.230 5.990 ;
        RECT 3.830 5.990 4.330 6.490 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.930 0.000 7.230 5.990 ;
        RECT 6.830 5.990 7.330 6.490 ;
    END
  END G2
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.930 2.990 5.230 5.990 ;
        RECT 4.830 5.990 5.330 6.490 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.930 4.190 8.230 5.990 ;
        RECT 7.830 5.990 8.330 6.490 ;
    END
  END S2
  OBS
    LAYER Metal1 ;
      RECT 6.690 0.000 6.950 1.200 ;
      RECT 0.460 0.600 0.720 1.460 ;
      RECT 1.930 1.200 11.710 1.460 ;
      RECT 0.020 1.690 0.280 3.290 ;
      RECT 0.900 1.690 1.160 3.890 ;
      RECT 1.500 1.690 1.760 4.490 ;
      RECT 11.880 1.690 12.140 5.090 ;
    LAYER Metal2 ;
      RECT 6.650 0.000 7.250 0.300 ;
      RECT 0.440 0.600 4.230 0.900 ;
      RECT 0.000 2.990 5.230 3.290 ;
      RECT 0.880 3.590 3.230 3.890 ;
      RECT 1.480 4.190 8.230 4.490 ;
      RECT 5.930 4.790 12.160 5.090 ;
      RECT 8.930 5.990 9.230 6.490 ;
  END
END pumrect_device_nmos_w0p5_l0p5_f1_w1_l10_f1

END LIBRARY
