VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_device_pmos_w0p3_l10_f1
  CLASS BLOCK ;
  ORIGIN 1.920 1.920 ;
  FOREIGN pumrect_device_pmos_w0p3_l10_f1 ;
  SIZE 14.520 BY 6.430 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 11.980 -1.000 ;
        RECT -1.300 -1.000 -1.000 3.590 ;
        RECT 11.680 -1.000 11.980 3.890 ;
        RECT 6.690 3.490 6.990 3.590 ;
        RECT -1.300 3.590 11.680 3.890 ;
        RECT 6.690 3.890 6.990 3.990 ;
      LAYER Metal3 ;
        RECT 6.590 3.490 7.090 3.990 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.690 2.290 3.990 3.490 ;
        RECT 3.590 3.490 4.090 3.990 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.690 0.000 4.990 3.490 ;
        RECT 4.590 3.490 5.090 3.990 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.690 1.690 5.990 3.490 ;
        RECT 5.590 3.490 6.090 3.990 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 5.210 0.000 5.470 0.600 ;
      RECT 0.450 0.600 10.230 0.860 ;
      RECT 0.020 1.090 0.280 1.990 ;
      RECT 10.400 1.090 10.660 2.590 ;
    LAYER Metal2 ;
      RECT 4.690 0.000 5.490 0.300 ;
      RECT 0.000 1.690 5.990 1.990 ;
      RECT 3.690 2.290 10.680 2.590 ;
      RECT 6.690 3.490 6.990 3.990 ;
  END
END pumrect_device_pmos_w0p3_l10_f1

END LIBRARY
