VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_sel2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_sel2 0 0 ;
  SIZE 31.680 BY 11.340 ;
  SYMMETRY X Y ;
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
        RECT 0.000 0.740 31.680 0.940 ;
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
      RECT 0.550 6.490 0.850 6.790 ;
      RECT 0.620 0.220 0.780 2.600 ;
      RECT 0.620 5.820 0.780 6.490 ;
      RECT 0.805 5.310 1.105 5.610 ;
      RECT 1.060 6.490 1.360 6.790 ;
      RECT 1.130 2.370 1.430 2.670 ;
      RECT 1.130 5.820 1.290 6.490 ;
      RECT 1.200 1.280 1.360 2.370 ;
      RECT 1.315 5.310 1.615 5.610 ;
      RECT 1.570 6.490 1.870 6.790 ;
      RECT 1.640 5.820 1.800 6.490 ;
      RECT 1.780 0.220 1.940 2.600 ;
      RECT 1.825 5.310 2.125 5.610 ;
      RECT 2.080 6.490 2.380 6.790 ;
      RECT 2.150 5.820 2.310 6.490 ;
      RECT 2.290 2.370 2.590 2.670 ;
      RECT 2.335 5.310 2.635 5.610 ;
      RECT 2.360 1.280 2.520 2.370 ;
      RECT 2.590 6.490 2.890 6.790 ;
      RECT 2.590 8.000 4.210 8.300 ;
      RECT 2.590 10.100 2.890 10.400 ;
      RECT 2.660 5.820 2.820 6.490 ;
      RECT 2.845 5.310 3.145 5.610 ;
      RECT 2.940 0.220 3.100 2.600 ;
      RECT 3.100 6.490 3.400 6.790 ;
      RECT 3.170 5.820 3.330 6.490 ;
      RECT 3.355 5.310 3.655 5.610 ;
      RECT 3.450 2.370 3.750 2.670 ;
      RECT 3.520 1.280 3.680 2.370 ;
      RECT 3.610 6.490 3.910 6.790 ;
      RECT 3.680 5.820 3.840 6.490 ;
      RECT 3.865 5.310 4.165 5.610 ;
      RECT 3.910 10.100 4.210 11.120 ;
      RECT 4.100 0.220 4.260 2.600 ;
      RECT 4.120 6.490 4.420 6.790 ;
      RECT 4.190 5.820 4.350 6.490 ;
      RECT 4.375 5.310 4.675 5.610 ;
      RECT 4.610 2.370 4.910 2.670 ;
      RECT 4.630 6.490 4.930 6.790 ;
      RECT 4.680 1.280 4.840 2.370 ;
      RECT 4.700 5.820 4.860 6.490 ;
      RECT 4.885 5.310 5.185 5.610 ;
      RECT 5.140 6.490 5.440 6.790 ;
      RECT 5.210 5.820 5.370 6.490 ;
      RECT 5.260 0.220 5.420 2.600 ;
      RECT 5.395 5.310 5.695 5.610 ;
      RECT 5.650 6.490 5.950 6.790 ;
      RECT 5.650 8.000 7.270 8.300 ;
      RECT 5.650 10.100 5.950 10.400 ;
      RECT 5.720 5.820 5.880 6.490 ;
      RECT 5.770 2.370 6.070 2.670 ;
      RECT 5.840 1.280 6.000 2.370 ;
      RECT 5.905 5.310 6.205 5.610 ;
      RECT 6.160 6.490 6.460 6.790 ;
      RECT 6.230 5.820 6.390 6.490 ;
      RECT 6.415 5.310 6.715 5.610 ;
      RECT 6.420 0.220 6.580 2.600 ;
      RECT 6.670 6.490 6.970 6.790 ;
      RECT 6.740 5.820 6.900 6.490 ;
      RECT 6.925 5.310 7.225 5.610 ;
      RECT 6.930 2.370 7.230 2.670 ;
      RECT 6.970 10.100 7.270 11.120 ;
      RECT 7.000 1.280 7.160 2.370 ;
      RECT 7.180 6.490 7.480 6.790 ;
      RECT 7.250 5.820 7.410 6.490 ;
      RECT 7.435 5.310 7.735 5.610 ;
      RECT 7.580 0.220 7.740 2.600 ;
      RECT 7.690 6.490 7.990 6.790 ;
      RECT 7.760 5.820 7.920 6.490 ;
      RECT 7.945 5.310 8.245 5.610 ;
      RECT 8.090 2.370 8.390 2.670 ;
      RECT 8.160 1.280 8.320 2.370 ;
      RECT 8.200 6.490 8.500 6.790 ;
      RECT 8.270 5.820 8.430 6.490 ;
      RECT 8.455 5.310 8.755 5.610 ;
      RECT 8.710 6.490 9.010 6.790 ;
      RECT 8.740 0.220 8.900 2.600 ;
      RECT 8.780 5.820 8.940 6.490 ;
      RECT 8.965 5.310 9.265 5.610 ;
      RECT 9.220 6.490 9.520 6.790 ;
      RECT 9.250 2.370 9.550 2.670 ;
      RECT 9.290 5.820 9.450 6.490 ;
      RECT 9.320 1.280 9.480 2.370 ;
      RECT 9.475 5.310 9.775 5.610 ;
      RECT 9.730 6.490 10.030 6.790 ;
      RECT 9.800 5.820 9.960 6.490 ;
      RECT 9.900 0.220 10.060 2.600 ;
      RECT 9.985 5.310 10.285 5.610 ;
      RECT 10.240 6.490 10.540 6.790 ;
      RECT 10.310 5.820 10.470 6.490 ;
      RECT 10.410 2.370 10.710 2.670 ;
      RECT 10.480 1.280 10.640 2.370 ;
      RECT 10.495 5.310 10.795 5.610 ;
      RECT 10.750 6.490 11.050 6.790 ;
      RECT 10.820 5.820 10.980 6.490 ;
      RECT 11.005 5.310 11.305 5.610 ;
      RECT 11.060 0.220 11.220 2.600 ;
      RECT 11.260 6.490 11.560 6.790 ;
      RECT 11.330 5.820 11.490 6.490 ;
      RECT 11.515 5.310 11.815 5.610 ;
      RECT 11.570 2.370 11.870 2.670 ;
      RECT 11.640 1.280 11.800 2.370 ;
      RECT 11.770 6.490 12.070 6.790 ;
      RECT 11.840 5.820 12.000 6.490 ;
      RECT 12.025 5.310 12.325 5.610 ;
      RECT 12.220 0.220 12.380 2.600 ;
      RECT 12.280 6.490 12.580 6.790 ;
      RECT 12.350 5.820 12.510 6.490 ;
      RECT 12.535 5.310 12.835 5.610 ;
      RECT 12.700 0.690 13.000 0.990 ;
      RECT 12.790 6.490 13.090 6.790 ;
      RECT 12.860 5.820 13.020 6.490 ;
      RECT 13.470 2.290 13.770 2.590 ;
      RECT 13.540 1.620 13.700 2.290 ;
      RECT 13.560 6.490 13.860 6.790 ;
      RECT 13.630 5.820 13.790 6.490 ;
      RECT 13.725 1.110 14.025 1.410 ;
      RECT 13.815 5.310 14.115 5.610 ;
      RECT 13.980 2.290 14.280 2.590 ;
      RECT 14.050 1.620 14.210 2.290 ;
      RECT 14.070 6.490 14.370 6.790 ;
      RECT 14.140 5.820 14.300 6.490 ;
      RECT 14.235 1.110 14.535 1.410 ;
      RECT 14.325 5.310 14.625 5.610 ;
      RECT 14.490 2.290 14.790 2.590 ;
      RECT 14.560 1.620 14.720 2.290 ;
      RECT 14.580 6.490 14.880 6.790 ;
      RECT 14.650 5.820 14.810 6.490 ;
      RECT 14.745 1.110 15.045 1.410 ;
      RECT 14.835 5.310 15.135 5.610 ;
      RECT 15.000 2.290 15.300 2.590 ;
      RECT 15.070 1.620 15.230 2.290 ;
      RECT 15.090 6.490 15.390 6.790 ;
      RECT 15.160 5.820 15.320 6.490 ;
      RECT 15.255 1.110 15.555 1.410 ;
      RECT 15.345 5.310 15.645 5.610 ;
      RECT 15.510 2.290 15.810 2.590 ;
      RECT 15.580 1.620 15.740 2.290 ;
      RECT 15.600 6.490 15.900 6.790 ;
      RECT 15.670 5.820 15.830 6.490 ;
      RECT 15.765 1.110 16.065 1.410 ;
      RECT 15.855 5.310 16.155 5.610 ;
      RECT 16.020 2.290 16.320 2.590 ;
      RECT 16.090 1.620 16.250 2.290 ;
      RECT 16.110 6.490 16.410 6.790 ;
      RECT 16.180 5.820 16.340 6.490 ;
      RECT 16.275 1.110 16.575 1.410 ;
      RECT 16.365 5.310 16.665 5.610 ;
      RECT 16.530 2.290 16.830 2.590 ;
      RECT 16.600 1.620 16.760 2.290 ;
      RECT 16.620 6.490 16.920 6.790 ;
      RECT 16.690 5.820 16.850 6.490 ;
      RECT 16.785 1.110 17.085 1.410 ;
      RECT 16.875 5.310 17.175 5.610 ;
      RECT 17.040 2.290 17.340 2.590 ;
      RECT 17.110 1.620 17.270 2.290 ;
      RECT 17.130 6.490 17.430 6.790 ;
      RECT 17.200 5.820 17.360 6.490 ;
      RECT 17.295 1.110 17.595 1.410 ;
      RECT 17.385 5.310 17.685 5.610 ;
      RECT 17.550 2.290 17.850 2.590 ;
      RECT 17.620 1.620 17.780 2.290 ;
      RECT 17.640 6.490 17.940 6.790 ;
      RECT 17.710 5.820 17.870 6.490 ;
      RECT 17.805 1.110 18.105 1.410 ;
      RECT 17.895 5.310 18.195 5.610 ;
      RECT 18.060 2.290 18.360 2.590 ;
      RECT 18.130 1.620 18.290 2.290 ;
      RECT 18.150 6.490 18.450 6.790 ;
      RECT 18.220 5.820 18.380 6.490 ;
      RECT 18.315 1.110 18.615 1.410 ;
      RECT 18.405 5.310 18.705 5.610 ;
      RECT 18.570 2.290 18.870 2.590 ;
      RECT 18.640 1.620 18.800 2.290 ;
      RECT 18.660 6.490 18.960 6.790 ;
      RECT 18.730 5.820 18.890 6.490 ;
      RECT 18.825 1.110 19.125 1.410 ;
      RECT 18.915 5.310 19.215 5.610 ;
      RECT 19.080 2.290 19.380 2.590 ;
      RECT 19.150 1.620 19.310 2.290 ;
      RECT 19.170 6.490 19.470 6.790 ;
      RECT 19.240 5.820 19.400 6.490 ;
      RECT 19.335 1.110 19.635 1.410 ;
      RECT 19.425 5.310 19.725 5.610 ;
      RECT 19.590 2.290 19.890 2.590 ;
      RECT 19.660 1.620 19.820 2.290 ;
      RECT 19.680 6.490 19.980 6.790 ;
      RECT 19.750 5.820 19.910 6.490 ;
      RECT 19.845 1.110 20.145 1.410 ;
      RECT 19.935 5.310 20.235 5.610 ;
      RECT 20.100 2.290 20.400 2.590 ;
      RECT 20.170 1.620 20.330 2.290 ;
      RECT 20.190 6.490 20.490 6.790 ;
      RECT 20.260 5.820 20.420 6.490 ;
      RECT 20.355 1.110 20.655 1.410 ;
      RECT 20.445 5.310 20.745 5.610 ;
      RECT 20.610 2.290 20.910 2.590 ;
      RECT 20.680 1.620 20.840 2.290 ;
      RECT 20.700 6.490 21.000 6.790 ;
      RECT 20.770 5.820 20.930 6.490 ;
      RECT 20.865 1.110 21.165 1.410 ;
      RECT 20.955 5.310 21.255 5.610 ;
      RECT 21.120 2.290 21.420 2.590 ;
      RECT 21.190 1.620 21.350 2.290 ;
      RECT 21.210 6.490 21.510 6.790 ;
      RECT 21.280 5.820 21.440 6.490 ;
      RECT 21.375 1.110 21.675 1.410 ;
      RECT 21.465 5.310 21.765 5.610 ;
      RECT 21.630 2.290 21.930 2.590 ;
      RECT 21.700 1.620 21.860 2.290 ;
      RECT 21.720 6.490 22.020 6.790 ;
      RECT 21.790 5.820 21.950 6.490 ;
      RECT 21.885 1.110 22.185 1.410 ;
      RECT 21.975 5.310 22.275 5.610 ;
      RECT 22.140 2.290 22.440 2.590 ;
      RECT 22.210 1.620 22.370 2.290 ;
      RECT 22.230 6.490 22.530 6.790 ;
      RECT 22.300 5.820 22.460 6.490 ;
      RECT 22.395 1.110 22.695 1.410 ;
      RECT 22.485 5.310 22.785 5.610 ;
      RECT 22.650 2.290 22.950 2.590 ;
      RECT 22.720 1.620 22.880 2.290 ;
      RECT 22.740 6.490 23.040 6.790 ;
      RECT 22.810 5.820 22.970 6.490 ;
      RECT 22.905 1.110 23.205 1.410 ;
      RECT 22.995 5.310 23.295 5.610 ;
      RECT 23.160 2.290 23.460 2.590 ;
      RECT 23.230 1.620 23.390 2.290 ;
      RECT 23.250 6.490 23.550 6.790 ;
      RECT 23.320 5.820 23.480 6.490 ;
      RECT 23.415 1.110 23.715 1.410 ;
      RECT 23.505 5.310 23.805 5.610 ;
      RECT 23.670 2.290 23.970 2.590 ;
      RECT 23.740 1.620 23.900 2.290 ;
      RECT 23.760 6.490 24.060 6.790 ;
      RECT 23.830 5.820 23.990 6.490 ;
      RECT 23.925 1.110 24.225 1.410 ;
      RECT 24.015 5.310 24.315 5.610 ;
      RECT 24.180 2.290 24.480 2.590 ;
      RECT 24.250 1.620 24.410 2.290 ;
      RECT 24.270 6.490 24.570 6.790 ;
      RECT 24.340 5.820 24.500 6.490 ;
      RECT 24.435 1.110 24.735 1.410 ;
      RECT 24.525 5.310 24.825 5.610 ;
      RECT 24.690 2.290 24.990 2.590 ;
      RECT 24.760 1.620 24.920 2.290 ;
      RECT 24.780 6.490 25.080 6.790 ;
      RECT 24.850 5.820 25.010 6.490 ;
      RECT 24.945 1.110 25.245 1.410 ;
      RECT 25.035 5.310 25.335 5.610 ;
      RECT 25.200 2.290 25.500 2.590 ;
      RECT 25.270 1.620 25.430 2.290 ;
      RECT 25.290 6.490 25.590 6.790 ;
      RECT 25.360 5.820 25.520 6.490 ;
      RECT 25.455 1.110 25.755 1.410 ;
      RECT 25.545 5.310 25.845 5.610 ;
      RECT 25.710 2.290 26.010 2.590 ;
      RECT 25.780 1.620 25.940 2.290 ;
      RECT 25.800 6.490 26.100 6.790 ;
      RECT 25.870 5.820 26.030 6.490 ;
    LAYER Metal2 ;
      RECT 0.600 6.320 0.800 7.040 ;
      RECT 0.855 4.055 1.055 5.605 ;
      RECT 1.110 6.495 1.310 7.285 ;
      RECT 1.180 2.370 1.380 3.090 ;
      RECT 1.365 4.890 1.565 5.610 ;
      RECT 1.620 6.495 1.820 8.125 ;
      RECT 1.875 4.890 2.075 5.610 ;
      RECT 2.130 6.495 2.330 7.285 ;
      RECT 2.340 2.370 2.540 3.090 ;
      RECT 2.385 4.055 2.585 5.605 ;
      RECT 2.640 6.320 2.840 10.395 ;
      RECT 2.895 4.055 3.095 5.605 ;
      RECT 3.150 6.495 3.350 7.285 ;
      RECT 3.405 4.890 3.605 5.610 ;
      RECT 3.500 2.370 3.700 3.090 ;
      RECT 3.660 6.495 3.860 8.125 ;
      RECT 3.915 4.890 4.115 5.610 ;
      RECT 4.170 6.495 4.370 7.285 ;
      RECT 4.425 4.055 4.625 5.605 ;
      RECT 4.660 2.370 4.860 3.090 ;
      RECT 4.680 6.320 4.880 7.040 ;
      RECT 4.935 4.055 5.135 5.605 ;
      RECT 5.190 6.495 5.390 7.285 ;
      RECT 5.445 4.890 5.645 5.610 ;
      RECT 5.700 6.495 5.900 10.395 ;
      RECT 5.820 2.370 6.020 3.090 ;
      RECT 5.955 4.890 6.155 5.610 ;
      RECT 6.210 6.495 6.410 7.285 ;
      RECT 6.465 4.055 6.665 5.605 ;
      RECT 6.720 6.320 6.920 7.040 ;
      RECT 6.975 4.055 7.175 5.605 ;
      RECT 6.980 2.370 7.180 3.090 ;
      RECT 7.230 6.495 7.430 7.285 ;
      RECT 7.485 4.890 7.685 5.610 ;
      RECT 7.740 6.495 7.940 8.125 ;
      RECT 7.995 4.890 8.195 5.610 ;
      RECT 8.140 2.370 8.340 3.090 ;
      RECT 8.250 6.495 8.450 7.285 ;
      RECT 8.505 4.055 8.705 5.605 ;
      RECT 8.760 6.320 8.960 7.040 ;
      RECT 9.015 4.055 9.215 5.605 ;
      RECT 9.270 6.495 9.470 7.285 ;
      RECT 9.300 2.370 9.500 3.090 ;
      RECT 9.525 4.890 9.725 5.610 ;
      RECT 9.780 6.495 9.980 8.125 ;
      RECT 10.035 4.890 10.235 5.610 ;
      RECT 10.290 6.495 10.490 7.285 ;
      RECT 10.460 2.370 10.660 3.090 ;
      RECT 10.545 4.055 10.745 5.605 ;
      RECT 10.800 6.320 11.000 7.040 ;
      RECT 11.055 4.055 11.255 5.605 ;
      RECT 11.310 6.495 11.510 7.285 ;
      RECT 11.565 4.890 11.765 5.610 ;
      RECT 11.620 2.370 11.820 3.090 ;
      RECT 11.820 6.495 12.020 8.125 ;
      RECT 12.075 4.890 12.275 5.610 ;
      RECT 12.330 6.495 12.530 7.285 ;
      RECT 12.585 4.055 12.785 5.605 ;
      RECT 12.750 0.480 12.950 1.200 ;
      RECT 12.840 6.320 13.040 7.040 ;
      RECT 13.520 2.120 13.720 2.840 ;
      RECT 13.610 6.320 13.810 7.040 ;
      RECT 13.775 0.900 13.975 1.620 ;
      RECT 13.865 4.475 14.065 5.605 ;
      RECT 14.030 2.295 14.230 3.085 ;
      RECT 14.120 6.495 14.320 8.545 ;
      RECT 14.285 0.275 14.485 1.405 ;
      RECT 14.375 5.100 14.575 5.820 ;
      RECT 14.540 2.295 14.740 3.505 ;
      RECT 14.630 6.495 14.830 8.125 ;
      RECT 14.795 0.275 14.995 1.405 ;
      RECT 14.885 5.100 15.085 5.820 ;
      RECT 15.050 2.295 15.250 3.085 ;
      RECT 15.140 6.495 15.340 8.545 ;
      RECT 15.305 0.900 15.505 1.620 ;
      RECT 15.395 4.475 15.595 5.605 ;
      RECT 15.560 2.120 15.760 2.840 ;
      RECT 15.650 6.320 15.850 7.040 ;
      RECT 15.815 0.900 16.015 1.620 ;
      RECT 15.905 4.475 16.105 5.605 ;
      RECT 16.070 2.295 16.270 3.085 ;
      RECT 16.160 6.495 16.360 8.545 ;
      RECT 16.325 0.275 16.525 1.405 ;
      RECT 16.415 5.100 16.615 5.820 ;
      RECT 16.580 2.295 16.780 3.505 ;
      RECT 16.670 6.495 16.870 8.125 ;
      RECT 16.835 0.275 17.035 1.405 ;
      RECT 16.925 5.100 17.125 5.820 ;
      RECT 17.090 2.295 17.290 3.085 ;
      RECT 17.180 6.495 17.380 8.545 ;
      RECT 17.345 0.900 17.545 1.620 ;
      RECT 17.435 4.475 17.635 5.605 ;
      RECT 17.600 2.120 17.800 2.840 ;
      RECT 17.690 6.320 17.890 7.040 ;
      RECT 17.855 0.900 18.055 1.620 ;
      RECT 17.945 4.475 18.145 5.605 ;
      RECT 18.110 2.295 18.310 3.085 ;
      RECT 18.200 6.495 18.400 8.545 ;
      RECT 18.365 0.275 18.565 1.405 ;
      RECT 18.455 5.100 18.655 5.820 ;
      RECT 18.620 2.295 18.820 3.505 ;
      RECT 18.710 6.495 18.910 8.125 ;
      RECT 18.875 0.275 19.075 1.405 ;
      RECT 18.965 5.100 19.165 5.820 ;
      RECT 19.130 2.295 19.330 3.085 ;
      RECT 19.220 6.495 19.420 8.545 ;
      RECT 19.385 0.900 19.585 1.620 ;
      RECT 19.475 4.475 19.675 5.605 ;
      RECT 19.640 2.120 19.840 2.840 ;
      RECT 19.730 6.320 19.930 7.040 ;
      RECT 19.895 0.900 20.095 1.620 ;
      RECT 19.985 4.475 20.185 5.605 ;
      RECT 20.150 2.295 20.350 3.085 ;
      RECT 20.240 6.495 20.440 8.545 ;
      RECT 20.405 0.275 20.605 1.405 ;
      RECT 20.495 5.100 20.695 5.820 ;
      RECT 20.660 2.295 20.860 3.505 ;
      RECT 20.750 6.495 20.950 8.125 ;
      RECT 20.915 0.275 21.115 1.405 ;
      RECT 21.005 5.100 21.205 5.820 ;
      RECT 21.170 2.295 21.370 3.085 ;
      RECT 21.260 6.495 21.460 8.545 ;
      RECT 21.425 0.900 21.625 1.620 ;
      RECT 21.515 4.475 21.715 5.605 ;
      RECT 21.680 2.120 21.880 2.840 ;
      RECT 21.770 6.320 21.970 7.040 ;
      RECT 21.935 0.900 22.135 1.620 ;
      RECT 22.025 4.475 22.225 5.605 ;
      RECT 22.190 2.295 22.390 3.085 ;
      RECT 22.280 6.495 22.480 8.545 ;
      RECT 22.445 0.275 22.645 1.405 ;
      RECT 22.535 5.100 22.735 5.820 ;
      RECT 22.700 2.295 22.900 3.505 ;
      RECT 22.790 6.495 22.990 8.125 ;
      RECT 22.955 0.275 23.155 1.405 ;
      RECT 23.045 5.100 23.245 5.820 ;
      RECT 23.210 2.295 23.410 3.085 ;
      RECT 23.300 6.495 23.500 8.545 ;
      RECT 23.465 0.900 23.665 1.620 ;
      RECT 23.555 4.475 23.755 5.605 ;
      RECT 23.720 2.120 23.920 2.840 ;
      RECT 23.810 6.320 24.010 7.040 ;
      RECT 23.975 0.900 24.175 1.620 ;
      RECT 24.065 4.475 24.265 5.605 ;
      RECT 24.230 2.295 24.430 3.085 ;
      RECT 24.320 6.495 24.520 8.545 ;
      RECT 24.485 0.275 24.685 1.405 ;
      RECT 24.575 5.100 24.775 5.820 ;
      RECT 24.740 2.295 24.940 3.505 ;
      RECT 24.830 6.495 25.030 8.125 ;
      RECT 24.995 0.275 25.195 1.405 ;
      RECT 25.085 5.100 25.285 5.820 ;
      RECT 25.250 2.295 25.450 3.085 ;
      RECT 25.340 6.495 25.540 8.545 ;
      RECT 25.505 0.900 25.705 1.620 ;
      RECT 25.595 4.475 25.795 5.605 ;
      RECT 25.760 2.120 25.960 2.840 ;
      RECT 25.850 6.320 26.050 7.040 ;
      RECT 26.540 2.375 26.740 7.285 ;
      RECT 27.020 3.215 27.220 8.545 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 31.320 6.820 ;
      RECT 0.595 4.100 27.960 4.300 ;
      RECT 0.850 7.040 27.000 7.240 ;
      RECT 0.920 2.840 25.710 3.040 ;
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

END LIBRARY
