VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO sarf_cgret_1
  CLASS CORE ;
  FOREIGN sarf_cgret_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.488800 ;
    PORT
      LAYER Metal1 ;
        RECT 2.520 1.280 3.550 1.580 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 1.350 1.800 1.650 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 5.820 0.500 6.120 3.280 ;
    END
  END GCLK
  PIN RETB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.340600 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 0.500 0.420 3.280 ;
    END
  END RETB
  OBS
      LAYER GatPoly ;
        RECT 0.460 3.300 0.590 3.480 ;
        RECT 1.940 3.430 3.620 3.560 ;
        RECT 1.540 2.970 1.670 3.150 ;
        RECT 1.940 2.970 2.070 3.430 ;
        RECT 2.585 2.970 2.715 3.150 ;
        RECT 2.980 2.970 3.110 3.150 ;
        RECT 3.490 2.970 3.620 3.430 ;
        RECT 4.510 3.170 4.640 3.350 ;
        RECT 5.020 3.170 5.150 3.350 ;
        RECT 5.580 3.300 5.710 3.480 ;
        RECT 0.460 2.100 0.590 2.180 ;
        RECT 0.460 1.800 0.830 2.100 ;
        RECT 0.460 1.220 0.590 1.800 ;
        RECT 1.540 1.650 1.670 2.330 ;
        RECT 1.940 2.150 2.070 2.330 ;
        RECT 2.585 2.100 2.715 2.330 ;
        RECT 2.500 1.970 2.800 2.100 ;
        RECT 1.940 1.840 2.800 1.970 ;
        RECT 0.915 1.300 1.215 1.600 ;
        RECT 1.455 1.350 1.755 1.650 ;
        RECT 0.460 0.300 0.590 0.480 ;
        RECT 1.000 0.350 1.130 1.300 ;
        RECT 1.540 1.210 1.670 1.350 ;
        RECT 1.940 1.210 2.070 1.840 ;
        RECT 2.500 1.800 2.800 1.840 ;
        RECT 2.500 1.280 2.800 1.580 ;
        RECT 2.585 1.210 2.715 1.280 ;
        RECT 2.980 1.210 3.110 2.330 ;
        RECT 3.490 1.580 3.620 2.330 ;
        RECT 4.510 1.580 4.640 2.330 ;
        RECT 3.320 1.450 4.640 1.580 ;
        RECT 3.320 1.280 3.620 1.450 ;
        RECT 4.510 1.350 4.640 1.450 ;
        RECT 5.020 1.350 5.150 2.330 ;
        RECT 5.580 2.060 5.710 2.180 ;
        RECT 5.410 1.760 5.710 2.060 ;
        RECT 3.490 1.210 3.620 1.280 ;
        RECT 5.580 1.220 5.710 1.760 ;
        RECT 1.540 0.530 1.670 0.710 ;
        RECT 1.940 0.530 2.070 0.710 ;
        RECT 2.585 0.530 2.715 0.710 ;
        RECT 2.980 0.350 3.110 0.710 ;
        RECT 3.490 0.530 3.620 0.710 ;
        RECT 4.510 0.530 4.640 0.710 ;
        RECT 5.020 0.350 5.150 0.710 ;
        RECT 1.000 0.220 5.150 0.350 ;
        RECT 5.580 0.300 5.710 0.480 ;
      LAYER Metal1 ;
        RECT 0.700 2.400 0.860 3.560 ;
        RECT 0.600 2.030 0.760 2.100 ;
        RECT 2.180 2.030 2.340 2.950 ;
        RECT 3.220 2.350 3.380 3.560 ;
        RECT 3.730 2.030 3.890 2.950 ;
        RECT 4.240 2.350 4.400 3.560 ;
        RECT 0.600 1.870 2.340 2.030 ;
        RECT 2.520 1.870 3.890 2.030 ;
        RECT 4.750 1.990 4.910 3.150 ;
        RECT 5.260 2.400 5.420 3.560 ;
        RECT 5.480 1.990 5.640 2.060 ;
        RECT 0.600 1.800 0.760 1.870 ;
        RECT 0.420 1.370 1.195 1.530 ;
        RECT 0.700 0.220 0.860 1.150 ;
        RECT 1.270 0.220 1.430 1.040 ;
        RECT 2.180 0.750 2.340 1.870 ;
        RECT 3.220 0.220 3.380 1.040 ;
        RECT 3.730 0.730 3.890 1.870 ;
        RECT 4.240 1.830 5.640 1.990 ;
        RECT 4.240 0.730 4.400 1.830 ;
        RECT 5.480 1.760 5.640 1.830 ;
        RECT 5.260 0.220 5.420 1.120 ;
  END
