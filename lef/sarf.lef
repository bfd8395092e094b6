VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO sarf_chbuf_1
  CLASS CORE ;
  FOREIGN sarf_chbuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.137800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 1.750 1.190 2.050 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 0.500 0.410 3.280 ;
    END
  END X
  OBS
      LAYER GatPoly ;
        RECT 0.520 3.300 0.650 3.480 ;
        RECT 1.160 3.300 1.290 3.480 ;
        RECT 0.520 1.590 0.650 2.180 ;
        RECT 1.160 2.030 1.290 2.660 ;
        RECT 0.960 1.730 1.290 2.030 ;
        RECT 0.520 1.290 0.820 1.590 ;
        RECT 0.520 1.220 0.650 1.290 ;
        RECT 1.160 1.220 1.290 1.730 ;
        RECT 1.160 0.620 1.290 0.800 ;
        RECT 0.520 0.300 0.650 0.480 ;
      LAYER Metal1 ;
        RECT 0.760 2.230 0.920 3.560 ;
        RECT 1.400 1.570 1.560 3.280 ;
        RECT 0.590 1.310 1.560 1.570 ;
        RECT 0.760 0.220 0.920 1.100 ;
        RECT 1.400 0.820 1.560 1.310 ;
  END
END sarf_chbuf_1

MACRO sarf_tspc_1
  CLASS CORE ;
  FOREIGN sarf_tspc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.166400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.970 1.560 1.270 2.120 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.351000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.490 1.560 1.790 2.120 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.641700 ;
    PORT
      LAYER Metal1 ;
        RECT 4.250 0.500 4.410 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.055 3.300 1.185 3.480 ;
        RECT 1.575 3.300 1.705 3.480 ;
        RECT 2.095 3.300 2.225 3.480 ;
        RECT 3.485 3.300 3.615 3.480 ;
        RECT 4.005 3.300 4.135 3.480 ;
        RECT 1.055 1.990 1.185 2.620 ;
        RECT 1.575 2.550 1.705 2.620 ;
        RECT 2.095 2.550 2.225 2.620 ;
        RECT 1.575 2.420 2.225 2.550 ;
        RECT 1.575 1.990 1.705 2.420 ;
        RECT 2.270 2.070 2.570 2.240 ;
        RECT 3.485 2.070 3.615 2.180 ;
        RECT 0.970 1.690 1.270 1.990 ;
        RECT 1.490 1.760 1.790 1.990 ;
        RECT 2.270 1.940 3.615 2.070 ;
        RECT 1.490 1.690 3.255 1.760 ;
        RECT 1.055 1.080 1.185 1.690 ;
        RECT 1.575 1.630 3.255 1.690 ;
        RECT 1.575 1.080 1.705 1.630 ;
        RECT 1.910 1.150 2.225 1.450 ;
        RECT 3.125 1.220 3.255 1.630 ;
        RECT 3.485 1.220 3.615 1.940 ;
        RECT 4.005 1.850 4.135 2.180 ;
        RECT 3.800 1.550 4.135 1.850 ;
        RECT 4.005 1.220 4.135 1.550 ;
        RECT 2.095 1.080 2.225 1.150 ;
        RECT 1.055 0.300 1.185 0.480 ;
        RECT 1.575 0.300 1.705 0.480 ;
        RECT 2.095 0.300 2.225 0.480 ;
        RECT 3.125 0.300 3.255 0.480 ;
        RECT 3.485 0.300 3.615 0.480 ;
        RECT 4.005 0.300 4.135 0.480 ;
      LAYER Metal1 ;
        RECT 0.620 1.380 0.780 3.280 ;
        RECT 1.820 2.640 1.980 3.560 ;
        RECT 1.980 1.380 2.140 1.430 ;
        RECT 0.620 1.220 2.140 1.380 ;
        RECT 0.620 0.500 0.780 1.220 ;
        RECT 1.980 1.170 2.140 1.220 ;
        RECT 1.300 0.220 1.460 1.020 ;
        RECT 2.340 0.500 2.500 3.280 ;
        RECT 2.850 1.780 3.010 3.280 ;
        RECT 3.730 2.200 3.890 3.560 ;
        RECT 3.870 1.780 4.030 1.830 ;
        RECT 2.850 1.620 4.030 1.780 ;
        RECT 2.850 0.500 3.010 1.620 ;
        RECT 3.870 1.570 4.030 1.620 ;
        RECT 3.730 0.220 3.890 1.200 ;
  END
END sarf_tspc_1

END LIBRARY
