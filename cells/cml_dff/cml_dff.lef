VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff 0 0 ;
  SIZE 61.440 BY 11.340 ;
  SYMMETRY X Y ;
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
        RECT 0.000 0.740 61.440 0.940 ;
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
      RECT 0.135 0.220 30.585 0.310 ;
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
      RECT 2.360 10.105 2.660 10.405 ;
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
      RECT 3.680 10.105 3.980 11.120 ;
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
      RECT 5.420 10.105 5.720 10.405 ;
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
      RECT 6.740 10.105 7.040 11.120 ;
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
      RECT 10.180 2.370 10.480 2.670 ;
      RECT 10.250 1.280 10.410 2.370 ;
      RECT 10.270 6.490 10.570 6.790 ;
      RECT 10.340 5.820 10.500 6.490 ;
      RECT 10.525 5.310 10.825 5.610 ;
      RECT 10.780 6.490 11.080 6.790 ;
      RECT 10.830 0.310 10.990 2.600 ;
      RECT 10.850 5.820 11.010 6.490 ;
      RECT 11.035 5.310 11.335 5.610 ;
      RECT 11.290 6.490 11.590 6.790 ;
      RECT 11.340 2.370 11.640 2.670 ;
      RECT 11.360 5.820 11.520 6.490 ;
      RECT 11.410 1.280 11.570 2.370 ;
      RECT 11.545 5.310 11.845 5.610 ;
      RECT 11.800 6.490 12.100 6.790 ;
      RECT 11.870 5.820 12.030 6.490 ;
      RECT 11.990 0.310 12.150 2.600 ;
      RECT 12.055 5.310 12.355 5.610 ;
      RECT 12.310 6.490 12.610 6.790 ;
      RECT 12.380 5.820 12.540 6.490 ;
      RECT 12.470 0.690 12.770 0.990 ;
      RECT 12.565 5.310 12.865 5.610 ;
      RECT 12.820 6.490 13.120 6.790 ;
      RECT 12.890 5.820 13.050 6.490 ;
      RECT 13.075 5.310 13.375 5.610 ;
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
      RECT 22.930 2.290 23.230 2.590 ;
      RECT 23.000 1.620 23.160 2.290 ;
      RECT 23.185 1.110 23.485 1.410 ;
      RECT 23.440 2.290 23.740 2.590 ;
      RECT 23.510 1.620 23.670 2.290 ;
      RECT 23.695 1.110 23.995 1.410 ;
      RECT 23.950 2.290 24.250 2.590 ;
      RECT 24.020 1.620 24.180 2.290 ;
      RECT 24.205 1.110 24.505 1.410 ;
      RECT 24.460 2.290 24.760 2.590 ;
      RECT 24.530 1.620 24.690 2.290 ;
      RECT 24.715 1.110 25.015 1.410 ;
      RECT 24.970 2.290 25.270 2.590 ;
      RECT 25.040 1.620 25.200 2.290 ;
      RECT 25.225 1.110 25.525 1.410 ;
      RECT 25.480 2.290 25.780 2.590 ;
      RECT 25.550 1.620 25.710 2.290 ;
      RECT 30.855 0.220 61.305 0.310 ;
      RECT 31.040 6.490 31.340 6.790 ;
      RECT 31.110 0.310 31.270 2.600 ;
      RECT 31.110 5.820 31.270 6.490 ;
      RECT 31.295 5.310 31.595 5.610 ;
      RECT 31.550 6.490 31.850 6.790 ;
      RECT 31.620 2.370 31.920 2.670 ;
      RECT 31.620 5.820 31.780 6.490 ;
      RECT 31.690 1.280 31.850 2.370 ;
      RECT 31.805 5.310 32.105 5.610 ;
      RECT 32.060 6.490 32.360 6.790 ;
      RECT 32.130 5.820 32.290 6.490 ;
      RECT 32.270 0.310 32.430 2.600 ;
      RECT 32.315 5.310 32.615 5.610 ;
      RECT 32.570 6.490 32.870 6.790 ;
      RECT 32.640 5.820 32.800 6.490 ;
      RECT 32.780 2.370 33.080 2.670 ;
      RECT 32.825 5.310 33.125 5.610 ;
      RECT 32.850 1.280 33.010 2.370 ;
      RECT 33.080 6.490 33.380 6.790 ;
      RECT 33.080 8.000 34.700 8.300 ;
      RECT 33.080 10.105 33.380 10.405 ;
      RECT 33.150 5.820 33.310 6.490 ;
      RECT 33.335 5.310 33.635 5.610 ;
      RECT 33.430 0.310 33.590 2.600 ;
      RECT 33.590 6.490 33.890 6.790 ;
      RECT 33.660 5.820 33.820 6.490 ;
      RECT 33.845 5.310 34.145 5.610 ;
      RECT 33.940 2.370 34.240 2.670 ;
      RECT 34.010 1.280 34.170 2.370 ;
      RECT 34.100 6.490 34.400 6.790 ;
      RECT 34.170 5.820 34.330 6.490 ;
      RECT 34.355 5.310 34.655 5.610 ;
      RECT 34.400 10.105 34.700 11.120 ;
      RECT 34.590 0.310 34.750 2.600 ;
      RECT 34.610 6.490 34.910 6.790 ;
      RECT 34.680 5.820 34.840 6.490 ;
      RECT 34.865 5.310 35.165 5.610 ;
      RECT 35.100 2.370 35.400 2.670 ;
      RECT 35.120 6.490 35.420 6.790 ;
      RECT 35.170 1.280 35.330 2.370 ;
      RECT 35.190 5.820 35.350 6.490 ;
      RECT 35.375 5.310 35.675 5.610 ;
      RECT 35.630 6.490 35.930 6.790 ;
      RECT 35.700 5.820 35.860 6.490 ;
      RECT 35.750 0.310 35.910 2.600 ;
      RECT 35.885 5.310 36.185 5.610 ;
      RECT 36.140 6.490 36.440 6.790 ;
      RECT 36.140 8.000 37.760 8.300 ;
      RECT 36.140 10.105 36.440 10.405 ;
      RECT 36.210 5.820 36.370 6.490 ;
      RECT 36.260 2.370 36.560 2.670 ;
      RECT 36.330 1.280 36.490 2.370 ;
      RECT 36.395 5.310 36.695 5.610 ;
      RECT 36.650 6.490 36.950 6.790 ;
      RECT 36.720 5.820 36.880 6.490 ;
      RECT 36.905 5.310 37.205 5.610 ;
      RECT 36.910 0.310 37.070 2.600 ;
      RECT 37.160 6.490 37.460 6.790 ;
      RECT 37.230 5.820 37.390 6.490 ;
      RECT 37.415 5.310 37.715 5.610 ;
      RECT 37.420 2.370 37.720 2.670 ;
      RECT 37.460 10.105 37.760 11.120 ;
      RECT 37.490 1.280 37.650 2.370 ;
      RECT 37.670 6.490 37.970 6.790 ;
      RECT 37.740 5.820 37.900 6.490 ;
      RECT 37.925 5.310 38.225 5.610 ;
      RECT 38.070 0.310 38.230 2.600 ;
      RECT 38.180 6.490 38.480 6.790 ;
      RECT 38.250 5.820 38.410 6.490 ;
      RECT 38.435 5.310 38.735 5.610 ;
      RECT 38.580 2.370 38.880 2.670 ;
      RECT 38.650 1.280 38.810 2.370 ;
      RECT 38.690 6.490 38.990 6.790 ;
      RECT 38.760 5.820 38.920 6.490 ;
      RECT 38.945 5.310 39.245 5.610 ;
      RECT 39.200 6.490 39.500 6.790 ;
      RECT 39.230 0.310 39.390 2.600 ;
      RECT 39.270 5.820 39.430 6.490 ;
      RECT 39.455 5.310 39.755 5.610 ;
      RECT 39.710 6.490 40.010 6.790 ;
      RECT 39.740 2.370 40.040 2.670 ;
      RECT 39.780 5.820 39.940 6.490 ;
      RECT 39.810 1.280 39.970 2.370 ;
      RECT 39.965 5.310 40.265 5.610 ;
      RECT 40.220 6.490 40.520 6.790 ;
      RECT 40.290 5.820 40.450 6.490 ;
      RECT 40.390 0.310 40.550 2.600 ;
      RECT 40.900 2.370 41.200 2.670 ;
      RECT 40.970 1.280 41.130 2.370 ;
      RECT 40.990 6.490 41.290 6.790 ;
      RECT 41.060 5.820 41.220 6.490 ;
      RECT 41.245 5.310 41.545 5.610 ;
      RECT 41.500 6.490 41.800 6.790 ;
      RECT 41.550 0.310 41.710 2.600 ;
      RECT 41.570 5.820 41.730 6.490 ;
      RECT 41.755 5.310 42.055 5.610 ;
      RECT 42.010 6.490 42.310 6.790 ;
      RECT 42.060 2.370 42.360 2.670 ;
      RECT 42.080 5.820 42.240 6.490 ;
      RECT 42.130 1.280 42.290 2.370 ;
      RECT 42.265 5.310 42.565 5.610 ;
      RECT 42.520 6.490 42.820 6.790 ;
      RECT 42.590 5.820 42.750 6.490 ;
      RECT 42.710 0.310 42.870 2.600 ;
      RECT 42.775 5.310 43.075 5.610 ;
      RECT 43.030 6.490 43.330 6.790 ;
      RECT 43.100 5.820 43.260 6.490 ;
      RECT 43.190 0.690 43.490 0.990 ;
      RECT 43.285 5.310 43.585 5.610 ;
      RECT 43.540 6.490 43.840 6.790 ;
      RECT 43.610 5.820 43.770 6.490 ;
      RECT 43.795 5.310 44.095 5.610 ;
      RECT 43.960 2.290 44.260 2.590 ;
      RECT 44.030 1.620 44.190 2.290 ;
      RECT 44.050 6.490 44.350 6.790 ;
      RECT 44.120 5.820 44.280 6.490 ;
      RECT 44.215 1.110 44.515 1.410 ;
      RECT 44.305 5.310 44.605 5.610 ;
      RECT 44.470 2.290 44.770 2.590 ;
      RECT 44.540 1.620 44.700 2.290 ;
      RECT 44.560 6.490 44.860 6.790 ;
      RECT 44.630 5.820 44.790 6.490 ;
      RECT 44.725 1.110 45.025 1.410 ;
      RECT 44.815 5.310 45.115 5.610 ;
      RECT 44.980 2.290 45.280 2.590 ;
      RECT 45.050 1.620 45.210 2.290 ;
      RECT 45.070 6.490 45.370 6.790 ;
      RECT 45.140 5.820 45.300 6.490 ;
      RECT 45.235 1.110 45.535 1.410 ;
      RECT 45.325 5.310 45.625 5.610 ;
      RECT 45.490 2.290 45.790 2.590 ;
      RECT 45.560 1.620 45.720 2.290 ;
      RECT 45.580 6.490 45.880 6.790 ;
      RECT 45.650 5.820 45.810 6.490 ;
      RECT 45.745 1.110 46.045 1.410 ;
      RECT 45.835 5.310 46.135 5.610 ;
      RECT 46.000 2.290 46.300 2.590 ;
      RECT 46.070 1.620 46.230 2.290 ;
      RECT 46.090 6.490 46.390 6.790 ;
      RECT 46.160 5.820 46.320 6.490 ;
      RECT 46.255 1.110 46.555 1.410 ;
      RECT 46.345 5.310 46.645 5.610 ;
      RECT 46.510 2.290 46.810 2.590 ;
      RECT 46.580 1.620 46.740 2.290 ;
      RECT 46.600 6.490 46.900 6.790 ;
      RECT 46.670 5.820 46.830 6.490 ;
      RECT 46.765 1.110 47.065 1.410 ;
      RECT 46.855 5.310 47.155 5.610 ;
      RECT 47.020 2.290 47.320 2.590 ;
      RECT 47.090 1.620 47.250 2.290 ;
      RECT 47.110 6.490 47.410 6.790 ;
      RECT 47.180 5.820 47.340 6.490 ;
      RECT 47.275 1.110 47.575 1.410 ;
      RECT 47.365 5.310 47.665 5.610 ;
      RECT 47.530 2.290 47.830 2.590 ;
      RECT 47.600 1.620 47.760 2.290 ;
      RECT 47.620 6.490 47.920 6.790 ;
      RECT 47.690 5.820 47.850 6.490 ;
      RECT 47.785 1.110 48.085 1.410 ;
      RECT 47.875 5.310 48.175 5.610 ;
      RECT 48.040 2.290 48.340 2.590 ;
      RECT 48.110 1.620 48.270 2.290 ;
      RECT 48.130 6.490 48.430 6.790 ;
      RECT 48.200 5.820 48.360 6.490 ;
      RECT 48.295 1.110 48.595 1.410 ;
      RECT 48.385 5.310 48.685 5.610 ;
      RECT 48.550 2.290 48.850 2.590 ;
      RECT 48.620 1.620 48.780 2.290 ;
      RECT 48.640 6.490 48.940 6.790 ;
      RECT 48.710 5.820 48.870 6.490 ;
      RECT 48.805 1.110 49.105 1.410 ;
      RECT 48.895 5.310 49.195 5.610 ;
      RECT 49.060 2.290 49.360 2.590 ;
      RECT 49.130 1.620 49.290 2.290 ;
      RECT 49.150 6.490 49.450 6.790 ;
      RECT 49.220 5.820 49.380 6.490 ;
      RECT 49.315 1.110 49.615 1.410 ;
      RECT 49.405 5.310 49.705 5.610 ;
      RECT 49.570 2.290 49.870 2.590 ;
      RECT 49.640 1.620 49.800 2.290 ;
      RECT 49.660 6.490 49.960 6.790 ;
      RECT 49.730 5.820 49.890 6.490 ;
      RECT 49.825 1.110 50.125 1.410 ;
      RECT 49.915 5.310 50.215 5.610 ;
      RECT 50.080 2.290 50.380 2.590 ;
      RECT 50.150 1.620 50.310 2.290 ;
      RECT 50.170 6.490 50.470 6.790 ;
      RECT 50.240 5.820 50.400 6.490 ;
      RECT 50.335 1.110 50.635 1.410 ;
      RECT 50.425 5.310 50.725 5.610 ;
      RECT 50.590 2.290 50.890 2.590 ;
      RECT 50.660 1.620 50.820 2.290 ;
      RECT 50.680 6.490 50.980 6.790 ;
      RECT 50.750 5.820 50.910 6.490 ;
      RECT 50.845 1.110 51.145 1.410 ;
      RECT 50.935 5.310 51.235 5.610 ;
      RECT 51.100 2.290 51.400 2.590 ;
      RECT 51.170 1.620 51.330 2.290 ;
      RECT 51.190 6.490 51.490 6.790 ;
      RECT 51.260 5.820 51.420 6.490 ;
      RECT 51.355 1.110 51.655 1.410 ;
      RECT 51.445 5.310 51.745 5.610 ;
      RECT 51.610 2.290 51.910 2.590 ;
      RECT 51.680 1.620 51.840 2.290 ;
      RECT 51.700 6.490 52.000 6.790 ;
      RECT 51.770 5.820 51.930 6.490 ;
      RECT 51.865 1.110 52.165 1.410 ;
      RECT 51.955 5.310 52.255 5.610 ;
      RECT 52.120 2.290 52.420 2.590 ;
      RECT 52.190 1.620 52.350 2.290 ;
      RECT 52.210 6.490 52.510 6.790 ;
      RECT 52.280 5.820 52.440 6.490 ;
      RECT 52.375 1.110 52.675 1.410 ;
      RECT 52.465 5.310 52.765 5.610 ;
      RECT 52.630 2.290 52.930 2.590 ;
      RECT 52.700 1.620 52.860 2.290 ;
      RECT 52.720 6.490 53.020 6.790 ;
      RECT 52.790 5.820 52.950 6.490 ;
      RECT 52.885 1.110 53.185 1.410 ;
      RECT 52.975 5.310 53.275 5.610 ;
      RECT 53.140 2.290 53.440 2.590 ;
      RECT 53.210 1.620 53.370 2.290 ;
      RECT 53.230 6.490 53.530 6.790 ;
      RECT 53.300 5.820 53.460 6.490 ;
      RECT 53.395 1.110 53.695 1.410 ;
      RECT 53.650 2.290 53.950 2.590 ;
      RECT 53.720 1.620 53.880 2.290 ;
      RECT 53.905 1.110 54.205 1.410 ;
      RECT 54.160 2.290 54.460 2.590 ;
      RECT 54.230 1.620 54.390 2.290 ;
      RECT 54.415 1.110 54.715 1.410 ;
      RECT 54.670 2.290 54.970 2.590 ;
      RECT 54.740 1.620 54.900 2.290 ;
      RECT 54.925 1.110 55.225 1.410 ;
      RECT 55.180 2.290 55.480 2.590 ;
      RECT 55.250 1.620 55.410 2.290 ;
      RECT 55.435 1.110 55.735 1.410 ;
      RECT 55.690 2.290 55.990 2.590 ;
      RECT 55.760 1.620 55.920 2.290 ;
      RECT 55.945 1.110 56.245 1.410 ;
      RECT 56.200 2.290 56.500 2.590 ;
      RECT 56.270 1.620 56.430 2.290 ;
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
      RECT 2.410 6.320 2.610 10.400 ;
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
      RECT 5.470 6.495 5.670 10.400 ;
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
      RECT 10.230 2.370 10.430 3.090 ;
      RECT 10.320 6.320 10.520 7.040 ;
      RECT 10.575 4.475 10.775 5.605 ;
      RECT 10.830 6.495 11.030 8.545 ;
      RECT 11.085 5.100 11.285 5.820 ;
      RECT 11.340 6.495 11.540 8.125 ;
      RECT 11.390 2.370 11.590 3.090 ;
      RECT 11.595 5.100 11.795 5.820 ;
      RECT 11.850 6.495 12.050 8.545 ;
      RECT 12.105 4.475 12.305 5.605 ;
      RECT 12.360 6.320 12.560 7.040 ;
      RECT 12.520 0.480 12.720 1.200 ;
      RECT 12.615 4.475 12.815 5.605 ;
      RECT 12.870 6.495 13.070 8.545 ;
      RECT 13.125 5.100 13.325 5.820 ;
      RECT 13.290 2.120 13.490 2.840 ;
      RECT 13.380 6.495 13.580 8.125 ;
      RECT 13.545 0.900 13.745 1.620 ;
      RECT 13.635 5.100 13.835 5.820 ;
      RECT 13.800 2.295 14.000 3.085 ;
      RECT 13.890 6.495 14.090 8.545 ;
      RECT 14.055 0.275 14.255 1.405 ;
      RECT 14.145 4.475 14.345 5.605 ;
      RECT 14.310 2.295 14.510 3.505 ;
      RECT 14.400 6.320 14.600 7.040 ;
      RECT 14.565 0.275 14.765 1.405 ;
      RECT 14.655 4.475 14.855 5.605 ;
      RECT 14.820 2.295 15.020 3.085 ;
      RECT 14.910 6.495 15.110 8.545 ;
      RECT 15.075 0.900 15.275 1.620 ;
      RECT 15.165 5.100 15.365 5.820 ;
      RECT 15.330 2.120 15.530 2.840 ;
      RECT 15.420 6.495 15.620 8.125 ;
      RECT 15.585 0.900 15.785 1.620 ;
      RECT 15.675 5.100 15.875 5.820 ;
      RECT 15.840 2.295 16.040 3.085 ;
      RECT 15.930 6.495 16.130 8.545 ;
      RECT 16.095 0.275 16.295 1.405 ;
      RECT 16.185 4.475 16.385 5.605 ;
      RECT 16.350 2.295 16.550 3.505 ;
      RECT 16.440 6.320 16.640 7.040 ;
      RECT 16.605 0.275 16.805 1.405 ;
      RECT 16.695 4.475 16.895 5.605 ;
      RECT 16.860 2.295 17.060 3.085 ;
      RECT 16.950 6.495 17.150 8.545 ;
      RECT 17.115 0.900 17.315 1.620 ;
      RECT 17.205 5.100 17.405 5.820 ;
      RECT 17.370 2.120 17.570 2.840 ;
      RECT 17.460 6.495 17.660 8.125 ;
      RECT 17.625 0.900 17.825 1.620 ;
      RECT 17.715 5.100 17.915 5.820 ;
      RECT 17.880 2.295 18.080 3.085 ;
      RECT 17.970 6.495 18.170 8.545 ;
      RECT 18.135 0.275 18.335 1.405 ;
      RECT 18.225 4.475 18.425 5.605 ;
      RECT 18.390 2.295 18.590 3.505 ;
      RECT 18.480 6.320 18.680 7.040 ;
      RECT 18.645 0.275 18.845 1.405 ;
      RECT 18.735 4.475 18.935 5.605 ;
      RECT 18.900 2.295 19.100 3.085 ;
      RECT 18.990 6.495 19.190 8.545 ;
      RECT 19.155 0.900 19.355 1.620 ;
      RECT 19.245 5.100 19.445 5.820 ;
      RECT 19.410 2.120 19.610 2.840 ;
      RECT 19.500 6.495 19.700 8.125 ;
      RECT 19.665 0.900 19.865 1.620 ;
      RECT 19.755 5.100 19.955 5.820 ;
      RECT 19.920 2.295 20.120 3.085 ;
      RECT 20.010 6.495 20.210 8.545 ;
      RECT 20.175 0.275 20.375 1.405 ;
      RECT 20.265 4.475 20.465 5.605 ;
      RECT 20.430 2.295 20.630 3.505 ;
      RECT 20.520 6.320 20.720 7.040 ;
      RECT 20.685 0.275 20.885 1.405 ;
      RECT 20.775 4.475 20.975 5.605 ;
      RECT 20.940 2.295 21.140 3.085 ;
      RECT 21.030 6.495 21.230 8.545 ;
      RECT 21.195 0.900 21.395 1.620 ;
      RECT 21.285 5.100 21.485 5.820 ;
      RECT 21.450 2.120 21.650 2.840 ;
      RECT 21.540 6.495 21.740 8.125 ;
      RECT 21.705 0.900 21.905 1.620 ;
      RECT 21.795 5.100 21.995 5.820 ;
      RECT 21.960 2.295 22.160 3.085 ;
      RECT 22.050 6.495 22.250 8.545 ;
      RECT 22.215 0.275 22.415 1.405 ;
      RECT 22.305 4.475 22.505 5.605 ;
      RECT 22.470 2.295 22.670 3.505 ;
      RECT 22.560 6.320 22.760 7.040 ;
      RECT 22.725 0.275 22.925 1.405 ;
      RECT 22.980 2.295 23.180 3.085 ;
      RECT 23.235 0.900 23.435 1.620 ;
      RECT 23.490 2.120 23.690 2.840 ;
      RECT 23.745 0.900 23.945 1.620 ;
      RECT 24.000 2.295 24.200 3.085 ;
      RECT 24.255 0.275 24.455 1.405 ;
      RECT 24.510 2.295 24.710 3.505 ;
      RECT 24.765 0.275 24.965 1.405 ;
      RECT 25.020 2.295 25.220 3.085 ;
      RECT 25.275 0.900 25.475 1.620 ;
      RECT 25.530 2.120 25.730 2.840 ;
      RECT 26.540 2.375 26.740 7.285 ;
      RECT 27.020 3.215 27.220 8.545 ;
      RECT 28.460 0.060 28.660 0.360 ;
      RECT 29.420 0.360 29.620 10.980 ;
      RECT 29.900 0.360 30.100 10.980 ;
      RECT 31.090 6.320 31.290 7.040 ;
      RECT 31.345 4.055 31.545 5.605 ;
      RECT 31.600 6.495 31.800 7.285 ;
      RECT 31.670 2.370 31.870 3.090 ;
      RECT 31.855 4.890 32.055 5.610 ;
      RECT 32.110 6.495 32.310 8.125 ;
      RECT 32.365 4.890 32.565 5.610 ;
      RECT 32.620 6.495 32.820 7.285 ;
      RECT 32.830 2.370 33.030 3.090 ;
      RECT 32.875 4.055 33.075 5.605 ;
      RECT 33.130 6.320 33.330 10.400 ;
      RECT 33.385 4.055 33.585 5.605 ;
      RECT 33.640 6.495 33.840 7.285 ;
      RECT 33.895 4.890 34.095 5.610 ;
      RECT 33.990 2.370 34.190 3.090 ;
      RECT 34.150 6.495 34.350 8.125 ;
      RECT 34.405 4.890 34.605 5.610 ;
      RECT 34.660 6.495 34.860 7.285 ;
      RECT 34.915 4.055 35.115 5.605 ;
      RECT 35.150 2.370 35.350 3.090 ;
      RECT 35.170 6.320 35.370 7.040 ;
      RECT 35.425 4.055 35.625 5.605 ;
      RECT 35.680 6.495 35.880 7.285 ;
      RECT 35.935 4.890 36.135 5.610 ;
      RECT 36.190 6.495 36.390 10.400 ;
      RECT 36.310 2.370 36.510 3.090 ;
      RECT 36.445 4.890 36.645 5.610 ;
      RECT 36.700 6.495 36.900 7.285 ;
      RECT 36.955 4.055 37.155 5.605 ;
      RECT 37.210 6.320 37.410 7.040 ;
      RECT 37.465 4.055 37.665 5.605 ;
      RECT 37.470 2.370 37.670 3.090 ;
      RECT 37.720 6.495 37.920 7.285 ;
      RECT 37.975 4.890 38.175 5.610 ;
      RECT 38.230 6.495 38.430 8.125 ;
      RECT 38.485 4.890 38.685 5.610 ;
      RECT 38.630 2.370 38.830 3.090 ;
      RECT 38.740 6.495 38.940 7.285 ;
      RECT 38.995 4.055 39.195 5.605 ;
      RECT 39.250 6.320 39.450 7.040 ;
      RECT 39.505 4.055 39.705 5.605 ;
      RECT 39.760 6.495 39.960 7.285 ;
      RECT 39.790 2.370 39.990 3.090 ;
      RECT 40.015 4.890 40.215 5.610 ;
      RECT 40.270 6.495 40.470 8.125 ;
      RECT 40.950 2.370 41.150 3.090 ;
      RECT 41.040 6.320 41.240 7.040 ;
      RECT 41.295 4.475 41.495 5.605 ;
      RECT 41.550 6.495 41.750 8.545 ;
      RECT 41.805 5.100 42.005 5.820 ;
      RECT 42.060 6.495 42.260 8.125 ;
      RECT 42.110 2.370 42.310 3.090 ;
      RECT 42.315 5.100 42.515 5.820 ;
      RECT 42.570 6.495 42.770 8.545 ;
      RECT 42.825 4.475 43.025 5.605 ;
      RECT 43.080 6.320 43.280 7.040 ;
      RECT 43.240 0.480 43.440 1.200 ;
      RECT 43.335 4.475 43.535 5.605 ;
      RECT 43.590 6.495 43.790 8.545 ;
      RECT 43.845 5.100 44.045 5.820 ;
      RECT 44.010 2.120 44.210 2.840 ;
      RECT 44.100 6.495 44.300 8.125 ;
      RECT 44.265 0.900 44.465 1.620 ;
      RECT 44.355 5.100 44.555 5.820 ;
      RECT 44.520 2.295 44.720 3.085 ;
      RECT 44.610 6.495 44.810 8.545 ;
      RECT 44.775 0.275 44.975 1.405 ;
      RECT 44.865 4.475 45.065 5.605 ;
      RECT 45.030 2.295 45.230 3.505 ;
      RECT 45.120 6.320 45.320 7.040 ;
      RECT 45.285 0.275 45.485 1.405 ;
      RECT 45.375 4.475 45.575 5.605 ;
      RECT 45.540 2.295 45.740 3.085 ;
      RECT 45.630 6.495 45.830 8.545 ;
      RECT 45.795 0.900 45.995 1.620 ;
      RECT 45.885 5.100 46.085 5.820 ;
      RECT 46.050 2.120 46.250 2.840 ;
      RECT 46.140 6.495 46.340 8.125 ;
      RECT 46.305 0.900 46.505 1.620 ;
      RECT 46.395 5.100 46.595 5.820 ;
      RECT 46.560 2.295 46.760 3.085 ;
      RECT 46.650 6.495 46.850 8.545 ;
      RECT 46.815 0.275 47.015 1.405 ;
      RECT 46.905 4.475 47.105 5.605 ;
      RECT 47.070 2.295 47.270 3.505 ;
      RECT 47.160 6.320 47.360 7.040 ;
      RECT 47.325 0.275 47.525 1.405 ;
      RECT 47.415 4.475 47.615 5.605 ;
      RECT 47.580 2.295 47.780 3.085 ;
      RECT 47.670 6.495 47.870 8.545 ;
      RECT 47.835 0.900 48.035 1.620 ;
      RECT 47.925 5.100 48.125 5.820 ;
      RECT 48.090 2.120 48.290 2.840 ;
      RECT 48.180 6.495 48.380 8.125 ;
      RECT 48.345 0.900 48.545 1.620 ;
      RECT 48.435 5.100 48.635 5.820 ;
      RECT 48.600 2.295 48.800 3.085 ;
      RECT 48.690 6.495 48.890 8.545 ;
      RECT 48.855 0.275 49.055 1.405 ;
      RECT 48.945 4.475 49.145 5.605 ;
      RECT 49.110 2.295 49.310 3.505 ;
      RECT 49.200 6.320 49.400 7.040 ;
      RECT 49.365 0.275 49.565 1.405 ;
      RECT 49.455 4.475 49.655 5.605 ;
      RECT 49.620 2.295 49.820 3.085 ;
      RECT 49.710 6.495 49.910 8.545 ;
      RECT 49.875 0.900 50.075 1.620 ;
      RECT 49.965 5.100 50.165 5.820 ;
      RECT 50.130 2.120 50.330 2.840 ;
      RECT 50.220 6.495 50.420 8.125 ;
      RECT 50.385 0.900 50.585 1.620 ;
      RECT 50.475 5.100 50.675 5.820 ;
      RECT 50.640 2.295 50.840 3.085 ;
      RECT 50.730 6.495 50.930 8.545 ;
      RECT 50.895 0.275 51.095 1.405 ;
      RECT 50.985 4.475 51.185 5.605 ;
      RECT 51.150 2.295 51.350 3.505 ;
      RECT 51.240 6.320 51.440 7.040 ;
      RECT 51.405 0.275 51.605 1.405 ;
      RECT 51.495 4.475 51.695 5.605 ;
      RECT 51.660 2.295 51.860 3.085 ;
      RECT 51.750 6.495 51.950 8.545 ;
      RECT 51.915 0.900 52.115 1.620 ;
      RECT 52.005 5.100 52.205 5.820 ;
      RECT 52.170 2.120 52.370 2.840 ;
      RECT 52.260 6.495 52.460 8.125 ;
      RECT 52.425 0.900 52.625 1.620 ;
      RECT 52.515 5.100 52.715 5.820 ;
      RECT 52.680 2.295 52.880 3.085 ;
      RECT 52.770 6.495 52.970 8.545 ;
      RECT 52.935 0.275 53.135 1.405 ;
      RECT 53.025 4.475 53.225 5.605 ;
      RECT 53.190 2.295 53.390 3.505 ;
      RECT 53.280 6.320 53.480 7.040 ;
      RECT 53.445 0.275 53.645 1.405 ;
      RECT 53.700 2.295 53.900 3.085 ;
      RECT 53.955 0.900 54.155 1.620 ;
      RECT 54.210 2.120 54.410 2.840 ;
      RECT 54.465 0.900 54.665 1.620 ;
      RECT 54.720 2.295 54.920 3.085 ;
      RECT 54.975 0.275 55.175 1.405 ;
      RECT 55.230 2.295 55.430 3.505 ;
      RECT 55.485 0.275 55.685 1.405 ;
      RECT 55.740 2.295 55.940 3.085 ;
      RECT 55.995 0.900 56.195 1.620 ;
      RECT 56.250 2.120 56.450 2.840 ;
      RECT 57.260 2.375 57.460 7.285 ;
      RECT 57.740 3.215 57.940 8.545 ;
      RECT 58.220 0.360 58.420 10.980 ;
      RECT 58.700 0.360 58.900 10.980 ;
      RECT 59.180 0.060 59.380 10.980 ;
      RECT 59.660 0.360 59.860 10.980 ;
    LAYER Metal3 ;
      RECT 0.110 6.620 30.360 6.820 ;
      RECT 0.365 4.100 29.880 4.300 ;
      RECT 0.620 7.040 27.000 7.240 ;
      RECT 0.690 2.840 25.480 3.040 ;
      RECT 0.875 4.940 30.360 5.140 ;
      RECT 1.130 7.880 29.880 8.080 ;
      RECT 10.315 4.520 27.960 4.720 ;
      RECT 10.570 8.300 27.480 8.500 ;
      RECT 10.825 5.360 28.440 5.560 ;
      RECT 13.030 2.420 27.000 2.620 ;
      RECT 13.285 1.160 29.400 1.360 ;
      RECT 13.795 0.320 28.920 0.520 ;
      RECT 14.050 3.260 27.480 3.460 ;
      RECT 28.415 5.780 59.905 5.980 ;
      RECT 28.895 1.580 59.425 1.780 ;
      RECT 29.375 2.000 58.465 2.200 ;
      RECT 29.855 6.200 58.945 6.400 ;
      RECT 30.830 6.620 61.080 6.820 ;
      RECT 31.085 4.100 60.600 4.300 ;
      RECT 31.340 7.040 57.720 7.240 ;
      RECT 31.410 2.840 56.200 3.040 ;
      RECT 31.595 4.940 61.080 5.140 ;
      RECT 31.850 7.880 60.600 8.080 ;
      RECT 41.035 4.520 58.680 4.720 ;
      RECT 41.290 8.300 58.200 8.500 ;
      RECT 41.545 5.360 59.160 5.560 ;
      RECT 43.750 2.420 57.720 2.620 ;
      RECT 44.005 1.160 60.120 1.360 ;
      RECT 44.515 0.320 59.640 0.520 ;
      RECT 44.770 3.260 58.200 3.460 ;
  END
END cml_dff

END LIBRARY
