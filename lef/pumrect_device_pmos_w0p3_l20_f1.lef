VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_device_pmos_w0p3_l20_f1
  CLASS BLOCK ;
  ORIGIN 1.920 1.920 ;
  FOREIGN pumrect_device_pmos_w0p3_l20_f1 ;
  SIZE 24.520 BY 6.430 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 21.980 -1.000 ;
        RECT -1.300 -1.000 -1.000 3.590 ;
        RECT 21.680 -1.000 21.980 3.890 ;
        RECT 11.690 3.490 11.990 3.590 ;
        RECT -1.300 3.590 21.680 3.890 ;
        RECT 11.690 3.890 11.990 3.990 ;
      LAYER Metal3 ;
        RECT 11.590 3.490 12.090 3.990 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.690 2.290 8.990 3.490 ;
        RECT 8.590 3.490 9.090 3.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.690 0.000 9.990 3.490 ;
        RECT 9.590 3.490 10.090 3.990 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.690 1.690 10.990 3.490 ;
        RECT 10.590 3.490 11.090 3.990 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 10.210 0.000 10.470 0.600 ;
      RECT 0.520 0.600 20.160 0.860 ;
      RECT 0.020 1.090 0.280 1.990 ;
      RECT 20.400 1.090 20.660 2.590 ;
    LAYER Metal2 ;
      RECT 9.690 0.000 10.490 0.300 ;
      RECT 0.000 1.690 10.990 1.990 ;
      RECT 8.690 2.290 20.680 2.590 ;
      RECT 11.690 3.490 11.990 3.990 ;
  END
END pumrect_device_pmos_w0p3_l20_f1

END LIBRARY
