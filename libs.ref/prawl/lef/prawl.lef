VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE PRAWLSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END PRAWLSite

MACRO AOI21_1
  CLASS CORE ;
  FOREIGN AOI21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.308000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 2.230 1.040 4.490 ;
        RECT 0.830 1.970 1.090 2.230 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.308000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 4.700 2.050 4.750 ;
        RECT 1.790 4.540 2.480 4.700 ;
        RECT 1.790 4.490 2.050 4.540 ;
        RECT 1.790 2.180 2.050 2.230 ;
        RECT 2.320 2.180 2.480 4.540 ;
        RECT 1.790 2.020 2.480 2.180 ;
        RECT 1.790 1.970 2.050 2.020 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.069500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.750 4.490 3.010 4.750 ;
        RECT 2.800 2.230 2.960 4.490 ;
        RECT 2.750 1.970 3.010 2.230 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 3.920 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 3.760 4.910 3.920 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 2.320 0.150 2.480 1.810 ;
        RECT 3.760 0.150 3.920 1.810 ;
        RECT -0.080 -0.150 3.920 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.454650 ;
    PORT
      LAYER Metal1 ;
        RECT 3.240 6.380 3.400 6.430 ;
        RECT 3.240 4.910 3.440 6.380 ;
        RECT 3.280 1.810 3.440 4.910 ;
        RECT 0.440 1.760 0.600 1.810 ;
        RECT 0.400 1.340 0.600 1.760 ;
        RECT 3.240 1.550 3.440 1.810 ;
        RECT 1.770 1.340 2.070 1.410 ;
        RECT 0.400 1.180 2.070 1.340 ;
        RECT 0.400 0.760 0.600 1.180 ;
        RECT 1.770 1.110 2.070 1.180 ;
        RECT 2.730 1.340 3.030 1.410 ;
        RECT 3.280 1.340 3.440 1.550 ;
        RECT 2.730 1.180 3.440 1.340 ;
        RECT 2.730 1.110 3.030 1.180 ;
        RECT 0.440 0.710 0.600 0.760 ;
      LAYER Metal2 ;
        RECT 1.820 1.360 2.020 1.410 ;
        RECT 2.780 1.360 2.980 1.410 ;
        RECT 1.820 1.160 2.980 1.360 ;
        RECT 1.820 1.110 2.020 1.160 ;
        RECT 2.780 1.110 2.980 1.160 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 0.440 6.380 0.600 6.430 ;
        RECT 0.400 5.540 0.600 6.380 ;
        RECT 0.810 5.540 1.110 5.610 ;
        RECT 0.400 5.380 1.110 5.540 ;
        RECT 0.400 4.960 0.600 5.380 ;
        RECT 0.810 5.310 1.110 5.380 ;
        RECT 1.770 5.540 2.070 5.610 ;
        RECT 2.320 5.540 2.480 6.430 ;
        RECT 1.770 5.380 2.480 5.540 ;
        RECT 1.770 5.310 2.070 5.380 ;
        RECT 0.440 4.910 0.600 4.960 ;
        RECT 2.320 4.910 2.480 5.380 ;
      LAYER Metal2 ;
        RECT 0.860 5.560 1.060 5.610 ;
        RECT 1.820 5.560 2.020 5.610 ;
        RECT 0.860 5.360 2.020 5.560 ;
        RECT 0.860 5.310 1.060 5.360 ;
        RECT 1.820 5.310 2.020 5.360 ;
  END
END AOI21_1

MACRO BUF_2
  CLASS CORE ;
  FOREIGN BUF_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.536000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.700 1.090 4.750 ;
        RECT 0.830 4.540 1.520 4.700 ;
        RECT 0.830 4.490 1.090 4.540 ;
        RECT 1.360 4.350 1.520 4.540 ;
        RECT 1.290 4.050 1.590 4.350 ;
        RECT 1.290 3.210 1.590 3.510 ;
        RECT 0.830 2.180 1.090 2.230 ;
        RECT 1.360 2.180 1.520 3.210 ;
        RECT 0.830 2.020 1.520 2.180 ;
        RECT 0.830 1.970 1.090 2.020 ;
      LAYER Metal2 ;
        RECT 1.340 3.210 1.540 4.350 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 3.920 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 3.240 4.910 3.400 7.410 ;
        RECT 3.760 4.910 3.920 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 3.240 0.150 3.400 1.810 ;
        RECT 3.760 0.150 3.920 1.810 ;
        RECT -0.080 -0.150 3.920 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.908900 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 1.550 2.480 5.590 ;
    END
  END X
  OBS
      LAYER Metal1 ;
        RECT 0.440 5.120 0.600 5.170 ;
        RECT 0.400 4.910 0.600 5.120 ;
        RECT 0.400 3.860 0.560 4.910 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 2.750 4.490 3.010 4.750 ;
        RECT 1.840 3.860 2.000 4.490 ;
        RECT 0.400 3.700 2.000 3.860 ;
        RECT 0.400 1.810 0.560 3.700 ;
        RECT 1.840 2.230 2.000 3.700 ;
        RECT 2.800 2.230 2.960 4.490 ;
        RECT 1.790 1.970 2.050 2.230 ;
        RECT 2.750 1.970 3.010 2.230 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 1.840 1.340 2.000 1.970 ;
        RECT 2.800 1.340 2.960 1.970 ;
        RECT 1.840 1.180 2.960 1.340 ;
  END
END BUF_2

