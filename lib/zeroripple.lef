VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x1 0 0 ;
  SIZE 16.320 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.540 0.360 14.740 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.060 0.360 14.260 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 0.000 11.120 16.320 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.500 0.360 15.700 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.020 0.360 15.220 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 9.010 7.340 ;
      RECT 0.620 0.220 13.000 3.560 ;
      RECT 2.590 7.780 7.270 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 13.780 10.085 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 15.960 5.980 ;
      RECT 0.595 4.100 14.520 4.300 ;
      RECT 0.850 6.200 14.040 6.400 ;
      RECT 0.920 2.420 14.040 2.620 ;
      RECT 0.960 0.740 16.320 0.940 ;
      RECT 1.105 4.520 15.000 4.720 ;
      RECT 1.360 6.620 15.480 6.820 ;
  END
END cml_buf_x1

MACRO cml_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x2 0 0 ;
  SIZE 27.840 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.060 0.360 26.260 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.580 0.360 25.780 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 27.840 4.000 ;
        RECT 0.000 11.120 27.840 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 27.840 0.220 ;
        RECT 0.000 7.340 27.840 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.020 0.360 27.220 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.540 0.360 26.740 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 17.170 7.340 ;
      RECT 0.620 0.220 24.600 3.560 ;
      RECT 2.590 7.780 5.950 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 25.300 8.295 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 27.480 5.980 ;
      RECT 0.595 4.100 26.040 4.300 ;
      RECT 0.850 6.200 25.560 6.400 ;
      RECT 0.920 2.420 25.560 2.620 ;
      RECT 0.960 0.740 27.840 0.940 ;
      RECT 1.105 4.520 26.520 4.720 ;
      RECT 1.360 6.620 27.000 6.820 ;
  END
END cml_buf_x2

MACRO cml_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x4 0 0 ;
  SIZE 50.880 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.100 0.360 49.300 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.620 0.360 48.820 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 50.880 4.000 ;
        RECT 0.000 11.120 50.880 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 50.880 0.220 ;
        RECT 0.000 7.340 50.880 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.060 0.360 50.260 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.580 0.360 49.780 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 33.490 7.340 ;
      RECT 0.620 0.220 47.800 3.560 ;
      RECT 2.320 7.780 6.220 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 48.340 8.295 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 50.520 5.980 ;
      RECT 0.595 4.100 49.080 4.300 ;
      RECT 0.850 6.200 48.600 6.400 ;
      RECT 0.920 2.420 48.600 2.620 ;
      RECT 0.960 0.740 50.880 0.940 ;
      RECT 1.105 4.520 49.560 4.720 ;
      RECT 1.360 6.620 50.040 6.820 ;
  END
END cml_buf_x4

MACRO cml_buf_ls1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_ls1 0 0 ;
  SIZE 16.320 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.540 0.360 14.740 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.060 0.360 14.260 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 0.000 11.120 16.320 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.500 0.360 15.700 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.020 0.360 15.220 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 9.010 7.340 ;
      RECT 0.620 0.220 13.000 3.560 ;
      RECT 2.590 7.780 8.590 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 13.780 10.095 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 15.960 5.980 ;
      RECT 0.595 4.100 14.520 4.300 ;
      RECT 0.850 6.200 14.040 6.400 ;
      RECT 0.920 2.420 14.040 2.620 ;
      RECT 0.960 0.740 16.320 0.940 ;
      RECT 1.105 4.520 15.000 4.720 ;
      RECT 1.360 6.620 15.480 6.820 ;
      RECT 3.700 7.880 8.800 8.080 ;
  END
END cml_buf_ls1

MACRO cml_buf_ls2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_ls2 0 0 ;
  SIZE 16.320 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.540 0.360 14.740 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.060 0.360 14.260 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 0.000 11.120 16.320 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.500 0.360 15.700 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.020 0.360 15.220 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 9.010 7.340 ;
      RECT 0.620 0.220 13.000 3.560 ;
      RECT 2.590 7.780 9.910 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 13.780 10.290 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 15.960 5.980 ;
      RECT 0.595 4.100 14.520 4.300 ;
      RECT 0.850 6.200 14.040 6.400 ;
      RECT 0.920 2.420 14.040 2.620 ;
      RECT 0.960 0.740 16.320 0.940 ;
      RECT 1.105 4.520 15.000 4.720 ;
      RECT 1.360 6.620 15.480 6.820 ;
      RECT 3.700 7.880 8.800 8.080 ;
  END
