VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_switch_nmos_w10_l0p45_f10
  CLASS BLOCK ;
  ORIGIN 3.370 2.110 ;
  FOREIGN pumrect_switch_nmos_w10_l0p45_f10 ;
  SIZE 15.340 BY 14.220 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -3.100 -1.840 11.700 -1.540 ;
        RECT -3.100 -1.540 -2.800 11.540 ;
        RECT 11.400 -1.540 11.700 11.840 ;
        RECT -3.100 11.540 11.400 11.840 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 10.400 4.850 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.565 -0.490 9.165 -0.230 ;
        RECT -0.565 -0.230 -0.305 10.230 ;
        RECT 8.905 -0.230 9.165 10.230 ;
        RECT -0.565 10.230 9.165 10.490 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -1.800 5.150 8.600 10.000 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT -0.005 0.000 0.305 10.000 ;
      RECT 0.825 0.000 1.135 10.000 ;
      RECT 1.655 0.000 1.965 10.000 ;
      RECT 2.485 0.000 2.795 10.000 ;
      RECT 3.315 0.000 3.625 10.000 ;
      RECT 4.145 0.000 4.455 10.000 ;
      RECT 4.975 0.000 5.285 10.000 ;
      RECT 5.805 0.000 6.115 10.000 ;
      RECT 6.635 0.000 6.945 10.000 ;
      RECT 7.465 0.000 7.775 10.000 ;
      RECT 8.295 0.000 8.605 10.000 ;
  END
END pumrect_switch_nmos_w10_l0p45_f10

END LIBRARY
