VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_ring_substrate_5x3
  CLASS BLOCK ;
  ORIGIN 2.505 1.570 ;
  FOREIGN pumrect_ring_substrate_5x3 ;
  SIZE 6.140 BY 5.130 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -2.235 -1.300 3.365 -1.000 ;
        RECT -2.235 -1.000 -1.935 2.990 ;
        RECT 3.065 -1.000 3.365 3.290 ;
        RECT 0.415 2.890 0.715 2.990 ;
        RECT -2.235 2.990 3.065 3.290 ;
        RECT 0.415 3.290 0.715 3.390 ;
      LAYER Metal3 ;
        RECT 0.315 2.890 0.815 3.390 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.435 0.000 0.695 0.860 ;
      RECT 0.020 1.090 0.280 1.990 ;
      RECT 0.850 1.090 1.110 1.990 ;
    LAYER Metal2 ;
      RECT -2.235 0.000 3.365 0.300 ;
      RECT -2.235 1.690 3.365 1.990 ;
      RECT 0.415 2.890 0.715 3.390 ;
  END
END pumrect_ring_substrate_5x3

END LIBRARY