MACRO CLKBUF_4
  CLASS CORE ;
  FOREIGN CLKBUF_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.721000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 3.440 1.040 4.490 ;
        RECT 5.610 4.470 5.910 4.770 ;
        RECT 5.610 3.630 5.910 3.930 ;
        RECT 0.880 3.280 3.920 3.440 ;
        RECT 0.880 2.230 1.040 3.280 ;
        RECT 3.760 3.090 3.920 3.280 ;
        RECT 3.690 2.790 3.990 3.090 ;
        RECT 5.680 3.020 5.840 3.630 ;
        RECT 5.200 2.860 5.840 3.020 ;
        RECT 5.200 2.670 5.360 2.860 ;
        RECT 5.130 2.370 5.430 2.670 ;
        RECT 0.830 1.970 1.090 2.230 ;
        RECT 5.200 2.180 5.360 2.370 ;
        RECT 5.630 2.180 5.890 2.230 ;
        RECT 5.200 2.020 5.890 2.180 ;
        RECT 5.630 1.970 5.890 2.020 ;
      LAYER Metal2 ;
        RECT 5.660 3.630 5.860 4.770 ;
        RECT 3.740 2.620 3.940 3.090 ;
        RECT 5.180 2.620 5.380 2.670 ;
        RECT 3.740 2.420 5.380 2.620 ;
        RECT 3.740 2.370 3.940 2.420 ;
        RECT 5.180 2.370 5.380 2.420 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 6.800 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 3.280 4.910 3.440 7.410 ;
        RECT 5.200 4.910 5.360 7.410 ;
        RECT 6.640 4.910 6.800 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 3.280 0.150 3.440 1.810 ;
        RECT 5.200 0.150 5.360 1.810 ;
        RECT 6.640 0.150 6.800 1.810 ;
        RECT -0.080 -0.150 6.800 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.016200 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 5.190 2.480 6.430 ;
        RECT 4.240 5.190 4.400 6.430 ;
        RECT 2.250 4.890 2.550 5.190 ;
        RECT 4.170 4.890 4.470 5.190 ;
        RECT 4.170 3.210 4.470 3.510 ;
        RECT 4.240 2.600 4.400 3.210 ;
        RECT 2.320 2.440 4.400 2.600 ;
        RECT 2.320 1.550 2.480 2.440 ;
        RECT 4.240 1.550 4.400 2.440 ;
      LAYER Metal2 ;
        RECT 2.300 5.140 2.500 5.190 ;
        RECT 4.220 5.140 4.420 5.190 ;
        RECT 2.300 4.940 4.420 5.140 ;
        RECT 2.300 4.890 2.500 4.940 ;
        RECT 4.220 3.210 4.420 4.940 ;
    END
  END X
  OBS
      LAYER Metal1 ;
        RECT 0.440 5.960 0.600 6.010 ;
        RECT 0.400 4.910 0.600 5.960 ;
        RECT 6.120 5.960 6.280 6.010 ;
        RECT 6.120 4.910 6.320 5.960 ;
        RECT 0.400 1.810 0.560 4.910 ;
        RECT 1.790 4.700 2.050 4.750 ;
        RECT 2.750 4.700 3.010 4.750 ;
        RECT 3.710 4.700 3.970 4.750 ;
        RECT 1.790 4.540 3.970 4.700 ;
        RECT 1.790 4.490 2.050 4.540 ;
        RECT 2.750 4.490 3.010 4.540 ;
        RECT 3.710 4.490 3.970 4.540 ;
        RECT 4.670 4.490 4.930 4.750 ;
        RECT 3.760 4.280 3.920 4.490 ;
        RECT 4.720 4.280 4.880 4.490 ;
        RECT 6.160 4.280 6.320 4.910 ;
        RECT 3.760 4.120 6.320 4.280 ;
        RECT 4.720 2.230 4.880 4.120 ;
        RECT 1.790 1.970 2.050 2.230 ;
        RECT 2.750 2.180 3.010 2.230 ;
        RECT 3.710 2.180 3.970 2.230 ;
        RECT 2.750 2.020 3.970 2.180 ;
        RECT 2.750 1.970 3.010 2.020 ;
        RECT 3.710 1.970 3.970 2.020 ;
        RECT 4.670 1.970 4.930 2.230 ;
        RECT 0.400 1.550 0.600 1.810 ;
        RECT 0.400 1.340 0.560 1.550 ;
        RECT 1.840 1.410 2.000 1.970 ;
        RECT 0.810 1.340 1.110 1.410 ;
        RECT 0.400 1.180 1.110 1.340 ;
        RECT 0.810 1.110 1.110 1.180 ;
        RECT 1.770 1.340 2.070 1.410 ;
        RECT 2.800 1.340 2.960 1.970 ;
        RECT 1.770 1.180 2.960 1.340 ;
        RECT 3.760 1.340 3.920 1.970 ;
        RECT 4.720 1.340 4.880 1.970 ;
        RECT 6.160 1.810 6.320 4.120 ;
        RECT 6.120 1.600 6.320 1.810 ;
        RECT 6.120 1.550 6.280 1.600 ;
        RECT 3.760 1.180 4.880 1.340 ;
        RECT 1.770 1.110 2.070 1.180 ;
      LAYER Metal2 ;
        RECT 0.860 1.360 1.060 1.410 ;
        RECT 1.820 1.360 2.020 1.410 ;
        RECT 0.860 1.160 2.020 1.360 ;
        RECT 0.860 1.110 1.060 1.160 ;
        RECT 1.820 1.110 2.020 1.160 ;
  END
END CLKBUF_4

