VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_ring_nwell_5x3
  CLASS BLOCK ;
  ORIGIN 2.880 1.920 ;
  FOREIGN pumrect_ring_nwell_5x3 ;
  SIZE 6.840 BY 5.830 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -2.260 -1.300 3.340 -1.000 ;
        RECT -2.260 -1.000 -1.960 2.990 ;
        RECT 3.040 -1.000 3.340 3.290 ;
        RECT 0.390 2.890 0.690 2.990 ;
        RECT -2.260 2.990 3.040 3.290 ;
        RECT 0.390 3.290 0.690 3.390 ;
      LAYER Metal3 ;
        RECT 0.290 2.890 0.790 3.390 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.410 0.000 0.670 0.860 ;
      RECT 0.020 1.090 0.280 1.990 ;
      RECT 0.800 1.090 1.060 1.990 ;
    LAYER Metal2 ;
      RECT -2.260 0.000 3.340 0.300 ;
      RECT -2.260 1.690 3.340 1.990 ;
      RECT 0.390 2.890 0.690 3.390 ;
  END
END pumrect_ring_nwell_5x3

END LIBRARY
