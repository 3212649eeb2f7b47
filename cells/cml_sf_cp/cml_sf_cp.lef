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
      RECT 0.320 6.490 0.620 6.790 ;
      RECT 0.390 0.310 0.550 3.150 ;
      RECT 0.390 5.820 0.550 6.490 ;
      RECT 0.575 5.310 0.875 5.610 ;
      RECT 0.830 6.490 1.130 6.790 ;
      RECT 0.900 2.870 1.200 3.170 ;
      RECT 0.900 5.820 1.060 6.490 ;
      RECT 0.970 1.190 1.130 2.870 ;
      RECT 1.085 5.310 1.385 5.610 ;
      RECT 1.340 6.490 1.640 6.790 ;
      RECT 1.410 5.820 1.570 6.490 ;
      RECT 1.550 0.310 1.710 3.150 ;
      RECT 1.595 5.310 1.895 5.610 ;
      RECT 1.850 6.490 2.150 6.790 ;
      RECT 1.920 5.820 2.080 6.490 ;
      RECT 2.060 2.870 2.360 3.170 ;
      RECT 2.105 5.310 2.405 5.610 ;
      RECT 2.130 1.190 2.290 2.870 ;
      RECT 2.360 6.490 2.660 6.790 ;
      RECT 2.430 5.820 2.590 6.490 ;
      RECT 2.615 5.310 2.915 5.610 ;
      RECT 2.710 0.310 2.870 3.150 ;
      RECT 2.870 6.490 3.170 6.790 ;
      RECT 2.940 5.820 3.100 6.490 ;
      RECT 3.125 5.310 3.425 5.610 ;
      RECT 3.220 2.870 3.520 3.170 ;
      RECT 3.290 1.190 3.450 2.870 ;
      RECT 3.380 6.490 3.680 6.790 ;
      RECT 3.450 5.820 3.610 6.490 ;
      RECT 3.635 5.310 3.935 5.610 ;
      RECT 3.870 0.310 4.030 3.150 ;
      RECT 3.890 6.490 4.190 6.790 ;
      RECT 3.960 5.820 4.120 6.490 ;
      RECT 4.145 5.310 4.445 5.610 ;
      RECT 4.380 2.870 4.680 3.170 ;
      RECT 4.400 6.490 4.700 6.790 ;
      RECT 4.450 1.190 4.610 2.870 ;
      RECT 4.470 5.820 4.630 6.490 ;
      RECT 4.655 5.310 4.955 5.610 ;
      RECT 4.910 6.490 5.210 6.790 ;
      RECT 4.980 5.820 5.140 6.490 ;
      RECT 5.030 0.310 5.190 3.150 ;
      RECT 5.165 5.310 5.465 5.610 ;
      RECT 5.420 6.490 5.720 6.790 ;
      RECT 5.490 5.820 5.650 6.490 ;
      RECT 5.540 2.870 5.840 3.170 ;
      RECT 5.610 1.190 5.770 2.870 ;
      RECT 5.675 5.310 5.975 5.610 ;
      RECT 5.930 6.490 6.230 6.790 ;
      RECT 6.000 5.820 6.160 6.490 ;
      RECT 6.185 5.310 6.485 5.610 ;
      RECT 6.190 0.310 6.350 3.150 ;
      RECT 6.440 6.490 6.740 6.790 ;
      RECT 6.510 5.820 6.670 6.490 ;
      RECT 6.695 5.310 6.995 5.610 ;
      RECT 6.700 2.870 7.000 3.170 ;
      RECT 6.770 1.190 6.930 2.870 ;
      RECT 6.950 6.490 7.250 6.790 ;
      RECT 7.020 5.820 7.180 6.490 ;
      RECT 7.205 5.310 7.505 5.610 ;
      RECT 7.350 0.310 7.510 3.150 ;
      RECT 7.460 6.490 7.760 6.790 ;
      RECT 7.530 5.820 7.690 6.490 ;
      RECT 7.715 5.310 8.015 5.610 ;
      RECT 7.860 2.870 8.160 3.170 ;
      RECT 7.930 1.190 8.090 2.870 ;
      RECT 7.970 6.490 8.270 6.790 ;
      RECT 8.040 5.820 8.200 6.490 ;
      RECT 8.225 5.310 8.525 5.610 ;
      RECT 8.480 6.490 8.780 6.790 ;
      RECT 8.510 0.310 8.670 3.150 ;
      RECT 8.550 5.820 8.710 6.490 ;
      RECT 8.735 5.310 9.035 5.610 ;
      RECT 8.990 6.490 9.290 6.790 ;
      RECT 9.020 2.870 9.320 3.170 ;
      RECT 9.060 5.820 9.220 6.490 ;
      RECT 9.090 1.190 9.250 2.870 ;
      RECT 9.245 5.310 9.545 5.610 ;
      RECT 9.500 6.490 9.800 6.790 ;
      RECT 9.570 5.820 9.730 6.490 ;
      RECT 9.670 0.310 9.830 3.150 ;
      RECT 9.755 5.310 10.055 5.610 ;
      RECT 10.010 6.490 10.310 6.790 ;
      RECT 10.080 5.820 10.240 6.490 ;
      RECT 10.180 2.870 10.480 3.170 ;
      RECT 10.250 1.190 10.410 2.870 ;
      RECT 10.265 5.310 10.565 5.610 ;
      RECT 10.520 6.490 10.820 6.790 ;
      RECT 10.590 5.820 10.750 6.490 ;
      RECT 10.775 5.310 11.075 5.610 ;
      RECT 10.830 0.310 10.990 3.150 ;
      RECT 11.030 6.490 11.330 6.790 ;
      RECT 11.100 5.820 11.260 6.490 ;
      RECT 11.285 5.310 11.585 5.610 ;
      RECT 11.340 2.870 11.640 3.170 ;
      RECT 11.410 1.190 11.570 2.870 ;
      RECT 11.540 6.490 11.840 6.790 ;
      RECT 11.610 5.820 11.770 6.490 ;
      RECT 11.795 5.310 12.095 5.610 ;
      RECT 11.990 0.310 12.150 3.150 ;
      RECT 12.050 6.490 12.350 6.790 ;
      RECT 12.120 5.820 12.280 6.490 ;
      RECT 12.305 5.310 12.605 5.610 ;
      RECT 12.470 0.690 12.770 0.990 ;
      RECT 12.560 6.490 12.860 6.790 ;
      RECT 12.630 5.820 12.790 6.490 ;
      RECT 12.815 5.310 13.115 5.610 ;
      RECT 13.070 6.490 13.370 6.790 ;
      RECT 13.140 5.820 13.300 6.490 ;
      RECT 13.325 5.310 13.625 5.610 ;
      RECT 13.580 6.490 13.880 6.790 ;
      RECT 13.650 5.820 13.810 6.490 ;
      RECT 13.835 5.310 14.135 5.610 ;
      RECT 14.090 6.490 14.390 6.790 ;
      RECT 14.160 5.820 14.320 6.490 ;
      RECT 14.345 5.310 14.645 5.610 ;
      RECT 14.600 6.490 14.900 6.790 ;
      RECT 14.670 5.820 14.830 6.490 ;
      RECT 14.855 5.310 15.155 5.610 ;
      RECT 15.110 6.490 15.410 6.790 ;
      RECT 15.180 5.820 15.340 6.490 ;
      RECT 15.365 5.310 15.665 5.610 ;
      RECT 15.620 6.490 15.920 6.790 ;
      RECT 15.690 5.820 15.850 6.490 ;
      RECT 15.875 5.310 16.175 5.610 ;
      RECT 16.130 6.490 16.430 6.790 ;
      RECT 16.200 5.820 16.360 6.490 ;
      RECT 16.385 5.310 16.685 5.610 ;
      RECT 16.640 6.490 16.940 6.790 ;
      RECT 16.710 5.820 16.870 6.490 ;
      RECT 17.410 6.490 17.710 6.790 ;
      RECT 17.480 5.820 17.640 6.490 ;
      RECT 17.850 5.310 18.150 5.610 ;
      RECT 18.290 6.490 18.590 6.790 ;
      RECT 18.360 5.820 18.520 6.490 ;
      RECT 18.730 5.310 19.030 5.610 ;
      RECT 19.170 6.490 19.470 6.790 ;
      RECT 19.240 5.820 19.400 6.490 ;
      RECT 19.610 5.310 19.910 5.610 ;
      RECT 20.050 6.490 20.350 6.790 ;
      RECT 20.120 5.820 20.280 6.490 ;
      RECT 20.490 5.310 20.790 5.610 ;
      RECT 20.930 6.490 21.230 6.790 ;
      RECT 21.000 5.820 21.160 6.490 ;
      RECT 21.700 6.490 22.000 6.790 ;
      RECT 21.770 5.820 21.930 6.490 ;
      RECT 22.140 5.310 22.440 5.610 ;
      RECT 22.580 6.490 22.880 6.790 ;
      RECT 22.650 5.820 22.810 6.490 ;
      RECT 23.020 5.310 23.320 5.610 ;
      RECT 23.460 6.490 23.760 6.790 ;
      RECT 23.530 5.820 23.690 6.490 ;
      RECT 23.900 5.310 24.200 5.610 ;
      RECT 24.340 6.490 24.640 6.790 ;
      RECT 24.410 5.820 24.570 6.490 ;
      RECT 24.780 5.310 25.080 5.610 ;
      RECT 25.220 6.490 25.520 6.790 ;
      RECT 25.290 5.820 25.450 6.490 ;
    LAYER Metal2 ;
      RECT 0.370 6.495 0.570 8.125 ;
      RECT 0.625 4.890 0.825 5.610 ;
      RECT 0.880 6.495 1.080 7.285 ;
      RECT 0.950 2.830 1.150 3.550 ;
      RECT 1.135 5.100 1.335 5.820 ;
      RECT 1.390 6.320 1.590 7.040 ;
      RECT 1.645 5.100 1.845 5.820 ;
      RECT 1.900 6.495 2.100 7.285 ;
      RECT 2.110 2.830 2.310 3.550 ;
      RECT 2.155 4.890 2.355 5.610 ;
      RECT 2.410 6.495 2.610 8.125 ;
      RECT 2.665 4.890 2.865 5.610 ;
      RECT 2.920 6.495 3.120 7.285 ;
      RECT 3.175 5.100 3.375 5.820 ;
      RECT 3.270 2.830 3.470 3.550 ;
      RECT 3.430 6.320 3.630 7.040 ;
      RECT 3.685 5.100 3.885 5.820 ;
      RECT 3.940 6.495 4.140 7.285 ;
      RECT 4.195 4.890 4.395 5.610 ;
      RECT 4.430 2.830 4.630 3.550 ;
      RECT 4.450 6.495 4.650 8.125 ;
      RECT 4.705 4.890 4.905 5.610 ;
      RECT 4.960 6.495 5.160 7.285 ;
      RECT 5.215 5.100 5.415 5.820 ;
      RECT 5.470 6.320 5.670 7.040 ;
      RECT 5.590 2.830 5.790 3.550 ;
      RECT 5.725 5.100 5.925 5.820 ;
      RECT 5.980 6.495 6.180 7.285 ;
      RECT 6.235 4.890 6.435 5.610 ;
      RECT 6.490 6.495 6.690 8.125 ;
      RECT 6.745 4.890 6.945 5.610 ;
      RECT 6.750 2.875 6.950 4.345 ;
      RECT 7.000 6.495 7.200 7.285 ;
      RECT 7.255 5.100 7.455 5.820 ;
      RECT 7.510 6.320 7.710 7.040 ;
      RECT 7.765 5.100 7.965 5.820 ;
      RECT 7.910 2.875 8.110 4.345 ;
      RECT 8.020 6.495 8.220 7.285 ;
      RECT 8.275 4.890 8.475 5.610 ;
      RECT 8.530 6.495 8.730 8.125 ;
      RECT 8.785 4.890 8.985 5.610 ;
      RECT 9.040 6.495 9.240 7.285 ;
      RECT 9.070 2.875 9.270 4.345 ;
      RECT 9.295 5.100 9.495 5.820 ;
      RECT 9.550 6.320 9.750 7.040 ;
      RECT 9.805 5.100 10.005 5.820 ;
      RECT 10.060 6.495 10.260 7.285 ;
      RECT 10.230 2.875 10.430 4.345 ;
      RECT 10.315 4.890 10.515 5.610 ;
      RECT 10.570 6.495 10.770 8.125 ;
      RECT 10.825 4.890 11.025 5.610 ;
      RECT 11.080 6.495 11.280 7.285 ;
      RECT 11.335 5.100 11.535 5.820 ;
      RECT 11.390 2.875 11.590 4.345 ;
      RECT 11.590 6.320 11.790 7.040 ;
      RECT 11.845 5.100 12.045 5.820 ;
      RECT 12.100 6.495 12.300 7.285 ;
      RECT 12.355 4.890 12.555 5.610 ;
      RECT 12.520 0.480 12.720 1.200 ;
      RECT 12.610 6.495 12.810 8.125 ;
      RECT 12.865 4.890 13.065 5.610 ;
      RECT 13.120 6.495 13.320 7.285 ;
      RECT 13.375 5.100 13.575 5.820 ;
      RECT 13.630 6.320 13.830 7.040 ;
      RECT 13.885 5.100 14.085 5.820 ;
      RECT 14.140 6.495 14.340 7.285 ;
      RECT 14.395 4.890 14.595 5.610 ;
      RECT 14.650 6.495 14.850 8.125 ;
      RECT 14.905 4.890 15.105 5.610 ;
      RECT 15.160 6.495 15.360 7.285 ;
      RECT 15.415 5.100 15.615 5.820 ;
      RECT 15.670 6.320 15.870 7.040 ;
      RECT 15.925 5.100 16.125 5.820 ;
      RECT 16.180 6.495 16.380 7.285 ;
      RECT 16.435 4.890 16.635 5.610 ;
      RECT 16.690 6.495 16.890 8.125 ;
      RECT 17.460 6.495 17.660 8.125 ;
      RECT 17.900 4.890 18.100 5.610 ;
      RECT 18.340 6.495 18.540 8.125 ;
      RECT 18.780 4.890 18.980 5.610 ;
      RECT 19.220 6.495 19.420 8.125 ;
      RECT 19.660 4.890 19.860 5.610 ;
      RECT 20.100 6.495 20.300 8.125 ;
      RECT 20.540 4.890 20.740 5.610 ;
      RECT 20.980 6.495 21.180 8.125 ;
      RECT 21.750 6.320 21.950 7.040 ;
      RECT 22.190 5.100 22.390 5.820 ;
      RECT 22.630 6.320 22.830 7.040 ;
      RECT 23.070 5.100 23.270 5.820 ;
      RECT 23.510 6.320 23.710 7.040 ;
      RECT 23.950 5.100 24.150 5.820 ;
      RECT 24.390 6.320 24.590 7.040 ;
      RECT 24.830 5.100 25.030 5.820 ;
      RECT 25.270 6.320 25.470 7.040 ;
      RECT 26.060 3.635 26.260 7.285 ;
    LAYER Metal3 ;
      RECT 0.110 7.880 27.960 8.080 ;
      RECT 0.365 4.940 27.000 5.140 ;
      RECT 0.620 7.040 26.520 7.240 ;
      RECT 0.690 3.260 27.960 3.460 ;
      RECT 0.875 5.360 27.480 5.560 ;
      RECT 1.130 6.620 28.440 6.820 ;
      RECT 6.490 4.100 28.440 4.300 ;
  END
END cml_sf_cp

END LIBRARY