MACRO DFFR_1
  CLASS CORE ;
  FOREIGN DFFR_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.545000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.810 4.470 1.110 4.770 ;
        RECT 0.810 3.630 1.110 3.930 ;
        RECT 0.880 2.230 1.040 3.630 ;
        RECT 0.830 1.970 1.090 2.230 ;
      LAYER Metal2 ;
        RECT 0.860 3.630 1.060 4.770 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.356750 ;
    PORT
      LAYER Metal1 ;
        RECT 3.280 1.550 3.440 5.170 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.609000 ;
    PORT
      LAYER Metal1 ;
        RECT 15.720 5.540 15.880 5.590 ;
        RECT 15.720 4.910 15.920 5.540 ;
        RECT 15.760 1.810 15.920 4.910 ;
        RECT 15.720 1.600 15.920 1.810 ;
        RECT 15.720 1.550 15.880 1.600 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.827500 ;
    PORT
      LAYER Metal1 ;
        RECT 6.570 4.470 6.870 4.770 ;
        RECT 12.330 4.470 12.630 4.770 ;
        RECT 6.570 2.370 6.870 2.670 ;
        RECT 6.590 2.180 6.850 2.370 ;
        RECT 6.590 2.020 7.280 2.180 ;
        RECT 6.590 1.970 6.850 2.020 ;
        RECT 7.120 1.760 7.280 2.020 ;
        RECT 12.330 1.950 12.630 2.250 ;
        RECT 7.120 1.600 7.760 1.760 ;
        RECT 7.600 1.340 7.760 1.600 ;
        RECT 7.600 1.180 8.240 1.340 ;
        RECT 8.080 0.990 8.240 1.180 ;
        RECT 8.010 0.690 8.310 0.990 ;
        RECT 8.970 0.920 9.270 0.990 ;
        RECT 12.400 0.920 12.560 1.950 ;
        RECT 8.970 0.760 12.560 0.920 ;
        RECT 8.970 0.690 9.270 0.760 ;
      LAYER Metal2 ;
        RECT 6.620 2.370 6.820 4.770 ;
        RECT 12.380 1.950 12.580 4.770 ;
        RECT 8.060 0.940 8.260 0.990 ;
        RECT 9.020 0.940 9.220 0.990 ;
        RECT 8.060 0.740 9.220 0.940 ;
        RECT 8.060 0.690 8.260 0.740 ;
        RECT 9.020 0.690 9.220 0.740 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 16.400 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 6.160 4.910 6.320 7.410 ;
        RECT 8.040 4.910 8.200 7.410 ;
        RECT 8.560 4.910 8.720 7.410 ;
        RECT 11.920 4.910 12.080 7.410 ;
        RECT 14.800 4.910 14.960 7.410 ;
        RECT 16.240 4.910 16.400 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 6.160 0.150 6.320 1.810 ;
        RECT 8.560 0.150 8.720 1.810 ;
        RECT 12.880 0.150 13.040 1.810 ;
        RECT 14.800 0.150 14.960 1.810 ;
        RECT 16.240 0.150 16.400 1.810 ;
        RECT -0.080 -0.150 16.400 0.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.440 5.540 0.600 5.590 ;
        RECT 0.400 4.910 0.600 5.540 ;
        RECT 2.800 5.380 3.920 5.540 ;
        RECT 0.400 4.280 0.560 4.910 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 2.320 4.700 2.480 5.170 ;
        RECT 2.800 4.700 2.960 5.380 ;
        RECT 3.760 4.750 3.920 5.380 ;
        RECT 11.370 5.310 11.670 5.610 ;
        RECT 12.330 5.540 12.630 5.610 ;
        RECT 12.330 5.380 13.040 5.540 ;
        RECT 12.330 5.310 12.630 5.380 ;
        RECT 4.240 5.120 4.400 5.170 ;
        RECT 4.240 4.960 5.360 5.120 ;
        RECT 4.240 4.770 4.400 4.960 ;
        RECT 2.320 4.540 2.960 4.700 ;
        RECT 1.840 4.280 2.000 4.490 ;
        RECT 0.400 4.120 2.000 4.280 ;
        RECT 0.400 1.810 0.560 4.120 ;
        RECT 1.840 2.230 2.000 4.120 ;
        RECT 1.790 1.970 2.050 2.230 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 1.840 1.340 2.000 1.970 ;
        RECT 2.800 1.830 2.960 4.540 ;
        RECT 3.710 4.490 3.970 4.750 ;
        RECT 4.170 4.470 4.470 4.770 ;
        RECT 4.670 4.490 4.930 4.750 ;
        RECT 4.720 3.440 4.880 4.490 ;
        RECT 5.200 3.860 5.360 4.960 ;
        RECT 5.630 4.350 5.890 4.750 ;
        RECT 5.610 4.280 5.910 4.350 ;
        RECT 7.120 4.280 7.280 5.170 ;
        RECT 9.080 5.120 9.240 5.170 ;
        RECT 9.040 4.910 9.240 5.120 ;
        RECT 7.530 4.470 7.830 4.770 ;
        RECT 9.040 4.280 9.200 4.910 ;
        RECT 9.470 4.490 9.730 4.750 ;
        RECT 5.610 4.120 9.200 4.280 ;
        RECT 5.610 4.050 5.910 4.120 ;
        RECT 8.080 3.930 8.240 4.120 ;
        RECT 7.050 3.860 7.350 3.930 ;
        RECT 5.200 3.700 7.350 3.860 ;
        RECT 7.050 3.630 7.350 3.700 ;
        RECT 8.010 3.630 8.310 3.930 ;
        RECT 9.520 3.440 9.680 4.490 ;
        RECT 10.000 4.280 10.160 5.170 ;
        RECT 10.960 5.120 11.120 5.170 ;
        RECT 11.440 5.120 11.600 5.310 ;
        RECT 10.960 4.960 11.600 5.120 ;
        RECT 10.960 4.910 11.120 4.960 ;
        RECT 12.880 4.910 13.040 5.380 ;
        RECT 10.410 4.470 10.710 4.770 ;
        RECT 11.390 4.490 11.650 4.750 ;
        RECT 10.000 4.120 11.120 4.280 ;
        RECT 3.760 3.280 10.640 3.440 ;
        RECT 3.760 2.230 3.920 3.280 ;
        RECT 4.720 2.860 9.200 3.020 ;
        RECT 4.170 2.370 4.470 2.670 ;
        RECT 3.710 1.970 3.970 2.230 ;
        RECT 2.320 1.760 2.480 1.810 ;
        RECT 2.730 1.760 3.030 1.830 ;
        RECT 2.320 1.600 3.030 1.760 ;
        RECT 2.320 1.550 2.480 1.600 ;
        RECT 2.730 1.530 3.030 1.600 ;
        RECT 3.760 1.340 3.920 1.970 ;
        RECT 4.240 1.550 4.400 2.370 ;
        RECT 4.720 2.230 4.880 2.860 ;
        RECT 7.530 2.370 7.830 2.670 ;
        RECT 8.010 2.370 8.310 2.670 ;
        RECT 9.040 2.600 9.200 2.860 ;
        RECT 9.930 2.600 10.230 2.670 ;
        RECT 9.040 2.440 10.230 2.600 ;
        RECT 4.670 1.830 4.930 2.230 ;
        RECT 5.610 1.950 5.910 2.250 ;
        RECT 7.550 1.970 7.810 2.370 ;
        RECT 8.080 2.180 8.240 2.370 ;
        RECT 9.520 2.230 9.680 2.440 ;
        RECT 9.930 2.370 10.230 2.440 ;
        RECT 10.480 2.230 10.640 3.280 ;
        RECT 8.080 2.020 9.200 2.180 ;
        RECT 4.650 1.530 4.950 1.830 ;
        RECT 8.080 1.810 8.240 2.020 ;
        RECT 8.040 1.600 8.240 1.810 ;
        RECT 9.040 1.810 9.200 2.020 ;
        RECT 9.470 1.970 9.730 2.230 ;
        RECT 10.430 1.970 10.690 2.230 ;
        RECT 9.040 1.600 9.240 1.810 ;
        RECT 8.040 1.550 8.200 1.600 ;
        RECT 9.080 1.550 9.240 1.600 ;
        RECT 10.000 1.760 10.160 1.810 ;
        RECT 10.960 1.760 11.120 4.120 ;
        RECT 11.440 3.860 11.600 4.490 ;
        RECT 13.840 4.280 14.000 5.170 ;
        RECT 14.270 4.700 14.530 4.750 ;
        RECT 15.230 4.700 15.490 4.750 ;
        RECT 14.270 4.540 15.490 4.700 ;
        RECT 14.270 4.490 14.530 4.540 ;
        RECT 15.230 4.490 15.490 4.540 ;
        RECT 13.360 4.120 14.000 4.280 ;
        RECT 13.360 3.860 13.520 4.120 ;
        RECT 11.440 3.700 13.520 3.860 ;
        RECT 11.440 2.230 11.600 3.700 ;
        RECT 13.360 3.440 13.520 3.700 ;
        RECT 13.360 3.280 14.000 3.440 ;
        RECT 11.920 2.440 13.040 2.600 ;
        RECT 11.390 1.970 11.650 2.230 ;
        RECT 11.920 1.760 12.080 2.440 ;
        RECT 12.880 2.180 13.040 2.440 ;
        RECT 12.880 2.020 13.520 2.180 ;
        RECT 10.000 1.600 12.080 1.760 ;
        RECT 10.000 1.550 10.160 1.600 ;
        RECT 1.840 1.180 3.920 1.340 ;
        RECT 13.360 1.340 13.520 2.020 ;
        RECT 13.840 1.550 14.000 3.280 ;
        RECT 14.320 2.230 14.480 4.490 ;
        RECT 14.270 2.180 14.530 2.230 ;
        RECT 15.230 2.180 15.490 2.230 ;
        RECT 14.270 2.020 15.490 2.180 ;
        RECT 14.270 1.970 14.530 2.020 ;
        RECT 15.230 1.970 15.490 2.020 ;
        RECT 14.320 1.340 14.480 1.970 ;
        RECT 13.360 1.180 14.480 1.340 ;
      LAYER Metal2 ;
        RECT 11.420 5.560 11.620 5.610 ;
        RECT 12.380 5.560 12.580 5.610 ;
        RECT 11.420 5.360 12.580 5.560 ;
        RECT 11.420 5.310 11.620 5.360 ;
        RECT 12.380 5.310 12.580 5.360 ;
        RECT 4.220 2.370 4.420 4.770 ;
        RECT 5.660 1.950 5.860 4.350 ;
        RECT 7.100 3.880 7.300 3.930 ;
        RECT 7.580 3.880 7.780 4.770 ;
        RECT 9.980 4.720 10.180 4.770 ;
        RECT 10.460 4.720 10.660 4.770 ;
        RECT 9.980 4.520 10.660 4.720 ;
        RECT 7.100 3.680 7.780 3.880 ;
        RECT 7.100 3.630 7.300 3.680 ;
        RECT 7.580 2.370 7.780 3.680 ;
        RECT 8.060 2.370 8.260 3.930 ;
        RECT 9.980 2.370 10.180 4.520 ;
        RECT 10.460 4.470 10.660 4.520 ;
        RECT 2.780 1.780 2.980 1.830 ;
        RECT 4.700 1.780 4.900 1.830 ;
        RECT 2.780 1.580 4.900 1.780 ;
        RECT 2.780 1.530 2.980 1.580 ;
        RECT 4.700 1.530 4.900 1.580 ;
  END
