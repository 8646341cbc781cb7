VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_mirror_nmos_w2_l10_1to1
  CLASS BLOCK ;
  ORIGIN 1.570 1.570 ;
  FOREIGN pumrect_mirror_nmos_w2_l10_1to1 ;
  SIZE 46.760 BY 9.230 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 44.920 -1.000 ;
        RECT -1.300 -1.000 -1.000 7.090 ;
        RECT 44.620 -1.000 44.920 7.390 ;
        RECT 23.160 6.990 23.460 7.090 ;
        RECT -1.300 7.090 44.620 7.390 ;
        RECT 23.160 7.390 23.460 7.490 ;
      LAYER Metal3 ;
        RECT 23.060 6.990 23.560 7.490 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.160 5.190 21.460 6.990 ;
        RECT 21.060 6.990 21.560 7.490 ;
    END
  END D1
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.160 0.600 20.460 6.990 ;
        RECT 20.060 6.990 20.560 7.490 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.160 3.990 22.460 6.990 ;
        RECT 22.060 6.990 22.560 7.490 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 5.210 0.000 5.470 1.200 ;
      RECT 38.150 0.000 38.410 1.200 ;
      RECT 16.190 0.600 16.450 1.200 ;
      RECT 27.170 0.600 27.430 1.200 ;
      RECT 0.450 1.200 10.230 1.460 ;
      RECT 11.430 1.200 21.210 1.460 ;
      RECT 22.410 1.200 32.190 1.460 ;
      RECT 33.390 1.200 43.170 1.460 ;
      RECT 0.020 1.690 0.280 6.090 ;
      RECT 10.400 1.690 10.660 6.090 ;
      RECT 11.000 1.690 11.260 4.290 ;
      RECT 21.380 1.690 21.640 4.890 ;
      RECT 21.980 1.690 22.240 4.290 ;
      RECT 32.360 1.690 32.620 5.490 ;
      RECT 32.960 1.690 33.220 6.090 ;
      RECT 43.340 1.690 43.600 6.090 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 44.920 0.300 ;
      RECT 16.170 0.600 27.450 0.900 ;
      RECT 10.980 3.990 22.460 4.290 ;
      RECT 20.160 4.590 21.660 4.890 ;
      RECT 21.160 5.190 32.640 5.490 ;
      RECT -1.300 5.790 44.920 6.090 ;
      RECT 23.160 6.990 23.460 7.490 ;
  END
END pumrect_mirror_nmos_w2_l10_1to1

END LIBRARY