END cml_buf_ls2

MACRO cml_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_and2 0 0 ;
  SIZE 30.240 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 0.360 27.700 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.020 0.360 27.220 10.980 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 0.105 28.660 10.980 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 0.360 28.180 10.980 ;
    END
  END B_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.240 4.000 ;
        RECT 0.000 11.120 30.240 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.240 0.220 ;
        RECT 0.000 7.340 30.240 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.420 0.360 29.620 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.940 0.360 29.140 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 13.090 7.340 ;
      RECT 0.620 0.220 26.010 3.560 ;
      RECT 2.590 7.780 7.270 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.275 26.740 10.400 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 29.880 5.980 ;
      RECT 0.595 4.100 27.480 4.300 ;
      RECT 0.850 6.200 27.000 6.400 ;
      RECT 0.920 2.420 25.710 2.620 ;
      RECT 0.960 0.740 30.240 0.940 ;
      RECT 1.105 4.520 27.960 4.720 ;
      RECT 1.360 6.620 29.400 6.820 ;
      RECT 13.260 2.840 27.000 3.040 ;
      RECT 13.515 1.160 28.440 1.360 ;
      RECT 14.025 0.320 28.920 0.520 ;
      RECT 14.280 3.260 29.400 3.460 ;
  END
END cml_and2

MACRO cml_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_xor2 0 0 ;
  SIZE 30.720 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 0.360 28.180 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 0.360 27.700 10.980 ;
    END
  END A_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.940 0.360 29.140 10.980 ;
    END
  END B_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 0.105 28.660 10.980 ;
    END
  END B_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.720 4.000 ;
        RECT 0.000 11.120 30.720 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.720 0.220 ;
        RECT 0.000 7.340 30.720 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.900 0.360 30.100 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.420 0.360 29.620 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 26.100 7.340 ;
      RECT 0.620 0.220 26.010 3.560 ;
      RECT 2.590 7.780 7.270 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.275 27.220 10.400 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 30.360 5.980 ;
      RECT 0.595 4.100 27.960 4.300 ;
      RECT 0.850 6.200 27.000 6.400 ;
      RECT 0.920 2.840 25.710 3.040 ;
      RECT 0.960 0.740 30.720 0.940 ;
      RECT 1.105 4.520 28.440 4.720 ;
      RECT 1.360 6.620 29.880 6.820 ;
      RECT 13.260 2.420 27.000 2.620 ;
      RECT 13.515 1.160 29.400 1.360 ;
      RECT 13.860 7.040 27.480 7.240 ;
      RECT 14.025 0.320 28.920 0.520 ;
      RECT 14.280 3.260 27.480 3.460 ;
  END
END cml_xor2

MACRO cml_sel2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_sel2 0 0 ;
  SIZE 31.680 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 0.360 28.180 10.980 ;
    END
  END D0_N
  PIN D0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 0.360 27.700 10.980 ;
    END
  END D0_P
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.940 0.360 29.140 10.980 ;
    END
  END D1_N
  PIN D1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 0.360 28.660 10.980 ;
    END
  END D1_P
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.900 0.360 30.100 10.980 ;
    END
  END S_N
  PIN S_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.420 0.105 29.620 10.980 ;
    END
  END S_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 31.680 4.000 ;
        RECT 0.000 11.120 31.680 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 31.680 0.220 ;
        RECT 0.000 7.340 31.680 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.860 0.360 31.060 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.380 0.360 30.580 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 26.100 7.340 ;
      RECT 0.620 0.220 26.010 3.560 ;
      RECT 2.590 7.780 7.270 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.275 27.220 10.395 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 31.320 6.820 ;
      RECT 0.595 4.100 27.960 4.300 ;
      RECT 0.850 7.040 27.000 7.240 ;
      RECT 0.920 2.840 25.710 3.040 ;
      RECT 0.960 0.740 31.680 0.940 ;
      RECT 1.105 4.940 28.440 5.140 ;
      RECT 1.360 7.880 30.840 8.080 ;
      RECT 13.260 2.420 27.000 2.620 ;
      RECT 13.515 1.160 30.360 1.360 ;
      RECT 13.605 4.520 28.920 4.720 ;
      RECT 13.860 8.300 27.480 8.500 ;
      RECT 14.025 0.320 29.880 0.520 ;
      RECT 14.115 5.360 29.400 5.560 ;
      RECT 14.280 3.260 27.480 3.460 ;
  END