END DFFR_1

MACRO DLATCH_1
  CLASS CORE ;
  FOREIGN DLATCH_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.503500 ;
    PORT
      LAYER Metal1 ;
        RECT 3.280 5.120 3.440 5.170 ;
        RECT 2.800 4.960 3.440 5.120 ;
        RECT 2.800 3.510 2.960 4.960 ;
        RECT 3.280 4.910 3.440 4.960 ;
        RECT 2.730 3.210 3.030 3.510 ;
        RECT 2.730 2.370 3.030 2.670 ;
        RECT 2.800 1.760 2.960 2.370 ;
        RECT 3.280 1.760 3.440 1.810 ;
        RECT 2.800 1.600 3.440 1.760 ;
        RECT 3.280 1.550 3.440 1.600 ;
      LAYER Metal2 ;
        RECT 2.780 2.370 2.980 3.510 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.397500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.700 1.090 4.750 ;
        RECT 0.830 4.540 1.520 4.700 ;
        RECT 0.830 4.490 1.090 4.540 ;
        RECT 1.360 4.350 1.520 4.540 ;
        RECT 1.290 4.050 1.590 4.350 ;
        RECT 1.290 3.210 1.590 3.510 ;
        RECT 0.830 2.180 1.090 2.230 ;
        RECT 1.360 2.180 1.520 3.210 ;
        RECT 0.830 2.020 1.520 2.180 ;
        RECT 0.830 1.970 1.090 2.020 ;
      LAYER Metal2 ;
        RECT 1.340 3.210 1.540 4.350 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.673000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.080 1.550 8.240 5.590 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 9.680 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 6.160 4.910 6.320 7.410 ;
        RECT 9.000 4.910 9.160 7.410 ;
        RECT 9.520 4.910 9.680 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 6.160 0.150 6.320 1.810 ;
        RECT 9.000 0.150 9.160 1.810 ;
        RECT 9.520 0.150 9.680 1.810 ;
        RECT -0.080 -0.150 9.680 0.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.840 5.380 3.920 5.540 ;
        RECT 0.440 5.120 0.600 5.170 ;
        RECT 0.400 4.910 0.600 5.120 ;
        RECT 0.400 3.860 0.560 4.910 ;
        RECT 1.840 4.750 2.000 5.380 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 1.840 3.860 2.000 4.490 ;
        RECT 0.400 3.700 2.000 3.860 ;
        RECT 0.400 1.810 0.560 3.700 ;
        RECT 1.840 2.230 2.000 3.700 ;
        RECT 2.320 3.020 2.480 5.170 ;
        RECT 3.760 4.750 3.920 5.380 ;
        RECT 4.240 5.120 4.400 5.170 ;
        RECT 4.240 4.960 5.360 5.120 ;
        RECT 4.240 4.910 4.400 4.960 ;
        RECT 3.710 4.490 3.970 4.750 ;
        RECT 4.670 4.490 4.930 4.750 ;
        RECT 4.720 3.020 4.880 4.490 ;
        RECT 2.320 2.860 4.880 3.020 ;
        RECT 5.200 3.860 5.360 4.960 ;
        RECT 5.630 4.700 5.890 4.750 ;
        RECT 5.630 4.540 6.320 4.700 ;
        RECT 5.630 4.490 5.890 4.540 ;
        RECT 6.160 4.280 6.320 4.540 ;
        RECT 6.570 4.470 6.870 4.770 ;
        RECT 7.120 4.280 7.280 5.170 ;
        RECT 8.510 4.490 8.770 4.750 ;
        RECT 6.160 4.120 7.280 4.280 ;
        RECT 6.570 3.860 6.870 3.930 ;
        RECT 5.200 3.700 6.870 3.860 ;
        RECT 1.790 1.970 2.050 2.230 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 1.840 1.340 2.000 1.970 ;
        RECT 2.320 1.550 2.480 2.860 ;
        RECT 3.760 2.230 3.920 2.860 ;
        RECT 5.200 2.600 5.360 3.700 ;
        RECT 6.570 3.630 6.870 3.700 ;
        RECT 7.120 2.600 7.280 4.120 ;
        RECT 4.240 2.440 5.360 2.600 ;
        RECT 6.160 2.440 7.280 2.600 ;
        RECT 3.710 1.970 3.970 2.230 ;
        RECT 4.240 1.550 4.400 2.440 ;
        RECT 4.670 1.970 4.930 2.230 ;
        RECT 5.630 2.180 5.890 2.230 ;
        RECT 6.160 2.180 6.320 2.440 ;
        RECT 5.630 2.020 6.320 2.180 ;
        RECT 5.630 1.970 5.890 2.020 ;
        RECT 4.720 1.340 4.880 1.970 ;
        RECT 6.570 1.950 6.870 2.250 ;
        RECT 7.120 1.760 7.280 2.440 ;
        RECT 8.560 2.230 8.720 4.490 ;
        RECT 8.510 1.970 8.770 2.230 ;
        RECT 7.120 1.600 7.760 1.760 ;
        RECT 7.120 1.550 7.280 1.600 ;
        RECT 1.840 1.180 4.880 1.340 ;
        RECT 7.600 1.340 7.760 1.600 ;
        RECT 8.560 1.340 8.720 1.970 ;
        RECT 7.600 1.180 8.720 1.340 ;
      LAYER Metal2 ;
        RECT 6.620 1.950 6.820 4.770 ;
  END
