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
      RECT 2.590 10.105 2.890 10.405 ;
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
      RECT 3.910 10.105 4.210 11.120 ;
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
      RECT 5.650 10.105 5.950 10.405 ;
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
      RECT 6.970 10.105 7.270 11.120 ;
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
      RECT 10.410 2.370 10.710 2.670 ;
      RECT 10.480 1.280 10.640 2.370 ;
      RECT 10.500 6.490 10.800 6.790 ;
      RECT 10.570 5.820 10.730 6.490 ;
      RECT 10.755 5.310 11.055 5.610 ;
      RECT 11.010 6.490 11.310 6.790 ;
      RECT 11.060 0.220 11.220 2.600 ;
      RECT 11.080 5.820 11.240 6.490 ;
      RECT 11.265 5.310 11.565 5.610 ;
      RECT 11.520 6.490 11.820 6.790 ;
      RECT 11.570 2.370 11.870 2.670 ;
      RECT 11.590 5.820 11.750 6.490 ;
      RECT 11.640 1.280 11.800 2.370 ;
      RECT 11.775 5.310 12.075 5.610 ;
      RECT 12.030 6.490 12.330 6.790 ;
      RECT 12.100 5.820 12.260 6.490 ;
      RECT 12.220 0.220 12.380 2.600 ;
      RECT 12.285 5.310 12.585 5.610 ;
      RECT 12.540 6.490 12.840 6.790 ;
      RECT 12.610 5.820 12.770 6.490 ;
      RECT 12.700 0.690 13.000 0.990 ;
      RECT 12.795 5.310 13.095 5.610 ;
      RECT 13.050 6.490 13.350 6.790 ;
      RECT 13.120 5.820 13.280 6.490 ;
      RECT 13.305 5.310 13.605 5.610 ;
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
      RECT 23.160 2.290 23.460 2.590 ;
      RECT 23.230 1.620 23.390 2.290 ;
      RECT 23.415 1.110 23.715 1.410 ;
      RECT 23.670 2.290 23.970 2.590 ;
      RECT 23.740 1.620 23.900 2.290 ;
      RECT 23.925 1.110 24.225 1.410 ;
      RECT 24.180 2.290 24.480 2.590 ;
      RECT 24.250 1.620 24.410 2.290 ;
      RECT 24.435 1.110 24.735 1.410 ;
      RECT 24.690 2.290 24.990 2.590 ;
      RECT 24.760 1.620 24.920 2.290 ;
      RECT 24.945 1.110 25.245 1.410 ;
      RECT 25.200 2.290 25.500 2.590 ;
      RECT 25.270 1.620 25.430 2.290 ;
      RECT 25.455 1.110 25.755 1.410 ;
      RECT 25.710 2.290 26.010 2.590 ;
      RECT 25.780 1.620 25.940 2.290 ;
      RECT 31.270 6.490 31.570 6.790 ;
      RECT 31.340 0.220 31.500 2.600 ;
      RECT 31.340 5.820 31.500 6.490 ;
      RECT 31.525 5.310 31.825 5.610 ;
      RECT 31.780 6.490 32.080 6.790 ;
      RECT 31.850 2.370 32.150 2.670 ;
      RECT 31.850 5.820 32.010 6.490 ;
      RECT 31.920 1.280 32.080 2.370 ;
      RECT 32.035 5.310 32.335 5.610 ;
      RECT 32.290 6.490 32.590 6.790 ;
      RECT 32.360 5.820 32.520 6.490 ;
      RECT 32.500 0.220 32.660 2.600 ;
      RECT 32.545 5.310 32.845 5.610 ;
      RECT 32.800 6.490 33.100 6.790 ;
      RECT 32.870 5.820 33.030 6.490 ;
      RECT 33.010 2.370 33.310 2.670 ;
      RECT 33.055 5.310 33.355 5.610 ;
      RECT 33.080 1.280 33.240 2.370 ;
      RECT 33.310 6.490 33.610 6.790 ;
      RECT 33.310 8.000 34.930 8.300 ;
      RECT 33.310 10.105 33.610 10.405 ;
      RECT 33.380 5.820 33.540 6.490 ;
      RECT 33.565 5.310 33.865 5.610 ;
      RECT 33.660 0.220 33.820 2.600 ;
      RECT 33.820 6.490 34.120 6.790 ;
      RECT 33.890 5.820 34.050 6.490 ;
      RECT 34.075 5.310 34.375 5.610 ;
      RECT 34.170 2.370 34.470 2.670 ;
      RECT 34.240 1.280 34.400 2.370 ;
      RECT 34.330 6.490 34.630 6.790 ;
      RECT 34.400 5.820 34.560 6.490 ;
      RECT 34.585 5.310 34.885 5.610 ;
      RECT 34.630 10.105 34.930 11.120 ;
      RECT 34.820 0.220 34.980 2.600 ;
      RECT 34.840 6.490 35.140 6.790 ;
      RECT 34.910 5.820 35.070 6.490 ;
      RECT 35.095 5.310 35.395 5.610 ;
      RECT 35.330 2.370 35.630 2.670 ;
      RECT 35.350 6.490 35.650 6.790 ;
      RECT 35.400 1.280 35.560 2.370 ;
      RECT 35.420 5.820 35.580 6.490 ;
      RECT 35.605 5.310 35.905 5.610 ;
      RECT 35.860 6.490 36.160 6.790 ;
      RECT 35.930 5.820 36.090 6.490 ;
      RECT 35.980 0.220 36.140 2.600 ;
      RECT 36.115 5.310 36.415 5.610 ;
      RECT 36.370 6.490 36.670 6.790 ;
      RECT 36.370 8.000 37.990 8.300 ;
      RECT 36.370 10.105 36.670 10.405 ;
      RECT 36.440 5.820 36.600 6.490 ;
      RECT 36.490 2.370 36.790 2.670 ;
      RECT 36.560 1.280 36.720 2.370 ;
      RECT 36.625 5.310 36.925 5.610 ;
      RECT 36.880 6.490 37.180 6.790 ;
      RECT 36.950 5.820 37.110 6.490 ;
      RECT 37.135 5.310 37.435 5.610 ;
      RECT 37.140 0.220 37.300 2.600 ;
      RECT 37.390 6.490 37.690 6.790 ;
      RECT 37.460 5.820 37.620 6.490 ;
      RECT 37.645 5.310 37.945 5.610 ;
      RECT 37.650 2.370 37.950 2.670 ;
      RECT 37.690 10.105 37.990 11.120 ;
      RECT 37.720 1.280 37.880 2.370 ;
      RECT 37.900 6.490 38.200 6.790 ;
      RECT 37.970 5.820 38.130 6.490 ;
      RECT 38.155 5.310 38.455 5.610 ;
      RECT 38.300 0.220 38.460 2.600 ;
      RECT 38.410 6.490 38.710 6.790 ;
      RECT 38.480 5.820 38.640 6.490 ;
      RECT 38.665 5.310 38.965 5.610 ;
      RECT 38.810 2.370 39.110 2.670 ;
      RECT 38.880 1.280 39.040 2.370 ;
      RECT 38.920 6.490 39.220 6.790 ;
      RECT 38.990 5.820 39.150 6.490 ;
      RECT 39.175 5.310 39.475 5.610 ;
      RECT 39.430 6.490 39.730 6.790 ;
      RECT 39.460 0.220 39.620 2.600 ;
      RECT 39.500 5.820 39.660 6.490 ;
      RECT 39.685 5.310 39.985 5.610 ;
      RECT 39.940 6.490 40.240 6.790 ;
      RECT 39.970 2.370 40.270 2.670 ;
      RECT 40.010 5.820 40.170 6.490 ;
      RECT 40.040 1.280 40.200 2.370 ;
      RECT 40.195 5.310 40.495 5.610 ;
      RECT 40.450 6.490 40.750 6.790 ;
      RECT 40.520 5.820 40.680 6.490 ;
      RECT 40.620 0.220 40.780 2.600 ;
      RECT 41.130 2.370 41.430 2.670 ;
      RECT 41.200 1.280 41.360 2.370 ;
      RECT 41.220 6.490 41.520 6.790 ;
      RECT 41.290 5.820 41.450 6.490 ;
      RECT 41.475 5.310 41.775 5.610 ;
      RECT 41.730 6.490 42.030 6.790 ;
      RECT 41.780 0.220 41.940 2.600 ;
      RECT 41.800 5.820 41.960 6.490 ;
      RECT 41.985 5.310 42.285 5.610 ;
      RECT 42.240 6.490 42.540 6.790 ;
      RECT 42.290 2.370 42.590 2.670 ;
      RECT 42.310 5.820 42.470 6.490 ;
      RECT 42.360 1.280 42.520 2.370 ;
      RECT 42.495 5.310 42.795 5.610 ;
      RECT 42.750 6.490 43.050 6.790 ;
      RECT 42.820 5.820 42.980 6.490 ;
      RECT 42.940 0.220 43.100 2.600 ;
      RECT 43.005 5.310 43.305 5.610 ;
      RECT 43.260 6.490 43.560 6.790 ;
      RECT 43.330 5.820 43.490 6.490 ;
      RECT 43.420 0.690 43.720 0.990 ;
      RECT 43.515 5.310 43.815 5.610 ;
      RECT 43.770 6.490 44.070 6.790 ;
      RECT 43.840 5.820 44.000 6.490 ;
      RECT 44.025 5.310 44.325 5.610 ;
      RECT 44.190 2.290 44.490 2.590 ;
      RECT 44.260 1.620 44.420 2.290 ;
      RECT 44.280 6.490 44.580 6.790 ;
      RECT 44.350 5.820 44.510 6.490 ;
      RECT 44.445 1.110 44.745 1.410 ;
      RECT 44.535 5.310 44.835 5.610 ;
      RECT 44.700 2.290 45.000 2.590 ;
      RECT 44.770 1.620 44.930 2.290 ;
      RECT 44.790 6.490 45.090 6.790 ;
      RECT 44.860 5.820 45.020 6.490 ;
      RECT 44.955 1.110 45.255 1.410 ;
      RECT 45.045 5.310 45.345 5.610 ;
      RECT 45.210 2.290 45.510 2.590 ;
      RECT 45.280 1.620 45.440 2.290 ;
      RECT 45.300 6.490 45.600 6.790 ;
      RECT 45.370 5.820 45.530 6.490 ;
      RECT 45.465 1.110 45.765 1.410 ;
      RECT 45.555 5.310 45.855 5.610 ;
      RECT 45.720 2.290 46.020 2.590 ;
      RECT 45.790 1.620 45.950 2.290 ;
      RECT 45.810 6.490 46.110 6.790 ;
      RECT 45.880 5.820 46.040 6.490 ;
      RECT 45.975 1.110 46.275 1.410 ;
      RECT 46.065 5.310 46.365 5.610 ;
      RECT 46.230 2.290 46.530 2.590 ;
      RECT 46.300 1.620 46.460 2.290 ;
      RECT 46.320 6.490 46.620 6.790 ;
      RECT 46.390 5.820 46.550 6.490 ;
      RECT 46.485 1.110 46.785 1.410 ;
      RECT 46.575 5.310 46.875 5.610 ;
      RECT 46.740 2.290 47.040 2.590 ;
      RECT 46.810 1.620 46.970 2.290 ;
      RECT 46.830 6.490 47.130 6.790 ;
      RECT 46.900 5.820 47.060 6.490 ;
      RECT 46.995 1.110 47.295 1.410 ;
      RECT 47.085 5.310 47.385 5.610 ;
      RECT 47.250 2.290 47.550 2.590 ;
      RECT 47.320 1.620 47.480 2.290 ;
      RECT 47.340 6.490 47.640 6.790 ;
      RECT 47.410 5.820 47.570 6.490 ;
      RECT 47.505 1.110 47.805 1.410 ;
      RECT 47.595 5.310 47.895 5.610 ;
      RECT 47.760 2.290 48.060 2.590 ;
      RECT 47.830 1.620 47.990 2.290 ;
      RECT 47.850 6.490 48.150 6.790 ;
      RECT 47.920 5.820 48.080 6.490 ;
      RECT 48.015 1.110 48.315 1.410 ;
      RECT 48.105 5.310 48.405 5.610 ;
      RECT 48.270 2.290 48.570 2.590 ;
      RECT 48.340 1.620 48.500 2.290 ;
      RECT 48.360 6.490 48.660 6.790 ;
      RECT 48.430 5.820 48.590 6.490 ;
      RECT 48.525 1.110 48.825 1.410 ;
      RECT 48.615 5.310 48.915 5.610 ;
      RECT 48.780 2.290 49.080 2.590 ;
      RECT 48.850 1.620 49.010 2.290 ;
      RECT 48.870 6.490 49.170 6.790 ;
      RECT 48.940 5.820 49.100 6.490 ;
      RECT 49.035 1.110 49.335 1.410 ;
      RECT 49.125 5.310 49.425 5.610 ;
      RECT 49.290 2.290 49.590 2.590 ;
      RECT 49.360 1.620 49.520 2.290 ;
      RECT 49.380 6.490 49.680 6.790 ;
      RECT 49.450 5.820 49.610 6.490 ;
      RECT 49.545 1.110 49.845 1.410 ;
      RECT 49.635 5.310 49.935 5.610 ;
      RECT 49.800 2.290 50.100 2.590 ;
      RECT 49.870 1.620 50.030 2.290 ;
      RECT 49.890 6.490 50.190 6.790 ;
      RECT 49.960 5.820 50.120 6.490 ;
      RECT 50.055 1.110 50.355 1.410 ;
      RECT 50.145 5.310 50.445 5.610 ;
      RECT 50.310 2.290 50.610 2.590 ;
      RECT 50.380 1.620 50.540 2.290 ;
      RECT 50.400 6.490 50.700 6.790 ;
      RECT 50.470 5.820 50.630 6.490 ;
      RECT 50.565 1.110 50.865 1.410 ;
      RECT 50.655 5.310 50.955 5.610 ;
      RECT 50.820 2.290 51.120 2.590 ;
      RECT 50.890 1.620 51.050 2.290 ;
      RECT 50.910 6.490 51.210 6.790 ;
      RECT 50.980 5.820 51.140 6.490 ;
      RECT 51.075 1.110 51.375 1.410 ;
      RECT 51.165 5.310 51.465 5.610 ;
      RECT 51.330 2.290 51.630 2.590 ;
      RECT 51.400 1.620 51.560 2.290 ;
      RECT 51.420 6.490 51.720 6.790 ;
      RECT 51.490 5.820 51.650 6.490 ;
      RECT 51.585 1.110 51.885 1.410 ;
      RECT 51.675 5.310 51.975 5.610 ;
      RECT 51.840 2.290 52.140 2.590 ;
      RECT 51.910 1.620 52.070 2.290 ;
      RECT 51.930 6.490 52.230 6.790 ;
      RECT 52.000 5.820 52.160 6.490 ;
      RECT 52.095 1.110 52.395 1.410 ;
      RECT 52.185 5.310 52.485 5.610 ;
      RECT 52.350 2.290 52.650 2.590 ;
      RECT 52.420 1.620 52.580 2.290 ;
      RECT 52.440 6.490 52.740 6.790 ;
      RECT 52.510 5.820 52.670 6.490 ;
      RECT 52.605 1.110 52.905 1.410 ;
      RECT 52.695 5.310 52.995 5.610 ;
      RECT 52.860 2.290 53.160 2.590 ;
      RECT 52.930 1.620 53.090 2.290 ;
      RECT 52.950 6.490 53.250 6.790 ;
      RECT 53.020 5.820 53.180 6.490 ;
      RECT 53.115 1.110 53.415 1.410 ;
      RECT 53.205 5.310 53.505 5.610 ;
      RECT 53.370 2.290 53.670 2.590 ;
      RECT 53.440 1.620 53.600 2.290 ;
      RECT 53.460 6.490 53.760 6.790 ;
      RECT 53.530 5.820 53.690 6.490 ;
      RECT 53.625 1.110 53.925 1.410 ;
      RECT 53.880 2.290 54.180 2.590 ;
      RECT 53.950 1.620 54.110 2.290 ;
      RECT 54.135 1.110 54.435 1.410 ;
      RECT 54.390 2.290 54.690 2.590 ;
      RECT 54.460 1.620 54.620 2.290 ;
      RECT 54.645 1.110 54.945 1.410 ;
      RECT 54.900 2.290 55.200 2.590 ;
      RECT 54.970 1.620 55.130 2.290 ;
      RECT 55.155 1.110 55.455 1.410 ;
      RECT 55.410 2.290 55.710 2.590 ;
      RECT 55.480 1.620 55.640 2.290 ;
      RECT 55.665 1.110 55.965 1.410 ;
      RECT 55.920 2.290 56.220 2.590 ;
      RECT 55.990 1.620 56.150 2.290 ;
      RECT 56.175 1.110 56.475 1.410 ;
      RECT 56.430 2.290 56.730 2.590 ;
      RECT 56.500 1.620 56.660 2.290 ;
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
      RECT 2.640 6.320 2.840 10.400 ;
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
      RECT 5.700 6.495 5.900 10.400 ;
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
      RECT 10.460 2.370 10.660 3.090 ;
      RECT 10.550 6.320 10.750 7.040 ;
      RECT 10.805 4.475 11.005 5.605 ;
      RECT 11.060 6.495 11.260 8.545 ;
      RECT 11.315 5.100 11.515 5.820 ;
      RECT 11.570 6.495 11.770 8.125 ;
      RECT 11.620 2.370 11.820 3.090 ;
      RECT 11.825 5.100 12.025 5.820 ;
      RECT 12.080 6.495 12.280 8.545 ;
      RECT 12.335 4.475 12.535 5.605 ;
      RECT 12.590 6.320 12.790 7.040 ;
      RECT 12.750 0.480 12.950 1.200 ;
      RECT 12.845 4.475 13.045 5.605 ;
      RECT 13.100 6.495 13.300 8.545 ;
      RECT 13.355 5.100 13.555 5.820 ;
      RECT 13.520 2.120 13.720 2.840 ;
      RECT 13.610 6.495 13.810 8.125 ;
      RECT 13.775 0.900 13.975 1.620 ;
      RECT 13.865 5.100 14.065 5.820 ;
      RECT 14.030 2.295 14.230 3.085 ;
      RECT 14.120 6.495 14.320 8.545 ;
      RECT 14.285 0.275 14.485 1.405 ;
      RECT 14.375 4.475 14.575 5.605 ;
      RECT 14.540 2.295 14.740 3.505 ;
      RECT 14.630 6.320 14.830 7.040 ;
      RECT 14.795 0.275 14.995 1.405 ;
      RECT 14.885 4.475 15.085 5.605 ;
      RECT 15.050 2.295 15.250 3.085 ;
      RECT 15.140 6.495 15.340 8.545 ;
      RECT 15.305 0.900 15.505 1.620 ;
      RECT 15.395 5.100 15.595 5.820 ;
      RECT 15.560 2.120 15.760 2.840 ;
      RECT 15.650 6.495 15.850 8.125 ;
      RECT 15.815 0.900 16.015 1.620 ;
      RECT 15.905 5.100 16.105 5.820 ;
      RECT 16.070 2.295 16.270 3.085 ;
      RECT 16.160 6.495 16.360 8.545 ;
      RECT 16.325 0.275 16.525 1.405 ;
      RECT 16.415 4.475 16.615 5.605 ;
      RECT 16.580 2.295 16.780 3.505 ;
      RECT 16.670 6.320 16.870 7.040 ;
      RECT 16.835 0.275 17.035 1.405 ;
      RECT 16.925 4.475 17.125 5.605 ;
      RECT 17.090 2.295 17.290 3.085 ;
      RECT 17.180 6.495 17.380 8.545 ;
      RECT 17.345 0.900 17.545 1.620 ;
      RECT 17.435 5.100 17.635 5.820 ;
      RECT 17.600 2.120 17.800 2.840 ;
      RECT 17.690 6.495 17.890 8.125 ;
      RECT 17.855 0.900 18.055 1.620 ;
      RECT 17.945 5.100 18.145 5.820 ;
      RECT 18.110 2.295 18.310 3.085 ;
      RECT 18.200 6.495 18.400 8.545 ;
      RECT 18.365 0.275 18.565 1.405 ;
      RECT 18.455 4.475 18.655 5.605 ;
      RECT 18.620 2.295 18.820 3.505 ;
      RECT 18.710 6.320 18.910 7.040 ;
      RECT 18.875 0.275 19.075 1.405 ;
      RECT 18.965 4.475 19.165 5.605 ;
      RECT 19.130 2.295 19.330 3.085 ;
      RECT 19.220 6.495 19.420 8.545 ;
      RECT 19.385 0.900 19.585 1.620 ;
      RECT 19.475 5.100 19.675 5.820 ;
      RECT 19.640 2.120 19.840 2.840 ;
      RECT 19.730 6.495 19.930 8.125 ;
      RECT 19.895 0.900 20.095 1.620 ;
      RECT 19.985 5.100 20.185 5.820 ;
      RECT 20.150 2.295 20.350 3.085 ;
      RECT 20.240 6.495 20.440 8.545 ;
      RECT 20.405 0.275 20.605 1.405 ;
      RECT 20.495 4.475 20.695 5.605 ;
      RECT 20.660 2.295 20.860 3.505 ;
      RECT 20.750 6.320 20.950 7.040 ;
      RECT 20.915 0.275 21.115 1.405 ;
      RECT 21.005 4.475 21.205 5.605 ;
      RECT 21.170 2.295 21.370 3.085 ;
      RECT 21.260 6.495 21.460 8.545 ;
      RECT 21.425 0.900 21.625 1.620 ;
      RECT 21.515 5.100 21.715 5.820 ;
      RECT 21.680 2.120 21.880 2.840 ;
      RECT 21.770 6.495 21.970 8.125 ;
      RECT 21.935 0.900 22.135 1.620 ;
      RECT 22.025 5.100 22.225 5.820 ;
      RECT 22.190 2.295 22.390 3.085 ;
      RECT 22.280 6.495 22.480 8.545 ;
      RECT 22.445 0.275 22.645 1.405 ;
      RECT 22.535 4.475 22.735 5.605 ;
      RECT 22.700 2.295 22.900 3.505 ;
      RECT 22.790 6.320 22.990 7.040 ;
      RECT 22.955 0.275 23.155 1.405 ;
      RECT 23.210 2.295 23.410 3.085 ;
      RECT 23.465 0.900 23.665 1.620 ;
      RECT 23.720 2.120 23.920 2.840 ;
      RECT 23.975 0.900 24.175 1.620 ;
      RECT 24.230 2.295 24.430 3.085 ;
      RECT 24.485 0.275 24.685 1.405 ;
      RECT 24.740 2.295 24.940 3.505 ;
      RECT 24.995 0.275 25.195 1.405 ;
      RECT 25.250 2.295 25.450 3.085 ;
      RECT 25.505 0.900 25.705 1.620 ;
      RECT 25.760 2.120 25.960 2.840 ;
      RECT 26.540 2.375 26.740 7.285 ;
      RECT 27.020 3.215 27.220 8.545 ;
      RECT 28.460 0.105 28.660 0.360 ;
      RECT 29.420 0.360 29.620 10.980 ;
      RECT 29.900 0.360 30.100 10.980 ;
      RECT 31.320 6.320 31.520 7.040 ;
      RECT 31.575 4.055 31.775 5.605 ;
      RECT 31.830 6.495 32.030 7.285 ;
      RECT 31.900 2.370 32.100 3.090 ;
      RECT 32.085 4.890 32.285 5.610 ;
      RECT 32.340 6.495 32.540 8.125 ;
      RECT 32.595 4.890 32.795 5.610 ;
      RECT 32.850 6.495 33.050 7.285 ;
      RECT 33.060 2.370 33.260 3.090 ;
      RECT 33.105 4.055 33.305 5.605 ;
      RECT 33.360 6.320 33.560 10.400 ;
      RECT 33.615 4.055 33.815 5.605 ;
      RECT 33.870 6.495 34.070 7.285 ;
      RECT 34.125 4.890 34.325 5.610 ;
      RECT 34.220 2.370 34.420 3.090 ;
      RECT 34.380 6.495 34.580 8.125 ;
      RECT 34.635 4.890 34.835 5.610 ;
      RECT 34.890 6.495 35.090 7.285 ;
      RECT 35.145 4.055 35.345 5.605 ;
      RECT 35.380 2.370 35.580 3.090 ;
      RECT 35.400 6.320 35.600 7.040 ;
      RECT 35.655 4.055 35.855 5.605 ;
      RECT 35.910 6.495 36.110 7.285 ;
      RECT 36.165 4.890 36.365 5.610 ;
      RECT 36.420 6.495 36.620 10.400 ;
      RECT 36.540 2.370 36.740 3.090 ;
      RECT 36.675 4.890 36.875 5.610 ;
      RECT 36.930 6.495 37.130 7.285 ;
      RECT 37.185 4.055 37.385 5.605 ;
      RECT 37.440 6.320 37.640 7.040 ;
      RECT 37.695 4.055 37.895 5.605 ;
      RECT 37.700 2.370 37.900 3.090 ;
      RECT 37.950 6.495 38.150 7.285 ;
      RECT 38.205 4.890 38.405 5.610 ;
      RECT 38.460 6.495 38.660 8.125 ;
      RECT 38.715 4.890 38.915 5.610 ;
      RECT 38.860 2.370 39.060 3.090 ;
      RECT 38.970 6.495 39.170 7.285 ;
      RECT 39.225 4.055 39.425 5.605 ;
      RECT 39.480 6.320 39.680 7.040 ;
      RECT 39.735 4.055 39.935 5.605 ;
      RECT 39.990 6.495 40.190 7.285 ;
      RECT 40.020 2.370 40.220 3.090 ;
      RECT 40.245 4.890 40.445 5.610 ;
      RECT 40.500 6.495 40.700 8.125 ;
      RECT 41.180 2.370 41.380 3.090 ;
      RECT 41.270 6.320 41.470 7.040 ;
      RECT 41.525 4.475 41.725 5.605 ;
      RECT 41.780 6.495 41.980 8.545 ;
      RECT 42.035 5.100 42.235 5.820 ;
      RECT 42.290 6.495 42.490 8.125 ;
      RECT 42.340 2.370 42.540 3.090 ;
      RECT 42.545 5.100 42.745 5.820 ;
      RECT 42.800 6.495 43.000 8.545 ;
      RECT 43.055 4.475 43.255 5.605 ;
      RECT 43.310 6.320 43.510 7.040 ;
      RECT 43.470 0.480 43.670 1.200 ;
      RECT 43.565 4.475 43.765 5.605 ;
      RECT 43.820 6.495 44.020 8.545 ;
      RECT 44.075 5.100 44.275 5.820 ;
      RECT 44.240 2.120 44.440 2.840 ;
      RECT 44.330 6.495 44.530 8.125 ;
      RECT 44.495 0.900 44.695 1.620 ;
      RECT 44.585 5.100 44.785 5.820 ;
      RECT 44.750 2.295 44.950 3.085 ;
      RECT 44.840 6.495 45.040 8.545 ;
      RECT 45.005 0.275 45.205 1.405 ;
      RECT 45.095 4.475 45.295 5.605 ;
      RECT 45.260 2.295 45.460 3.505 ;
      RECT 45.350 6.320 45.550 7.040 ;
      RECT 45.515 0.275 45.715 1.405 ;
      RECT 45.605 4.475 45.805 5.605 ;
      RECT 45.770 2.295 45.970 3.085 ;
      RECT 45.860 6.495 46.060 8.545 ;
      RECT 46.025 0.900 46.225 1.620 ;
      RECT 46.115 5.100 46.315 5.820 ;
      RECT 46.280 2.120 46.480 2.840 ;
      RECT 46.370 6.495 46.570 8.125 ;
      RECT 46.535 0.900 46.735 1.620 ;
      RECT 46.625 5.100 46.825 5.820 ;
      RECT 46.790 2.295 46.990 3.085 ;
      RECT 46.880 6.495 47.080 8.545 ;
      RECT 47.045 0.275 47.245 1.405 ;
      RECT 47.135 4.475 47.335 5.605 ;
      RECT 47.300 2.295 47.500 3.505 ;
      RECT 47.390 6.320 47.590 7.040 ;
      RECT 47.555 0.275 47.755 1.405 ;
      RECT 47.645 4.475 47.845 5.605 ;
      RECT 47.810 2.295 48.010 3.085 ;
      RECT 47.900 6.495 48.100 8.545 ;
      RECT 48.065 0.900 48.265 1.620 ;
      RECT 48.155 5.100 48.355 5.820 ;
      RECT 48.320 2.120 48.520 2.840 ;
      RECT 48.410 6.495 48.610 8.125 ;
      RECT 48.575 0.900 48.775 1.620 ;
      RECT 48.665 5.100 48.865 5.820 ;
      RECT 48.830 2.295 49.030 3.085 ;
      RECT 48.920 6.495 49.120 8.545 ;
      RECT 49.085 0.275 49.285 1.405 ;
      RECT 49.175 4.475 49.375 5.605 ;
      RECT 49.340 2.295 49.540 3.505 ;
      RECT 49.430 6.320 49.630 7.040 ;
      RECT 49.595 0.275 49.795 1.405 ;
      RECT 49.685 4.475 49.885 5.605 ;
      RECT 49.850 2.295 50.050 3.085 ;
      RECT 49.940 6.495 50.140 8.545 ;
      RECT 50.105 0.900 50.305 1.620 ;
      RECT 50.195 5.100 50.395 5.820 ;
      RECT 50.360 2.120 50.560 2.840 ;
      RECT 50.450 6.495 50.650 8.125 ;
      RECT 50.615 0.900 50.815 1.620 ;
      RECT 50.705 5.100 50.905 5.820 ;
      RECT 50.870 2.295 51.070 3.085 ;
      RECT 50.960 6.495 51.160 8.545 ;
      RECT 51.125 0.275 51.325 1.405 ;
      RECT 51.215 4.475 51.415 5.605 ;
      RECT 51.380 2.295 51.580 3.505 ;
      RECT 51.470 6.320 51.670 7.040 ;
      RECT 51.635 0.275 51.835 1.405 ;
      RECT 51.725 4.475 51.925 5.605 ;
      RECT 51.890 2.295 52.090 3.085 ;
      RECT 51.980 6.495 52.180 8.545 ;
      RECT 52.145 0.900 52.345 1.620 ;
      RECT 52.235 5.100 52.435 5.820 ;
      RECT 52.400 2.120 52.600 2.840 ;
      RECT 52.490 6.495 52.690 8.125 ;
      RECT 52.655 0.900 52.855 1.620 ;
      RECT 52.745 5.100 52.945 5.820 ;
      RECT 52.910 2.295 53.110 3.085 ;
      RECT 53.000 6.495 53.200 8.545 ;
      RECT 53.165 0.275 53.365 1.405 ;
      RECT 53.255 4.475 53.455 5.605 ;
      RECT 53.420 2.295 53.620 3.505 ;
      RECT 53.510 6.320 53.710 7.040 ;
      RECT 53.675 0.275 53.875 1.405 ;
      RECT 53.930 2.295 54.130 3.085 ;
      RECT 54.185 0.900 54.385 1.620 ;
      RECT 54.440 2.120 54.640 2.840 ;
      RECT 54.695 0.900 54.895 1.620 ;
      RECT 54.950 2.295 55.150 3.085 ;
      RECT 55.205 0.275 55.405 1.405 ;
      RECT 55.460 2.295 55.660 3.505 ;
      RECT 55.715 0.275 55.915 1.405 ;
      RECT 55.970 2.295 56.170 3.085 ;
      RECT 56.225 0.900 56.425 1.620 ;
      RECT 56.480 2.120 56.680 2.840 ;
      RECT 57.260 2.375 57.460 7.285 ;
      RECT 57.740 3.215 57.940 8.545 ;
      RECT 58.220 0.360 58.420 10.980 ;
      RECT 58.700 0.360 58.900 10.980 ;
      RECT 59.180 0.105 59.380 10.980 ;
      RECT 59.660 0.360 59.860 10.980 ;
    LAYER Metal3 ;
      RECT 0.340 6.620 30.360 6.820 ;
      RECT 0.595 4.100 29.880 4.300 ;
      RECT 0.850 7.040 27.000 7.240 ;
      RECT 0.920 2.840 25.710 3.040 ;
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

END LIBRARY
