VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_ring_nwell_40x2
  CLASS BLOCK ;
  ORIGIN 20.380 1.920 ;
  FOREIGN pumrect_ring_nwell_40x2 ;
  SIZE 41.840 BY 5.830 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -19.760 -1.300 20.840 -1.000 ;
        RECT -19.760 -1.000 -19.460 2.990 ;
        RECT 20.540 -1.000 20.840 3.290 ;
        RECT 0.390 2.890 0.690 2.990 ;
        RECT -19.760 2.990 20.540 3.290 ;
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
      RECT -19.760 0.000 20.840 0.300 ;
      RECT -19.760 1.690 20.840 1.990 ;
      RECT 0.390 2.890 0.690 3.390 ;
  END
END pumrect_ring_nwell_40x2

END LIBRARY