END DLATCH_1

MACRO FILL_1
  CLASS CORE ;
  FOREIGN FILL_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.410 0.480 7.710 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.480 0.150 ;
    END
  END VSS
END FILL_1

MACRO FILL_4
  CLASS CORE ;
  FOREIGN FILL_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.410 1.920 7.710 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
END FILL_4

MACRO INV_1
  CLASS CORE ;
  FOREIGN INV_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.713500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 2.230 1.040 4.490 ;
        RECT 0.830 1.970 1.090 2.230 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 2.000 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 0.440 4.910 0.600 7.410 ;
        RECT 1.840 4.910 2.000 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 0.440 0.150 0.600 1.810 ;
        RECT 1.840 0.150 2.000 1.810 ;
        RECT -0.080 -0.150 2.000 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.640350 ;
    PORT
      LAYER Metal1 ;
        RECT 1.320 5.540 1.480 5.590 ;
        RECT 1.320 4.910 1.520 5.540 ;
        RECT 1.360 1.810 1.520 4.910 ;
        RECT 1.320 1.600 1.520 1.810 ;
        RECT 1.320 1.550 1.480 1.600 ;
    END
  END Y
END INV_1

MACRO INV_2
  CLASS CORE ;
  FOREIGN INV_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.427000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.700 1.090 4.750 ;
        RECT 1.770 4.700 2.070 4.770 ;
        RECT 0.830 4.540 2.070 4.700 ;
        RECT 0.830 4.490 1.090 4.540 ;
        RECT 1.770 4.470 2.070 4.540 ;
        RECT 1.770 3.210 2.070 3.510 ;
        RECT 1.840 2.230 2.000 3.210 ;
        RECT 0.830 2.180 1.090 2.230 ;
        RECT 1.790 2.180 2.050 2.230 ;
        RECT 0.830 2.020 2.050 2.180 ;
        RECT 0.830 1.970 1.090 2.020 ;
        RECT 1.790 1.970 2.050 2.020 ;
      LAYER Metal2 ;
        RECT 1.820 3.210 2.020 4.770 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 2.960 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 2.800 4.910 2.960 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 2.800 0.150 2.960 1.810 ;
        RECT -0.080 -0.150 2.960 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.280700 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 5.540 0.600 5.590 ;
        RECT 0.400 4.910 0.600 5.540 ;
        RECT 2.280 5.540 2.440 5.590 ;
        RECT 2.280 4.910 2.480 5.540 ;
        RECT 0.400 4.280 0.560 4.910 ;
        RECT 2.320 4.280 2.480 4.910 ;
        RECT 0.400 4.120 2.480 4.280 ;
        RECT 0.400 1.810 0.560 4.120 ;
        RECT 2.320 1.810 2.480 4.120 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 2.280 1.600 2.480 1.810 ;
        RECT 2.280 1.550 2.440 1.600 ;
    END
  END Y
END INV_2

MACRO INV_4
  CLASS CORE ;
  FOREIGN INV_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.850000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 6.220 2.960 6.380 ;
        RECT 1.840 4.750 2.000 6.220 ;
        RECT 2.800 4.750 2.960 6.220 ;
        RECT 0.830 4.700 1.090 4.750 ;
        RECT 1.790 4.700 2.050 4.750 ;
        RECT 0.830 4.540 2.050 4.700 ;
        RECT 0.830 4.490 1.090 4.540 ;
        RECT 1.790 4.490 2.050 4.540 ;
        RECT 2.750 4.490 3.010 4.750 ;
        RECT 2.800 2.230 2.960 4.490 ;
        RECT 0.830 2.180 1.090 2.230 ;
        RECT 1.790 2.180 2.050 2.230 ;
        RECT 0.830 2.020 2.050 2.180 ;
        RECT 0.830 1.970 1.090 2.020 ;
        RECT 1.790 1.970 2.050 2.020 ;
        RECT 2.750 1.970 3.010 2.230 ;
        RECT 1.840 0.920 2.000 1.970 ;
        RECT 2.800 0.920 2.960 1.970 ;
        RECT 1.840 0.760 2.960 0.920 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 3.920 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 3.240 4.910 3.400 7.410 ;
        RECT 3.760 4.910 3.920 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 3.240 0.150 3.400 1.810 ;
        RECT 3.760 0.150 3.920 1.810 ;
        RECT -0.080 -0.150 3.920 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.062500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 5.960 0.600 6.010 ;
        RECT 0.400 4.910 0.600 5.960 ;
        RECT 0.400 4.280 0.560 4.910 ;
        RECT 2.320 4.280 2.480 6.010 ;
        RECT 0.400 4.120 2.480 4.280 ;
        RECT 0.400 1.810 0.560 4.120 ;
        RECT 0.400 1.180 0.600 1.810 ;
        RECT 0.440 1.130 0.600 1.180 ;
        RECT 2.320 1.130 2.480 4.120 ;
    END
  END Y
END INV_4

