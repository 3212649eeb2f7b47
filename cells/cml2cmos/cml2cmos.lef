VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml2cmos
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml2cmos 0 0 ;
  SIZE 14.880 BY 11.340 ;
  SYMMETRY X Y ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.660 0.360 11.860 10.980 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.180 0.360 11.380 10.980 ;
    END
  END A_P
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 14.880 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.880 4.000 ;
        RECT 0.000 11.120 14.880 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.880 0.220 ;
        RECT 0.000 7.340 14.880 7.780 ;
    END
  END VSS
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.060 0.360 14.260 10.980 ;
    END
  END Z
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.220 14.745 0.310 ;
      RECT 0.320 9.430 0.620 9.730 ;
      RECT 0.390 0.310 0.550 2.600 ;
      RECT 0.390 8.760 0.550 9.430 ;
      RECT 0.575 8.250 0.875 8.550 ;
      RECT 0.830 9.430 1.130 9.730 ;
      RECT 0.900 2.370 1.200 2.670 ;
      RECT 0.900 8.760 1.060 9.430 ;
      RECT 0.930 5.650 1.230 5.950 ;
      RECT 0.970 1.280 1.130 2.370 ;
      RECT 1.000 4.980 1.160 5.650 ;
      RECT 1.085 8.250 1.385 8.550 ;
      RECT 1.340 9.430 1.640 9.730 ;
      RECT 1.410 8.760 1.570 9.430 ;
      RECT 1.510 4.000 1.670 5.920 ;
      RECT 1.550 0.310 1.710 2.600 ;
      RECT 1.595 8.250 1.895 8.550 ;
      RECT 1.850 9.430 2.150 9.730 ;
      RECT 1.920 8.760 2.080 9.430 ;
      RECT 1.950 5.650 2.250 5.950 ;
      RECT 2.020 4.980 2.180 5.650 ;
      RECT 2.060 2.370 2.360 2.670 ;
      RECT 2.105 8.250 2.405 8.550 ;
      RECT 2.130 1.280 2.290 2.370 ;
      RECT 2.360 9.430 2.660 9.730 ;
      RECT 2.430 8.760 2.590 9.430 ;
      RECT 2.530 4.000 2.690 5.920 ;
      RECT 2.615 8.250 2.915 8.550 ;
      RECT 2.710 0.310 2.870 2.600 ;
      RECT 2.870 9.430 3.170 9.730 ;
      RECT 2.940 8.760 3.100 9.430 ;
      RECT 2.970 5.650 3.270 5.950 ;
      RECT 3.040 4.980 3.200 5.650 ;
      RECT 3.125 8.250 3.425 8.550 ;
      RECT 3.220 2.370 3.520 2.670 ;
      RECT 3.290 1.280 3.450 2.370 ;
      RECT 3.380 9.430 3.680 9.730 ;
      RECT 3.450 8.760 3.610 9.430 ;
      RECT 3.520 4.470 3.820 4.770 ;
      RECT 3.635 8.250 3.935 8.550 ;
      RECT 3.870 0.310 4.030 2.600 ;
      RECT 3.890 9.430 4.190 9.730 ;
      RECT 3.960 8.760 4.120 9.430 ;
      RECT 4.145 8.250 4.445 8.550 ;
      RECT 4.360 4.000 4.520 5.440 ;
      RECT 4.380 2.370 4.680 2.670 ;
      RECT 4.400 9.430 4.700 9.730 ;
      RECT 4.450 1.280 4.610 2.370 ;
      RECT 4.470 8.760 4.630 9.430 ;
      RECT 4.800 5.210 5.100 5.510 ;
      RECT 4.870 5.100 5.030 5.210 ;
      RECT 5.030 0.310 5.190 2.600 ;
      RECT 5.380 4.000 5.540 5.440 ;
      RECT 5.510 0.690 5.810 0.990 ;
      RECT 5.820 5.210 6.120 5.510 ;
      RECT 5.890 5.100 6.050 5.210 ;
      RECT 6.350 0.310 6.510 2.260 ;
      RECT 6.400 4.000 6.560 5.440 ;
      RECT 6.790 2.030 7.090 2.330 ;
      RECT 6.860 1.660 7.020 2.030 ;
      RECT 6.880 4.470 7.180 4.770 ;
      RECT 7.340 1.110 7.640 1.410 ;
      RECT 7.720 4.000 7.880 5.440 ;
      RECT 8.160 5.210 8.460 5.510 ;
      RECT 8.180 0.310 8.340 2.260 ;
      RECT 8.230 5.100 8.390 5.210 ;
      RECT 8.620 2.030 8.920 2.330 ;
      RECT 8.690 1.660 8.850 2.030 ;
      RECT 8.740 4.000 8.900 5.440 ;
      RECT 9.180 5.210 9.480 5.510 ;
      RECT 9.200 0.310 9.360 2.260 ;
      RECT 9.250 5.100 9.410 5.210 ;
      RECT 9.680 1.110 9.980 1.410 ;
      RECT 9.760 4.000 9.920 5.440 ;
      RECT 10.240 4.470 10.540 4.770 ;
    LAYER Metal2 ;
      RECT 0.370 9.260 0.570 9.980 ;
      RECT 0.625 8.040 0.825 8.760 ;
      RECT 0.880 9.435 1.080 10.225 ;
      RECT 0.950 2.370 1.150 3.090 ;
      RECT 0.980 5.655 1.180 6.445 ;
      RECT 1.135 7.830 1.335 8.550 ;
      RECT 1.390 9.435 1.590 10.645 ;
      RECT 1.645 7.830 1.845 8.550 ;
      RECT 1.900 9.435 2.100 10.225 ;
      RECT 2.000 5.655 2.200 6.865 ;
      RECT 2.110 2.370 2.310 3.090 ;
      RECT 2.155 8.040 2.355 8.760 ;
      RECT 2.410 9.260 2.610 9.980 ;
      RECT 2.665 8.040 2.865 8.760 ;
      RECT 2.920 9.435 3.120 10.225 ;
      RECT 3.020 5.655 3.220 6.445 ;
      RECT 3.175 7.830 3.375 8.550 ;
      RECT 3.270 2.370 3.470 3.090 ;
      RECT 3.430 9.435 3.630 10.645 ;
      RECT 3.570 4.475 3.770 6.445 ;
      RECT 3.685 7.830 3.885 8.550 ;
      RECT 3.940 9.435 4.140 10.225 ;
      RECT 4.195 8.040 4.395 8.760 ;
      RECT 4.430 2.370 4.630 3.090 ;
      RECT 4.450 9.260 4.650 9.980 ;
      RECT 4.850 5.215 5.050 6.025 ;
      RECT 5.560 0.480 5.760 1.200 ;
      RECT 5.870 5.215 6.070 6.025 ;
      RECT 6.840 1.990 7.040 2.710 ;
      RECT 6.930 4.475 7.130 6.865 ;
      RECT 7.390 0.900 7.590 1.620 ;
      RECT 8.210 5.215 8.410 7.285 ;
      RECT 8.670 2.035 8.870 3.505 ;
      RECT 9.230 5.215 9.430 7.285 ;
      RECT 9.730 1.115 9.930 2.665 ;
      RECT 10.290 4.475 10.490 6.025 ;
      RECT 12.140 2.795 12.340 10.225 ;
      RECT 12.620 6.155 12.820 9.805 ;
      RECT 13.100 1.115 13.300 10.645 ;
      RECT 13.580 2.375 13.780 6.025 ;
    LAYER Metal3 ;
      RECT 0.110 9.560 13.080 9.760 ;
      RECT 0.365 8.300 11.640 8.500 ;
      RECT 0.620 9.980 12.600 10.180 ;
      RECT 0.690 2.840 12.600 3.040 ;
      RECT 0.720 6.200 13.080 6.400 ;
      RECT 0.875 7.880 12.120 8.080 ;
      RECT 1.130 10.400 13.560 10.600 ;
      RECT 1.740 6.620 13.560 6.820 ;
      RECT 4.590 5.780 14.040 5.980 ;
      RECT 6.580 2.420 14.040 2.620 ;
      RECT 7.130 1.160 13.560 1.360 ;
      RECT 7.950 7.040 14.520 7.240 ;
      RECT 8.410 3.260 14.520 3.460 ;
  END
END cml2cmos

END LIBRARY
