VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_ring_substrate_1x30
  CLASS BLOCK ;
  ORIGIN 1.570 14.575 ;
  FOREIGN pumrect_ring_substrate_1x30 ;
  SIZE 4.270 BY 31.140 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -14.305 2.430 -14.005 ;
        RECT -1.300 -14.005 -1.000 15.995 ;
        RECT 2.130 -14.005 2.430 15.995 ;
        RECT 0.415 15.895 0.715 15.995 ;
        RECT -1.300 15.995 2.430 16.295 ;
        RECT 0.415 16.295 0.715 16.395 ;
      LAYER Metal3 ;
        RECT 0.315 15.895 0.815 16.395 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.435 0.000 0.695 0.860 ;
      RECT 0.020 1.090 0.280 1.990 ;
      RECT 0.850 1.090 1.110 1.990 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 2.430 0.300 ;
      RECT -1.300 1.690 2.430 1.990 ;
      RECT 0.415 15.895 0.715 16.395 ;
  END
END pumrect_ring_substrate_1x30

END LIBRARY