MACRO MUX2_1
  CLASS CORE ;
  FOREIGN MUX2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.656000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.670 4.700 4.930 4.750 ;
        RECT 4.240 4.540 4.930 4.700 ;
        RECT 4.240 4.350 4.400 4.540 ;
        RECT 4.670 4.490 4.930 4.540 ;
        RECT 4.170 4.050 4.470 4.350 ;
        RECT 4.170 3.440 4.470 3.510 ;
        RECT 2.800 3.280 4.470 3.440 ;
        RECT 2.800 2.230 2.960 3.280 ;
        RECT 4.170 3.210 4.470 3.280 ;
        RECT 2.750 1.970 3.010 2.230 ;
      LAYER Metal2 ;
        RECT 4.220 3.210 4.420 4.350 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.656000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.690 4.470 3.990 4.770 ;
        RECT 3.690 2.790 3.990 3.090 ;
        RECT 3.760 2.230 3.920 2.790 ;
        RECT 3.710 1.970 3.970 2.230 ;
      LAYER Metal2 ;
        RECT 3.740 2.790 3.940 4.770 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.015000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.730 4.470 3.030 4.770 ;
        RECT 5.630 4.700 5.890 4.750 ;
        RECT 5.200 4.540 5.890 4.700 ;
        RECT 2.730 3.860 3.030 3.930 ;
        RECT 2.730 3.700 4.880 3.860 ;
        RECT 2.730 3.630 3.030 3.700 ;
        RECT 4.720 3.440 4.880 3.700 ;
        RECT 5.200 3.440 5.360 4.540 ;
        RECT 5.630 4.490 5.890 4.540 ;
        RECT 4.720 3.280 5.360 3.440 ;
        RECT 4.720 2.230 4.880 3.280 ;
        RECT 4.670 2.180 4.930 2.230 ;
        RECT 5.630 2.180 5.890 2.230 ;
        RECT 4.670 2.020 5.890 2.180 ;
        RECT 4.670 1.970 4.930 2.020 ;
        RECT 5.630 1.970 5.890 2.020 ;
      LAYER Metal2 ;
        RECT 2.780 3.630 2.980 4.770 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 6.800 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 5.200 4.910 5.360 7.410 ;
        RECT 6.640 4.910 6.800 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 5.200 0.150 5.360 1.810 ;
        RECT 6.640 0.150 6.800 1.810 ;
        RECT -0.080 -0.150 6.800 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.640350 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 5.540 0.600 5.590 ;
        RECT 0.400 4.910 0.600 5.540 ;
        RECT 0.400 1.810 0.560 4.910 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
    END
  END X
  OBS
      LAYER Metal1 ;
        RECT 2.800 5.800 4.400 5.960 ;
        RECT 2.320 5.540 2.480 5.590 ;
        RECT 2.800 5.540 2.960 5.800 ;
        RECT 2.320 5.380 2.960 5.540 ;
        RECT 2.320 4.910 2.480 5.380 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 0.880 2.230 1.040 4.490 ;
        RECT 1.840 2.230 2.000 4.490 ;
        RECT 3.280 4.280 3.440 5.590 ;
        RECT 4.240 4.910 4.400 5.800 ;
        RECT 6.120 5.120 6.280 5.170 ;
        RECT 6.120 4.910 6.320 5.120 ;
        RECT 2.320 4.120 3.440 4.280 ;
        RECT 0.830 1.830 1.090 2.230 ;
        RECT 1.790 1.970 2.050 2.230 ;
        RECT 0.810 1.530 1.110 1.830 ;
        RECT 1.840 1.340 2.000 1.970 ;
        RECT 2.320 1.830 2.480 4.120 ;
        RECT 2.250 1.760 2.550 1.830 ;
        RECT 6.160 1.810 6.320 4.910 ;
        RECT 3.280 1.760 3.440 1.810 ;
        RECT 2.250 1.600 3.440 1.760 ;
        RECT 2.250 1.530 2.550 1.600 ;
        RECT 3.280 1.550 3.440 1.600 ;
        RECT 6.120 1.550 6.320 1.810 ;
        RECT 4.650 1.340 4.950 1.410 ;
        RECT 1.840 1.180 4.950 1.340 ;
        RECT 4.650 1.110 4.950 1.180 ;
        RECT 5.610 1.340 5.910 1.410 ;
        RECT 6.160 1.340 6.320 1.550 ;
        RECT 5.610 1.180 6.320 1.340 ;
        RECT 5.610 1.110 5.910 1.180 ;
      LAYER Metal2 ;
        RECT 0.860 1.780 1.060 1.830 ;
        RECT 2.300 1.780 2.500 1.830 ;
        RECT 0.860 1.580 2.500 1.780 ;
        RECT 0.860 1.530 1.060 1.580 ;
        RECT 2.300 1.530 2.500 1.580 ;
        RECT 4.700 1.360 4.900 1.410 ;
        RECT 5.660 1.360 5.860 1.410 ;
        RECT 4.700 1.160 5.860 1.360 ;
        RECT 4.700 1.110 4.900 1.160 ;
        RECT 5.660 1.110 5.860 1.160 ;
  END
END MUX2_1

MACRO NAND2_1
  CLASS CORE ;
  FOREIGN NAND2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.952000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 2.230 1.040 4.490 ;
        RECT 0.830 1.970 1.090 2.230 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.952000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 1.840 2.230 2.000 4.490 ;
        RECT 1.790 1.970 2.050 2.230 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 2.960 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 2.800 4.910 2.960 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 2.280 0.150 2.440 1.810 ;
        RECT 2.800 0.150 2.960 1.810 ;
        RECT -0.080 -0.150 2.960 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.200400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 5.540 0.600 5.590 ;
        RECT 0.810 5.540 1.110 5.610 ;
        RECT 0.400 5.380 1.110 5.540 ;
        RECT 0.400 4.910 0.600 5.380 ;
        RECT 0.810 5.310 1.110 5.380 ;
        RECT 1.770 5.540 2.070 5.610 ;
        RECT 2.280 5.540 2.440 5.590 ;
        RECT 1.770 5.380 2.480 5.540 ;
        RECT 1.770 5.310 2.070 5.380 ;
        RECT 2.280 4.960 2.480 5.380 ;
        RECT 2.280 4.910 2.440 4.960 ;
        RECT 0.400 1.810 0.560 4.910 ;
        RECT 0.400 0.760 0.600 1.810 ;
        RECT 0.440 0.710 0.600 0.760 ;
      LAYER Metal2 ;
        RECT 0.860 5.560 1.060 5.610 ;
        RECT 1.820 5.560 2.020 5.610 ;
        RECT 0.860 5.360 2.020 5.560 ;
        RECT 0.860 5.310 1.060 5.360 ;
        RECT 1.820 5.310 2.020 5.360 ;
    END
  END Y
END NAND2_1