END cml_sel2

MACRO cml_latch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 30.720 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.940 0.360 29.140 10.980 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 0.105 28.660 10.980 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 0.360 28.180 10.980 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 0.360 27.700 10.980 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.900 0.360 30.100 10.980 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.420 0.360 29.620 10.980 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.720 4.000 ;
        RECT 0.000 11.120 30.720 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.720 0.220 ;
        RECT 0.000 7.340 30.720 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 23.040 7.340 ;
      RECT 0.620 0.220 26.010 3.560 ;
      RECT 2.590 7.780 7.270 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.275 27.220 10.400 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 30.360 6.820 ;
      RECT 0.595 4.100 29.880 4.300 ;
      RECT 0.850 7.040 27.000 7.240 ;
      RECT 0.920 2.840 25.710 3.040 ;
      RECT 0.960 0.740 30.720 0.940 ;
      RECT 1.105 4.940 30.360 5.140 ;
      RECT 1.360 7.880 29.880 8.080 ;
      RECT 10.545 4.520 27.960 4.720 ;
      RECT 10.800 8.300 27.480 8.500 ;
      RECT 11.055 5.360 28.440 5.560 ;
      RECT 13.260 2.420 27.000 2.620 ;
      RECT 13.515 1.160 29.400 1.360 ;
      RECT 14.025 0.320 28.920 0.520 ;
      RECT 14.280 3.260 27.480 3.460 ;
  END
END cml_latch

MACRO cml_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff 0 0 ;
  SIZE 61.440 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 0.360 28.660 10.980 ;
    END
  END CLK_N
  PIN CLK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.940 0.360 29.140 10.980 ;
    END
  END CLK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 0.360 28.180 10.980 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 0.360 27.700 10.980 ;
    END
  END D_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.620 0.360 60.820 10.980 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 60.140 0.360 60.340 10.980 ;
    END
  END Q_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 61.440 4.000 ;
        RECT 0.000 11.120 61.440 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 61.440 0.220 ;
        RECT 0.000 7.340 61.440 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 53.760 7.340 ;
      RECT 0.620 0.220 56.730 3.560 ;
      RECT 2.590 7.780 37.990 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.105 27.290 10.980 ;
      RECT 28.460 0.105 28.660 0.360 ;
      RECT 29.350 0.105 59.860 10.980 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 30.360 6.820 ;
      RECT 0.595 4.100 29.880 4.300 ;
      RECT 0.850 7.040 27.000 7.240 ;
      RECT 0.920 2.840 25.710 3.040 ;
      RECT 0.960 0.740 61.440 0.940 ;
      RECT 1.105 4.940 30.360 5.140 ;
      RECT 1.360 7.880 29.880 8.080 ;
      RECT 10.545 4.520 27.960 4.720 ;
      RECT 10.800 8.300 27.480 8.500 ;
      RECT 11.055 5.360 28.440 5.560 ;
      RECT 13.260 2.420 27.000 2.620 ;
      RECT 13.515 1.160 29.400 1.360 ;
      RECT 14.025 0.320 28.920 0.520 ;
      RECT 14.280 3.260 27.480 3.460 ;
      RECT 28.415 5.780 59.905 5.980 ;
      RECT 28.895 1.580 59.425 1.780 ;
      RECT 29.375 2.000 58.465 2.200 ;
      RECT 29.855 6.200 58.945 6.400 ;
      RECT 31.060 6.620 61.080 6.820 ;
      RECT 31.315 4.100 60.600 4.300 ;
      RECT 31.570 7.040 57.720 7.240 ;
      RECT 31.640 2.840 56.430 3.040 ;
      RECT 31.825 4.940 61.080 5.140 ;
      RECT 32.080 7.880 60.600 8.080 ;
      RECT 41.265 4.520 58.680 4.720 ;
      RECT 41.520 8.300 58.200 8.500 ;
      RECT 41.775 5.360 59.160 5.560 ;
      RECT 43.980 2.420 57.720 2.620 ;
      RECT 44.235 1.160 60.120 1.360 ;
      RECT 44.745 0.320 59.640 0.520 ;
      RECT 45.000 3.260 58.200 3.460 ;
  END
END cml_dff

