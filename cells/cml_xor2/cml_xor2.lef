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
        RECT 28.460 0.060 28.660 10.980 ;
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
      RECT 0.135 0.220 30.585 0.310 ;
      RECT 0.320 5.650 0.620 5.950 ;
      RECT 0.390 0.310 0.550 2.600 ;
      RECT 0.390 4.980 0.550 5.650 ;
      RECT 0.575 4.470 0.875 4.770 ;
      RECT 0.830 5.650 1.130 5.950 ;
      RECT 0.900 2.370 1.200 2.670 ;
      RECT 0.900 4.980 1.060 5.650 ;
      RECT 0.970 1.280 1.130 2.370 ;
      RECT 1.085 4.470 1.385 4.770 ;
      RECT 1.340 5.650 1.640 5.950 ;
      RECT 1.410 4.980 1.570 5.650 ;
      RECT 1.550 0.310 1.710 2.600 ;
      RECT 1.595 4.470 1.895 4.770 ;
      RECT 1.850 5.650 2.150 5.950 ;
      RECT 1.920 4.980 2.080 5.650 ;
      RECT 2.060 2.370 2.360 2.670 ;
      RECT 2.105 4.470 2.405 4.770 ;
      RECT 2.130 1.280 2.290 2.370 ;
      RECT 2.360 5.650 2.660 5.950 ;
      RECT 2.360 8.000 3.980 8.300 ;
      RECT 2.360 10.105 2.660 10.405 ;
      RECT 2.430 4.980 2.590 5.650 ;
      RECT 2.615 4.470 2.915 4.770 ;
      RECT 2.710 0.310 2.870 2.600 ;
      RECT 2.870 5.650 3.170 5.950 ;
      RECT 2.940 4.980 3.100 5.650 ;
      RECT 3.125 4.470 3.425 4.770 ;
      RECT 3.220 2.370 3.520 2.670 ;
      RECT 3.290 1.280 3.450 2.370 ;
      RECT 3.380 5.650 3.680 5.950 ;
      RECT 3.450 4.980 3.610 5.650 ;
      RECT 3.635 4.470 3.935 4.770 ;
      RECT 3.680 10.105 3.980 11.120 ;
      RECT 3.870 0.310 4.030 2.600 ;
      RECT 3.890 5.650 4.190 5.950 ;
      RECT 3.960 4.980 4.120 5.650 ;
      RECT 4.145 4.470 4.445 4.770 ;
      RECT 4.380 2.370 4.680 2.670 ;
      RECT 4.400 5.650 4.700 5.950 ;
      RECT 4.450 1.280 4.610 2.370 ;
      RECT 4.470 4.980 4.630 5.650 ;
      RECT 4.655 4.470 4.955 4.770 ;
      RECT 4.910 5.650 5.210 5.950 ;
      RECT 4.980 4.980 5.140 5.650 ;
      RECT 5.030 0.310 5.190 2.600 ;
      RECT 5.165 4.470 5.465 4.770 ;
      RECT 5.420 5.650 5.720 5.950 ;
      RECT 5.420 8.000 7.040 8.300 ;
      RECT 5.420 10.105 5.720 10.405 ;
      RECT 5.490 4.980 5.650 5.650 ;
      RECT 5.540 2.370 5.840 2.670 ;
      RECT 5.610 1.280 5.770 2.370 ;
      RECT 5.675 4.470 5.975 4.770 ;
      RECT 5.930 5.650 6.230 5.950 ;
      RECT 6.000 4.980 6.160 5.650 ;
      RECT 6.185 4.470 6.485 4.770 ;
      RECT 6.190 0.310 6.350 2.600 ;
      RECT 6.440 5.650 6.740 5.950 ;
      RECT 6.510 4.980 6.670 5.650 ;
      RECT 6.695 4.470 6.995 4.770 ;
      RECT 6.700 2.370 7.000 2.670 ;
      RECT 6.740 10.105 7.040 11.120 ;
      RECT 6.770 1.280 6.930 2.370 ;
      RECT 6.950 5.650 7.250 5.950 ;
      RECT 7.020 4.980 7.180 5.650 ;
      RECT 7.205 4.470 7.505 4.770 ;
      RECT 7.350 0.310 7.510 2.600 ;
      RECT 7.460 5.650 7.760 5.950 ;
      RECT 7.530 4.980 7.690 5.650 ;
      RECT 7.715 4.470 8.015 4.770 ;
      RECT 7.860 2.370 8.160 2.670 ;
      RECT 7.930 1.280 8.090 2.370 ;
      RECT 7.970 5.650 8.270 5.950 ;
      RECT 8.040 4.980 8.200 5.650 ;
      RECT 8.225 4.470 8.525 4.770 ;
      RECT 8.480 5.650 8.780 5.950 ;
      RECT 8.510 0.310 8.670 2.600 ;
      RECT 8.550 4.980 8.710 5.650 ;
      RECT 8.735 4.470 9.035 4.770 ;
      RECT 8.990 5.650 9.290 5.950 ;
      RECT 9.020 2.370 9.320 2.670 ;
      RECT 9.060 4.980 9.220 5.650 ;
      RECT 9.090 1.280 9.250 2.370 ;
      RECT 9.245 4.470 9.545 4.770 ;
      RECT 9.500 5.650 9.800 5.950 ;
      RECT 9.570 4.980 9.730 5.650 ;
      RECT 9.670 0.310 9.830 2.600 ;
      RECT 9.755 4.470 10.055 4.770 ;
      RECT 10.010 5.650 10.310 5.950 ;
      RECT 10.080 4.980 10.240 5.650 ;
      RECT 10.180 2.370 10.480 2.670 ;
      RECT 10.250 1.280 10.410 2.370 ;
      RECT 10.265 4.470 10.565 4.770 ;
      RECT 10.520 5.650 10.820 5.950 ;
      RECT 10.590 4.980 10.750 5.650 ;
      RECT 10.775 4.470 11.075 4.770 ;
      RECT 10.830 0.310 10.990 2.600 ;
      RECT 11.030 5.650 11.330 5.950 ;
      RECT 11.100 4.980 11.260 5.650 ;
      RECT 11.285 4.470 11.585 4.770 ;
      RECT 11.340 2.370 11.640 2.670 ;
      RECT 11.410 1.280 11.570 2.370 ;
      RECT 11.540 5.650 11.840 5.950 ;
      RECT 11.610 4.980 11.770 5.650 ;
      RECT 11.795 4.470 12.095 4.770 ;
      RECT 11.990 0.310 12.150 2.600 ;
      RECT 12.050 5.650 12.350 5.950 ;
      RECT 12.120 4.980 12.280 5.650 ;
      RECT 12.305 4.470 12.605 4.770 ;
      RECT 12.470 0.690 12.770 0.990 ;
      RECT 12.560 5.650 12.860 5.950 ;
      RECT 12.630 4.980 12.790 5.650 ;
      RECT 13.240 2.290 13.540 2.590 ;
      RECT 13.310 1.620 13.470 2.290 ;
      RECT 13.330 5.650 13.630 5.950 ;
      RECT 13.400 4.980 13.560 5.650 ;
      RECT 13.495 1.110 13.795 1.410 ;
      RECT 13.585 4.470 13.885 4.770 ;
      RECT 13.750 2.290 14.050 2.590 ;
      RECT 13.820 1.620 13.980 2.290 ;
      RECT 13.840 5.650 14.140 5.950 ;
      RECT 13.910 4.980 14.070 5.650 ;
      RECT 14.005 1.110 14.305 1.410 ;
      RECT 14.095 4.470 14.395 4.770 ;
      RECT 14.260 2.290 14.560 2.590 ;
      RECT 14.330 1.620 14.490 2.290 ;
      RECT 14.350 5.650 14.650 5.950 ;
      RECT 14.420 4.980 14.580 5.650 ;
      RECT 14.515 1.110 14.815 1.410 ;
      RECT 14.605 4.470 14.905 4.770 ;
      RECT 14.770 2.290 15.070 2.590 ;
      RECT 14.840 1.620 15.000 2.290 ;
      RECT 14.860 5.650 15.160 5.950 ;
      RECT 14.930 4.980 15.090 5.650 ;
      RECT 15.025 1.110 15.325 1.410 ;
      RECT 15.115 4.470 15.415 4.770 ;
      RECT 15.280 2.290 15.580 2.590 ;
      RECT 15.350 1.620 15.510 2.290 ;
      RECT 15.370 5.650 15.670 5.950 ;
      RECT 15.440 4.980 15.600 5.650 ;
      RECT 15.535 1.110 15.835 1.410 ;
      RECT 15.625 4.470 15.925 4.770 ;
      RECT 15.790 2.290 16.090 2.590 ;
      RECT 15.860 1.620 16.020 2.290 ;
      RECT 15.880 5.650 16.180 5.950 ;
      RECT 15.950 4.980 16.110 5.650 ;
      RECT 16.045 1.110 16.345 1.410 ;
      RECT 16.135 4.470 16.435 4.770 ;
      RECT 16.300 2.290 16.600 2.590 ;
      RECT 16.370 1.620 16.530 2.290 ;
      RECT 16.390 5.650 16.690 5.950 ;
      RECT 16.460 4.980 16.620 5.650 ;
      RECT 16.555 1.110 16.855 1.410 ;
      RECT 16.645 4.470 16.945 4.770 ;
      RECT 16.810 2.290 17.110 2.590 ;
      RECT 16.880 1.620 17.040 2.290 ;
      RECT 16.900 5.650 17.200 5.950 ;
      RECT 16.970 4.980 17.130 5.650 ;
      RECT 17.065 1.110 17.365 1.410 ;
      RECT 17.155 4.470 17.455 4.770 ;
      RECT 17.320 2.290 17.620 2.590 ;
      RECT 17.390 1.620 17.550 2.290 ;
      RECT 17.410 5.650 17.710 5.950 ;
      RECT 17.480 4.980 17.640 5.650 ;
      RECT 17.575 1.110 17.875 1.410 ;
      RECT 17.665 4.470 17.965 4.770 ;
      RECT 17.830 2.290 18.130 2.590 ;
      RECT 17.900 1.620 18.060 2.290 ;
      RECT 17.920 5.650 18.220 5.950 ;
      RECT 17.990 4.980 18.150 5.650 ;
      RECT 18.085 1.110 18.385 1.410 ;
      RECT 18.175 4.470 18.475 4.770 ;
      RECT 18.340 2.290 18.640 2.590 ;
      RECT 18.410 1.620 18.570 2.290 ;
      RECT 18.430 5.650 18.730 5.950 ;
      RECT 18.500 4.980 18.660 5.650 ;
      RECT 18.595 1.110 18.895 1.410 ;
      RECT 18.685 4.470 18.985 4.770 ;
      RECT 18.850 2.290 19.150 2.590 ;
      RECT 18.920 1.620 19.080 2.290 ;
      RECT 18.940 5.650 19.240 5.950 ;
      RECT 19.010 4.980 19.170 5.650 ;
      RECT 19.105 1.110 19.405 1.410 ;
      RECT 19.195 4.470 19.495 4.770 ;
      RECT 19.360 2.290 19.660 2.590 ;
      RECT 19.430 1.620 19.590 2.290 ;
      RECT 19.450 5.650 19.750 5.950 ;
      RECT 19.520 4.980 19.680 5.650 ;
      RECT 19.615 1.110 19.915 1.410 ;
      RECT 19.705 4.470 20.005 4.770 ;
      RECT 19.870 2.290 20.170 2.590 ;
      RECT 19.940 1.620 20.100 2.290 ;
      RECT 19.960 5.650 20.260 5.950 ;
      RECT 20.030 4.980 20.190 5.650 ;
      RECT 20.125 1.110 20.425 1.410 ;
      RECT 20.215 4.470 20.515 4.770 ;
      RECT 20.380 2.290 20.680 2.590 ;
      RECT 20.450 1.620 20.610 2.290 ;
      RECT 20.470 5.650 20.770 5.950 ;
      RECT 20.540 4.980 20.700 5.650 ;
      RECT 20.635 1.110 20.935 1.410 ;
      RECT 20.725 4.470 21.025 4.770 ;
      RECT 20.890 2.290 21.190 2.590 ;
      RECT 20.960 1.620 21.120 2.290 ;
      RECT 20.980 5.650 21.280 5.950 ;
      RECT 21.050 4.980 21.210 5.650 ;
      RECT 21.145 1.110 21.445 1.410 ;
      RECT 21.235 4.470 21.535 4.770 ;
      RECT 21.400 2.290 21.700 2.590 ;
      RECT 21.470 1.620 21.630 2.290 ;
      RECT 21.490 5.650 21.790 5.950 ;
      RECT 21.560 4.980 21.720 5.650 ;
      RECT 21.655 1.110 21.955 1.410 ;
      RECT 21.745 4.470 22.045 4.770 ;
      RECT 21.910 2.290 22.210 2.590 ;
      RECT 21.980 1.620 22.140 2.290 ;
      RECT 22.000 5.650 22.300 5.950 ;
      RECT 22.070 4.980 22.230 5.650 ;
      RECT 22.165 1.110 22.465 1.410 ;
      RECT 22.255 4.470 22.555 4.770 ;
      RECT 22.420 2.290 22.720 2.590 ;
      RECT 22.490 1.620 22.650 2.290 ;
      RECT 22.510 5.650 22.810 5.950 ;
      RECT 22.580 4.980 22.740 5.650 ;
      RECT 22.675 1.110 22.975 1.410 ;
      RECT 22.765 4.470 23.065 4.770 ;
      RECT 22.930 2.290 23.230 2.590 ;
      RECT 23.000 1.620 23.160 2.290 ;
      RECT 23.020 5.650 23.320 5.950 ;
      RECT 23.090 4.980 23.250 5.650 ;
      RECT 23.185 1.110 23.485 1.410 ;
      RECT 23.275 4.470 23.575 4.770 ;
      RECT 23.440 2.290 23.740 2.590 ;
      RECT 23.510 1.620 23.670 2.290 ;
      RECT 23.530 5.650 23.830 5.950 ;
      RECT 23.600 4.980 23.760 5.650 ;
      RECT 23.695 1.110 23.995 1.410 ;
      RECT 23.785 4.470 24.085 4.770 ;
      RECT 23.950 2.290 24.250 2.590 ;
      RECT 24.020 1.620 24.180 2.290 ;
      RECT 24.040 5.650 24.340 5.950 ;
      RECT 24.110 4.980 24.270 5.650 ;
      RECT 24.205 1.110 24.505 1.410 ;
      RECT 24.295 4.470 24.595 4.770 ;
      RECT 24.460 2.290 24.760 2.590 ;
      RECT 24.530 1.620 24.690 2.290 ;
      RECT 24.550 5.650 24.850 5.950 ;
      RECT 24.620 4.980 24.780 5.650 ;
      RECT 24.715 1.110 25.015 1.410 ;
      RECT 24.805 4.470 25.105 4.770 ;
      RECT 24.970 2.290 25.270 2.590 ;
      RECT 25.040 1.620 25.200 2.290 ;
      RECT 25.060 5.650 25.360 5.950 ;
      RECT 25.130 4.980 25.290 5.650 ;
      RECT 25.225 1.110 25.525 1.410 ;
      RECT 25.315 4.470 25.615 4.770 ;
      RECT 25.480 2.290 25.780 2.590 ;
      RECT 25.550 1.620 25.710 2.290 ;
      RECT 25.570 5.650 25.870 5.950 ;
      RECT 25.640 4.980 25.800 5.650 ;
    LAYER Metal2 ;
      RECT 0.370 5.480 0.570 6.200 ;
      RECT 0.625 4.050 0.825 4.770 ;
      RECT 0.880 5.655 1.080 6.445 ;
      RECT 0.950 2.370 1.150 3.090 ;
      RECT 1.135 4.260 1.335 4.980 ;
      RECT 1.390 5.655 1.590 6.865 ;
      RECT 1.645 4.260 1.845 4.980 ;
      RECT 1.900 5.655 2.100 6.445 ;
      RECT 2.110 2.370 2.310 3.090 ;
      RECT 2.155 4.050 2.355 4.770 ;
      RECT 2.410 5.480 2.610 10.400 ;
      RECT 2.665 4.050 2.865 4.770 ;
      RECT 2.920 5.655 3.120 6.445 ;
      RECT 3.175 4.260 3.375 4.980 ;
      RECT 3.270 2.370 3.470 3.090 ;
      RECT 3.430 5.655 3.630 6.865 ;
      RECT 3.685 4.260 3.885 4.980 ;
      RECT 3.940 5.655 4.140 6.445 ;
      RECT 4.195 4.050 4.395 4.770 ;
      RECT 4.430 2.370 4.630 3.090 ;
      RECT 4.450 5.480 4.650 6.200 ;
      RECT 4.705 4.050 4.905 4.770 ;
      RECT 4.960 5.655 5.160 6.445 ;
      RECT 5.215 4.260 5.415 4.980 ;
      RECT 5.470 5.655 5.670 10.400 ;
      RECT 5.590 2.370 5.790 3.090 ;
      RECT 5.725 4.260 5.925 4.980 ;
      RECT 5.980 5.655 6.180 6.445 ;
      RECT 6.235 4.050 6.435 4.770 ;
      RECT 6.490 5.480 6.690 6.200 ;
      RECT 6.745 4.050 6.945 4.770 ;
      RECT 6.750 2.370 6.950 3.090 ;
      RECT 7.000 5.655 7.200 6.445 ;
      RECT 7.255 4.260 7.455 4.980 ;
      RECT 7.510 5.655 7.710 6.865 ;
      RECT 7.765 4.260 7.965 4.980 ;
      RECT 7.910 2.370 8.110 3.090 ;
      RECT 8.020 5.655 8.220 6.445 ;
      RECT 8.275 4.050 8.475 4.770 ;
      RECT 8.530 5.480 8.730 6.200 ;
      RECT 8.785 4.050 8.985 4.770 ;
      RECT 9.040 5.655 9.240 6.445 ;
      RECT 9.070 2.370 9.270 3.090 ;
      RECT 9.295 4.260 9.495 4.980 ;
      RECT 9.550 5.655 9.750 6.865 ;
      RECT 9.805 4.260 10.005 4.980 ;
      RECT 10.060 5.655 10.260 6.445 ;
      RECT 10.230 2.370 10.430 3.090 ;
      RECT 10.315 4.050 10.515 4.770 ;
      RECT 10.570 5.480 10.770 6.200 ;
      RECT 10.825 4.050 11.025 4.770 ;
      RECT 11.080 5.655 11.280 6.445 ;
      RECT 11.335 4.260 11.535 4.980 ;
      RECT 11.390 2.370 11.590 3.090 ;
      RECT 11.590 5.655 11.790 6.865 ;
      RECT 11.845 4.260 12.045 4.980 ;
      RECT 12.100 5.655 12.300 6.445 ;
      RECT 12.355 4.050 12.555 4.770 ;
      RECT 12.520 0.480 12.720 1.200 ;
      RECT 12.610 5.480 12.810 6.200 ;
      RECT 13.290 2.120 13.490 2.840 ;
      RECT 13.380 5.480 13.580 6.200 ;
      RECT 13.545 0.900 13.745 1.620 ;
      RECT 13.635 4.260 13.835 4.980 ;
      RECT 13.800 2.295 14.000 3.085 ;
      RECT 13.890 5.655 14.090 7.285 ;
      RECT 14.055 0.275 14.255 1.405 ;
      RECT 14.145 4.050 14.345 4.770 ;
      RECT 14.310 2.295 14.510 3.505 ;
      RECT 14.400 5.655 14.600 6.865 ;
      RECT 14.565 0.275 14.765 1.405 ;
      RECT 14.655 4.050 14.855 4.770 ;
      RECT 14.820 2.295 15.020 3.085 ;
      RECT 14.910 5.655 15.110 7.285 ;
      RECT 15.075 0.900 15.275 1.620 ;
      RECT 15.165 4.260 15.365 4.980 ;
      RECT 15.330 2.120 15.530 2.840 ;
      RECT 15.420 5.480 15.620 6.200 ;
      RECT 15.585 0.900 15.785 1.620 ;
      RECT 15.675 4.260 15.875 4.980 ;
      RECT 15.840 2.295 16.040 3.085 ;
      RECT 15.930 5.655 16.130 7.285 ;
      RECT 16.095 0.275 16.295 1.405 ;
      RECT 16.185 4.050 16.385 4.770 ;
      RECT 16.350 2.295 16.550 3.505 ;
      RECT 16.440 5.655 16.640 6.865 ;
      RECT 16.605 0.275 16.805 1.405 ;
      RECT 16.695 4.050 16.895 4.770 ;
      RECT 16.860 2.295 17.060 3.085 ;
      RECT 16.950 5.655 17.150 7.285 ;
      RECT 17.115 0.900 17.315 1.620 ;
      RECT 17.205 4.260 17.405 4.980 ;
      RECT 17.370 2.120 17.570 2.840 ;
      RECT 17.460 5.480 17.660 6.200 ;
      RECT 17.625 0.900 17.825 1.620 ;
      RECT 17.715 4.260 17.915 4.980 ;
      RECT 17.880 2.295 18.080 3.085 ;
      RECT 17.970 5.655 18.170 7.285 ;
      RECT 18.135 0.275 18.335 1.405 ;
      RECT 18.225 4.050 18.425 4.770 ;
      RECT 18.390 2.295 18.590 3.505 ;
      RECT 18.480 5.655 18.680 6.865 ;
      RECT 18.645 0.275 18.845 1.405 ;
      RECT 18.735 4.050 18.935 4.770 ;
      RECT 18.900 2.295 19.100 3.085 ;
      RECT 18.990 5.655 19.190 7.285 ;
      RECT 19.155 0.900 19.355 1.620 ;
      RECT 19.245 4.260 19.445 4.980 ;
      RECT 19.410 2.120 19.610 2.840 ;
      RECT 19.500 5.480 19.700 6.200 ;
      RECT 19.665 0.900 19.865 1.620 ;
      RECT 19.755 4.260 19.955 4.980 ;
      RECT 19.920 2.295 20.120 3.085 ;
      RECT 20.010 5.655 20.210 7.285 ;
      RECT 20.175 0.275 20.375 1.405 ;
      RECT 20.265 4.050 20.465 4.770 ;
      RECT 20.430 2.295 20.630 3.505 ;
      RECT 20.520 5.655 20.720 6.865 ;
      RECT 20.685 0.275 20.885 1.405 ;
      RECT 20.775 4.050 20.975 4.770 ;
      RECT 20.940 2.295 21.140 3.085 ;
      RECT 21.030 5.655 21.230 7.285 ;
      RECT 21.195 0.900 21.395 1.620 ;
      RECT 21.285 4.260 21.485 4.980 ;
      RECT 21.450 2.120 21.650 2.840 ;
      RECT 21.540 5.480 21.740 6.200 ;
      RECT 21.705 0.900 21.905 1.620 ;
      RECT 21.795 4.260 21.995 4.980 ;
      RECT 21.960 2.295 22.160 3.085 ;
      RECT 22.050 5.655 22.250 7.285 ;
      RECT 22.215 0.275 22.415 1.405 ;
      RECT 22.305 4.050 22.505 4.770 ;
      RECT 22.470 2.295 22.670 3.505 ;
      RECT 22.560 5.655 22.760 6.865 ;
      RECT 22.725 0.275 22.925 1.405 ;
      RECT 22.815 4.050 23.015 4.770 ;
      RECT 22.980 2.295 23.180 3.085 ;
      RECT 23.070 5.655 23.270 7.285 ;
      RECT 23.235 0.900 23.435 1.620 ;
      RECT 23.325 4.260 23.525 4.980 ;
      RECT 23.490 2.120 23.690 2.840 ;
      RECT 23.580 5.480 23.780 6.200 ;
      RECT 23.745 0.900 23.945 1.620 ;
      RECT 23.835 4.260 24.035 4.980 ;
      RECT 24.000 2.295 24.200 3.085 ;
      RECT 24.090 5.655 24.290 7.285 ;
      RECT 24.255 0.275 24.455 1.405 ;
      RECT 24.345 4.050 24.545 4.770 ;
      RECT 24.510 2.295 24.710 3.505 ;
      RECT 24.600 5.655 24.800 6.865 ;
      RECT 24.765 0.275 24.965 1.405 ;
      RECT 24.855 4.050 25.055 4.770 ;
      RECT 25.020 2.295 25.220 3.085 ;
      RECT 25.110 5.655 25.310 7.285 ;
      RECT 25.275 0.900 25.475 1.620 ;
      RECT 25.365 4.260 25.565 4.980 ;
      RECT 25.530 2.120 25.730 2.840 ;
      RECT 25.620 5.480 25.820 6.200 ;
      RECT 26.540 2.375 26.740 6.445 ;
      RECT 27.020 3.215 27.220 7.285 ;
    LAYER Metal3 ;
      RECT 0.110 5.780 30.360 5.980 ;
      RECT 0.365 4.100 27.960 4.300 ;
      RECT 0.620 6.200 27.000 6.400 ;
      RECT 0.690 2.840 25.480 3.040 ;
      RECT 0.875 4.520 28.440 4.720 ;
      RECT 1.130 6.620 29.880 6.820 ;
      RECT 13.030 2.420 27.000 2.620 ;
      RECT 13.285 1.160 29.400 1.360 ;
      RECT 13.630 7.040 27.480 7.240 ;
      RECT 13.795 0.320 28.920 0.520 ;
      RECT 14.050 3.260 27.480 3.460 ;
  END
END cml_xor2

END LIBRARY
