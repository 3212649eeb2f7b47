VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x4 0 0 ;
  SIZE 50.880 BY 11.340 ;
  SYMMETRY X Y ;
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
        RECT 0.000 0.740 50.880 0.940 ;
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
      RECT 2.320 8.020 3.160 8.280 ;
      RECT 2.320 9.805 3.160 10.065 ;
      RECT 2.335 4.470 2.635 4.770 ;
      RECT 2.360 1.280 2.520 2.370 ;
      RECT 2.590 5.650 2.890 5.950 ;
      RECT 2.590 8.000 2.890 8.020 ;
      RECT 2.590 8.280 2.890 8.300 ;
      RECT 2.590 9.785 2.890 9.805 ;
      RECT 2.590 10.065 2.890 11.120 ;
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
      RECT 5.380 8.020 6.220 8.280 ;
      RECT 5.380 9.805 6.220 10.065 ;
      RECT 5.395 4.470 5.695 4.770 ;
      RECT 5.650 5.650 5.950 5.950 ;
      RECT 5.650 8.000 5.950 8.020 ;
      RECT 5.650 8.280 5.950 8.300 ;
      RECT 5.650 9.785 5.950 9.805 ;
      RECT 5.650 10.065 5.950 11.120 ;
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
      RECT 12.730 2.370 13.030 2.670 ;
      RECT 12.790 5.650 13.090 5.950 ;
      RECT 12.800 1.280 12.960 2.370 ;
      RECT 12.860 4.980 13.020 5.650 ;
      RECT 13.045 4.470 13.345 4.770 ;
      RECT 13.300 5.650 13.600 5.950 ;
      RECT 13.370 4.980 13.530 5.650 ;
      RECT 13.380 0.220 13.540 2.600 ;
      RECT 13.555 4.470 13.855 4.770 ;
      RECT 13.810 5.650 14.110 5.950 ;
      RECT 13.880 4.980 14.040 5.650 ;
      RECT 13.890 2.370 14.190 2.670 ;
      RECT 13.960 1.280 14.120 2.370 ;
      RECT 14.065 4.470 14.365 4.770 ;
      RECT 14.320 5.650 14.620 5.950 ;
      RECT 14.390 4.980 14.550 5.650 ;
      RECT 14.540 0.220 14.700 2.600 ;
      RECT 14.575 4.470 14.875 4.770 ;
      RECT 14.830 5.650 15.130 5.950 ;
      RECT 14.900 4.980 15.060 5.650 ;
      RECT 15.050 2.370 15.350 2.670 ;
      RECT 15.085 4.470 15.385 4.770 ;
      RECT 15.120 1.280 15.280 2.370 ;
      RECT 15.340 5.650 15.640 5.950 ;
      RECT 15.410 4.980 15.570 5.650 ;
      RECT 15.595 4.470 15.895 4.770 ;
      RECT 15.700 0.220 15.860 2.600 ;
      RECT 15.850 5.650 16.150 5.950 ;
      RECT 15.920 4.980 16.080 5.650 ;
      RECT 16.105 4.470 16.405 4.770 ;
      RECT 16.210 2.370 16.510 2.670 ;
      RECT 16.280 1.280 16.440 2.370 ;
      RECT 16.360 5.650 16.660 5.950 ;
      RECT 16.430 4.980 16.590 5.650 ;
      RECT 16.615 4.470 16.915 4.770 ;
      RECT 16.860 0.220 17.020 2.600 ;
      RECT 16.870 5.650 17.170 5.950 ;
      RECT 16.940 4.980 17.100 5.650 ;
      RECT 17.125 4.470 17.425 4.770 ;
      RECT 17.370 2.370 17.670 2.670 ;
      RECT 17.380 5.650 17.680 5.950 ;
      RECT 17.440 1.280 17.600 2.370 ;
      RECT 17.450 4.980 17.610 5.650 ;
      RECT 17.635 4.470 17.935 4.770 ;
      RECT 17.890 5.650 18.190 5.950 ;
      RECT 17.960 4.980 18.120 5.650 ;
      RECT 18.020 0.220 18.180 2.600 ;
      RECT 18.145 4.470 18.445 4.770 ;
      RECT 18.400 5.650 18.700 5.950 ;
      RECT 18.470 4.980 18.630 5.650 ;
      RECT 18.530 2.370 18.830 2.670 ;
      RECT 18.600 1.280 18.760 2.370 ;
      RECT 18.655 4.470 18.955 4.770 ;
      RECT 18.910 5.650 19.210 5.950 ;
      RECT 18.980 4.980 19.140 5.650 ;
      RECT 19.165 4.470 19.465 4.770 ;
      RECT 19.180 0.220 19.340 2.600 ;
      RECT 19.420 5.650 19.720 5.950 ;
      RECT 19.490 4.980 19.650 5.650 ;
      RECT 19.675 4.470 19.975 4.770 ;
      RECT 19.690 2.370 19.990 2.670 ;
      RECT 19.760 1.280 19.920 2.370 ;
      RECT 19.930 5.650 20.230 5.950 ;
      RECT 20.000 4.980 20.160 5.650 ;
      RECT 20.185 4.470 20.485 4.770 ;
      RECT 20.340 0.220 20.500 2.600 ;
      RECT 20.440 5.650 20.740 5.950 ;
      RECT 20.510 4.980 20.670 5.650 ;
      RECT 20.695 4.470 20.995 4.770 ;
      RECT 20.850 2.370 21.150 2.670 ;
      RECT 20.920 1.280 21.080 2.370 ;
      RECT 20.950 5.650 21.250 5.950 ;
      RECT 21.020 4.980 21.180 5.650 ;
      RECT 21.205 4.470 21.505 4.770 ;
      RECT 21.460 5.650 21.760 5.950 ;
      RECT 21.500 0.220 21.660 2.600 ;
      RECT 21.530 4.980 21.690 5.650 ;
      RECT 21.715 4.470 22.015 4.770 ;
      RECT 21.970 5.650 22.270 5.950 ;
      RECT 22.010 2.370 22.310 2.670 ;
      RECT 22.040 4.980 22.200 5.650 ;
      RECT 22.080 1.280 22.240 2.370 ;
      RECT 22.225 4.470 22.525 4.770 ;
      RECT 22.480 5.650 22.780 5.950 ;
      RECT 22.550 4.980 22.710 5.650 ;
      RECT 22.660 0.220 22.820 2.600 ;
      RECT 22.735 4.470 23.035 4.770 ;
      RECT 22.990 5.650 23.290 5.950 ;
      RECT 23.060 4.980 23.220 5.650 ;
      RECT 23.170 2.370 23.470 2.670 ;
      RECT 23.240 1.280 23.400 2.370 ;
      RECT 23.245 4.470 23.545 4.770 ;
      RECT 23.500 5.650 23.800 5.950 ;
      RECT 23.570 4.980 23.730 5.650 ;
      RECT 23.755 4.470 24.055 4.770 ;
      RECT 23.820 0.220 23.980 2.600 ;
      RECT 24.010 5.650 24.310 5.950 ;
      RECT 24.080 4.980 24.240 5.650 ;
      RECT 24.265 4.470 24.565 4.770 ;
      RECT 24.330 2.370 24.630 2.670 ;
      RECT 24.400 1.280 24.560 2.370 ;
      RECT 24.520 5.650 24.820 5.950 ;
      RECT 24.590 4.980 24.750 5.650 ;
      RECT 24.775 4.470 25.075 4.770 ;
      RECT 24.980 0.220 25.140 2.600 ;
      RECT 25.030 5.650 25.330 5.950 ;
      RECT 25.100 4.980 25.260 5.650 ;
      RECT 25.285 4.470 25.585 4.770 ;
      RECT 25.490 2.370 25.790 2.670 ;
      RECT 25.540 5.650 25.840 5.950 ;
      RECT 25.560 1.280 25.720 2.370 ;
      RECT 25.610 4.980 25.770 5.650 ;
      RECT 25.795 4.470 26.095 4.770 ;
      RECT 26.050 5.650 26.350 5.950 ;
      RECT 26.120 4.980 26.280 5.650 ;
      RECT 26.140 0.220 26.300 2.600 ;
      RECT 26.305 4.470 26.605 4.770 ;
      RECT 26.560 5.650 26.860 5.950 ;
      RECT 26.630 4.980 26.790 5.650 ;
      RECT 26.650 2.370 26.950 2.670 ;
      RECT 26.720 1.280 26.880 2.370 ;
      RECT 26.815 4.470 27.115 4.770 ;
      RECT 27.070 5.650 27.370 5.950 ;
      RECT 27.140 4.980 27.300 5.650 ;
      RECT 27.300 0.220 27.460 2.600 ;
      RECT 27.325 4.470 27.625 4.770 ;
      RECT 27.580 5.650 27.880 5.950 ;
      RECT 27.650 4.980 27.810 5.650 ;
      RECT 27.810 2.370 28.110 2.670 ;
      RECT 27.835 4.470 28.135 4.770 ;
      RECT 27.880 1.280 28.040 2.370 ;
      RECT 28.090 5.650 28.390 5.950 ;
      RECT 28.160 4.980 28.320 5.650 ;
      RECT 28.345 4.470 28.645 4.770 ;
      RECT 28.460 0.220 28.620 2.600 ;
      RECT 28.600 5.650 28.900 5.950 ;
      RECT 28.670 4.980 28.830 5.650 ;
      RECT 28.855 4.470 29.155 4.770 ;
      RECT 28.970 2.370 29.270 2.670 ;
      RECT 29.040 1.280 29.200 2.370 ;
      RECT 29.110 5.650 29.410 5.950 ;
      RECT 29.180 4.980 29.340 5.650 ;
      RECT 29.365 4.470 29.665 4.770 ;
      RECT 29.620 0.220 29.780 2.600 ;
      RECT 29.620 5.650 29.920 5.950 ;
      RECT 29.690 4.980 29.850 5.650 ;
      RECT 29.875 4.470 30.175 4.770 ;
      RECT 30.130 2.370 30.430 2.670 ;
      RECT 30.130 5.650 30.430 5.950 ;
      RECT 30.200 1.280 30.360 2.370 ;
      RECT 30.200 4.980 30.360 5.650 ;
      RECT 30.385 4.470 30.685 4.770 ;
      RECT 30.640 5.650 30.940 5.950 ;
      RECT 30.710 4.980 30.870 5.650 ;
      RECT 30.780 0.220 30.940 2.600 ;
      RECT 30.895 4.470 31.195 4.770 ;
      RECT 31.150 5.650 31.450 5.950 ;
      RECT 31.220 4.980 31.380 5.650 ;
      RECT 31.290 2.370 31.590 2.670 ;
      RECT 31.360 1.280 31.520 2.370 ;
      RECT 31.405 4.470 31.705 4.770 ;
      RECT 31.660 5.650 31.960 5.950 ;
      RECT 31.730 4.980 31.890 5.650 ;
      RECT 31.915 4.470 32.215 4.770 ;
      RECT 31.940 0.220 32.100 2.600 ;
      RECT 32.170 5.650 32.470 5.950 ;
      RECT 32.240 4.980 32.400 5.650 ;
      RECT 32.425 4.470 32.725 4.770 ;
      RECT 32.450 2.370 32.750 2.670 ;
      RECT 32.520 1.280 32.680 2.370 ;
      RECT 32.680 5.650 32.980 5.950 ;
      RECT 32.750 4.980 32.910 5.650 ;
      RECT 32.935 4.470 33.235 4.770 ;
      RECT 33.100 0.220 33.260 2.600 ;
      RECT 33.190 5.650 33.490 5.950 ;
      RECT 33.260 4.980 33.420 5.650 ;
      RECT 33.610 2.370 33.910 2.670 ;
      RECT 33.680 1.280 33.840 2.370 ;
      RECT 34.260 0.220 34.420 2.600 ;
      RECT 34.770 2.370 35.070 2.670 ;
      RECT 34.840 1.280 35.000 2.370 ;
      RECT 35.420 0.220 35.580 2.600 ;
      RECT 35.930 2.370 36.230 2.670 ;
      RECT 36.000 1.280 36.160 2.370 ;
      RECT 36.580 0.220 36.740 2.600 ;
      RECT 37.090 2.370 37.390 2.670 ;
      RECT 37.160 1.280 37.320 2.370 ;
      RECT 37.740 0.220 37.900 2.600 ;
      RECT 38.250 2.370 38.550 2.670 ;
      RECT 38.320 1.280 38.480 2.370 ;
      RECT 38.900 0.220 39.060 2.600 ;
      RECT 39.410 2.370 39.710 2.670 ;
      RECT 39.480 1.280 39.640 2.370 ;
      RECT 40.060 0.220 40.220 2.600 ;
      RECT 40.570 2.370 40.870 2.670 ;
      RECT 40.640 1.280 40.800 2.370 ;
      RECT 41.220 0.220 41.380 2.600 ;
      RECT 41.730 2.370 42.030 2.670 ;
      RECT 41.800 1.280 41.960 2.370 ;
      RECT 42.380 0.220 42.540 2.600 ;
      RECT 42.890 2.370 43.190 2.670 ;
      RECT 42.960 1.280 43.120 2.370 ;
      RECT 43.540 0.220 43.700 2.600 ;
      RECT 44.050 2.370 44.350 2.670 ;
      RECT 44.120 1.280 44.280 2.370 ;
      RECT 44.700 0.220 44.860 2.600 ;
      RECT 45.210 2.370 45.510 2.670 ;
      RECT 45.280 1.280 45.440 2.370 ;
      RECT 45.860 0.220 46.020 2.600 ;
      RECT 46.370 2.370 46.670 2.670 ;
      RECT 46.440 1.280 46.600 2.370 ;
      RECT 47.020 0.220 47.180 2.600 ;
      RECT 47.500 0.690 47.800 0.990 ;
    LAYER Metal2 ;
      RECT 0.600 5.480 0.800 6.200 ;
      RECT 0.855 4.050 1.055 4.770 ;
      RECT 1.110 5.655 1.310 6.445 ;
      RECT 1.180 2.160 1.380 2.880 ;
      RECT 1.365 4.260 1.565 4.980 ;
      RECT 1.620 5.655 1.820 6.865 ;
      RECT 1.875 4.260 2.075 4.980 ;
      RECT 2.130 5.655 2.330 6.445 ;
      RECT 2.340 2.160 2.540 2.880 ;
      RECT 2.385 4.050 2.585 4.770 ;
      RECT 2.640 5.480 2.840 8.295 ;
      RECT 2.895 4.050 3.095 4.770 ;
      RECT 3.150 5.655 3.350 6.445 ;
      RECT 3.405 4.260 3.605 4.980 ;
      RECT 3.500 2.160 3.700 2.880 ;
      RECT 3.660 5.655 3.860 6.865 ;
      RECT 3.915 4.260 4.115 4.980 ;
      RECT 4.170 5.655 4.370 6.445 ;
      RECT 4.425 4.050 4.625 4.770 ;
      RECT 4.660 2.160 4.860 2.880 ;
      RECT 4.680 5.480 4.880 6.200 ;
      RECT 4.935 4.050 5.135 4.770 ;
      RECT 5.190 5.655 5.390 6.445 ;
      RECT 5.445 4.260 5.645 4.980 ;
      RECT 5.700 5.655 5.900 8.295 ;
      RECT 5.820 2.160 6.020 2.880 ;
      RECT 5.955 4.260 6.155 4.980 ;
      RECT 6.210 5.655 6.410 6.445 ;
      RECT 6.465 4.050 6.665 4.770 ;
      RECT 6.720 5.480 6.920 6.200 ;
      RECT 6.975 4.050 7.175 4.770 ;
      RECT 6.980 2.160 7.180 2.880 ;
      RECT 7.230 5.655 7.430 6.445 ;
      RECT 7.485 4.260 7.685 4.980 ;
      RECT 7.740 5.655 7.940 6.865 ;
      RECT 7.995 4.260 8.195 4.980 ;
      RECT 8.140 2.160 8.340 2.880 ;
      RECT 8.250 5.655 8.450 6.445 ;
      RECT 8.505 4.050 8.705 4.770 ;
      RECT 8.760 5.480 8.960 6.200 ;
      RECT 9.015 4.050 9.215 4.770 ;
      RECT 9.270 5.655 9.470 6.445 ;
      RECT 9.300 2.160 9.500 2.880 ;
      RECT 9.525 4.260 9.725 4.980 ;
      RECT 9.780 5.655 9.980 6.865 ;
      RECT 10.035 4.260 10.235 4.980 ;
      RECT 10.290 5.655 10.490 6.445 ;
      RECT 10.460 2.160 10.660 2.880 ;
      RECT 10.545 4.050 10.745 4.770 ;
      RECT 10.800 5.480 11.000 6.200 ;
      RECT 11.055 4.050 11.255 4.770 ;
      RECT 11.310 5.655 11.510 6.445 ;
      RECT 11.565 4.260 11.765 4.980 ;
      RECT 11.620 2.160 11.820 2.880 ;
      RECT 11.820 5.655 12.020 6.865 ;
      RECT 12.075 4.260 12.275 4.980 ;
      RECT 12.330 5.655 12.530 6.445 ;
      RECT 12.585 4.050 12.785 4.770 ;
      RECT 12.780 2.160 12.980 2.880 ;
      RECT 12.840 5.480 13.040 6.200 ;
      RECT 13.095 4.050 13.295 4.770 ;
      RECT 13.350 5.655 13.550 6.445 ;
      RECT 13.605 4.260 13.805 4.980 ;
      RECT 13.860 5.655 14.060 6.865 ;
      RECT 13.940 2.160 14.140 2.880 ;
      RECT 14.115 4.260 14.315 4.980 ;
      RECT 14.370 5.655 14.570 6.445 ;
      RECT 14.625 4.050 14.825 4.770 ;
      RECT 14.880 5.480 15.080 6.200 ;
      RECT 15.100 2.160 15.300 2.880 ;
      RECT 15.135 4.050 15.335 4.770 ;
      RECT 15.390 5.655 15.590 6.445 ;
      RECT 15.645 4.260 15.845 4.980 ;
      RECT 15.900 5.655 16.100 6.865 ;
      RECT 16.155 4.260 16.355 4.980 ;
      RECT 16.260 2.160 16.460 2.880 ;
      RECT 16.410 5.655 16.610 6.445 ;
      RECT 16.665 4.050 16.865 4.770 ;
      RECT 16.920 5.480 17.120 6.200 ;
      RECT 17.175 4.050 17.375 4.770 ;
      RECT 17.420 2.160 17.620 2.880 ;
      RECT 17.430 5.655 17.630 6.445 ;
      RECT 17.685 4.260 17.885 4.980 ;
      RECT 17.940 5.655 18.140 6.865 ;
      RECT 18.195 4.260 18.395 4.980 ;
      RECT 18.450 5.655 18.650 6.445 ;
      RECT 18.580 2.160 18.780 2.880 ;
      RECT 18.705 4.050 18.905 4.770 ;
      RECT 18.960 5.480 19.160 6.200 ;
      RECT 19.215 4.050 19.415 4.770 ;
      RECT 19.470 5.655 19.670 6.445 ;
      RECT 19.725 4.260 19.925 4.980 ;
      RECT 19.740 2.160 19.940 2.880 ;
      RECT 19.980 5.655 20.180 6.865 ;
      RECT 20.235 4.260 20.435 4.980 ;
      RECT 20.490 5.655 20.690 6.445 ;
      RECT 20.745 4.050 20.945 4.770 ;
      RECT 20.900 2.160 21.100 2.880 ;
      RECT 21.000 5.480 21.200 6.200 ;
      RECT 21.255 4.050 21.455 4.770 ;
      RECT 21.510 5.655 21.710 6.445 ;
      RECT 21.765 4.260 21.965 4.980 ;
      RECT 22.020 5.655 22.220 6.865 ;
      RECT 22.060 2.160 22.260 2.880 ;
      RECT 22.275 4.260 22.475 4.980 ;
      RECT 22.530 5.655 22.730 6.445 ;
      RECT 22.785 4.050 22.985 4.770 ;
      RECT 23.040 5.480 23.240 6.200 ;
      RECT 23.220 2.160 23.420 2.880 ;
      RECT 23.295 4.050 23.495 4.770 ;
      RECT 23.550 5.655 23.750 6.445 ;
      RECT 23.805 4.260 24.005 4.980 ;
      RECT 24.060 5.655 24.260 6.865 ;
      RECT 24.315 4.260 24.515 4.980 ;
      RECT 24.380 2.160 24.580 2.880 ;
      RECT 24.570 5.655 24.770 6.445 ;
      RECT 24.825 4.050 25.025 4.770 ;
      RECT 25.080 5.480 25.280 6.200 ;
      RECT 25.335 4.050 25.535 4.770 ;
      RECT 25.540 2.160 25.740 2.880 ;
      RECT 25.590 5.655 25.790 6.445 ;
      RECT 25.845 4.260 26.045 4.980 ;
      RECT 26.100 5.655 26.300 6.865 ;
      RECT 26.355 4.260 26.555 4.980 ;
      RECT 26.610 5.655 26.810 6.445 ;
      RECT 26.700 2.160 26.900 2.880 ;
      RECT 26.865 4.050 27.065 4.770 ;
      RECT 27.120 5.480 27.320 6.200 ;
      RECT 27.375 4.050 27.575 4.770 ;
      RECT 27.630 5.655 27.830 6.445 ;
      RECT 27.860 2.160 28.060 2.880 ;
      RECT 27.885 4.260 28.085 4.980 ;
      RECT 28.140 5.655 28.340 6.865 ;
      RECT 28.395 4.260 28.595 4.980 ;
      RECT 28.650 5.655 28.850 6.445 ;
      RECT 28.905 4.050 29.105 4.770 ;
      RECT 29.020 2.160 29.220 2.880 ;
      RECT 29.160 5.480 29.360 6.200 ;
      RECT 29.415 4.050 29.615 4.770 ;
      RECT 29.670 5.655 29.870 6.445 ;
      RECT 29.925 4.260 30.125 4.980 ;
      RECT 30.180 2.160 30.380 2.880 ;
      RECT 30.180 5.655 30.380 6.865 ;
      RECT 30.435 4.260 30.635 4.980 ;
      RECT 30.690 5.655 30.890 6.445 ;
      RECT 30.945 4.050 31.145 4.770 ;
      RECT 31.200 5.480 31.400 6.200 ;
      RECT 31.340 2.160 31.540 2.880 ;
      RECT 31.455 4.050 31.655 4.770 ;
      RECT 31.710 5.655 31.910 6.445 ;
      RECT 31.965 4.260 32.165 4.980 ;
      RECT 32.220 5.655 32.420 6.865 ;
      RECT 32.475 4.260 32.675 4.980 ;
      RECT 32.500 2.160 32.700 2.880 ;
      RECT 32.730 5.655 32.930 6.445 ;
      RECT 32.985 4.050 33.185 4.770 ;
      RECT 33.240 5.480 33.440 6.200 ;
      RECT 33.660 2.160 33.860 2.880 ;
      RECT 34.820 2.160 35.020 2.880 ;
      RECT 35.980 2.160 36.180 2.880 ;
      RECT 37.140 2.160 37.340 2.880 ;
      RECT 38.300 2.160 38.500 2.880 ;
      RECT 39.460 2.160 39.660 2.880 ;
      RECT 40.620 2.160 40.820 2.880 ;
      RECT 41.780 2.160 41.980 2.880 ;
      RECT 42.940 2.160 43.140 2.880 ;
      RECT 44.100 2.160 44.300 2.880 ;
      RECT 45.260 2.160 45.460 2.880 ;
      RECT 46.420 2.160 46.620 2.880 ;
      RECT 47.550 0.480 47.750 1.200 ;
      RECT 48.140 2.375 48.340 6.445 ;
    LAYER Metal3 ;
      RECT 0.340 5.780 50.520 5.980 ;
      RECT 0.595 4.100 49.080 4.300 ;
      RECT 0.850 6.200 48.600 6.400 ;
      RECT 0.920 2.420 48.600 2.620 ;
      RECT 1.105 4.520 49.560 4.720 ;
      RECT 1.360 6.620 50.040 6.820 ;
  END
END cml_buf_x4

END LIBRARY