MACRO NOR2_1
  CLASS CORE ;
  FOREIGN NOR2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.069500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 2.230 1.040 4.490 ;
        RECT 0.830 1.970 1.090 2.230 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.069500 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 1.840 2.230 2.000 4.490 ;
        RECT 1.790 1.970 2.050 2.230 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 2.960 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 2.280 4.910 2.440 7.410 ;
        RECT 2.800 4.910 2.960 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 2.800 0.150 2.960 1.810 ;
        RECT -0.080 -0.150 2.960 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.261200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 6.380 0.600 6.430 ;
        RECT 0.400 4.910 0.600 6.380 ;
        RECT 0.400 1.810 0.560 4.910 ;
        RECT 0.400 1.760 0.600 1.810 ;
        RECT 2.280 1.760 2.440 1.810 ;
        RECT 0.400 1.600 1.040 1.760 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 0.880 1.410 1.040 1.600 ;
        RECT 2.280 1.550 2.480 1.760 ;
        RECT 0.810 1.110 1.110 1.410 ;
        RECT 1.770 1.340 2.070 1.410 ;
        RECT 2.320 1.340 2.480 1.550 ;
        RECT 1.770 1.180 2.480 1.340 ;
        RECT 1.770 1.110 2.070 1.180 ;
      LAYER Metal2 ;
        RECT 0.860 1.360 1.060 1.410 ;
        RECT 1.820 1.360 2.020 1.410 ;
        RECT 0.860 1.160 2.020 1.360 ;
        RECT 0.860 1.110 1.060 1.160 ;
        RECT 1.820 1.110 2.020 1.160 ;
    END
  END Y
END NOR2_1

MACRO OAI21_1
  CLASS CORE ;
  FOREIGN OAI21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.308000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 2.230 1.040 4.490 ;
        RECT 0.830 1.970 1.090 2.230 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.308000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 1.840 2.230 2.000 4.490 ;
        RECT 1.790 1.970 2.050 2.230 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.952000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.750 4.490 3.010 4.750 ;
        RECT 2.800 2.230 2.960 4.490 ;
        RECT 2.750 1.970 3.010 2.230 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 3.920 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 2.320 4.910 2.480 7.410 ;
        RECT 3.760 4.910 3.920 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 3.240 0.150 3.400 1.810 ;
        RECT 3.760 0.150 3.920 1.810 ;
        RECT -0.080 -0.150 3.920 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.733100 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 6.380 0.600 6.430 ;
        RECT 0.400 5.120 0.600 6.380 ;
        RECT 1.770 5.310 2.070 5.610 ;
        RECT 2.730 5.540 3.030 5.610 ;
        RECT 3.240 5.540 3.400 5.590 ;
        RECT 2.730 5.380 3.440 5.540 ;
        RECT 2.730 5.310 3.030 5.380 ;
        RECT 1.840 5.120 2.000 5.310 ;
        RECT 0.400 4.960 2.000 5.120 ;
        RECT 3.240 4.960 3.440 5.380 ;
        RECT 0.440 4.910 0.600 4.960 ;
        RECT 1.360 0.710 1.520 4.960 ;
        RECT 3.240 4.910 3.400 4.960 ;
      LAYER Metal2 ;
        RECT 1.820 5.560 2.020 5.610 ;
        RECT 2.780 5.560 2.980 5.610 ;
        RECT 1.820 5.360 2.980 5.560 ;
        RECT 1.820 5.310 2.020 5.360 ;
        RECT 2.780 5.310 2.980 5.360 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 0.440 1.760 0.600 1.810 ;
        RECT 0.400 0.920 0.600 1.760 ;
        RECT 0.400 0.760 1.040 0.920 ;
        RECT 0.440 0.710 0.600 0.760 ;
        RECT 0.880 0.500 1.040 0.760 ;
        RECT 2.320 0.500 2.480 1.810 ;
        RECT 0.880 0.340 2.480 0.500 ;
  END
END OAI21_1

MACRO TAP
  CLASS CORE ;
  FOREIGN TAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 0.560 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 0.400 4.910 0.560 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 0.400 0.150 0.560 1.810 ;
        RECT -0.080 -0.150 0.560 0.150 ;
    END
  END VSS
END TAP

MACRO TIEHI
  CLASS CORE ;
  FOREIGN TIEHI ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.366600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 5.540 0.600 5.590 ;
        RECT 0.400 4.910 0.600 5.540 ;
        RECT 0.400 2.600 0.560 4.910 ;
        RECT 0.400 2.440 1.520 2.600 ;
        RECT 1.360 2.180 1.520 2.440 ;
        RECT 1.790 2.180 2.050 2.230 ;
        RECT 1.360 2.020 2.050 2.180 ;
        RECT 1.790 1.970 2.050 2.020 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 2.960 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 2.800 4.910 2.960 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 2.800 0.150 2.960 1.810 ;
        RECT -0.080 -0.150 2.960 0.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.830 4.700 1.090 4.750 ;
        RECT 0.830 4.540 1.520 4.700 ;
        RECT 0.830 4.490 1.090 4.540 ;
        RECT 1.360 3.440 1.520 4.540 ;
        RECT 1.360 3.280 2.000 3.440 ;
        RECT 1.840 3.020 2.000 3.280 ;
        RECT 1.840 2.860 2.480 3.020 ;
        RECT 0.830 2.180 1.090 2.230 ;
        RECT 0.400 2.020 1.090 2.180 ;
        RECT 0.400 1.810 0.560 2.020 ;
        RECT 0.830 1.830 1.090 2.020 ;
        RECT 2.320 1.830 2.480 2.860 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 0.810 1.530 1.110 1.830 ;
        RECT 2.250 1.530 2.550 1.830 ;
      LAYER Metal2 ;
        RECT 0.860 1.780 1.060 1.830 ;
        RECT 2.300 1.780 2.500 1.830 ;
        RECT 0.860 1.580 2.500 1.780 ;
        RECT 0.860 1.530 1.060 1.580 ;
        RECT 2.300 1.530 2.500 1.580 ;
  END
END TIEHI

