VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_xor2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_xor2 0 0 ;
  SIZE 30.720 BY 11.340 ;
  SYMMETRY X Y ;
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
        RECT 0.000 0.740 30.720 0.940 ;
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
      RECT 0.550 5.650 0.850 5.950 ;
      RECT 0.620 0.220 0.780 2.600 ;
      RECT 0.620 4.980 0.780 5.650 ;
      RECT 0.805 4.470 1.105 4.770 ;
      RECT 1.060 5.650 1.360 5.950 ;
      RECT 1.130 2.370 1.430 2.670 ;
      RECT 1.130 4.980 1.290 5.650 ;
      RECT 1.200 1.280 1.360 2.370 ;
      RECT 1.315 4.470 1.615 4.770 ;
      RECT 1.570 5.650 1.870 5.950 ;
      RECT 1.640 4.980 1.800 5.650 ;
      RECT 1.780 0.220 1.940 2.600 ;
      RECT 1.825 4.470 2.125 4.770 ;
      RECT 2.080 5.650 2.380 5.950 ;
      RECT 2.150 4.980 2.310 5.650 ;
      RECT 2.290 2.370 2.590 2.670 ;
      RECT 2.335 4.470 2.635 4.770 ;
      RECT 2.360 1.280 2.520 2.370 ;
      RECT 2.590 5.650 2.890 5.950 ;
      RECT 2.590 8.000 4.210 8.300 ;
      RECT 2.590 10.105 2.890 10.405 ;
      RECT 2.660 4.980 2.820 5.650 ;
      RECT 2.845 4.470 3.145 4.770 ;
      RECT 2.940 0.220 3.100 2.600 ;
      RECT 3.100 5.650 3.400 5.950 ;
      RECT 3.170 4.980 3.330 5.650 ;
      RECT 3.355 4.470 3.655 4.770 ;
      RECT 3.450 2.370 3.750 2.670 ;
      RECT 3.520 1.280 3.680 2.370 ;
      RECT 3.610 5.650 3.910 5.950 ;
      RECT 3.680 4.980 3.840 5.650 ;
      RECT 3.865 4.470 4.165 4.770 ;
      RECT 3.910 10.105 4.210 11.120 ;
      RECT 4.100 0.220 4.260 2.600 ;
      RECT 4.120 5.650 4.420 5.950 ;
      RECT 4.190 4.980 4.350 5.650 ;
      RECT 4.375 4.470 4.675 4.770 ;
      RECT 4.610 2.370 4.910 2.670 ;
      RECT 4.630 5.650 4.930 5.950 ;
      RECT 4.680 1.280 4.840 2.370 ;
      RECT 4.700 4.980 4.860 5.650 ;
      RECT 4.885 4.470 5.185 4.770 ;
      RECT 5.140 5.650 5.440 5.950 ;
      RECT 5.210 4.980 5.370 5.650 ;
      RECT 5.260 0.220 5.420 2.600 ;
      RECT 5.395 4.470 5.695 4.770 ;
      RECT 5.650 5.650 5.950 5.950 ;
      RECT 5.650 8.000 7.270 8.300 ;
      RECT 5.650 10.105 5.950 10.405 ;
      RECT 5.720 4.980 5.880 5.650 ;
      RECT 5.770 2.370 6.070 2.670 ;
      RECT 5.840 1.280 6.000 2.370 ;
      RECT 5.905 4.470 6.205 4.770 ;
      RECT 6.160 5.650 6.460 5.950 ;
      RECT 6.230 4.980 6.390 5.650 ;
      RECT 6.415 4.470 6.715 4.770 ;
      RECT 6.420 0.220 6.580 2.600 ;
      RECT 6.670 5.650 6.970 5.950 ;
      RECT 6.740 4.980 6.900 5.650 ;
      RECT 6.925 4.470 7.225 4.770 ;
      RECT 6.930 2.370 7.230 2.670 ;
      RECT 6.970 10.105 7.270 11.120 ;
      RECT 7.000 1.280 7.160 2.370 ;
      RECT 7.180 5.650 7.480 5.950 ;
      RECT 7.250 4.980 7.410 5.650 ;
      RECT 7.435 4.470 7.735 4.770 ;
      RECT 7.580 0.220 7.740 2.600 ;
      RECT 7.690 5.650 7.990 5.950 ;
      RECT 7.760 4.980 7.920 5.650 ;
      RECT 7.945 4.470 8.245 4.770 ;
      RECT 8.090 2.370 8.390 2.670 ;
      RECT 8.160 1.280 8.320 2.370 ;
      RECT 8.200 5.650 8.500 5.950 ;
      RECT 8.270 4.980 8.430 5.650 ;
      RECT 8.455 4.470 8.755 4.770 ;
      RECT 8.710 5.650 9.010 5.950 ;
      RECT 8.740 0.220 8.900 2.600 ;
      RECT 8.780 4.980 8.940 5.650 ;
      RECT 8.965 4.470 9.265 4.770 ;
      RECT 9.220 5.650 9.520 5.950 ;
      RECT 9.250 2.370 9.550 2.670 ;
      RECT 9.290 4.980 9.450 5.650 ;
      RECT 9.320 1.280 9.480 2.370 ;
      RECT 9.475 4.470 9.775 4.770 ;
      RECT 9.730 5.650 10.030 5.950 ;
      RECT 9.800 4.980 9.960 5.650 ;
      RECT 9.900 0.220 10.060 2.600 ;
      RECT 9.985 4.470 10.285 4.770 ;
      RECT 10.240 5.650 10.540 5.950 ;
      RECT 10.310 4.980 10.470 5.650 ;
      RECT 10.410 2.370 10.710 2.670 ;
      RECT 10.480 1.280 10.640 2.370 ;
      RECT 10.495 4.470 10.795 4.770 ;
      RECT 10.750 5.650 11.050 5.950 ;
      RECT 10.820 4.980 10.980 5.650 ;
      RECT 11.005 4.470 11.305 4.770 ;
      RECT 11.060 0.220 11.220 2.600 ;
      RECT 11.260 5.650 11.560 5.950 ;
      RECT 11.330 4.980 11.490 5.650 ;
      RECT 11.515 4.470 11.815 4.770 ;
      RECT 11.570 2.370 11.870 2.670 ;
      RECT 11.640 1.280 11.800 2.370 ;
      RECT 11.770 5.650 12.070 5.950 ;
      RECT 11.840 4.980 12.000 5.650 ;
      RECT 12.025 4.470 12.325 4.770 ;
      RECT 12.220 0.220 12.380 2.600 ;
      RECT 12.280 5.650 12.580 5.950 ;
      RECT 12.350 4.980 12.510 5.650 ;
      RECT 12.535 4.470 12.835 4.770 ;
      RECT 12.700 0.690 13.000 0.990 ;
      RECT 12.790 5.650 13.090 5.950 ;
      RECT 12.860 4.980 13.020 5.650 ;
      RECT 13.470 2.290 13.770 2.590 ;
      RECT 13.540 1.620 13.700 2.290 ;
      RECT 13.560 5.650 13.860 5.950 ;
      RECT 13.630 4.980 13.790 5.650 ;
      RECT 13.725 1.110 14.025 1.410 ;
      RECT 13.815 4.470 14.115 4.770 ;
      RECT 13.980 2.290 14.280 2.590 ;
      RECT 14.050 1.620 14.210 2.290 ;
      RECT 14.070 5.650 14.370 5.950 ;
      RECT 14.140 4.980 14.300 5.650 ;
      RECT 14.235 1.110 14.535 1.410 ;
      RECT 14.325 4.470 14.625 4.770 ;
      RECT 14.490 2.290 14.790 2.590 ;
      RECT 14.560 1.620 14.720 2.290 ;
      RECT 14.580 5.650 14.880 5.950 ;
      RECT 14.650 4.980 14.810 5.650 ;
      RECT 14.745 1.110 15.045 1.410 ;
      RECT 14.835 4.470 15.135 4.770 ;
      RECT 15.000 2.290 15.300 2.590 ;
      RECT 15.070 1.620 15.230 2.290 ;
      RECT 15.090 5.650 15.390 5.950 ;
      RECT 15.160 4.980 15.320 5.650 ;
      RECT 15.255 1.110 15.555 1.410 ;
      RECT 15.345 4.470 15.645 4.770 ;
      RECT 15.510 2.290 15.810 2.590 ;
      RECT 15.580 1.620 15.740 2.290 ;
      RECT 15.600 5.650 15.900 5.950 ;
      RECT 15.670 4.980 15.830 5.650 ;
      RECT 15.765 1.110 16.065 1.410 ;
      RECT 15.855 4.470 16.155 4.770 ;
      RECT 16.020 2.290 16.320 2.590 ;
      RECT 16.090 1.620 16.250 2.290 ;
      RECT 16.110 5.650 16.410 5.950 ;
      RECT 16.180 4.980 16.340 5.650 ;
      RECT 16.275 1.110 16.575 1.410 ;
      RECT 16.365 4.470 16.665 4.770 ;
      RECT 16.530 2.290 16.830 2.590 ;
      RECT 16.600 1.620 16.760 2.290 ;
      RECT 16.620 5.650 16.920 5.950 ;
      RECT 16.690 4.980 16.850 5.650 ;
      RECT 16.785 1.110 17.085 1.410 ;
      RECT 16.875 4.470 17.175 4.770 ;
      RECT 17.040 2.290 17.340 2.590 ;
      RECT 17.110 1.620 17.270 2.290 ;
      RECT 17.130 5.650 17.430 5.950 ;
      RECT 17.200 4.980 17.360 5.650 ;
      RECT 17.295 1.110 17.595 1.410 ;
      RECT 17.385 4.470 17.685 4.770 ;
      RECT 17.550 2.290 17.850 2.590 ;
      RECT 17.620 1.620 17.780 2.290 ;
      RECT 17.640 5.650 17.940 5.950 ;
      RECT 17.710 4.980 17.870 5.650 ;
      RECT 17.805 1.110 18.105 1.410 ;
      RECT 17.895 4.470 18.195 4.770 ;
      RECT 18.060 2.290 18.360 2.590 ;
      RECT 18.130 1.620 18.290 2.290 ;
      RECT 18.150 5.650 18.450 5.950 ;
      RECT 18.220 4.980 18.380 5.650 ;
      RECT 18.315 1.110 18.615 1.410 ;
      RECT 18.405 4.470 18.705 4.770 ;
      RECT 18.570 2.290 18.870 2.590 ;
      RECT 18.640 1.620 18.800 2.290 ;
      RECT 18.660 5.650 18.960 5.950 ;
      RECT 18.730 4.980 18.890 5.650 ;
      RECT 18.825 1.110 19.125 1.410 ;
      RECT 18.915 4.470 19.215 4.770 ;
      RECT 19.080 2.290 19.380 2.590 ;
      RECT 19.150 1.620 19.310 2.290 ;
      RECT 19.170 5.650 19.470 5.950 ;
      RECT 19.240 4.980 19.400 5.650 ;
      RECT 19.335 1.110 19.635 1.410 ;
      RECT 19.425 4.470 19.725 4.770 ;
      RECT 19.590 2.290 19.890 2.590 ;
      RECT 19.660 1.620 19.820 2.290 ;
      RECT 19.680 5.650 19.980 5.950 ;
      RECT 19.750 4.980 19.910 5.650 ;
      RECT 19.845 1.110 20.145 1.410 ;
      RECT 19.935 4.470 20.235 4.770 ;
      RECT 20.100 2.290 20.400 2.590 ;
      RECT 20.170 1.620 20.330 2.290 ;
      RECT 20.190 5.650 20.490 5.950 ;
      RECT 20.260 4.980 20.420 5.650 ;
      RECT 20.355 1.110 20.655 1.410 ;
      RECT 20.445 4.470 20.745 4.770 ;
      RECT 20.610 2.290 20.910 2.590 ;
      RECT 20.680 1.620 20.840 2.290 ;
      RECT 20.700 5.650 21.000 5.950 ;
      RECT 20.770 4.980 20.930 5.650 ;
      RECT 20.865 1.110 21.165 1.410 ;
      RECT 20.955 4.470 21.255 4.770 ;
      RECT 21.120 2.290 21.420 2.590 ;
      RECT 21.190 1.620 21.350 2.290 ;
      RECT 21.210 5.650 21.510 5.950 ;
      RECT 21.280 4.980 21.440 5.650 ;
      RECT 21.375 1.110 21.675 1.410 ;
      RECT 21.465 4.470 21.765 4.770 ;
      RECT 21.630 2.290 21.930 2.590 ;
      RECT 21.700 1.620 21.860 2.290 ;
      RECT 21.720 5.650 22.020 5.950 ;
      RECT 21.790 4.980 21.950 5.650 ;
      RECT 21.885 1.110 22.185 1.410 ;
      RECT 21.975 4.470 22.275 4.770 ;
      RECT 22.140 2.290 22.440 2.590 ;
      RECT 22.210 1.620 22.370 2.290 ;
      RECT 22.230 5.650 22.530 5.950 ;
      RECT 22.300 4.980 22.460 5.650 ;
      RECT 22.395 1.110 22.695 1.410 ;
      RECT 22.485 4.470 22.785 4.770 ;
      RECT 22.650 2.290 22.950 2.590 ;
      RECT 22.720 1.620 22.880 2.290 ;
      RECT 22.740 5.650 23.040 5.950 ;
      RECT 22.810 4.980 22.970 5.650 ;
      RECT 22.905 1.110 23.205 1.410 ;
      RECT 22.995 4.470 23.295 4.770 ;
      RECT 23.160 2.290 23.460 2.590 ;
      RECT 23.230 1.620 23.390 2.290 ;
      RECT 23.250 5.650 23.550 5.950 ;
      RECT 23.320 4.980 23.480 5.650 ;
      RECT 23.415 1.110 23.715 1.410 ;
      RECT 23.505 4.470 23.805 4.770 ;
      RECT 23.670 2.290 23.970 2.590 ;
      RECT 23.740 1.620 23.900 2.290 ;
      RECT 23.760 5.650 24.060 5.950 ;
      RECT 23.830 4.980 23.990 5.650 ;
      RECT 23.925 1.110 24.225 1.410 ;
      RECT 24.015 4.470 24.315 4.770 ;
      RECT 24.180 2.290 24.480 2.590 ;
      RECT 24.250 1.620 24.410 2.290 ;
      RECT 24.270 5.650 24.570 5.950 ;
      RECT 24.340 4.980 24.500 5.650 ;
      RECT 24.435 1.110 24.735 1.410 ;
      RECT 24.525 4.470 24.825 4.770 ;
      RECT 24.690 2.290 24.990 2.590 ;
      RECT 24.760 1.620 24.920 2.290 ;
      RECT 24.780 5.650 25.080 5.950 ;
      RECT 24.850 4.980 25.010 5.650 ;
      RECT 24.945 1.110 25.245 1.410 ;
      RECT 25.035 4.470 25.335 4.770 ;
      RECT 25.200 2.290 25.500 2.590 ;
      RECT 25.270 1.620 25.430 2.290 ;
      RECT 25.290 5.650 25.590 5.950 ;
      RECT 25.360 4.980 25.520 5.650 ;
      RECT 25.455 1.110 25.755 1.410 ;
      RECT 25.545 4.470 25.845 4.770 ;
      RECT 25.710 2.290 26.010 2.590 ;
      RECT 25.780 1.620 25.940 2.290 ;
      RECT 25.800 5.650 26.100 5.950 ;
      RECT 25.870 4.980 26.030 5.650 ;
    LAYER Metal2 ;
      RECT 0.600 5.480 0.800 6.200 ;
      RECT 0.855 4.050 1.055 4.770 ;
      RECT 1.110 5.655 1.310 6.445 ;
      RECT 1.180 2.370 1.380 3.090 ;
      RECT 1.365 4.260 1.565 4.980 ;
      RECT 1.620 5.655 1.820 6.865 ;
      RECT 1.875 4.260 2.075 4.980 ;
      RECT 2.130 5.655 2.330 6.445 ;
      RECT 2.340 2.370 2.540 3.090 ;
      RECT 2.385 4.050 2.585 4.770 ;
      RECT 2.640 5.480 2.840 10.400 ;
      RECT 2.895 4.050 3.095 4.770 ;
      RECT 3.150 5.655 3.350 6.445 ;
      RECT 3.405 4.260 3.605 4.980 ;
      RECT 3.500 2.370 3.700 3.090 ;
      RECT 3.660 5.655 3.860 6.865 ;
      RECT 3.915 4.260 4.115 4.980 ;
      RECT 4.170 5.655 4.370 6.445 ;
      RECT 4.425 4.050 4.625 4.770 ;
      RECT 4.660 2.370 4.860 3.090 ;
      RECT 4.680 5.480 4.880 6.200 ;
      RECT 4.935 4.050 5.135 4.770 ;
      RECT 5.190 5.655 5.390 6.445 ;
      RECT 5.445 4.260 5.645 4.980 ;
      RECT 5.700 5.655 5.900 10.400 ;
      RECT 5.820 2.370 6.020 3.090 ;
      RECT 5.955 4.260 6.155 4.980 ;
      RECT 6.210 5.655 6.410 6.445 ;
      RECT 6.465 4.050 6.665 4.770 ;
      RECT 6.720 5.480 6.920 6.200 ;
      RECT 6.975 4.050 7.175 4.770 ;
      RECT 6.980 2.370 7.180 3.090 ;
      RECT 7.230 5.655 7.430 6.445 ;
      RECT 7.485 4.260 7.685 4.980 ;
      RECT 7.740 5.655 7.940 6.865 ;
      RECT 7.995 4.260 8.195 4.980 ;
      RECT 8.140 2.370 8.340 3.090 ;
      RECT 8.250 5.655 8.450 6.445 ;
      RECT 8.505 4.050 8.705 4.770 ;
      RECT 8.760 5.480 8.960 6.200 ;
      RECT 9.015 4.050 9.215 4.770 ;
      RECT 9.270 5.655 9.470 6.445 ;
      RECT 9.300 2.370 9.500 3.090 ;
      RECT 9.525 4.260 9.725 4.980 ;
      RECT 9.780 5.655 9.980 6.865 ;
      RECT 10.035 4.260 10.235 4.980 ;
      RECT 10.290 5.655 10.490 6.445 ;
      RECT 10.460 2.370 10.660 3.090 ;
      RECT 10.545 4.050 10.745 4.770 ;
      RECT 10.800 5.480 11.000 6.200 ;
      RECT 11.055 4.050 11.255 4.770 ;
      RECT 11.310 5.655 11.510 6.445 ;
      RECT 11.565 4.260 11.765 4.980 ;
      RECT 11.620 2.370 11.820 3.090 ;
      RECT 11.820 5.655 12.020 6.865 ;
      RECT 12.075 4.260 12.275 4.980 ;
      RECT 12.330 5.655 12.530 6.445 ;
      RECT 12.585 4.050 12.785 4.770 ;
      RECT 12.750 0.480 12.950 1.200 ;
      RECT 12.840 5.480 13.040 6.200 ;
      RECT 13.520 2.120 13.720 2.840 ;
      RECT 13.610 5.480 13.810 6.200 ;
      RECT 13.775 0.900 13.975 1.620 ;
      RECT 13.865 4.260 14.065 4.980 ;
      RECT 14.030 2.295 14.230 3.085 ;
      RECT 14.120 5.655 14.320 7.285 ;
      RECT 14.285 0.275 14.485 1.405 ;
      RECT 14.375 4.050 14.575 4.770 ;
      RECT 14.540 2.295 14.740 3.505 ;
      RECT 14.630 5.655 14.830 6.865 ;
      RECT 14.795 0.275 14.995 1.405 ;
      RECT 14.885 4.050 15.085 4.770 ;
      RECT 15.050 2.295 15.250 3.085 ;
      RECT 15.140 5.655 15.340 7.285 ;
      RECT 15.305 0.900 15.505 1.620 ;
      RECT 15.395 4.260 15.595 4.980 ;
      RECT 15.560 2.120 15.760 2.840 ;
      RECT 15.650 5.480 15.850 6.200 ;
      RECT 15.815 0.900 16.015 1.620 ;
      RECT 15.905 4.260 16.105 4.980 ;
      RECT 16.070 2.295 16.270 3.085 ;
      RECT 16.160 5.655 16.360 7.285 ;
      RECT 16.325 0.275 16.525 1.405 ;
      RECT 16.415 4.050 16.615 4.770 ;
      RECT 16.580 2.295 16.780 3.505 ;
      RECT 16.670 5.655 16.870 6.865 ;
      RECT 16.835 0.275 17.035 1.405 ;
      RECT 16.925 4.050 17.125 4.770 ;
      RECT 17.090 2.295 17.290 3.085 ;
      RECT 17.180 5.655 17.380 7.285 ;
      RECT 17.345 0.900 17.545 1.620 ;
      RECT 17.435 4.260 17.635 4.980 ;
      RECT 17.600 2.120 17.800 2.840 ;
      RECT 17.690 5.480 17.890 6.200 ;
      RECT 17.855 0.900 18.055 1.620 ;
      RECT 17.945 4.260 18.145 4.980 ;
      RECT 18.110 2.295 18.310 3.085 ;
      RECT 18.200 5.655 18.400 7.285 ;
      RECT 18.365 0.275 18.565 1.405 ;
      RECT 18.455 4.050 18.655 4.770 ;
      RECT 18.620 2.295 18.820 3.505 ;
      RECT 18.710 5.655 18.910 6.865 ;
      RECT 18.875 0.275 19.075 1.405 ;
      RECT 18.965 4.050 19.165 4.770 ;
      RECT 19.130 2.295 19.330 3.085 ;
      RECT 19.220 5.655 19.420 7.285 ;
      RECT 19.385 0.900 19.585 1.620 ;
      RECT 19.475 4.260 19.675 4.980 ;
      RECT 19.640 2.120 19.840 2.840 ;
      RECT 19.730 5.480 19.930 6.200 ;
      RECT 19.895 0.900 20.095 1.620 ;
      RECT 19.985 4.260 20.185 4.980 ;
      RECT 20.150 2.295 20.350 3.085 ;
      RECT 20.240 5.655 20.440 7.285 ;
      RECT 20.405 0.275 20.605 1.405 ;
      RECT 20.495 4.050 20.695 4.770 ;
      RECT 20.660 2.295 20.860 3.505 ;
      RECT 20.750 5.655 20.950 6.865 ;
      RECT 20.915 0.275 21.115 1.405 ;
      RECT 21.005 4.050 21.205 4.770 ;
      RECT 21.170 2.295 21.370 3.085 ;
      RECT 21.260 5.655 21.460 7.285 ;
      RECT 21.425 0.900 21.625 1.620 ;
      RECT 21.515 4.260 21.715 4.980 ;
      RECT 21.680 2.120 21.880 2.840 ;
      RECT 21.770 5.480 21.970 6.200 ;
      RECT 21.935 0.900 22.135 1.620 ;
      RECT 22.025 4.260 22.225 4.980 ;
      RECT 22.190 2.295 22.390 3.085 ;
      RECT 22.280 5.655 22.480 7.285 ;
      RECT 22.445 0.275 22.645 1.405 ;
      RECT 22.535 4.050 22.735 4.770 ;
      RECT 22.700 2.295 22.900 3.505 ;
      RECT 22.790 5.655 22.990 6.865 ;
      RECT 22.955 0.275 23.155 1.405 ;
      RECT 23.045 4.050 23.245 4.770 ;
      RECT 23.210 2.295 23.410 3.085 ;
      RECT 23.300 5.655 23.500 7.285 ;
      RECT 23.465 0.900 23.665 1.620 ;
      RECT 23.555 4.260 23.755 4.980 ;
      RECT 23.720 2.120 23.920 2.840 ;
      RECT 23.810 5.480 24.010 6.200 ;
      RECT 23.975 0.900 24.175 1.620 ;
      RECT 24.065 4.260 24.265 4.980 ;
      RECT 24.230 2.295 24.430 3.085 ;
      RECT 24.320 5.655 24.520 7.285 ;
      RECT 24.485 0.275 24.685 1.405 ;
      RECT 24.575 4.050 24.775 4.770 ;
      RECT 24.740 2.295 24.940 3.505 ;
      RECT 24.830 5.655 25.030 6.865 ;
      RECT 24.995 0.275 25.195 1.405 ;
      RECT 25.085 4.050 25.285 4.770 ;
      RECT 25.250 2.295 25.450 3.085 ;
      RECT 25.340 5.655 25.540 7.285 ;
      RECT 25.505 0.900 25.705 1.620 ;
      RECT 25.595 4.260 25.795 4.980 ;
      RECT 25.760 2.120 25.960 2.840 ;
      RECT 25.850 5.480 26.050 6.200 ;
      RECT 26.540 2.375 26.740 6.445 ;
      RECT 27.020 3.215 27.220 7.285 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 30.360 5.980 ;
      RECT 0.595 4.100 27.960 4.300 ;
      RECT 0.850 6.200 27.000 6.400 ;
      RECT 0.920 2.840 25.710 3.040 ;
      RECT 1.105 4.520 28.440 4.720 ;
      RECT 1.360 6.620 29.880 6.820 ;
      RECT 13.260 2.420 27.000 2.620 ;
      RECT 13.515 1.160 29.400 1.360 ;
      RECT 13.860 7.040 27.480 7.240 ;
      RECT 14.025 0.320 28.920 0.520 ;
      RECT 14.280 3.260 27.480 3.460 ;
  END
END cml_xor2

END LIBRARY