MACRO cml_sf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_sf 0 0 ;
  SIZE 27.840 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.060 0.360 26.260 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.580 0.360 25.780 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 27.840 4.000 ;
        RECT 0.000 11.120 27.840 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 27.840 0.220 ;
        RECT 0.000 7.340 27.840 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.020 0.360 27.220 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.540 0.360 26.740 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 17.170 7.340 ;
      RECT 0.620 0.220 24.600 3.560 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 25.300 6.865 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 27.000 6.820 ;
      RECT 0.595 4.100 26.040 4.300 ;
      RECT 0.850 6.200 25.560 6.400 ;
      RECT 0.920 2.420 27.000 2.620 ;
      RECT 0.960 0.740 27.840 0.940 ;
      RECT 1.105 4.520 26.520 4.720 ;
      RECT 1.360 5.780 27.480 5.980 ;
      RECT 12.520 2.840 27.480 3.040 ;
  END
END cml_sf

MACRO cml_sf_cp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_sf_cp 0 0 ;
  SIZE 28.800 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.020 0.360 27.220 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.540 0.360 26.740 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.800 4.000 ;
        RECT 0.000 11.120 28.800 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.800 0.220 ;
        RECT 0.000 7.340 28.800 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 0.360 28.180 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 0.360 27.700 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 25.750 7.340 ;
      RECT 0.620 0.220 24.600 3.560 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 26.260 6.865 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 27.960 6.820 ;
      RECT 0.595 4.100 27.000 4.300 ;
      RECT 0.850 6.200 26.520 6.400 ;
      RECT 0.920 2.420 27.960 2.620 ;
      RECT 0.960 0.740 28.800 0.940 ;
      RECT 1.105 4.520 27.480 4.720 ;
      RECT 1.360 5.780 28.440 5.980 ;
      RECT 12.520 2.840 28.440 3.040 ;
  END
END cml_sf_cp

MACRO cmos2cml
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos2cml 0 0 ;
  SIZE 21.120 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.340 0.360 19.540 10.980 ;
    END
  END A
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
        RECT 0.000 11.120 21.120 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
        RECT 0.000 7.340 21.120 7.780 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.300 0.360 20.500 10.980 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.820 0.360 20.020 10.980 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 17.170 7.340 ;
      RECT 0.620 0.220 17.800 3.560 ;
      RECT 2.590 7.780 12.550 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 19.060 10.530 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 20.760 5.980 ;
      RECT 0.595 4.100 19.800 4.300 ;
      RECT 0.850 6.200 18.840 6.400 ;
      RECT 0.920 2.420 18.840 2.620 ;
      RECT 0.960 0.740 21.120 0.940 ;
      RECT 1.105 4.520 19.320 4.720 ;
      RECT 1.360 6.620 20.280 6.820 ;
      RECT 8.080 7.040 19.320 7.240 ;
      RECT 13.840 2.840 19.320 3.040 ;
  END
END cmos2cml

MACRO cml_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_tap 0 0 ;
  SIZE 0.960 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
        RECT 0.000 11.120 0.960 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
  OBS
  END
END cml_tap

MACRO cml_tail_mirror
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_tail_mirror 0 0 ;
  SIZE 36.480 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 35.660 0.360 35.860 10.980 ;
    END
  END IREF
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 36.480 4.000 ;
        RECT 0.000 11.120 36.480 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 36.480 0.220 ;
        RECT 0.000 7.340 36.480 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 0.220 28.120 3.560 ;
      RECT 28.810 7.780 34.390 11.120 ;
    LAYER Metal2 ;
      RECT 14.950 0.480 34.340 10.530 ;
    LAYER Metal3 ;
      RECT 0.960 0.740 36.480 0.940 ;
      RECT 16.040 2.840 36.120 3.040 ;
      RECT 27.610 1.160 36.120 1.360 ;
  END
END cml_tail_mirror