END sarf_cgret_1

MACRO sarf_cgret_2
  CLASS CORE ;
  FOREIGN sarf_cgret_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.488800 ;
    PORT
      LAYER Metal1 ;
        RECT 2.520 1.280 3.550 1.580 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 1.350 1.800 1.650 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706800 ;
    PORT
      LAYER Metal1 ;
        RECT 5.820 0.500 6.120 3.280 ;
    END
  END GCLK
  PIN RETB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.340600 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 0.500 0.420 3.280 ;
    END
  END RETB
  OBS
      LAYER GatPoly ;
        RECT 0.460 3.300 0.590 3.480 ;
        RECT 1.940 3.430 3.620 3.560 ;
        RECT 1.540 2.970 1.670 3.150 ;
        RECT 1.940 2.970 2.070 3.430 ;
        RECT 2.585 2.970 2.715 3.150 ;
        RECT 2.980 2.970 3.110 3.150 ;
        RECT 3.490 2.970 3.620 3.430 ;
        RECT 4.510 3.170 4.640 3.350 ;
        RECT 5.020 3.170 5.150 3.350 ;
        RECT 5.580 3.300 5.710 3.480 ;
        RECT 6.090 3.300 6.220 3.480 ;
        RECT 0.460 2.100 0.590 2.180 ;
        RECT 0.460 1.800 0.830 2.100 ;
        RECT 0.460 1.220 0.590 1.800 ;
        RECT 1.540 1.650 1.670 2.330 ;
        RECT 1.940 2.150 2.070 2.330 ;
        RECT 2.585 2.100 2.715 2.330 ;
        RECT 2.500 1.970 2.800 2.100 ;
        RECT 1.940 1.840 2.800 1.970 ;
        RECT 0.915 1.300 1.215 1.600 ;
        RECT 1.455 1.350 1.755 1.650 ;
        RECT 0.460 0.300 0.590 0.480 ;
        RECT 1.000 0.350 1.130 1.300 ;
        RECT 1.540 1.210 1.670 1.350 ;
        RECT 1.940 1.210 2.070 1.840 ;
        RECT 2.500 1.800 2.800 1.840 ;
        RECT 2.500 1.280 2.800 1.580 ;
        RECT 2.585 1.210 2.715 1.280 ;
        RECT 2.980 1.210 3.110 2.330 ;
        RECT 3.490 1.580 3.620 2.330 ;
        RECT 4.510 1.580 4.640 2.330 ;
        RECT 3.320 1.450 4.640 1.580 ;
        RECT 3.320 1.280 3.620 1.450 ;
        RECT 4.510 1.350 4.640 1.450 ;
        RECT 5.020 1.350 5.150 2.330 ;
        RECT 5.580 2.060 5.710 2.180 ;
        RECT 5.410 1.760 5.710 2.060 ;
        RECT 5.580 1.530 5.710 1.760 ;
        RECT 6.090 1.530 6.220 2.180 ;
        RECT 5.580 1.400 6.220 1.530 ;
        RECT 3.490 1.210 3.620 1.280 ;
        RECT 5.580 1.220 5.710 1.400 ;
        RECT 6.090 1.220 6.220 1.400 ;
        RECT 1.540 0.530 1.670 0.710 ;
        RECT 1.940 0.530 2.070 0.710 ;
        RECT 2.585 0.530 2.715 0.710 ;
        RECT 2.980 0.350 3.110 0.710 ;
        RECT 3.490 0.530 3.620 0.710 ;
        RECT 4.510 0.530 4.640 0.710 ;
        RECT 5.020 0.350 5.150 0.710 ;
        RECT 1.000 0.220 5.150 0.350 ;
        RECT 5.580 0.300 5.710 0.480 ;
        RECT 6.090 0.300 6.220 0.480 ;
      LAYER Metal1 ;
        RECT 0.700 2.400 0.860 3.560 ;
        RECT 0.600 2.030 0.760 2.100 ;
        RECT 2.180 2.030 2.340 2.950 ;
        RECT 3.220 2.350 3.380 3.560 ;
        RECT 3.730 2.030 3.890 2.950 ;
        RECT 4.240 2.350 4.400 3.560 ;
        RECT 0.600 1.870 2.340 2.030 ;
        RECT 2.520 1.870 3.890 2.030 ;
        RECT 4.750 1.990 4.910 3.150 ;
        RECT 5.260 2.400 5.420 3.560 ;
        RECT 6.330 2.200 6.490 3.560 ;
        RECT 5.480 1.990 5.640 2.060 ;
        RECT 0.600 1.800 0.760 1.870 ;
        RECT 0.420 1.370 1.195 1.530 ;
        RECT 0.700 0.220 0.860 1.150 ;
        RECT 1.270 0.220 1.430 1.040 ;
        RECT 2.180 0.750 2.340 1.870 ;
        RECT 3.220 0.220 3.380 1.040 ;
        RECT 3.730 0.730 3.890 1.870 ;
        RECT 4.240 1.830 5.640 1.990 ;
        RECT 4.240 0.730 4.400 1.830 ;
        RECT 5.480 1.760 5.640 1.830 ;
        RECT 5.260 0.220 5.420 1.120 ;
        RECT 6.330 0.220 6.490 1.200 ;
  END
