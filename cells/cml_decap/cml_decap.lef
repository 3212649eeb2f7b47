VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_decap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_decap 0 0 ;
  SIZE 14.880 BY 11.340 ;
  SYMMETRY X Y ;
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 14.880 0.940 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.880 4.000 ;
        RECT 0.000 11.120 14.880 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.880 0.220 ;
        RECT 0.000 7.340 14.880 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.135 0.220 14.745 0.310 ;
      RECT 0.325 0.310 0.615 0.395 ;
      RECT 0.390 0.395 0.550 3.160 ;
      RECT 0.390 7.780 0.550 10.700 ;
      RECT 1.015 10.945 1.305 10.970 ;
      RECT 1.015 10.970 13.710 11.120 ;
      RECT 1.030 3.410 13.710 3.560 ;
      RECT 1.770 0.310 1.930 3.160 ;
      RECT 1.770 7.780 1.930 10.700 ;
      RECT 3.150 0.310 3.310 3.160 ;
      RECT 3.150 7.780 3.310 10.700 ;
      RECT 4.530 0.310 4.690 3.160 ;
      RECT 4.530 7.780 4.690 10.700 ;
      RECT 5.910 0.310 6.070 3.160 ;
      RECT 5.910 7.780 6.070 10.700 ;
      RECT 7.290 0.310 7.450 3.160 ;
      RECT 7.290 7.780 7.450 10.700 ;
      RECT 8.670 0.310 8.830 3.160 ;
      RECT 8.670 7.780 8.830 10.700 ;
      RECT 10.050 0.310 10.210 3.160 ;
      RECT 10.050 7.780 10.210 10.700 ;
      RECT 11.430 0.310 11.590 3.160 ;
      RECT 11.430 7.780 11.590 10.700 ;
      RECT 12.810 0.310 12.970 3.160 ;
      RECT 12.810 7.780 12.970 10.700 ;
      RECT 14.190 0.310 14.350 3.160 ;
      RECT 14.190 7.780 14.350 10.700 ;
    LAYER Metal2 ;
      RECT 0.370 0.105 0.570 7.705 ;
      RECT 1.060 3.635 1.260 11.235 ;
  END
END cml_decap

END LIBRARY
