VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_sf_cp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_sf_cp 0 0 ;
  SIZE 28.800 BY 11.340 ;
  SYMMETRY X Y ;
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
        RECT 0.000 0.740 28.800 0.940 ;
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
      RECT 0.135 0.220 28.665 0.310 ;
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
      RECT 12.500 2.370 12.800 2.670 ;
      RECT 12.560 5.650 12.860 5.950 ;
      RECT 12.570 1.280 12.730 2.370 ;
      RECT 12.630 4.980 12.790 5.650 ;
      RECT 12.815 4.470 13.115 4.770 ;
      RECT 13.070 5.650 13.370 5.950 ;
      RECT 13.140 4.980 13.300 5.650 ;
      RECT 13.150 0.310 13.310 2.600 ;
      RECT 13.325 4.470 13.625 4.770 ;
      RECT 13.580 5.650 13.880 5.950 ;
      RECT 13.650 4.980 13.810 5.650 ;
      RECT 13.660 2.370 13.960 2.670 ;
      RECT 13.730 1.280 13.890 2.370 ;
      RECT 13.835 4.470 14.135 4.770 ;
      RECT 14.090 5.650 14.390 5.950 ;
      RECT 14.160 4.980 14.320 5.650 ;
      RECT 14.310 0.310 14.470 2.600 ;
      RECT 14.345 4.470 14.645 4.770 ;
      RECT 14.600 5.650 14.900 5.950 ;
      RECT 14.670 4.980 14.830 5.650 ;
      RECT 14.820 2.370 15.120 2.670 ;
      RECT 14.855 4.470 15.155 4.770 ;
      RECT 14.890 1.280 15.050 2.370 ;
      RECT 15.110 5.650 15.410 5.950 ;
      RECT 15.180 4.980 15.340 5.650 ;
      RECT 15.365 4.470 15.665 4.770 ;
      RECT 15.470 0.310 15.630 2.600 ;
      RECT 15.620 5.650 15.920 5.950 ;
      RECT 15.690 4.980 15.850 5.650 ;
      RECT 15.875 4.470 16.175 4.770 ;
      RECT 15.980 2.370 16.280 2.670 ;
      RECT 16.050 1.280 16.210 2.370 ;
      RECT 16.130 5.650 16.430 5.950 ;
      RECT 16.200 4.980 16.360 5.650 ;
      RECT 16.385 4.470 16.685 4.770 ;
      RECT 16.630 0.310 16.790 2.600 ;
      RECT 16.640 5.650 16.940 5.950 ;
      RECT 16.710 4.980 16.870 5.650 ;
      RECT 17.140 2.370 17.440 2.670 ;
      RECT 17.210 1.280 17.370 2.370 ;
      RECT 17.410 5.650 17.710 5.950 ;
      RECT 17.480 4.980 17.640 5.650 ;
      RECT 17.790 0.310 17.950 2.600 ;
      RECT 17.850 4.470 18.150 4.770 ;
      RECT 18.290 5.650 18.590 5.950 ;
      RECT 18.300 2.370 18.600 2.670 ;
      RECT 18.360 4.980 18.520 5.650 ;
      RECT 18.370 1.280 18.530 2.370 ;
      RECT 18.730 4.470 19.030 4.770 ;
      RECT 18.950 0.310 19.110 2.600 ;
      RECT 19.170 5.650 19.470 5.950 ;
      RECT 19.240 4.980 19.400 5.650 ;
      RECT 19.460 2.370 19.760 2.670 ;
      RECT 19.530 1.280 19.690 2.370 ;
      RECT 19.610 4.470 19.910 4.770 ;
      RECT 20.050 5.650 20.350 5.950 ;
      RECT 20.110 0.310 20.270 2.600 ;
      RECT 20.120 4.980 20.280 5.650 ;
      RECT 20.490 4.470 20.790 4.770 ;
      RECT 20.620 2.370 20.920 2.670 ;
      RECT 20.690 1.280 20.850 2.370 ;
      RECT 20.930 5.650 21.230 5.950 ;
      RECT 21.000 4.980 21.160 5.650 ;
      RECT 21.270 0.310 21.430 2.600 ;
      RECT 21.700 5.650 22.000 5.950 ;
      RECT 21.770 4.980 21.930 5.650 ;
      RECT 21.780 2.370 22.080 2.670 ;
      RECT 21.850 1.280 22.010 2.370 ;
      RECT 22.140 4.470 22.440 4.770 ;
      RECT 22.430 0.310 22.590 2.600 ;
      RECT 22.580 5.650 22.880 5.950 ;
      RECT 22.650 4.980 22.810 5.650 ;
      RECT 22.940 2.370 23.240 2.670 ;
      RECT 23.010 1.280 23.170 2.370 ;
      RECT 23.020 4.470 23.320 4.770 ;
      RECT 23.460 5.650 23.760 5.950 ;
      RECT 23.530 4.980 23.690 5.650 ;
      RECT 23.590 0.310 23.750 2.600 ;
      RECT 23.900 4.470 24.200 4.770 ;
      RECT 24.070 0.690 24.370 0.990 ;
      RECT 24.340 5.650 24.640 5.950 ;
      RECT 24.410 4.980 24.570 5.650 ;
      RECT 24.780 4.470 25.080 4.770 ;
      RECT 25.220 5.650 25.520 5.950 ;
      RECT 25.290 4.980 25.450 5.650 ;
    LAYER Metal2 ;
      RECT 0.370 5.655 0.570 6.865 ;
      RECT 0.625 4.050 0.825 4.770 ;
      RECT 0.880 5.655 1.080 6.445 ;
      RECT 0.950 2.160 1.150 2.880 ;
      RECT 1.135 4.260 1.335 4.980 ;
      RECT 1.390 5.480 1.590 6.200 ;
      RECT 1.645 4.260 1.845 4.980 ;
      RECT 1.900 5.655 2.100 6.445 ;
      RECT 2.110 2.160 2.310 2.880 ;
      RECT 2.155 4.050 2.355 4.770 ;
      RECT 2.410 5.655 2.610 6.865 ;
      RECT 2.665 4.050 2.865 4.770 ;
      RECT 2.920 5.655 3.120 6.445 ;
      RECT 3.175 4.260 3.375 4.980 ;
      RECT 3.270 2.160 3.470 2.880 ;
      RECT 3.430 5.480 3.630 6.200 ;
      RECT 3.685 4.260 3.885 4.980 ;
      RECT 3.940 5.655 4.140 6.445 ;
      RECT 4.195 4.050 4.395 4.770 ;
      RECT 4.430 2.160 4.630 2.880 ;
      RECT 4.450 5.655 4.650 6.865 ;
      RECT 4.705 4.050 4.905 4.770 ;
      RECT 4.960 5.655 5.160 6.445 ;
      RECT 5.215 4.260 5.415 4.980 ;
      RECT 5.470 5.480 5.670 6.200 ;
      RECT 5.590 2.160 5.790 2.880 ;
      RECT 5.725 4.260 5.925 4.980 ;
      RECT 5.980 5.655 6.180 6.445 ;
      RECT 6.235 4.050 6.435 4.770 ;
      RECT 6.490 5.655 6.690 6.865 ;
      RECT 6.745 4.050 6.945 4.770 ;
      RECT 6.750 2.160 6.950 2.880 ;
      RECT 7.000 5.655 7.200 6.445 ;
      RECT 7.255 4.260 7.455 4.980 ;
      RECT 7.510 5.480 7.710 6.200 ;
      RECT 7.765 4.260 7.965 4.980 ;
      RECT 7.910 2.160 8.110 2.880 ;
      RECT 8.020 5.655 8.220 6.445 ;
      RECT 8.275 4.050 8.475 4.770 ;
      RECT 8.530 5.655 8.730 6.865 ;
      RECT 8.785 4.050 8.985 4.770 ;
      RECT 9.040 5.655 9.240 6.445 ;
      RECT 9.070 2.160 9.270 2.880 ;
      RECT 9.295 4.260 9.495 4.980 ;
      RECT 9.550 5.480 9.750 6.200 ;
      RECT 9.805 4.260 10.005 4.980 ;
      RECT 10.060 5.655 10.260 6.445 ;
      RECT 10.230 2.160 10.430 2.880 ;
      RECT 10.315 4.050 10.515 4.770 ;
      RECT 10.570 5.655 10.770 6.865 ;
      RECT 10.825 4.050 11.025 4.770 ;
      RECT 11.080 5.655 11.280 6.445 ;
      RECT 11.335 4.260 11.535 4.980 ;
      RECT 11.390 2.160 11.590 2.880 ;
      RECT 11.590 5.480 11.790 6.200 ;
      RECT 11.845 4.260 12.045 4.980 ;
      RECT 12.100 5.655 12.300 6.445 ;
      RECT 12.355 4.050 12.555 4.770 ;
      RECT 12.550 2.370 12.750 3.090 ;
      RECT 12.610 5.655 12.810 6.865 ;
      RECT 12.865 4.050 13.065 4.770 ;
      RECT 13.120 5.655 13.320 6.445 ;
      RECT 13.375 4.260 13.575 4.980 ;
      RECT 13.630 5.480 13.830 6.200 ;
      RECT 13.710 2.370 13.910 3.090 ;
      RECT 13.885 4.260 14.085 4.980 ;
      RECT 14.140 5.655 14.340 6.445 ;
      RECT 14.395 4.050 14.595 4.770 ;
      RECT 14.650 5.655 14.850 6.865 ;
      RECT 14.870 2.370 15.070 3.090 ;
      RECT 14.905 4.050 15.105 4.770 ;
      RECT 15.160 5.655 15.360 6.445 ;
      RECT 15.415 4.260 15.615 4.980 ;
      RECT 15.670 5.480 15.870 6.200 ;
      RECT 15.925 4.260 16.125 4.980 ;
      RECT 16.030 2.370 16.230 3.090 ;
      RECT 16.180 5.655 16.380 6.445 ;
      RECT 16.435 4.050 16.635 4.770 ;
      RECT 16.690 5.655 16.890 6.865 ;
      RECT 17.190 2.370 17.390 3.090 ;
      RECT 17.460 5.655 17.660 6.865 ;
      RECT 17.900 4.050 18.100 4.770 ;
      RECT 18.340 5.655 18.540 6.865 ;
      RECT 18.350 2.370 18.550 3.090 ;
      RECT 18.780 4.050 18.980 4.770 ;
      RECT 19.220 5.655 19.420 6.865 ;
      RECT 19.510 2.370 19.710 3.090 ;
      RECT 19.660 4.050 19.860 4.770 ;
      RECT 20.100 5.655 20.300 6.865 ;
      RECT 20.540 4.050 20.740 4.770 ;
      RECT 20.670 2.370 20.870 3.090 ;
      RECT 20.980 5.655 21.180 6.865 ;
      RECT 21.750 5.480 21.950 6.200 ;
      RECT 21.830 2.370 22.030 3.090 ;
      RECT 22.190 4.260 22.390 4.980 ;
      RECT 22.630 5.480 22.830 6.200 ;
      RECT 22.990 2.370 23.190 3.090 ;
      RECT 23.070 4.260 23.270 4.980 ;
      RECT 23.510 5.480 23.710 6.200 ;
      RECT 23.950 4.260 24.150 4.980 ;
      RECT 24.120 0.480 24.320 1.200 ;
      RECT 24.390 5.480 24.590 6.200 ;
      RECT 24.830 4.260 25.030 4.980 ;
      RECT 25.270 5.480 25.470 6.200 ;
      RECT 26.060 3.635 26.260 6.445 ;
    LAYER Metal3 ;
      RECT 0.110 6.620 27.960 6.820 ;
      RECT 0.365 4.100 27.000 4.300 ;
      RECT 0.620 6.200 26.520 6.400 ;
      RECT 0.690 2.420 27.960 2.620 ;
      RECT 0.875 4.520 27.480 4.720 ;
      RECT 1.130 5.780 28.440 5.980 ;
      RECT 12.290 2.840 28.440 3.040 ;
  END
END cml_sf_cp

END LIBRARY
