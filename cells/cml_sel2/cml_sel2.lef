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
        RECT 29.420 0.060 29.620 10.980 ;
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
      RECT 0.135 0.220 31.545 0.310 ;
      RECT 0.320 6.490 0.620 6.790 ;
      RECT 0.390 0.310 0.550 2.600 ;
      RECT 0.390 5.820 0.550 6.490 ;
      RECT 0.575 5.310 0.875 5.610 ;
      RECT 0.830 6.490 1.130 6.790 ;
      RECT 0.900 2.370 1.200 2.670 ;
      RECT 0.900 5.820 1.060 6.490 ;
      RECT 0.970 1.280 1.130 2.370 ;
      RECT 1.085 5.310 1.385 5.610 ;
      RECT 1.340 6.490 1.640 6.790 ;
      RECT 1.410 5.820 1.570 6.490 ;
      RECT 1.550 0.310 1.710 2.600 ;
      RECT 1.595 5.310 1.895 5.610 ;
      RECT 1.850 6.490 2.150 6.790 ;
      RECT 1.920 5.820 2.080 6.490 ;
      RECT 2.060 2.370 2.360 2.670 ;
      RECT 2.105 5.310 2.405 5.610 ;
      RECT 2.130 1.280 2.290 2.370 ;
      RECT 2.360 6.490 2.660 6.790 ;
      RECT 2.360 8.000 3.980 8.300 ;
      RECT 2.360 10.100 2.660 10.400 ;
      RECT 2.430 5.820 2.590 6.490 ;
      RECT 2.615 5.310 2.915 5.610 ;
      RECT 2.710 0.310 2.870 2.600 ;
      RECT 2.870 6.490 3.170 6.790 ;
      RECT 2.940 5.820 3.100 6.490 ;
      RECT 3.125 5.310 3.425 5.610 ;
      RECT 3.220 2.370 3.520 2.670 ;
      RECT 3.290 1.280 3.450 2.370 ;
      RECT 3.380 6.490 3.680 6.790 ;
      RECT 3.450 5.820 3.610 6.490 ;
      RECT 3.635 5.310 3.935 5.610 ;
      RECT 3.680 10.100 3.980 11.120 ;
      RECT 3.870 0.310 4.030 2.600 ;
      RECT 3.890 6.490 4.190 6.790 ;
      RECT 3.960 5.820 4.120 6.490 ;
      RECT 4.145 5.310 4.445 5.610 ;
      RECT 4.380 2.370 4.680 2.670 ;
      RECT 4.400 6.490 4.700 6.790 ;
      RECT 4.450 1.280 4.610 2.370 ;
      RECT 4.470 5.820 4.630 6.490 ;
      RECT 4.655 5.310 4.955 5.610 ;
      RECT 4.910 6.490 5.210 6.790 ;
      RECT 4.980 5.820 5.140 6.490 ;
      RECT 5.030 0.310 5.190 2.600 ;
      RECT 5.165 5.310 5.465 5.610 ;
      RECT 5.420 6.490 5.720 6.790 ;
      RECT 5.420 8.000 7.040 8.300 ;
      RECT 5.420 10.100 5.720 10.400 ;
      RECT 5.490 5.820 5.650 6.490 ;
      RECT 5.540 2.370 5.840 2.670 ;
      RECT 5.610 1.280 5.770 2.370 ;
      RECT 5.675 5.310 5.975 5.610 ;
      RECT 5.930 6.490 6.230 6.790 ;
      RECT 6.000 5.820 6.160 6.490 ;
      RECT 6.185 5.310 6.485 5.610 ;
      RECT 6.190 0.310 6.350 2.600 ;
      RECT 6.440 6.490 6.740 6.790 ;
      RECT 6.510 5.820 6.670 6.490 ;
      RECT 6.695 5.310 6.995 5.610 ;
      RECT 6.700 2.370 7.000 2.670 ;
      RECT 6.740 10.100 7.040 11.120 ;
      RECT 6.770 1.280 6.930 2.370 ;
      RECT 6.950 6.490 7.250 6.790 ;
      RECT 7.020 5.820 7.180 6.490 ;
      RECT 7.205 5.310 7.505 5.610 ;
      RECT 7.350 0.310 7.510 2.600 ;
      RECT 7.460 6.490 7.760 6.790 ;
      RECT 7.530 5.820 7.690 6.490 ;
      RECT 7.715 5.310 8.015 5.610 ;
      RECT 7.860 2.370 8.160 2.670 ;
      RECT 7.930 1.280 8.090 2.370 ;
      RECT 7.970 6.490 8.270 6.790 ;
      RECT 8.040 5.820 8.200 6.490 ;
      RECT 8.225 5.310 8.525 5.610 ;
      RECT 8.480 6.490 8.780 6.790 ;
      RECT 8.510 0.310 8.670 2.600 ;
      RECT 8.550 5.820 8.710 6.490 ;
      RECT 8.735 5.310 9.035 5.610 ;
      RECT 8.990 6.490 9.290 6.790 ;
      RECT 9.020 2.370 9.320 2.670 ;
      RECT 9.060 5.820 9.220 6.490 ;
      RECT 9.090 1.280 9.250 2.370 ;
      RECT 9.245 5.310 9.545 5.610 ;
      RECT 9.500 6.490 9.800 6.790 ;
      RECT 9.570 5.820 9.730 6.490 ;
      RECT 9.670 0.310 9.830 2.600 ;
      RECT 9.755 5.310 10.055 5.610 ;
      RECT 10.010 6.490 10.310 6.790 ;
      RECT 10.080 5.820 10.240 6.490 ;
      RECT 10.180 2.370 10.480 2.670 ;
      RECT 10.250 1.280 10.410 2.370 ;
      RECT 10.265 5.310 10.565 5.610 ;
      RECT 10.520 6.490 10.820 6.790 ;
      RECT 10.590 5.820 10.750 6.490 ;
      RECT 10.775 5.310 11.075 5.610 ;
      RECT 10.830 0.310 10.990 2.600 ;
      RECT 11.030 6.490 11.330 6.790 ;
      RECT 11.100 5.820 11.260 6.490 ;
      RECT 11.285 5.310 11.585 5.610 ;
      RECT 11.340 2.370 11.640 2.670 ;
      RECT 11.410 1.280 11.570 2.370 ;
      RECT 11.540 6.490 11.840 6.790 ;
      RECT 11.610 5.820 11.770 6.490 ;
      RECT 11.795 5.310 12.095 5.610 ;
      RECT 11.990 0.310 12.150 2.600 ;
      RECT 12.050 6.490 12.350 6.790 ;
      RECT 12.120 5.820 12.280 6.490 ;
      RECT 12.305 5.310 12.605 5.610 ;
      RECT 12.470 0.690 12.770 0.990 ;
      RECT 12.560 6.490 12.860 6.790 ;
      RECT 12.630 5.820 12.790 6.490 ;
      RECT 13.240 2.290 13.540 2.590 ;
      RECT 13.310 1.620 13.470 2.290 ;
      RECT 13.330 6.490 13.630 6.790 ;
      RECT 13.400 5.820 13.560 6.490 ;
      RECT 13.495 1.110 13.795 1.410 ;
      RECT 13.585 5.310 13.885 5.610 ;
      RECT 13.750 2.290 14.050 2.590 ;
      RECT 13.820 1.620 13.980 2.290 ;
      RECT 13.840 6.490 14.140 6.790 ;
      RECT 13.910 5.820 14.070 6.490 ;
      RECT 14.005 1.110 14.305 1.410 ;
      RECT 14.095 5.310 14.395 5.610 ;
      RECT 14.260 2.290 14.560 2.590 ;
      RECT 14.330 1.620 14.490 2.290 ;
      RECT 14.350 6.490 14.650 6.790 ;
      RECT 14.420 5.820 14.580 6.490 ;
      RECT 14.515 1.110 14.815 1.410 ;
      RECT 14.605 5.310 14.905 5.610 ;
      RECT 14.770 2.290 15.070 2.590 ;
      RECT 14.840 1.620 15.000 2.290 ;
      RECT 14.860 6.490 15.160 6.790 ;
      RECT 14.930 5.820 15.090 6.490 ;
      RECT 15.025 1.110 15.325 1.410 ;
      RECT 15.115 5.310 15.415 5.610 ;
      RECT 15.280 2.290 15.580 2.590 ;
      RECT 15.350 1.620 15.510 2.290 ;
      RECT 15.370 6.490 15.670 6.790 ;
      RECT 15.440 5.820 15.600 6.490 ;
      RECT 15.535 1.110 15.835 1.410 ;
      RECT 15.625 5.310 15.925 5.610 ;
      RECT 15.790 2.290 16.090 2.590 ;
      RECT 15.860 1.620 16.020 2.290 ;
      RECT 15.880 6.490 16.180 6.790 ;
      RECT 15.950 5.820 16.110 6.490 ;
      RECT 16.045 1.110 16.345 1.410 ;
      RECT 16.135 5.310 16.435 5.610 ;
      RECT 16.300 2.290 16.600 2.590 ;
      RECT 16.370 1.620 16.530 2.290 ;
      RECT 16.390 6.490 16.690 6.790 ;
      RECT 16.460 5.820 16.620 6.490 ;
      RECT 16.555 1.110 16.855 1.410 ;
      RECT 16.645 5.310 16.945 5.610 ;
      RECT 16.810 2.290 17.110 2.590 ;
      RECT 16.880 1.620 17.040 2.290 ;
      RECT 16.900 6.490 17.200 6.790 ;
      RECT 16.970 5.820 17.130 6.490 ;
      RECT 17.065 1.110 17.365 1.410 ;
      RECT 17.155 5.310 17.455 5.610 ;
      RECT 17.320 2.290 17.620 2.590 ;
      RECT 17.390 1.620 17.550 2.290 ;
      RECT 17.410 6.490 17.710 6.790 ;
      RECT 17.480 5.820 17.640 6.490 ;
      RECT 17.575 1.110 17.875 1.410 ;
      RECT 17.665 5.310 17.965 5.610 ;
      RECT 17.830 2.290 18.130 2.590 ;
      RECT 17.900 1.620 18.060 2.290 ;
      RECT 17.920 6.490 18.220 6.790 ;
      RECT 17.990 5.820 18.150 6.490 ;
      RECT 18.085 1.110 18.385 1.410 ;
      RECT 18.175 5.310 18.475 5.610 ;
      RECT 18.340 2.290 18.640 2.590 ;
      RECT 18.410 1.620 18.570 2.290 ;
      RECT 18.430 6.490 18.730 6.790 ;
      RECT 18.500 5.820 18.660 6.490 ;
      RECT 18.595 1.110 18.895 1.410 ;
      RECT 18.685 5.310 18.985 5.610 ;
      RECT 18.850 2.290 19.150 2.590 ;
      RECT 18.920 1.620 19.080 2.290 ;
      RECT 18.940 6.490 19.240 6.790 ;
      RECT 19.010 5.820 19.170 6.490 ;
      RECT 19.105 1.110 19.405 1.410 ;
      RECT 19.195 5.310 19.495 5.610 ;
      RECT 19.360 2.290 19.660 2.590 ;
      RECT 19.430 1.620 19.590 2.290 ;
      RECT 19.450 6.490 19.750 6.790 ;
      RECT 19.520 5.820 19.680 6.490 ;
      RECT 19.615 1.110 19.915 1.410 ;
      RECT 19.705 5.310 20.005 5.610 ;
      RECT 19.870 2.290 20.170 2.590 ;
      RECT 19.940 1.620 20.100 2.290 ;
      RECT 19.960 6.490 20.260 6.790 ;
      RECT 20.030 5.820 20.190 6.490 ;
      RECT 20.125 1.110 20.425 1.410 ;
      RECT 20.215 5.310 20.515 5.610 ;
      RECT 20.380 2.290 20.680 2.590 ;
      RECT 20.450 1.620 20.610 2.290 ;
      RECT 20.470 6.490 20.770 6.790 ;
      RECT 20.540 5.820 20.700 6.490 ;
      RECT 20.635 1.110 20.935 1.410 ;
      RECT 20.725 5.310 21.025 5.610 ;
      RECT 20.890 2.290 21.190 2.590 ;
      RECT 20.960 1.620 21.120 2.290 ;
      RECT 20.980 6.490 21.280 6.790 ;
      RECT 21.050 5.820 21.210 6.490 ;
      RECT 21.145 1.110 21.445 1.410 ;
      RECT 21.235 5.310 21.535 5.610 ;
      RECT 21.400 2.290 21.700 2.590 ;
      RECT 21.470 1.620 21.630 2.290 ;
      RECT 21.490 6.490 21.790 6.790 ;
      RECT 21.560 5.820 21.720 6.490 ;
      RECT 21.655 1.110 21.955 1.410 ;
      RECT 21.745 5.310 22.045 5.610 ;
      RECT 21.910 2.290 22.210 2.590 ;
      RECT 21.980 1.620 22.140 2.290 ;
      RECT 22.000 6.490 22.300 6.790 ;
      RECT 22.070 5.820 22.230 6.490 ;
      RECT 22.165 1.110 22.465 1.410 ;
      RECT 22.255 5.310 22.555 5.610 ;
      RECT 22.420 2.290 22.720 2.590 ;
      RECT 22.490 1.620 22.650 2.290 ;
      RECT 22.510 6.490 22.810 6.790 ;
      RECT 22.580 5.820 22.740 6.490 ;
      RECT 22.675 1.110 22.975 1.410 ;
      RECT 22.765 5.310 23.065 5.610 ;
      RECT 22.930 2.290 23.230 2.590 ;
      RECT 23.000 1.620 23.160 2.290 ;
      RECT 23.020 6.490 23.320 6.790 ;
      RECT 23.090 5.820 23.250 6.490 ;
      RECT 23.185 1.110 23.485 1.410 ;
      RECT 23.275 5.310 23.575 5.610 ;
      RECT 23.440 2.290 23.740 2.590 ;
      RECT 23.510 1.620 23.670 2.290 ;
      RECT 23.530 6.490 23.830 6.790 ;
      RECT 23.600 5.820 23.760 6.490 ;
      RECT 23.695 1.110 23.995 1.410 ;
      RECT 23.785 5.310 24.085 5.610 ;
      RECT 23.950 2.290 24.250 2.590 ;
      RECT 24.020 1.620 24.180 2.290 ;
      RECT 24.040 6.490 24.340 6.790 ;
      RECT 24.110 5.820 24.270 6.490 ;
      RECT 24.205 1.110 24.505 1.410 ;
      RECT 24.295 5.310 24.595 5.610 ;
      RECT 24.460 2.290 24.760 2.590 ;
      RECT 24.530 1.620 24.690 2.290 ;
      RECT 24.550 6.490 24.850 6.790 ;
      RECT 24.620 5.820 24.780 6.490 ;
      RECT 24.715 1.110 25.015 1.410 ;
      RECT 24.805 5.310 25.105 5.610 ;
      RECT 24.970 2.290 25.270 2.590 ;
      RECT 25.040 1.620 25.200 2.290 ;
      RECT 25.060 6.490 25.360 6.790 ;
      RECT 25.130 5.820 25.290 6.490 ;
      RECT 25.225 1.110 25.525 1.410 ;
      RECT 25.315 5.310 25.615 5.610 ;
      RECT 25.480 2.290 25.780 2.590 ;
      RECT 25.550 1.620 25.710 2.290 ;
      RECT 25.570 6.490 25.870 6.790 ;
      RECT 25.640 5.820 25.800 6.490 ;
    LAYER Metal2 ;
      RECT 0.370 6.320 0.570 7.040 ;
      RECT 0.625 4.055 0.825 5.605 ;
      RECT 0.880 6.495 1.080 7.285 ;
      RECT 0.950 2.370 1.150 3.090 ;
      RECT 1.135 4.890 1.335 5.610 ;
      RECT 1.390 6.495 1.590 8.125 ;
      RECT 1.645 4.890 1.845 5.610 ;
      RECT 1.900 6.495 2.100 7.285 ;
      RECT 2.110 2.370 2.310 3.090 ;
      RECT 2.155 4.055 2.355 5.605 ;
      RECT 2.410 6.320 2.610 10.395 ;
      RECT 2.665 4.055 2.865 5.605 ;
      RECT 2.920 6.495 3.120 7.285 ;
      RECT 3.175 4.890 3.375 5.610 ;
      RECT 3.270 2.370 3.470 3.090 ;
      RECT 3.430 6.495 3.630 8.125 ;
      RECT 3.685 4.890 3.885 5.610 ;
      RECT 3.940 6.495 4.140 7.285 ;
      RECT 4.195 4.055 4.395 5.605 ;
      RECT 4.430 2.370 4.630 3.090 ;
      RECT 4.450 6.320 4.650 7.040 ;
      RECT 4.705 4.055 4.905 5.605 ;
      RECT 4.960 6.495 5.160 7.285 ;
      RECT 5.215 4.890 5.415 5.610 ;
      RECT 5.470 6.495 5.670 10.395 ;
      RECT 5.590 2.370 5.790 3.090 ;
      RECT 5.725 4.890 5.925 5.610 ;
      RECT 5.980 6.495 6.180 7.285 ;
      RECT 6.235 4.055 6.435 5.605 ;
      RECT 6.490 6.320 6.690 7.040 ;
      RECT 6.745 4.055 6.945 5.605 ;
      RECT 6.750 2.370 6.950 3.090 ;
      RECT 7.000 6.495 7.200 7.285 ;
      RECT 7.255 4.890 7.455 5.610 ;
      RECT 7.510 6.495 7.710 8.125 ;
      RECT 7.765 4.890 7.965 5.610 ;
      RECT 7.910 2.370 8.110 3.090 ;
      RECT 8.020 6.495 8.220 7.285 ;
      RECT 8.275 4.055 8.475 5.605 ;
      RECT 8.530 6.320 8.730 7.040 ;
      RECT 8.785 4.055 8.985 5.605 ;
      RECT 9.040 6.495 9.240 7.285 ;
      RECT 9.070 2.370 9.270 3.090 ;
      RECT 9.295 4.890 9.495 5.610 ;
      RECT 9.550 6.495 9.750 8.125 ;
      RECT 9.805 4.890 10.005 5.610 ;
      RECT 10.060 6.495 10.260 7.285 ;
      RECT 10.230 2.370 10.430 3.090 ;
      RECT 10.315 4.055 10.515 5.605 ;
      RECT 10.570 6.320 10.770 7.040 ;
      RECT 10.825 4.055 11.025 5.605 ;
      RECT 11.080 6.495 11.280 7.285 ;
      RECT 11.335 4.890 11.535 5.610 ;
      RECT 11.390 2.370 11.590 3.090 ;
      RECT 11.590 6.495 11.790 8.125 ;
      RECT 11.845 4.890 12.045 5.610 ;
      RECT 12.100 6.495 12.300 7.285 ;
      RECT 12.355 4.055 12.555 5.605 ;
      RECT 12.520 0.480 12.720 1.200 ;
      RECT 12.610 6.320 12.810 7.040 ;
      RECT 13.290 2.120 13.490 2.840 ;
      RECT 13.380 6.320 13.580 7.040 ;
      RECT 13.545 0.900 13.745 1.620 ;
      RECT 13.635 4.475 13.835 5.605 ;
      RECT 13.800 2.295 14.000 3.085 ;
      RECT 13.890 6.495 14.090 8.545 ;
      RECT 14.055 0.275 14.255 1.405 ;
      RECT 14.145 5.100 14.345 5.820 ;
      RECT 14.310 2.295 14.510 3.505 ;
      RECT 14.400 6.495 14.600 8.125 ;
      RECT 14.565 0.275 14.765 1.405 ;
      RECT 14.655 5.100 14.855 5.820 ;
      RECT 14.820 2.295 15.020 3.085 ;
      RECT 14.910 6.495 15.110 8.545 ;
      RECT 15.075 0.900 15.275 1.620 ;
      RECT 15.165 4.475 15.365 5.605 ;
      RECT 15.330 2.120 15.530 2.840 ;
      RECT 15.420 6.320 15.620 7.040 ;
      RECT 15.585 0.900 15.785 1.620 ;
      RECT 15.675 4.475 15.875 5.605 ;
      RECT 15.840 2.295 16.040 3.085 ;
      RECT 15.930 6.495 16.130 8.545 ;
      RECT 16.095 0.275 16.295 1.405 ;
      RECT 16.185 5.100 16.385 5.820 ;
      RECT 16.350 2.295 16.550 3.505 ;
      RECT 16.440 6.495 16.640 8.125 ;
      RECT 16.605 0.275 16.805 1.405 ;
      RECT 16.695 5.100 16.895 5.820 ;
      RECT 16.860 2.295 17.060 3.085 ;
      RECT 16.950 6.495 17.150 8.545 ;
      RECT 17.115 0.900 17.315 1.620 ;
      RECT 17.205 4.475 17.405 5.605 ;
      RECT 17.370 2.120 17.570 2.840 ;
      RECT 17.460 6.320 17.660 7.040 ;
      RECT 17.625 0.900 17.825 1.620 ;
      RECT 17.715 4.475 17.915 5.605 ;
      RECT 17.880 2.295 18.080 3.085 ;
      RECT 17.970 6.495 18.170 8.545 ;
      RECT 18.135 0.275 18.335 1.405 ;
      RECT 18.225 5.100 18.425 5.820 ;
      RECT 18.390 2.295 18.590 3.505 ;
      RECT 18.480 6.495 18.680 8.125 ;
      RECT 18.645 0.275 18.845 1.405 ;
      RECT 18.735 5.100 18.935 5.820 ;
      RECT 18.900 2.295 19.100 3.085 ;
      RECT 18.990 6.495 19.190 8.545 ;
      RECT 19.155 0.900 19.355 1.620 ;
      RECT 19.245 4.475 19.445 5.605 ;
      RECT 19.410 2.120 19.610 2.840 ;
      RECT 19.500 6.320 19.700 7.040 ;
      RECT 19.665 0.900 19.865 1.620 ;
      RECT 19.755 4.475 19.955 5.605 ;
      RECT 19.920 2.295 20.120 3.085 ;
      RECT 20.010 6.495 20.210 8.545 ;
      RECT 20.175 0.275 20.375 1.405 ;
      RECT 20.265 5.100 20.465 5.820 ;
      RECT 20.430 2.295 20.630 3.505 ;
      RECT 20.520 6.495 20.720 8.125 ;
      RECT 20.685 0.275 20.885 1.405 ;
      RECT 20.775 5.100 20.975 5.820 ;
      RECT 20.940 2.295 21.140 3.085 ;
      RECT 21.030 6.495 21.230 8.545 ;
      RECT 21.195 0.900 21.395 1.620 ;
      RECT 21.285 4.475 21.485 5.605 ;
      RECT 21.450 2.120 21.650 2.840 ;
      RECT 21.540 6.320 21.740 7.040 ;
      RECT 21.705 0.900 21.905 1.620 ;
      RECT 21.795 4.475 21.995 5.605 ;
      RECT 21.960 2.295 22.160 3.085 ;
      RECT 22.050 6.495 22.250 8.545 ;
      RECT 22.215 0.275 22.415 1.405 ;
      RECT 22.305 5.100 22.505 5.820 ;
      RECT 22.470 2.295 22.670 3.505 ;
      RECT 22.560 6.495 22.760 8.125 ;
      RECT 22.725 0.275 22.925 1.405 ;
      RECT 22.815 5.100 23.015 5.820 ;
      RECT 22.980 2.295 23.180 3.085 ;
      RECT 23.070 6.495 23.270 8.545 ;
      RECT 23.235 0.900 23.435 1.620 ;
      RECT 23.325 4.475 23.525 5.605 ;
      RECT 23.490 2.120 23.690 2.840 ;
      RECT 23.580 6.320 23.780 7.040 ;
      RECT 23.745 0.900 23.945 1.620 ;
      RECT 23.835 4.475 24.035 5.605 ;
      RECT 24.000 2.295 24.200 3.085 ;
      RECT 24.090 6.495 24.290 8.545 ;
      RECT 24.255 0.275 24.455 1.405 ;
      RECT 24.345 5.100 24.545 5.820 ;
      RECT 24.510 2.295 24.710 3.505 ;
      RECT 24.600 6.495 24.800 8.125 ;
      RECT 24.765 0.275 24.965 1.405 ;
      RECT 24.855 5.100 25.055 5.820 ;
      RECT 25.020 2.295 25.220 3.085 ;
      RECT 25.110 6.495 25.310 8.545 ;
      RECT 25.275 0.900 25.475 1.620 ;
      RECT 25.365 4.475 25.565 5.605 ;
      RECT 25.530 2.120 25.730 2.840 ;
      RECT 25.620 6.320 25.820 7.040 ;
      RECT 26.540 2.375 26.740 7.285 ;
      RECT 27.020 3.215 27.220 8.545 ;
    LAYER Metal3 ;
      RECT 0.110 6.620 31.320 6.820 ;
      RECT 0.365 4.100 27.960 4.300 ;
      RECT 0.620 7.040 27.000 7.240 ;
      RECT 0.690 2.840 25.480 3.040 ;
      RECT 0.875 4.940 28.440 5.140 ;
      RECT 1.130 7.880 30.840 8.080 ;
      RECT 13.030 2.420 27.000 2.620 ;
      RECT 13.285 1.160 30.360 1.360 ;
      RECT 13.375 4.520 28.920 4.720 ;
      RECT 13.630 8.300 27.480 8.500 ;
      RECT 13.795 0.320 29.880 0.520 ;
      RECT 13.885 5.360 29.400 5.560 ;
      RECT 14.050 3.260 27.480 3.460 ;
  END
END cml_sel2

END LIBRARY
