VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pumrect_pair_nmos_source_w1_l0p45_f4
  CLASS BLOCK ;
  ORIGIN 1.570 1.570 ;
  FOREIGN pumrect_pair_nmos_source_w1_l0p45_f4 ;
  SIZE 11.420 BY 15.120 ;
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.300 -1.300 9.580 -1.000 ;
        RECT -1.300 -1.000 -1.000 12.980 ;
        RECT 9.280 -1.000 9.580 12.980 ;
        RECT 4.490 12.880 4.790 12.980 ;
        RECT -1.300 12.980 9.580 13.280 ;
        RECT 4.490 13.280 4.790 13.380 ;
      LAYER Metal3 ;
        RECT 4.390 12.880 4.890 13.380 ;
    END
  END B
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.490 4.190 1.790 12.880 ;
        RECT 1.390 12.880 1.890 13.380 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.490 4.790 6.790 12.880 ;
        RECT 6.390 12.880 6.890 13.380 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.490 1.200 2.790 12.880 ;
        RECT 2.390 12.880 2.890 13.380 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.490 0.600 5.790 12.880 ;
        RECT 5.390 12.880 5.890 13.380 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.490 3.590 3.790 12.880 ;
        RECT 3.390 12.880 3.890 13.380 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.435 0.000 0.695 2.060 ;
      RECT 7.585 0.000 7.845 2.060 ;
      RECT 3.295 0.600 3.555 2.060 ;
      RECT 4.725 0.600 4.985 2.060 ;
      RECT 1.865 1.200 2.125 2.060 ;
      RECT 6.155 1.200 6.415 2.060 ;
      RECT 0.020 2.290 0.280 5.690 ;
      RECT 0.850 2.290 1.110 5.690 ;
      RECT 1.450 2.290 1.710 3.890 ;
      RECT 2.280 2.290 2.540 4.490 ;
      RECT 2.880 2.290 3.140 3.890 ;
      RECT 3.710 2.290 3.970 5.090 ;
      RECT 4.310 2.290 4.570 5.090 ;
      RECT 5.140 2.290 5.400 3.890 ;
      RECT 5.740 2.290 6.000 4.490 ;
      RECT 6.570 2.290 6.830 3.890 ;
      RECT 7.170 2.290 7.430 5.690 ;
      RECT 8.000 2.290 8.260 5.690 ;
      RECT 0.020 6.290 0.280 9.690 ;
      RECT 0.850 6.290 1.110 9.690 ;
      RECT 7.170 6.290 7.430 9.690 ;
      RECT 8.000 6.290 8.260 9.690 ;
      RECT 3.710 6.890 3.970 9.690 ;
      RECT 4.310 6.890 4.570 9.690 ;
      RECT 2.280 7.490 2.540 9.690 ;
      RECT 5.740 7.490 6.000 9.690 ;
      RECT 1.450 8.090 1.710 9.690 ;
      RECT 2.880 8.090 3.140 9.690 ;
      RECT 5.140 8.090 5.400 9.690 ;
      RECT 6.570 8.090 6.830 9.690 ;
      RECT 0.435 9.920 0.695 11.980 ;
      RECT 1.865 9.920 2.125 10.780 ;
      RECT 3.295 9.920 3.555 11.380 ;
      RECT 4.725 9.920 4.985 11.380 ;
      RECT 6.155 9.920 6.415 10.780 ;
      RECT 7.585 9.920 7.845 11.980 ;
    LAYER Metal2 ;
      RECT -1.300 0.000 9.580 0.300 ;
      RECT 3.275 0.600 5.790 0.900 ;
      RECT 1.845 1.200 6.435 1.500 ;
      RECT 1.430 3.590 6.850 3.890 ;
      RECT 1.490 4.190 6.020 4.490 ;
      RECT 3.690 4.790 6.790 5.090 ;
      RECT -1.300 5.390 9.580 5.690 ;
      RECT -1.300 6.290 9.580 6.590 ;
      RECT 1.490 6.890 4.590 7.190 ;
      RECT 2.260 7.490 6.790 7.790 ;
      RECT 1.430 8.090 6.850 8.390 ;
      RECT 1.845 10.480 6.435 10.780 ;
      RECT 2.490 11.080 5.005 11.380 ;
      RECT -1.300 11.680 9.580 11.980 ;
      RECT 4.490 12.880 4.790 13.380 ;
  END
END pumrect_pair_nmos_source_w1_l0p45_f4

END LIBRARY