MACRO cml_bias_replica
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias_replica 0 0 ;
  SIZE 51.840 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 50.540 0.360 50.740 10.980 ;
    END
  END IREF
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 50.060 0.360 50.260 10.980 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 51.840 4.000 ;
        RECT 0.000 11.120 51.840 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 51.840 0.220 ;
        RECT 0.000 7.340 51.840 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 4.000 35.310 7.340 ;
      RECT 0.620 0.220 51.750 3.560 ;
      RECT 1.570 7.780 51.270 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.105 49.850 11.235 ;
      RECT 50.950 0.105 51.700 11.235 ;
    LAYER Metal3 ;
      RECT 0.340 6.200 5.140 6.400 ;
      RECT 0.850 6.620 4.630 6.820 ;
      RECT 0.920 2.420 12.080 2.620 ;
      RECT 0.960 0.740 51.840 0.940 ;
      RECT 4.420 4.100 33.050 4.300 ;
      RECT 13.840 2.840 15.720 3.040 ;
      RECT 13.840 4.520 32.370 4.720 ;
      RECT 13.840 7.040 15.720 7.240 ;
      RECT 16.160 3.260 49.080 3.460 ;
      RECT 16.350 6.200 49.560 6.400 ;
      RECT 17.030 6.620 32.710 6.820 ;
      RECT 17.320 2.840 51.000 3.040 ;
      RECT 17.710 7.040 51.480 7.240 ;
      RECT 28.890 1.160 49.080 1.360 ;
      RECT 32.590 8.300 50.040 8.500 ;
      RECT 33.780 4.100 49.560 4.300 ;
      RECT 34.120 6.620 49.080 6.820 ;
      RECT 44.490 1.580 50.040 1.780 ;
      RECT 46.840 8.720 50.520 8.920 ;
      RECT 46.840 10.400 51.000 10.600 ;
  END
END cml_bias_replica

MACRO cml_term50
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_term50 0 0 ;
  SIZE 12.000 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 8.780 0.360 8.980 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.360 3.220 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
        RECT 0.000 11.120 12.000 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.000 0.220 ;
        RECT 0.000 7.340 12.000 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.770 7.780 11.170 11.120 ;
    LAYER Metal2 ;
      RECT 0.865 7.985 2.810 8.275 ;
      RECT 0.865 7.985 3.020 8.275 ;
      RECT 3.220 7.985 5.255 8.275 ;
      RECT 3.430 7.985 8.570 8.275 ;
      RECT 6.685 7.985 8.780 8.275 ;
      RECT 8.980 7.985 11.075 8.275 ;
      RECT 9.190 7.985 11.075 8.275 ;
    LAYER Metal3 ;
      RECT 0.960 0.740 12.000 0.940 ;
  END
END cml_term50

MACRO cml_decap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_decap 0 0 ;
  SIZE 15.360 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
        RECT 0.000 11.120 15.360 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 0.000 7.340 15.360 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.555 0.220 14.580 3.560 ;
      RECT 0.620 7.780 14.580 11.120 ;
    LAYER Metal2 ;
      RECT 0.600 0.105 1.490 11.235 ;
    LAYER Metal3 ;
      RECT 0.960 0.740 15.360 0.940 ;
  END
END cml_decap

MACRO cml_filler
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_filler 0 0 ;
  SIZE 1.440 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.000 11.120 1.440 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal3 ;
      RECT 0.960 0.740 1.440 0.940 ;
  END
END cml_filler

MACRO cml2cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml2cmos 0 0 ;
  SIZE 15.360 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.140 0.360 12.340 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.660 0.360 11.860 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
        RECT 0.000 11.120 15.360 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 0.000 7.340 15.360 7.780 ;
    END
  END VSS
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.540 0.360 14.740 10.980 ;
    END
  END Z
  OBS
    LAYER Metal1 ;
      RECT 0.550 7.780 4.930 11.120 ;
      RECT 0.620 0.220 10.210 3.560 ;
      RECT 1.170 4.000 10.780 7.340 ;
    LAYER Metal2 ;
      RECT 0.600 0.480 11.450 10.645 ;
      RECT 12.550 0.480 14.260 10.645 ;
    LAYER Metal3 ;
      RECT 0.340 9.560 13.560 9.760 ;
      RECT 0.595 8.300 12.120 8.500 ;
      RECT 0.850 9.980 13.080 10.180 ;
      RECT 0.920 2.840 13.080 3.040 ;
      RECT 0.960 0.740 15.360 0.940 ;
      RECT 0.960 6.200 13.560 6.400 ;
      RECT 1.105 7.880 12.600 8.080 ;
      RECT 1.360 10.400 14.040 10.600 ;
      RECT 1.980 6.620 14.040 6.820 ;
      RECT 4.830 5.780 14.520 5.980 ;
      RECT 6.810 2.420 14.520 2.620 ;
      RECT 7.360 1.160 14.040 1.360 ;
      RECT 8.190 7.040 15.000 7.240 ;
      RECT 8.640 3.260 15.000 3.460 ;
  END
END cml2cmos

END LIBRARY