MACRO TIELO
  CLASS CORE ;
  FOREIGN TIELO ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.140000 ;
    ANTENNADIFFAREA 0.273750 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 4.700 2.050 4.750 ;
        RECT 1.360 4.540 2.050 4.700 ;
        RECT 1.360 4.280 1.520 4.540 ;
        RECT 1.790 4.490 2.050 4.540 ;
        RECT 0.400 4.120 1.520 4.280 ;
        RECT 0.400 1.810 0.560 4.120 ;
        RECT 0.400 1.600 0.600 1.810 ;
        RECT 0.440 1.550 0.600 1.600 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 2.960 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 1.360 4.910 1.520 7.410 ;
        RECT 2.800 4.910 2.960 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 2.800 0.150 2.960 1.810 ;
        RECT -0.080 -0.150 2.960 0.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.440 5.120 0.600 5.170 ;
        RECT 0.400 4.910 0.600 5.120 ;
        RECT 2.280 5.120 2.440 5.170 ;
        RECT 2.280 4.910 2.480 5.120 ;
        RECT 0.400 4.700 0.560 4.910 ;
        RECT 0.810 4.700 1.110 4.770 ;
        RECT 0.400 4.540 1.110 4.700 ;
        RECT 0.810 4.470 1.110 4.540 ;
        RECT 0.810 3.860 1.110 3.930 ;
        RECT 2.320 3.860 2.480 4.910 ;
        RECT 0.810 3.700 2.480 3.860 ;
        RECT 0.810 3.630 1.110 3.700 ;
        RECT 0.830 2.180 1.090 2.230 ;
        RECT 1.360 2.180 1.520 3.700 ;
        RECT 0.830 2.020 1.520 2.180 ;
        RECT 0.830 1.970 1.090 2.020 ;
      LAYER Metal2 ;
        RECT 0.860 3.630 1.060 4.770 ;
  END
END TIELO

MACRO XOR2_1
  CLASS CORE ;
  FOREIGN XOR2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE PRAWLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.847000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.760 5.800 4.880 5.960 ;
        RECT 1.790 4.490 2.050 4.750 ;
        RECT 1.840 3.930 2.000 4.490 ;
        RECT 3.760 4.280 3.920 5.800 ;
        RECT 4.720 4.750 4.880 5.800 ;
        RECT 4.670 4.490 4.930 4.750 ;
        RECT 3.280 4.120 3.920 4.280 ;
        RECT 1.770 3.860 2.070 3.930 ;
        RECT 3.280 3.860 3.440 4.120 ;
        RECT 1.770 3.700 3.440 3.860 ;
        RECT 1.770 3.630 2.070 3.700 ;
        RECT 4.720 3.090 4.880 4.490 ;
        RECT 4.650 2.790 4.950 3.090 ;
        RECT 1.770 1.950 2.070 2.250 ;
        RECT 4.650 1.950 4.950 2.250 ;
      LAYER Metal2 ;
        RECT 1.820 1.950 2.020 3.930 ;
        RECT 4.700 1.950 4.900 3.090 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.847000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.730 4.470 3.030 4.770 ;
        RECT 5.630 4.700 5.890 4.750 ;
        RECT 5.200 4.540 5.890 4.700 ;
        RECT 2.730 2.790 3.030 3.090 ;
        RECT 2.800 2.230 2.960 2.790 ;
        RECT 5.200 2.600 5.360 4.540 ;
        RECT 5.630 4.490 5.890 4.540 ;
        RECT 3.760 2.440 5.360 2.600 ;
        RECT 3.760 2.230 3.920 2.440 ;
        RECT 2.750 2.180 3.010 2.230 ;
        RECT 3.710 2.180 3.970 2.230 ;
        RECT 2.750 2.020 3.970 2.180 ;
        RECT 2.750 1.970 3.010 2.020 ;
        RECT 3.710 1.970 3.970 2.020 ;
      LAYER Metal2 ;
        RECT 2.780 2.790 2.980 4.770 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 7.410 6.800 7.710 ;
        RECT -0.080 4.910 0.080 7.410 ;
        RECT 2.320 4.910 2.480 7.410 ;
        RECT 6.120 4.910 6.280 7.410 ;
        RECT 6.640 4.910 6.800 7.410 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.080 0.150 0.080 1.810 ;
        RECT 1.360 0.150 1.520 1.810 ;
        RECT 3.280 0.150 3.440 1.810 ;
        RECT 6.640 0.150 6.800 1.810 ;
        RECT -0.080 -0.150 6.800 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.505850 ;
    PORT
      LAYER Metal1 ;
        RECT 0.440 6.380 0.600 6.430 ;
        RECT 0.400 4.910 0.600 6.380 ;
        RECT 0.400 1.810 0.560 4.910 ;
        RECT 0.400 1.760 0.600 1.810 ;
        RECT 0.400 1.600 1.040 1.760 ;
        RECT 0.440 1.550 0.600 1.600 ;
        RECT 0.880 1.410 1.040 1.600 ;
        RECT 0.810 1.110 1.110 1.410 ;
        RECT 3.690 1.340 3.990 1.410 ;
        RECT 5.200 1.340 5.360 1.810 ;
        RECT 3.690 1.180 5.360 1.340 ;
        RECT 3.690 1.110 3.990 1.180 ;
        RECT 5.200 0.710 5.360 1.180 ;
      LAYER Metal2 ;
        RECT 0.860 1.360 1.060 1.410 ;
        RECT 3.740 1.360 3.940 1.410 ;
        RECT 0.860 1.160 3.940 1.360 ;
        RECT 0.860 1.110 1.060 1.160 ;
        RECT 3.740 1.110 3.940 1.160 ;
    END
  END X
  OBS
      LAYER Metal1 ;
        RECT 1.360 5.540 1.520 6.430 ;
        RECT 1.770 5.540 2.070 5.610 ;
        RECT 1.360 5.380 2.070 5.540 ;
        RECT 1.360 4.910 1.520 5.380 ;
        RECT 1.770 5.310 2.070 5.380 ;
        RECT 2.730 5.540 3.030 5.610 ;
        RECT 3.280 5.540 3.440 6.430 ;
        RECT 2.730 5.380 3.440 5.540 ;
        RECT 2.730 5.310 3.030 5.380 ;
        RECT 3.280 4.910 3.440 5.380 ;
        RECT 0.830 4.490 1.090 4.750 ;
        RECT 0.880 3.020 1.040 4.490 ;
        RECT 4.240 3.440 4.400 5.590 ;
        RECT 2.320 3.280 4.400 3.440 ;
        RECT 2.320 3.020 2.480 3.280 ;
        RECT 0.880 2.860 2.480 3.020 ;
        RECT 0.880 2.230 1.040 2.860 ;
        RECT 0.830 1.970 1.090 2.230 ;
        RECT 2.320 1.550 2.480 2.860 ;
      LAYER Metal2 ;
        RECT 1.820 5.560 2.020 5.610 ;
        RECT 2.780 5.560 2.980 5.610 ;
        RECT 1.820 5.360 2.980 5.560 ;
        RECT 1.820 5.310 2.020 5.360 ;
        RECT 2.780 5.310 2.980 5.360 ;
  END
END XOR2_1

END LIBRARY