END sarf_cgret_2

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

MACRO sarf_tgmux2_1
  CLASS CORE ;
  FOREIGN sarf_tgmux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.367200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 0.500 0.410 3.280 ;
    END
  END A0
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.140400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 0.990 0.990 2.520 ;
    END
  END SN
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.140400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.510 0.990 1.790 1.440 ;
    END
  END S
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.723600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.970 0.500 2.270 3.280 ;
    END
  END A1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.470 0.500 3.750 3.280 ;
    END
  END X
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  OBS
      LAYER GatPoly ;
        RECT 0.450 3.300 0.580 3.480 ;
        RECT 1.400 3.300 1.530 3.480 ;
        RECT 2.750 3.300 2.880 3.480 ;
        RECT 3.260 3.300 3.390 3.480 ;
        RECT 0.450 1.580 0.580 2.640 ;
        RECT 0.760 2.370 1.060 2.540 ;
        RECT 1.400 2.370 1.530 2.640 ;
        RECT 0.760 2.240 1.530 2.370 ;
        RECT 1.100 1.890 1.400 2.060 ;
        RECT 2.750 1.890 2.880 2.560 ;
        RECT 1.100 1.760 2.880 1.890 ;
        RECT 0.450 1.450 1.530 1.580 ;
        RECT 1.400 1.270 1.530 1.450 ;
        RECT 0.450 0.970 1.060 1.270 ;
        RECT 1.400 0.970 1.780 1.270 ;
        RECT 2.750 0.980 2.880 1.760 ;
        RECT 3.260 1.600 3.390 2.180 ;
        RECT 3.060 1.300 3.390 1.600 ;
        RECT 3.260 1.220 3.390 1.300 ;
        RECT 0.450 0.900 0.580 0.970 ;
        RECT 1.400 0.900 1.530 0.970 ;
        RECT 0.450 0.300 0.580 0.480 ;
        RECT 1.400 0.300 1.530 0.480 ;
        RECT 2.750 0.300 2.880 0.480 ;
        RECT 3.260 0.300 3.390 0.480 ;
      LAYER Metal1 ;
        RECT 1.130 2.660 1.330 3.280 ;
        RECT 1.170 0.850 1.330 2.660 ;
        RECT 1.130 0.500 1.330 0.850 ;
        RECT 2.480 1.580 2.640 3.280 ;
        RECT 2.990 2.660 3.150 3.560 ;
        RECT 2.480 1.320 3.290 1.580 ;
        RECT 2.480 0.500 2.640 1.320 ;
        RECT 2.990 0.220 3.150 0.850 ;
  END
END sarf_tgmux2_1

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
