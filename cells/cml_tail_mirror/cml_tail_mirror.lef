VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_tail_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_tail_mirror 0 0 ;
  SIZE 36.000 BY 11.340 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 35.180 0.360 35.380 10.980 ;
    END
  END IREF
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 36.000 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 36.000 4.000 ;
        RECT 0.000 11.120 36.000 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 36.000 0.220 ;
        RECT 0.000 7.340 36.000 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.220 35.865 0.310 ;
      RECT 0.390 0.310 0.550 2.600 ;
      RECT 1.770 0.310 1.930 2.600 ;
      RECT 3.150 0.310 3.310 2.600 ;
      RECT 4.530 0.310 4.690 2.600 ;
      RECT 5.910 0.310 6.070 2.600 ;
      RECT 7.290 0.310 7.450 2.600 ;
      RECT 8.670 0.310 8.830 2.600 ;
      RECT 10.050 0.310 10.210 2.600 ;
      RECT 11.430 0.310 11.590 2.600 ;
      RECT 12.810 0.310 12.970 2.600 ;
      RECT 14.190 0.310 14.350 2.600 ;
      RECT 14.670 0.690 14.970 0.990 ;
      RECT 15.510 0.310 15.670 3.020 ;
      RECT 16.020 2.790 16.320 3.090 ;
      RECT 16.090 1.700 16.250 2.790 ;
      RECT 16.670 0.310 16.830 3.020 ;
      RECT 17.180 2.790 17.480 3.090 ;
      RECT 17.250 1.700 17.410 2.790 ;
      RECT 17.830 0.310 17.990 3.020 ;
      RECT 18.340 2.790 18.640 3.090 ;
      RECT 18.410 1.700 18.570 2.790 ;
      RECT 18.990 0.310 19.150 3.020 ;
      RECT 19.500 2.790 19.800 3.090 ;
      RECT 19.570 1.700 19.730 2.790 ;
      RECT 20.150 0.310 20.310 3.020 ;
      RECT 20.660 2.790 20.960 3.090 ;
      RECT 20.730 1.700 20.890 2.790 ;
      RECT 21.310 0.310 21.470 3.020 ;
      RECT 21.820 2.790 22.120 3.090 ;
      RECT 21.890 1.700 22.050 2.790 ;
      RECT 22.470 0.310 22.630 3.020 ;
      RECT 22.980 2.790 23.280 3.090 ;
      RECT 23.050 1.700 23.210 2.790 ;
      RECT 23.630 0.310 23.790 3.020 ;
      RECT 24.140 2.790 24.440 3.090 ;
      RECT 24.210 1.700 24.370 2.790 ;
      RECT 24.790 0.310 24.950 3.020 ;
      RECT 25.300 2.790 25.600 3.090 ;
      RECT 25.370 1.700 25.530 2.790 ;
      RECT 25.950 0.310 26.110 3.020 ;
      RECT 26.460 2.790 26.760 3.090 ;
      RECT 26.530 1.700 26.690 2.790 ;
      RECT 27.110 0.310 27.270 3.020 ;
      RECT 27.590 1.110 27.890 1.410 ;
      RECT 28.580 8.000 30.200 8.300 ;
      RECT 28.580 10.235 28.880 10.535 ;
      RECT 29.900 10.235 31.520 10.535 ;
      RECT 31.220 8.000 32.840 8.300 ;
      RECT 32.540 10.235 34.160 10.535 ;
      RECT 33.860 8.000 34.160 8.300 ;
    LAYER Metal2 ;
      RECT 14.720 0.480 14.920 1.200 ;
      RECT 16.070 2.580 16.270 3.300 ;
      RECT 17.230 2.580 17.430 3.300 ;
      RECT 18.390 2.580 18.590 3.300 ;
      RECT 19.550 2.580 19.750 3.300 ;
      RECT 20.710 2.580 20.910 3.300 ;
      RECT 21.870 2.580 22.070 3.300 ;
      RECT 23.030 2.580 23.230 3.300 ;
      RECT 24.190 2.580 24.390 3.300 ;
      RECT 25.350 2.580 25.550 3.300 ;
      RECT 26.510 2.580 26.710 3.300 ;
      RECT 27.640 0.900 27.840 1.620 ;
      RECT 28.630 2.795 28.830 10.530 ;
      RECT 33.910 0.695 34.110 8.295 ;
    LAYER Metal3 ;
      RECT 15.810 2.840 35.640 3.040 ;
      RECT 27.380 1.160 35.640 1.360 ;
  END
END cml_tail_mirror

END LIBRARY
