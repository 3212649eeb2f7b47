VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bias_replica
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias_replica 0 0 ;
  SIZE 48.960 BY 11.340 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 47.660 0.360 47.860 10.980 ;
    END
  END IREF
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 47.180 0.360 47.380 10.980 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 48.960 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 48.960 4.000 ;
        RECT 0.000 11.120 48.960 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 48.960 0.220 ;
        RECT 0.000 7.340 48.960 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.220 48.870 0.310 ;
      RECT 0.320 5.650 0.620 5.950 ;
      RECT 0.390 0.310 0.550 2.600 ;
      RECT 0.390 4.980 0.550 5.650 ;
      RECT 0.575 4.000 4.445 4.770 ;
      RECT 0.830 5.650 1.130 5.950 ;
      RECT 0.900 2.370 1.200 2.670 ;
      RECT 0.900 4.980 1.060 5.650 ;
      RECT 0.970 1.280 1.130 2.370 ;
      RECT 1.340 5.650 1.640 5.950 ;
      RECT 1.340 8.000 2.960 8.300 ;
      RECT 1.340 9.790 1.640 10.090 ;
      RECT 1.410 4.980 1.570 5.650 ;
      RECT 1.550 0.310 1.710 2.600 ;
      RECT 1.850 5.650 2.150 5.950 ;
      RECT 1.920 4.980 2.080 5.650 ;
      RECT 2.060 2.370 2.360 2.670 ;
      RECT 2.130 1.280 2.290 2.370 ;
      RECT 2.360 5.650 2.660 5.950 ;
      RECT 2.430 4.980 2.590 5.650 ;
      RECT 2.660 9.790 4.280 10.090 ;
      RECT 2.710 0.310 2.870 2.600 ;
      RECT 2.870 5.650 3.170 5.950 ;
      RECT 2.940 4.980 3.100 5.650 ;
      RECT 3.220 2.370 3.520 2.670 ;
      RECT 3.290 1.280 3.450 2.370 ;
      RECT 3.380 5.650 3.680 5.950 ;
      RECT 3.450 4.980 3.610 5.650 ;
      RECT 3.870 0.310 4.030 2.600 ;
      RECT 3.890 5.650 4.190 5.950 ;
      RECT 3.960 4.980 4.120 5.650 ;
      RECT 3.980 8.000 5.600 8.300 ;
      RECT 4.380 2.370 4.680 2.670 ;
      RECT 4.400 5.650 4.700 5.950 ;
      RECT 4.450 1.280 4.610 2.370 ;
      RECT 4.470 4.980 4.630 5.650 ;
      RECT 5.030 0.310 5.190 2.600 ;
      RECT 5.300 9.790 5.600 11.120 ;
      RECT 5.540 2.370 5.840 2.670 ;
      RECT 5.610 1.280 5.770 2.370 ;
      RECT 6.190 0.310 6.350 2.600 ;
      RECT 6.700 2.370 7.000 2.670 ;
      RECT 6.770 1.280 6.930 2.370 ;
      RECT 7.350 0.310 7.510 2.600 ;
      RECT 7.860 2.370 8.160 2.670 ;
      RECT 7.930 1.280 8.090 2.370 ;
      RECT 8.510 0.310 8.670 2.600 ;
      RECT 9.020 2.370 9.320 2.670 ;
      RECT 9.090 1.280 9.250 2.370 ;
      RECT 9.670 0.310 9.830 2.600 ;
      RECT 10.180 2.370 10.480 2.670 ;
      RECT 10.250 1.280 10.410 2.370 ;
      RECT 10.830 0.310 10.990 2.600 ;
      RECT 11.340 2.370 11.640 2.670 ;
      RECT 11.410 1.280 11.570 2.370 ;
      RECT 11.990 0.310 12.150 2.600 ;
      RECT 12.470 0.690 12.770 0.990 ;
      RECT 13.310 0.310 13.470 3.020 ;
      RECT 13.310 4.000 15.790 4.770 ;
      RECT 13.310 4.770 13.470 6.380 ;
      RECT 13.820 2.790 14.120 3.090 ;
      RECT 13.820 6.150 14.120 6.450 ;
      RECT 13.890 1.700 14.050 2.790 ;
      RECT 13.890 5.060 14.050 6.150 ;
      RECT 14.470 0.310 14.630 3.020 ;
      RECT 14.470 4.770 14.630 6.380 ;
      RECT 14.980 2.790 15.280 3.090 ;
      RECT 14.980 6.150 15.280 6.450 ;
      RECT 15.050 1.700 15.210 2.790 ;
      RECT 15.050 5.060 15.210 6.150 ;
      RECT 15.630 0.310 15.790 3.020 ;
      RECT 15.630 4.770 15.790 6.380 ;
      RECT 16.140 2.790 16.440 3.090 ;
      RECT 16.210 1.700 16.370 2.790 ;
      RECT 16.330 6.150 16.630 6.450 ;
      RECT 16.400 5.060 16.560 6.150 ;
      RECT 16.670 4.470 16.970 4.770 ;
      RECT 16.790 0.310 16.950 3.020 ;
      RECT 17.010 6.150 17.310 6.450 ;
      RECT 17.010 8.000 18.630 8.300 ;
      RECT 17.010 10.460 17.310 10.760 ;
      RECT 17.080 5.060 17.240 6.150 ;
      RECT 17.300 2.790 17.600 3.090 ;
      RECT 17.350 4.470 17.650 4.770 ;
      RECT 17.370 1.700 17.530 2.790 ;
      RECT 17.690 6.150 17.990 6.450 ;
      RECT 17.760 5.060 17.920 6.150 ;
      RECT 17.950 0.310 18.110 3.020 ;
      RECT 18.030 4.470 18.330 4.770 ;
      RECT 18.330 10.460 19.950 10.760 ;
      RECT 18.370 6.150 18.670 6.450 ;
      RECT 18.440 5.060 18.600 6.150 ;
      RECT 18.460 2.790 18.760 3.090 ;
      RECT 18.530 1.700 18.690 2.790 ;
      RECT 18.710 4.470 19.010 4.770 ;
      RECT 19.050 6.150 19.350 6.450 ;
      RECT 19.110 0.310 19.270 3.020 ;
      RECT 19.120 5.060 19.280 6.150 ;
      RECT 19.390 4.470 19.690 4.770 ;
      RECT 19.620 2.790 19.920 3.090 ;
      RECT 19.650 7.780 19.950 8.300 ;
      RECT 19.690 1.700 19.850 2.790 ;
      RECT 19.730 6.150 20.030 6.450 ;
      RECT 19.800 5.060 19.960 6.150 ;
      RECT 20.070 4.470 20.370 4.770 ;
      RECT 20.270 0.310 20.430 3.020 ;
      RECT 20.410 6.150 20.710 6.450 ;
      RECT 20.480 5.060 20.640 6.150 ;
      RECT 20.750 4.470 21.050 4.770 ;
      RECT 20.780 2.790 21.080 3.090 ;
      RECT 20.850 1.700 21.010 2.790 ;
      RECT 21.090 6.150 21.390 6.450 ;
      RECT 21.160 5.060 21.320 6.150 ;
      RECT 21.430 0.310 21.590 3.020 ;
      RECT 21.430 4.470 21.730 4.770 ;
      RECT 21.770 6.150 22.070 6.450 ;
      RECT 21.840 5.060 22.000 6.150 ;
      RECT 21.940 2.790 22.240 3.090 ;
      RECT 22.010 1.700 22.170 2.790 ;
      RECT 22.010 8.000 23.630 8.300 ;
      RECT 22.010 10.460 22.310 11.120 ;
      RECT 22.110 4.470 22.410 4.770 ;
      RECT 22.450 6.150 22.750 6.450 ;
      RECT 22.520 5.060 22.680 6.150 ;
      RECT 22.590 0.310 22.750 3.020 ;
      RECT 22.790 4.470 23.090 4.770 ;
      RECT 23.100 2.790 23.400 3.090 ;
      RECT 23.130 6.150 23.430 6.450 ;
      RECT 23.170 1.700 23.330 2.790 ;
      RECT 23.200 5.060 23.360 6.150 ;
      RECT 23.330 10.460 24.950 10.760 ;
      RECT 23.470 4.470 23.770 4.770 ;
      RECT 23.750 0.310 23.910 3.020 ;
      RECT 23.810 6.150 24.110 6.450 ;
      RECT 23.880 5.060 24.040 6.150 ;
      RECT 24.150 4.470 24.450 4.770 ;
      RECT 24.260 2.790 24.560 3.090 ;
      RECT 24.330 1.700 24.490 2.790 ;
      RECT 24.490 6.150 24.790 6.450 ;
      RECT 24.560 5.060 24.720 6.150 ;
      RECT 24.650 8.000 26.270 8.300 ;
      RECT 24.830 4.470 25.130 4.770 ;
      RECT 24.910 0.310 25.070 3.020 ;
      RECT 25.170 6.150 25.470 6.450 ;
      RECT 25.240 5.060 25.400 6.150 ;
      RECT 25.420 2.790 25.720 3.090 ;
      RECT 25.490 1.700 25.650 2.790 ;
      RECT 25.510 4.470 25.810 4.770 ;
      RECT 25.850 6.150 26.150 6.450 ;
      RECT 25.920 5.060 26.080 6.150 ;
      RECT 25.970 10.460 27.590 10.760 ;
      RECT 26.070 0.310 26.230 3.020 ;
      RECT 26.190 4.470 26.490 4.770 ;
      RECT 26.530 6.150 26.830 6.450 ;
      RECT 26.580 2.790 26.880 3.090 ;
      RECT 26.600 5.060 26.760 6.150 ;
      RECT 26.650 1.700 26.810 2.790 ;
      RECT 26.870 4.470 27.170 4.770 ;
      RECT 27.210 6.150 27.510 6.450 ;
      RECT 27.230 0.310 27.390 3.020 ;
      RECT 27.280 5.060 27.440 6.150 ;
      RECT 27.290 8.000 28.910 8.300 ;
      RECT 27.550 4.470 27.850 4.770 ;
      RECT 27.740 2.790 28.040 3.090 ;
      RECT 27.810 1.700 27.970 2.790 ;
      RECT 27.890 6.150 28.190 6.450 ;
      RECT 27.960 5.060 28.120 6.150 ;
      RECT 28.230 4.470 28.530 4.770 ;
      RECT 28.390 0.310 28.550 3.020 ;
      RECT 28.570 6.150 28.870 6.450 ;
      RECT 28.610 10.460 30.230 10.760 ;
      RECT 28.640 5.060 28.800 6.150 ;
      RECT 28.870 1.110 29.170 1.410 ;
      RECT 28.910 4.470 29.210 4.770 ;
      RECT 29.250 6.150 29.550 6.450 ;
      RECT 29.320 5.060 29.480 6.150 ;
      RECT 29.590 4.470 29.890 4.770 ;
      RECT 29.710 0.310 29.870 3.330 ;
      RECT 29.930 6.150 30.230 6.450 ;
      RECT 29.930 8.000 31.550 8.300 ;
      RECT 30.000 5.060 30.160 6.150 ;
      RECT 30.270 4.470 30.570 4.770 ;
      RECT 30.610 6.150 30.910 6.450 ;
      RECT 30.680 5.060 30.840 6.150 ;
      RECT 30.950 4.470 31.250 4.770 ;
      RECT 31.250 10.460 32.870 10.760 ;
      RECT 31.290 6.150 31.590 6.450 ;
      RECT 31.360 5.060 31.520 6.150 ;
      RECT 31.630 4.470 31.930 4.770 ;
      RECT 31.970 6.150 32.270 6.450 ;
      RECT 32.040 5.060 32.200 6.150 ;
      RECT 32.090 0.310 32.250 3.330 ;
      RECT 32.310 4.470 32.610 4.770 ;
      RECT 32.570 8.000 32.870 8.300 ;
      RECT 32.650 6.150 32.950 6.450 ;
      RECT 32.720 5.060 32.880 6.150 ;
      RECT 33.420 6.150 33.720 6.450 ;
      RECT 33.490 5.060 33.650 6.150 ;
      RECT 33.540 7.780 33.700 10.860 ;
      RECT 33.760 4.470 34.060 4.770 ;
      RECT 34.100 6.150 34.400 6.450 ;
      RECT 34.170 5.060 34.330 6.150 ;
      RECT 34.440 4.470 34.740 4.770 ;
      RECT 34.470 0.310 34.630 3.330 ;
      RECT 34.780 6.150 35.080 6.450 ;
      RECT 34.850 5.060 35.010 6.150 ;
      RECT 35.920 7.780 36.080 10.860 ;
      RECT 36.850 0.310 37.010 3.330 ;
      RECT 38.300 7.780 38.460 10.860 ;
      RECT 39.230 0.310 39.390 3.330 ;
      RECT 40.680 7.780 40.840 10.860 ;
      RECT 41.610 0.310 41.770 3.330 ;
      RECT 43.060 7.780 43.220 10.860 ;
      RECT 43.540 8.250 43.840 8.550 ;
      RECT 43.990 0.310 44.150 3.330 ;
      RECT 44.440 8.000 44.740 8.300 ;
      RECT 44.440 10.460 44.740 10.760 ;
      RECT 44.470 1.530 44.770 1.830 ;
      RECT 48.090 10.940 48.390 11.120 ;
      RECT 48.570 0.310 48.870 0.400 ;
    LAYER Metal2 ;
      RECT 0.370 5.655 0.570 6.445 ;
      RECT 0.880 5.655 1.080 6.865 ;
      RECT 0.950 2.160 1.150 2.880 ;
      RECT 1.390 5.655 1.590 10.085 ;
      RECT 1.900 5.655 2.100 6.865 ;
      RECT 2.110 2.160 2.310 2.880 ;
      RECT 2.410 5.655 2.610 6.445 ;
      RECT 2.920 5.655 3.120 6.865 ;
      RECT 3.270 2.160 3.470 2.880 ;
      RECT 3.430 5.655 3.630 6.445 ;
      RECT 3.940 2.375 4.140 6.865 ;
      RECT 4.430 2.160 4.630 2.880 ;
      RECT 4.450 4.055 4.650 6.445 ;
      RECT 5.590 2.160 5.790 2.880 ;
      RECT 6.750 2.160 6.950 2.880 ;
      RECT 7.910 2.160 8.110 2.880 ;
      RECT 9.070 2.160 9.270 2.880 ;
      RECT 10.230 2.160 10.430 2.880 ;
      RECT 11.390 2.160 11.590 2.880 ;
      RECT 12.520 0.480 12.720 1.200 ;
      RECT 13.870 2.580 14.070 7.285 ;
      RECT 15.030 2.580 15.230 3.300 ;
      RECT 15.030 6.155 15.230 7.285 ;
      RECT 16.190 2.790 16.390 3.510 ;
      RECT 16.380 5.940 16.580 6.660 ;
      RECT 16.720 4.050 16.920 4.770 ;
      RECT 17.060 6.150 17.260 10.755 ;
      RECT 17.350 2.580 17.550 3.300 ;
      RECT 17.400 4.260 17.600 4.980 ;
      RECT 17.740 6.155 17.940 7.285 ;
      RECT 18.080 4.260 18.280 4.980 ;
      RECT 18.420 6.150 18.620 6.870 ;
      RECT 18.510 2.580 18.710 3.300 ;
      RECT 18.760 4.050 18.960 4.770 ;
      RECT 19.100 5.940 19.300 6.660 ;
      RECT 19.440 4.050 19.640 4.770 ;
      RECT 19.670 2.580 19.870 3.300 ;
      RECT 19.780 6.150 19.980 6.870 ;
      RECT 20.120 4.260 20.320 4.980 ;
      RECT 20.460 6.155 20.660 7.285 ;
      RECT 20.800 4.260 21.000 4.980 ;
      RECT 20.830 2.580 21.030 3.300 ;
      RECT 21.140 6.150 21.340 6.870 ;
      RECT 21.480 4.050 21.680 4.770 ;
      RECT 21.820 5.940 22.020 6.660 ;
      RECT 21.990 2.580 22.190 3.300 ;
      RECT 22.160 4.050 22.360 4.770 ;
      RECT 22.500 6.150 22.700 6.870 ;
      RECT 22.840 4.260 23.040 4.980 ;
      RECT 23.150 2.580 23.350 3.300 ;
      RECT 23.180 6.155 23.380 7.285 ;
      RECT 23.520 4.260 23.720 4.980 ;
      RECT 23.860 6.150 24.060 6.870 ;
      RECT 24.200 4.050 24.400 4.770 ;
      RECT 24.310 2.580 24.510 3.300 ;
      RECT 24.540 5.940 24.740 6.660 ;
      RECT 24.880 4.050 25.080 4.770 ;
      RECT 25.220 6.150 25.420 6.870 ;
      RECT 25.470 2.580 25.670 3.300 ;
      RECT 25.560 4.260 25.760 4.980 ;
      RECT 25.900 6.155 26.100 7.285 ;
      RECT 26.240 4.260 26.440 4.980 ;
      RECT 26.580 6.150 26.780 6.870 ;
      RECT 26.630 2.580 26.830 3.300 ;
      RECT 26.920 4.050 27.120 4.770 ;
      RECT 27.260 5.940 27.460 6.660 ;
      RECT 27.600 4.050 27.800 4.770 ;
      RECT 27.790 2.580 27.990 3.300 ;
      RECT 27.940 6.150 28.140 6.870 ;
      RECT 28.280 4.260 28.480 4.980 ;
      RECT 28.620 6.155 28.820 7.285 ;
      RECT 28.920 0.900 29.120 1.620 ;
      RECT 28.960 4.260 29.160 4.980 ;
      RECT 29.300 6.150 29.500 6.870 ;
      RECT 29.640 4.050 29.840 4.770 ;
      RECT 29.980 5.940 30.180 8.295 ;
      RECT 30.320 4.050 30.520 4.770 ;
      RECT 30.660 6.150 30.860 6.870 ;
      RECT 31.000 4.260 31.200 4.980 ;
      RECT 31.340 6.155 31.540 7.285 ;
      RECT 31.680 4.260 31.880 4.980 ;
      RECT 32.020 6.150 32.220 6.870 ;
      RECT 32.360 4.050 32.560 4.770 ;
      RECT 32.620 7.915 32.820 8.635 ;
      RECT 32.700 5.940 32.900 6.660 ;
      RECT 33.470 6.155 33.670 7.285 ;
      RECT 33.810 4.050 34.010 4.770 ;
      RECT 34.150 6.150 34.350 6.870 ;
      RECT 34.490 4.050 34.690 4.770 ;
      RECT 34.830 6.155 35.030 7.285 ;
      RECT 43.590 8.040 43.790 8.760 ;
      RECT 44.490 8.005 44.690 8.965 ;
      RECT 44.490 10.195 44.690 10.915 ;
      RECT 44.520 1.320 44.720 2.040 ;
      RECT 45.740 1.115 45.940 6.865 ;
      RECT 46.220 4.055 46.420 6.445 ;
      RECT 46.700 1.535 46.900 8.545 ;
      RECT 48.140 3.635 48.340 11.235 ;
      RECT 48.620 0.105 48.820 7.705 ;
    LAYER Metal3 ;
      RECT 0.110 6.200 4.910 6.400 ;
      RECT 0.620 6.620 4.400 6.820 ;
      RECT 0.690 2.420 11.850 2.620 ;
      RECT 4.190 4.100 32.820 4.300 ;
      RECT 13.610 2.840 15.490 3.040 ;
      RECT 13.610 4.520 32.140 4.720 ;
      RECT 13.610 7.040 15.490 7.240 ;
      RECT 15.930 3.260 46.200 3.460 ;
      RECT 16.120 6.200 46.680 6.400 ;
      RECT 16.800 6.620 32.480 6.820 ;
      RECT 17.090 2.840 48.120 3.040 ;
      RECT 17.480 7.040 48.600 7.240 ;
      RECT 28.660 1.160 46.200 1.360 ;
      RECT 32.360 8.300 47.160 8.500 ;
      RECT 33.550 4.100 46.680 4.300 ;
      RECT 33.890 6.620 46.200 6.820 ;
      RECT 44.230 8.720 47.640 8.920 ;
      RECT 44.230 10.400 48.120 10.600 ;
      RECT 44.260 1.580 47.160 1.780 ;
  END
END cml_bias_replica

END LIBRARY
