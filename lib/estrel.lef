VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE estrel_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END estrel_dbl

MACRO esmaj3tspc_1
  CLASS CORE ;
  FOREIGN esmaj3tspc_1 ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 5.520000 BY 5.440000 ;
  SYMMETRY X Y ;
  SITE estrel_dbl ;
  PIN A
    ANTENNAGATEAREA 0.318000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295000 0.765000 2.385000 1.095000 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 0.318000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755000 1.360000 1.925000 1.440000 ;
        RECT 1.755000 1.440000 2.675000 1.620000 ;
        RECT 1.755000 1.620000 1.925000 1.690000 ;
        RECT 2.675000 1.360000 2.845000 1.690000 ;
    END
  END B
  PIN C
    ANTENNAGATEAREA 0.159000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145000 1.360000 0.775000 1.690000 ;
    END
  END C
  PIN CLK
    ANTENNAGATEAREA 0.318000 ;
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 3.135000 3.750000 3.305000 3.820000 ;
        RECT 3.135000 3.820000 4.285000 4.000000 ;
        RECT 3.135000 4.000000 3.305000 4.080000 ;
        RECT 4.285000 3.750000 4.455000 4.080000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    SHAPE ABUTMENT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.240000 5.520000 0.240000 ;
        RECT 0.000000 5.200000 5.520000 5.680000 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145000 -0.085000 0.315000 0.085000 ;
        RECT 0.145000 5.355000 0.315000 5.525000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190000 1.305000 5.710000 4.135000 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    SHAPE ABUTMENT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 2.480000 5.520000 2.960000 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145000 3.110000 0.430000 5.175000 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 5.520000 0.085000 ;
      RECT 0.000000 5.355000 5.520000 5.525000 ;
      RECT 0.375000 0.265000 0.545000 0.595000 ;
      RECT 0.375000 2.000000 0.545000 2.330000 ;
      RECT 0.605000 3.750000 0.775000 3.820000 ;
      RECT 0.605000 3.820000 2.120000 4.000000 ;
      RECT 0.605000 4.000000 0.775000 4.080000 ;
      RECT 0.950000 0.265000 1.120000 2.330000 ;
      RECT 0.950000 2.755000 1.235000 2.925000 ;
      RECT 0.950000 2.925000 1.120000 3.440000 ;
      RECT 0.950000 4.845000 1.120000 5.355000 ;
      RECT 1.295000 4.345000 1.465000 4.765000 ;
      RECT 1.640000 3.110000 1.810000 3.820000 ;
      RECT 1.775000 4.195000 1.945000 4.675000 ;
      RECT 1.985000 0.085000 2.155000 0.595000 ;
      RECT 1.985000 2.000000 2.155000 2.685000 ;
      RECT 2.120000 3.820000 2.290000 5.175000 ;
      RECT 2.445000 0.265000 2.615000 0.595000 ;
      RECT 2.445000 2.000000 2.615000 2.330000 ;
      RECT 2.790000 3.110000 2.960000 4.425000 ;
      RECT 2.790000 4.425000 4.745000 4.595000 ;
      RECT 2.905000 0.085000 3.075000 0.595000 ;
      RECT 2.905000 2.000000 3.075000 2.685000 ;
      RECT 3.135000 0.765000 3.305000 1.275000 ;
      RECT 3.475000 0.265000 3.645000 1.105000 ;
      RECT 3.475000 1.105000 3.825000 1.275000 ;
      RECT 3.475000 1.275000 3.645000 2.330000 ;
      RECT 3.480000 4.595000 3.650000 5.175000 ;
      RECT 3.825000 1.025000 3.995000 1.355000 ;
      RECT 3.825000 2.755000 4.225000 2.925000 ;
      RECT 4.055000 2.925000 4.225000 3.440000 ;
      RECT 4.055000 4.845000 4.225000 5.355000 ;
      RECT 4.630000 3.110000 4.800000 3.820000 ;
      RECT 4.630000 3.820000 5.090000 4.000000 ;
      RECT 4.745000 4.345000 4.915000 4.675000 ;
      RECT 5.090000 3.820000 5.260000 5.175000 ;
    LAYER mcon ;
      RECT 0.145000 -0.085000 0.315000 0.085000 ;
      RECT 0.145000 5.355000 0.315000 5.525000 ;
      RECT 0.375000 0.415000 0.545000 0.585000 ;
      RECT 0.375000 2.115000 0.545000 2.285000 ;
      RECT 0.605000 -0.085000 0.775000 0.085000 ;
      RECT 0.605000 5.355000 0.775000 5.525000 ;
      RECT 0.950000 1.105000 1.120000 1.275000 ;
      RECT 1.065000 -0.085000 1.235000 0.085000 ;
      RECT 1.065000 2.755000 1.235000 2.925000 ;
      RECT 1.065000 5.355000 1.235000 5.525000 ;
      RECT 1.295000 4.595000 1.465000 4.765000 ;
      RECT 1.525000 -0.085000 1.695000 0.085000 ;
      RECT 1.525000 5.355000 1.695000 5.525000 ;
      RECT 1.775000 4.195000 1.945000 4.365000 ;
      RECT 1.985000 -0.085000 2.155000 0.085000 ;
      RECT 1.985000 2.515000 2.155000 2.685000 ;
      RECT 1.985000 5.355000 2.155000 5.525000 ;
      RECT 2.445000 -0.085000 2.615000 0.085000 ;
      RECT 2.445000 0.415000 2.615000 0.585000 ;
      RECT 2.445000 2.115000 2.615000 2.285000 ;
      RECT 2.445000 5.355000 2.615000 5.525000 ;
      RECT 2.905000 -0.085000 3.075000 0.085000 ;
      RECT 2.905000 2.515000 3.075000 2.685000 ;
      RECT 2.905000 5.355000 3.075000 5.525000 ;
      RECT 3.135000 1.105000 3.305000 1.275000 ;
      RECT 3.135000 3.830000 3.305000 4.000000 ;
      RECT 3.365000 -0.085000 3.535000 0.085000 ;
      RECT 3.365000 5.355000 3.535000 5.525000 ;
      RECT 3.825000 -0.085000 3.995000 0.085000 ;
      RECT 3.825000 2.755000 3.995000 2.925000 ;
      RECT 3.825000 5.355000 3.995000 5.525000 ;
      RECT 4.285000 -0.085000 4.455000 0.085000 ;
      RECT 4.285000 5.355000 4.455000 5.525000 ;
      RECT 4.745000 -0.085000 4.915000 0.085000 ;
      RECT 4.745000 5.355000 4.915000 5.525000 ;
      RECT 5.090000 4.595000 5.260000 4.765000 ;
      RECT 5.205000 -0.085000 5.375000 0.085000 ;
      RECT 5.205000 5.355000 5.375000 5.525000 ;
    LAYER met1 ;
      RECT 0.315000 0.385000 0.605000 0.430000 ;
      RECT 0.315000 0.430000 2.385000 0.570000 ;
      RECT 0.315000 0.570000 0.605000 0.615000 ;
      RECT 0.315000 2.085000 0.605000 2.130000 ;
      RECT 0.315000 2.130000 2.385000 2.270000 ;
      RECT 0.315000 2.270000 0.605000 2.315000 ;
      RECT 0.890000 1.075000 1.180000 1.120000 ;
      RECT 0.890000 1.120000 3.075000 1.260000 ;
      RECT 0.890000 1.260000 1.180000 1.305000 ;
      RECT 1.235000 4.565000 1.525000 4.610000 ;
      RECT 1.235000 4.610000 5.030000 4.750000 ;
      RECT 1.235000 4.750000 1.525000 4.795000 ;
      RECT 1.715000 4.165000 2.005000 4.210000 ;
      RECT 1.715000 4.210000 2.005000 4.395000 ;
      RECT 2.005000 4.210000 2.430000 4.350000 ;
      RECT 2.385000 0.385000 2.675000 0.615000 ;
      RECT 2.385000 2.085000 2.675000 2.315000 ;
      RECT 2.430000 3.845000 3.075000 3.985000 ;
      RECT 2.430000 3.985000 2.570000 4.350000 ;
      RECT 3.075000 1.075000 3.365000 1.305000 ;
      RECT 3.075000 3.800000 3.365000 4.030000 ;
      RECT 5.030000 4.565000 5.320000 4.795000 ;
  END
END esmaj3tspc_1

MACRO esmaj3pl_1
  CLASS CORE ;
  FOREIGN esmaj3pl_1 ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 14.720000 BY 5.440000 ;
  SYMMETRY X Y ;
  SITE estrel_dbl ;
  PIN A
    ANTENNAGATEAREA 0.285000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825000 1.360000 4.210000 1.955000 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 0.285000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985000 1.360000 2.230000 1.955000 ;
    END
  END B
  PIN C
    ANTENNAGATEAREA 0.222000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.900000 1.360000 5.375000 1.955000 ;
    END
  END C
  PIN CLK
    ANTENNAGATEAREA 0.159000 ;
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 9.805000 4.505000 10.260000 4.675000 ;
        RECT 10.260000 4.345000 10.430000 4.675000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    SHAPE ABUTMENT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.240000 14.720000 0.240000 ;
        RECT 0.000000 5.200000 14.720000 5.680000 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145000 -0.085000 0.315000 0.085000 ;
        RECT 0.145000 5.355000 0.315000 5.525000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190000 1.305000 14.910000 4.135000 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    SHAPE ABUTMENT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 2.480000 14.720000 2.960000 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485000 1.105000 13.570000 1.275000 ;
        RECT 13.570000 0.265000 13.740000 2.330000 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 14.720000 0.085000 ;
      RECT 0.000000 5.355000 14.720000 5.525000 ;
      RECT 0.340000 0.085000 0.510000 0.595000 ;
      RECT 0.340000 1.165000 0.510000 3.325000 ;
      RECT 0.770000 0.265000 0.940000 1.335000 ;
      RECT 0.770000 3.110000 0.940000 4.425000 ;
      RECT 0.770000 4.425000 1.630000 4.595000 ;
      RECT 0.770000 4.595000 0.940000 5.175000 ;
      RECT 1.065000 2.755000 1.370000 2.925000 ;
      RECT 1.200000 0.085000 1.370000 0.595000 ;
      RECT 1.200000 1.360000 1.370000 2.215000 ;
      RECT 1.200000 2.215000 8.450000 2.385000 ;
      RECT 1.200000 2.925000 1.370000 3.440000 ;
      RECT 1.200000 3.750000 1.370000 4.080000 ;
      RECT 1.200000 4.845000 1.370000 5.355000 ;
      RECT 1.630000 0.265000 1.800000 1.335000 ;
      RECT 1.630000 2.385000 1.800000 5.175000 ;
      RECT 1.985000 2.755000 2.360000 2.925000 ;
      RECT 2.060000 0.265000 2.230000 0.595000 ;
      RECT 2.190000 2.925000 2.360000 3.440000 ;
      RECT 2.190000 4.105000 2.360000 4.675000 ;
      RECT 2.190000 4.845000 2.360000 5.355000 ;
      RECT 2.620000 0.265000 2.790000 1.335000 ;
      RECT 2.620000 3.110000 2.790000 3.830000 ;
      RECT 2.620000 3.830000 3.220000 4.000000 ;
      RECT 2.905000 2.755000 3.220000 2.925000 ;
      RECT 3.050000 0.265000 3.220000 0.955000 ;
      RECT 3.050000 2.925000 3.220000 3.440000 ;
      RECT 3.050000 4.000000 3.220000 5.175000 ;
      RECT 3.480000 0.265000 3.650000 1.335000 ;
      RECT 3.610000 3.110000 3.780000 3.830000 ;
      RECT 3.610000 3.830000 4.610000 4.000000 ;
      RECT 3.610000 4.000000 3.780000 5.175000 ;
      RECT 4.030000 4.345000 4.200000 4.675000 ;
      RECT 4.040000 0.265000 4.210000 0.595000 ;
      RECT 4.285000 2.755000 4.490000 2.925000 ;
      RECT 4.320000 2.925000 4.490000 3.440000 ;
      RECT 4.320000 4.845000 4.490000 5.355000 ;
      RECT 4.470000 0.265000 4.640000 1.335000 ;
      RECT 4.610000 3.750000 4.780000 4.080000 ;
      RECT 4.900000 0.265000 5.070000 0.955000 ;
      RECT 5.030000 3.110000 5.200000 4.425000 ;
      RECT 5.030000 4.425000 5.880000 4.595000 ;
      RECT 5.030000 4.595000 5.200000 5.175000 ;
      RECT 5.590000 2.755000 5.835000 2.925000 ;
      RECT 5.590000 2.925000 5.760000 3.440000 ;
      RECT 5.590000 4.845000 5.760000 5.355000 ;
      RECT 5.880000 4.345000 6.050000 4.675000 ;
      RECT 6.300000 3.110000 6.470000 5.175000 ;
      RECT 6.860000 3.110000 7.030000 5.175000 ;
      RECT 7.290000 2.755000 7.675000 2.925000 ;
      RECT 7.290000 2.925000 7.460000 3.440000 ;
      RECT 7.290000 4.845000 7.460000 5.355000 ;
      RECT 7.720000 3.110000 7.890000 5.175000 ;
      RECT 8.280000 2.755000 8.595000 2.925000 ;
      RECT 8.280000 2.925000 8.450000 3.440000 ;
      RECT 8.280000 4.845000 8.450000 5.355000 ;
      RECT 8.450000 1.660000 9.220000 1.830000 ;
      RECT 8.450000 1.830000 8.620000 2.385000 ;
      RECT 8.710000 3.110000 8.880000 5.175000 ;
      RECT 8.790000 2.000000 8.960000 2.330000 ;
      RECT 9.220000 1.360000 9.390000 1.830000 ;
      RECT 9.220000 2.000000 9.390000 2.515000 ;
      RECT 9.220000 2.515000 9.515000 2.685000 ;
      RECT 9.270000 3.110000 9.440000 5.175000 ;
      RECT 9.650000 2.000000 9.820000 2.330000 ;
      RECT 9.700000 2.755000 9.975000 2.925000 ;
      RECT 9.700000 2.925000 9.870000 3.440000 ;
      RECT 9.700000 3.750000 9.870000 3.830000 ;
      RECT 9.700000 3.830000 10.690000 4.000000 ;
      RECT 9.700000 4.000000 9.870000 4.080000 ;
      RECT 9.700000 4.845000 9.870000 5.355000 ;
      RECT 9.760000 0.765000 9.930000 1.335000 ;
      RECT 10.210000 0.265000 10.380000 1.610000 ;
      RECT 10.210000 1.610000 10.380000 2.330000 ;
      RECT 10.260000 2.755000 10.435000 2.925000 ;
      RECT 10.260000 2.925000 10.430000 3.440000 ;
      RECT 10.260000 4.845000 10.430000 5.355000 ;
      RECT 10.380000 1.440000 11.240000 1.610000 ;
      RECT 10.640000 2.000000 10.810000 2.515000 ;
      RECT 10.640000 2.515000 10.895000 2.685000 ;
      RECT 10.690000 3.110000 10.860000 5.175000 ;
      RECT 11.070000 0.085000 11.240000 0.595000 ;
      RECT 11.070000 1.610000 11.240000 2.330000 ;
      RECT 11.365000 3.750000 11.535000 4.655000 ;
      RECT 11.365000 4.845000 11.535000 5.175000 ;
      RECT 11.425000 0.765000 11.595000 1.685000 ;
      RECT 11.795000 1.360000 11.965000 5.175000 ;
      RECT 12.150000 0.265000 12.320000 1.630000 ;
      RECT 12.150000 1.630000 12.320000 2.330000 ;
      RECT 12.225000 3.750000 12.395000 4.080000 ;
      RECT 12.225000 4.485000 12.395000 5.175000 ;
      RECT 12.320000 1.460000 13.180000 1.630000 ;
      RECT 12.565000 2.515000 12.750000 2.685000 ;
      RECT 12.580000 2.000000 12.750000 2.515000 ;
      RECT 12.785000 3.155000 12.955000 5.175000 ;
      RECT 12.795000 0.765000 12.965000 1.095000 ;
      RECT 13.010000 0.085000 13.180000 0.595000 ;
      RECT 13.010000 1.630000 13.180000 2.330000 ;
      RECT 13.215000 4.845000 13.385000 5.175000 ;
      RECT 13.645000 3.155000 13.815000 5.175000 ;
      RECT 13.945000 2.515000 14.170000 2.685000 ;
      RECT 14.000000 0.085000 14.170000 0.595000 ;
      RECT 14.000000 1.360000 14.170000 1.690000 ;
      RECT 14.000000 2.000000 14.170000 2.515000 ;
      RECT 14.075000 3.750000 14.245000 4.275000 ;
      RECT 14.075000 4.485000 14.245000 5.175000 ;
    LAYER mcon ;
      RECT 0.145000 -0.085000 0.315000 0.085000 ;
      RECT 0.145000 5.355000 0.315000 5.525000 ;
      RECT 0.340000 1.165000 0.510000 1.335000 ;
      RECT 0.340000 3.155000 0.510000 3.325000 ;
      RECT 0.605000 -0.085000 0.775000 0.085000 ;
      RECT 0.605000 5.355000 0.775000 5.525000 ;
      RECT 0.770000 1.165000 0.940000 1.335000 ;
      RECT 1.065000 -0.085000 1.235000 0.085000 ;
      RECT 1.065000 2.755000 1.235000 2.925000 ;
      RECT 1.065000 5.355000 1.235000 5.525000 ;
      RECT 1.200000 3.755000 1.370000 3.925000 ;
      RECT 1.525000 -0.085000 1.695000 0.085000 ;
      RECT 1.525000 5.355000 1.695000 5.525000 ;
      RECT 1.630000 1.165000 1.800000 1.335000 ;
      RECT 1.985000 -0.085000 2.155000 0.085000 ;
      RECT 1.985000 2.755000 2.155000 2.925000 ;
      RECT 1.985000 5.355000 2.155000 5.525000 ;
      RECT 2.060000 0.415000 2.230000 0.585000 ;
      RECT 2.190000 4.105000 2.360000 4.275000 ;
      RECT 2.445000 -0.085000 2.615000 0.085000 ;
      RECT 2.445000 5.355000 2.615000 5.525000 ;
      RECT 2.620000 1.165000 2.790000 1.335000 ;
      RECT 2.620000 3.755000 2.790000 3.925000 ;
      RECT 2.905000 -0.085000 3.075000 0.085000 ;
      RECT 2.905000 2.755000 3.075000 2.925000 ;
      RECT 2.905000 5.355000 3.075000 5.525000 ;
      RECT 3.050000 0.785000 3.220000 0.955000 ;
      RECT 3.365000 -0.085000 3.535000 0.085000 ;
      RECT 3.365000 5.355000 3.535000 5.525000 ;
      RECT 3.480000 1.165000 3.650000 1.335000 ;
      RECT 3.825000 -0.085000 3.995000 0.085000 ;
      RECT 3.825000 5.355000 3.995000 5.525000 ;
      RECT 4.030000 4.485000 4.200000 4.655000 ;
      RECT 4.040000 0.415000 4.210000 0.585000 ;
      RECT 4.285000 -0.085000 4.455000 0.085000 ;
      RECT 4.285000 2.755000 4.455000 2.925000 ;
      RECT 4.285000 5.355000 4.455000 5.525000 ;
      RECT 4.470000 1.165000 4.640000 1.335000 ;
      RECT 4.745000 -0.085000 4.915000 0.085000 ;
      RECT 4.745000 5.355000 4.915000 5.525000 ;
      RECT 4.900000 0.785000 5.070000 0.955000 ;
      RECT 5.205000 -0.085000 5.375000 0.085000 ;
      RECT 5.205000 5.355000 5.375000 5.525000 ;
      RECT 5.665000 -0.085000 5.835000 0.085000 ;
      RECT 5.665000 2.755000 5.835000 2.925000 ;
      RECT 5.665000 5.355000 5.835000 5.525000 ;
      RECT 6.125000 -0.085000 6.295000 0.085000 ;
      RECT 6.125000 5.355000 6.295000 5.525000 ;
      RECT 6.300000 4.105000 6.470000 4.275000 ;
      RECT 6.585000 -0.085000 6.755000 0.085000 ;
      RECT 6.585000 5.355000 6.755000 5.525000 ;
      RECT 6.860000 4.105000 7.030000 4.275000 ;
      RECT 7.045000 -0.085000 7.215000 0.085000 ;
      RECT 7.045000 5.355000 7.215000 5.525000 ;
      RECT 7.505000 -0.085000 7.675000 0.085000 ;
      RECT 7.505000 2.755000 7.675000 2.925000 ;
      RECT 7.505000 5.355000 7.675000 5.525000 ;
      RECT 7.720000 3.755000 7.890000 3.925000 ;
      RECT 7.965000 -0.085000 8.135000 0.085000 ;
      RECT 7.965000 5.355000 8.135000 5.525000 ;
      RECT 8.425000 -0.085000 8.595000 0.085000 ;
      RECT 8.425000 2.755000 8.595000 2.925000 ;
      RECT 8.425000 5.355000 8.595000 5.525000 ;
      RECT 8.710000 4.855000 8.880000 5.025000 ;
      RECT 8.790000 2.080000 8.960000 2.250000 ;
      RECT 8.885000 -0.085000 9.055000 0.085000 ;
      RECT 8.885000 5.355000 9.055000 5.525000 ;
      RECT 9.270000 4.485000 9.440000 4.655000 ;
      RECT 9.345000 -0.085000 9.515000 0.085000 ;
      RECT 9.345000 2.515000 9.515000 2.685000 ;
      RECT 9.345000 5.355000 9.515000 5.525000 ;
      RECT 9.650000 2.080000 9.820000 2.250000 ;
      RECT 9.760000 1.165000 9.930000 1.335000 ;
      RECT 9.805000 -0.085000 9.975000 0.085000 ;
      RECT 9.805000 2.755000 9.975000 2.925000 ;
      RECT 9.805000 5.355000 9.975000 5.525000 ;
      RECT 10.210000 0.815000 10.380000 0.985000 ;
      RECT 10.265000 -0.085000 10.435000 0.085000 ;
      RECT 10.265000 2.755000 10.435000 2.925000 ;
      RECT 10.265000 5.355000 10.435000 5.525000 ;
      RECT 10.725000 -0.085000 10.895000 0.085000 ;
      RECT 10.725000 2.515000 10.895000 2.685000 ;
      RECT 10.725000 5.355000 10.895000 5.525000 ;
      RECT 11.185000 -0.085000 11.355000 0.085000 ;
      RECT 11.185000 5.355000 11.355000 5.525000 ;
      RECT 11.365000 4.485000 11.535000 4.655000 ;
      RECT 11.365000 4.855000 11.535000 5.025000 ;
      RECT 11.425000 1.515000 11.595000 1.685000 ;
      RECT 11.645000 -0.085000 11.815000 0.085000 ;
      RECT 11.645000 5.355000 11.815000 5.525000 ;
      RECT 11.795000 2.115000 11.965000 2.285000 ;
      RECT 12.105000 -0.085000 12.275000 0.085000 ;
      RECT 12.105000 5.355000 12.275000 5.525000 ;
      RECT 12.150000 1.515000 12.320000 1.685000 ;
      RECT 12.225000 3.755000 12.395000 3.925000 ;
      RECT 12.225000 4.485000 12.395000 4.655000 ;
      RECT 12.565000 -0.085000 12.735000 0.085000 ;
      RECT 12.565000 2.515000 12.735000 2.685000 ;
      RECT 12.565000 5.355000 12.735000 5.525000 ;
      RECT 12.785000 3.155000 12.955000 3.325000 ;
      RECT 12.795000 0.815000 12.965000 0.985000 ;
      RECT 13.025000 -0.085000 13.195000 0.085000 ;
      RECT 13.025000 5.355000 13.195000 5.525000 ;
      RECT 13.215000 4.855000 13.385000 5.025000 ;
      RECT 13.485000 -0.085000 13.655000 0.085000 ;
      RECT 13.485000 5.355000 13.655000 5.525000 ;
      RECT 13.645000 3.155000 13.815000 3.325000 ;
      RECT 13.945000 -0.085000 14.115000 0.085000 ;
      RECT 13.945000 2.515000 14.115000 2.685000 ;
      RECT 13.945000 5.355000 14.115000 5.525000 ;
      RECT 14.000000 1.515000 14.170000 1.685000 ;
      RECT 14.075000 4.105000 14.245000 4.275000 ;
      RECT 14.075000 4.485000 14.245000 4.655000 ;
      RECT 14.405000 -0.085000 14.575000 0.085000 ;
      RECT 14.405000 5.355000 14.575000 5.525000 ;
    LAYER met1 ;
      RECT 0.280000 1.135000 0.570000 1.180000 ;
      RECT 0.280000 1.180000 3.420000 1.320000 ;
      RECT 0.280000 1.320000 0.570000 1.365000 ;
      RECT 0.280000 3.125000 0.570000 3.170000 ;
      RECT 0.280000 3.170000 13.585000 3.310000 ;
      RECT 0.280000 3.310000 0.570000 3.355000 ;
      RECT 0.710000 1.135000 1.000000 1.180000 ;
      RECT 0.710000 1.320000 1.000000 1.365000 ;
      RECT 1.140000 3.725000 1.430000 3.770000 ;
      RECT 1.140000 3.770000 2.560000 3.910000 ;
      RECT 1.140000 3.910000 1.430000 3.955000 ;
      RECT 1.570000 1.135000 1.860000 1.180000 ;
      RECT 1.570000 1.320000 1.860000 1.365000 ;
      RECT 2.000000 0.385000 2.290000 0.430000 ;
      RECT 2.000000 0.430000 3.980000 0.570000 ;
      RECT 2.000000 0.570000 2.290000 0.615000 ;
      RECT 2.130000 4.075000 2.420000 4.120000 ;
      RECT 2.130000 4.120000 6.240000 4.260000 ;
      RECT 2.130000 4.260000 2.420000 4.305000 ;
      RECT 2.560000 1.135000 2.850000 1.180000 ;
      RECT 2.560000 1.320000 2.850000 1.365000 ;
      RECT 2.560000 3.725000 2.850000 3.955000 ;
      RECT 2.990000 0.755000 3.280000 0.800000 ;
      RECT 2.990000 0.800000 4.840000 0.940000 ;
      RECT 2.990000 0.940000 3.280000 0.985000 ;
      RECT 3.420000 1.135000 3.710000 1.365000 ;
      RECT 3.970000 4.455000 4.260000 4.500000 ;
      RECT 3.970000 4.500000 9.210000 4.640000 ;
      RECT 3.970000 4.640000 4.260000 4.685000 ;
      RECT 3.980000 0.385000 4.270000 0.615000 ;
      RECT 4.410000 1.135000 4.700000 1.180000 ;
      RECT 4.410000 1.180000 9.700000 1.320000 ;
      RECT 4.410000 1.320000 4.700000 1.365000 ;
      RECT 4.840000 0.755000 5.130000 0.985000 ;
      RECT 6.240000 4.075000 6.530000 4.305000 ;
      RECT 6.800000 4.075000 7.090000 4.120000 ;
      RECT 6.800000 4.120000 14.015000 4.260000 ;
      RECT 6.800000 4.260000 7.090000 4.305000 ;
      RECT 7.660000 3.725000 7.950000 3.770000 ;
      RECT 7.660000 3.770000 12.165000 3.910000 ;
      RECT 7.660000 3.910000 7.950000 3.955000 ;
      RECT 8.650000 4.825000 8.940000 4.870000 ;
      RECT 8.650000 4.870000 8.940000 5.055000 ;
      RECT 8.760000 2.020000 8.990000 2.310000 ;
      RECT 8.805000 1.320000 8.945000 2.020000 ;
      RECT 8.940000 4.870000 10.780000 5.010000 ;
      RECT 9.210000 4.455000 9.500000 4.685000 ;
      RECT 9.590000 2.050000 9.880000 2.130000 ;
      RECT 9.590000 2.130000 11.735000 2.270000 ;
      RECT 9.590000 2.270000 9.880000 2.280000 ;
      RECT 9.700000 1.135000 9.990000 1.365000 ;
      RECT 10.150000 0.785000 10.440000 0.830000 ;
      RECT 10.150000 0.830000 12.735000 0.970000 ;
      RECT 10.150000 0.970000 10.440000 1.015000 ;
      RECT 10.780000 4.500000 11.305000 4.640000 ;
      RECT 10.780000 4.640000 10.920000 5.010000 ;
      RECT 11.305000 4.455000 11.595000 4.685000 ;
      RECT 11.305000 4.825000 11.595000 4.870000 ;
      RECT 11.305000 4.870000 13.155000 5.010000 ;
      RECT 11.305000 5.010000 11.595000 5.055000 ;
      RECT 11.365000 1.485000 11.655000 1.530000 ;
      RECT 11.365000 1.530000 13.940000 1.670000 ;
      RECT 11.365000 1.670000 11.655000 1.715000 ;
      RECT 11.735000 2.085000 12.025000 2.315000 ;
      RECT 12.090000 1.485000 12.380000 1.530000 ;
      RECT 12.090000 1.670000 12.380000 1.715000 ;
      RECT 12.165000 3.725000 12.455000 3.955000 ;
      RECT 12.165000 4.455000 12.455000 4.500000 ;
      RECT 12.165000 4.500000 14.015000 4.640000 ;
      RECT 12.165000 4.640000 12.455000 4.685000 ;
      RECT 12.725000 3.125000 13.015000 3.170000 ;
      RECT 12.725000 3.310000 13.015000 3.355000 ;
      RECT 12.735000 0.785000 13.025000 1.015000 ;
      RECT 13.155000 4.825000 13.445000 5.055000 ;
      RECT 13.585000 3.125000 13.875000 3.355000 ;
      RECT 13.940000 1.485000 14.230000 1.715000 ;
      RECT 14.015000 4.075000 14.305000 4.305000 ;
      RECT 14.015000 4.455000 14.305000 4.685000 ;
  END
END esmaj3pl_1

MACRO esmaj3sa_1
  CLASS CORE ;
  FOREIGN esmaj3sa_1 ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 10.120000 BY 5.440000 ;
  SYMMETRY X Y ;
  SITE estrel_dbl ;
  PIN A
    ANTENNAGATEAREA 0.168000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.970000 0.765000 3.535000 1.095000 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 0.168000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205000 0.765000 5.790000 1.095000 ;
    END
  END B
  PIN C
    ANTENNAGATEAREA 0.168000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.300000 0.765000 6.755000 1.095000 ;
    END
  END C
  PIN CLK
    ANTENNAGATEAREA 1.392000 ;
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.470000 0.765000 1.640000 1.785000 ;
        RECT 1.470000 1.785000 1.695000 1.955000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    SHAPE ABUTMENT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.240000 10.120000 0.240000 ;
        RECT 0.000000 5.200000 10.120000 5.680000 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145000 -0.085000 0.315000 0.085000 ;
        RECT 0.145000 5.355000 0.315000 5.525000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190000 1.305000 10.310000 4.135000 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    SHAPE ABUTMENT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 2.480000 10.120000 2.960000 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.205000 3.110000 3.375000 5.175000 ;
        RECT 3.375000 3.145000 3.535000 3.315000 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 10.120000 0.085000 ;
      RECT 0.000000 5.355000 10.120000 5.525000 ;
      RECT 0.260000 2.115000 0.430000 3.450000 ;
      RECT 0.260000 4.845000 0.430000 5.175000 ;
      RECT 0.310000 0.265000 0.480000 0.595000 ;
      RECT 0.690000 2.755000 1.235000 2.925000 ;
      RECT 0.690000 2.925000 0.860000 3.440000 ;
      RECT 0.840000 4.485000 1.290000 4.655000 ;
      RECT 0.840000 4.655000 1.010000 5.175000 ;
      RECT 0.890000 0.265000 1.060000 1.335000 ;
      RECT 1.120000 3.110000 1.290000 4.485000 ;
      RECT 1.420000 4.845000 1.590000 5.175000 ;
      RECT 1.465000 3.750000 1.635000 4.080000 ;
      RECT 1.470000 0.265000 1.640000 0.595000 ;
      RECT 1.550000 2.755000 2.155000 2.925000 ;
      RECT 1.550000 2.925000 1.720000 3.440000 ;
      RECT 2.000000 4.485000 2.170000 5.175000 ;
      RECT 2.050000 0.265000 2.220000 1.335000 ;
      RECT 2.580000 4.845000 2.750000 5.175000 ;
      RECT 2.630000 0.265000 2.800000 0.595000 ;
      RECT 3.310000 0.085000 3.480000 0.595000 ;
      RECT 3.550000 4.085000 3.720000 4.415000 ;
      RECT 3.765000 2.755000 3.995000 2.925000 ;
      RECT 3.765000 2.925000 3.935000 3.440000 ;
      RECT 3.765000 4.845000 3.935000 5.355000 ;
      RECT 3.990000 0.265000 4.160000 1.685000 ;
      RECT 4.030000 4.345000 4.200000 4.675000 ;
      RECT 4.285000 2.515000 4.500000 2.685000 ;
      RECT 4.330000 0.765000 4.500000 2.515000 ;
      RECT 4.375000 3.110000 4.545000 4.595000 ;
      RECT 4.375000 4.595000 4.935000 4.765000 ;
      RECT 4.720000 4.085000 4.890000 4.415000 ;
      RECT 4.745000 2.755000 5.105000 2.925000 ;
      RECT 4.935000 2.925000 5.105000 3.440000 ;
      RECT 4.935000 4.595000 5.105000 5.175000 ;
      RECT 5.280000 0.085000 5.450000 0.595000 ;
      RECT 5.495000 4.145000 5.665000 5.175000 ;
      RECT 5.840000 4.345000 6.010000 5.025000 ;
      RECT 5.960000 0.265000 6.130000 0.595000 ;
      RECT 6.185000 3.110000 6.355000 4.315000 ;
      RECT 6.585000 2.755000 6.915000 2.925000 ;
      RECT 6.640000 0.085000 6.810000 0.595000 ;
      RECT 6.745000 2.925000 6.915000 3.440000 ;
      RECT 6.745000 3.750000 6.915000 4.080000 ;
      RECT 6.745000 4.845000 6.915000 5.355000 ;
      RECT 6.980000 0.085000 7.150000 1.095000 ;
      RECT 7.320000 0.265000 7.490000 1.685000 ;
      RECT 7.370000 4.845000 7.540000 5.175000 ;
      RECT 7.900000 0.265000 8.070000 1.335000 ;
      RECT 7.950000 3.805000 8.120000 5.175000 ;
      RECT 7.965000 2.755000 8.570000 2.925000 ;
      RECT 8.400000 2.925000 8.570000 3.440000 ;
      RECT 8.480000 0.265000 8.650000 0.595000 ;
      RECT 8.480000 0.765000 8.650000 1.095000 ;
      RECT 8.485000 4.345000 8.655000 4.675000 ;
      RECT 8.530000 4.845000 8.700000 5.175000 ;
      RECT 8.830000 3.110000 9.000000 3.805000 ;
      RECT 8.830000 3.805000 9.280000 3.975000 ;
      RECT 8.885000 2.755000 9.430000 2.925000 ;
      RECT 9.060000 0.265000 9.230000 1.335000 ;
      RECT 9.110000 3.975000 9.280000 5.175000 ;
      RECT 9.260000 2.925000 9.430000 3.440000 ;
      RECT 9.640000 0.265000 9.810000 0.595000 ;
      RECT 9.690000 2.115000 9.860000 3.450000 ;
      RECT 9.690000 4.845000 9.860000 5.175000 ;
    LAYER mcon ;
      RECT 0.145000 -0.085000 0.315000 0.085000 ;
      RECT 0.145000 5.355000 0.315000 5.525000 ;
      RECT 0.260000 2.115000 0.430000 2.285000 ;
      RECT 0.260000 3.155000 0.430000 3.325000 ;
      RECT 0.260000 4.855000 0.430000 5.025000 ;
      RECT 0.310000 0.415000 0.480000 0.585000 ;
      RECT 0.605000 -0.085000 0.775000 0.085000 ;
      RECT 0.605000 5.355000 0.775000 5.525000 ;
      RECT 0.840000 4.485000 1.010000 4.655000 ;
      RECT 0.890000 1.165000 1.060000 1.335000 ;
      RECT 1.065000 -0.085000 1.235000 0.085000 ;
      RECT 1.065000 2.755000 1.235000 2.925000 ;
      RECT 1.065000 5.355000 1.235000 5.525000 ;
      RECT 1.420000 4.855000 1.590000 5.025000 ;
      RECT 1.465000 3.805000 1.635000 3.975000 ;
      RECT 1.470000 0.415000 1.640000 0.585000 ;
      RECT 1.470000 0.785000 1.640000 0.955000 ;
      RECT 1.525000 -0.085000 1.695000 0.085000 ;
      RECT 1.525000 5.355000 1.695000 5.525000 ;
      RECT 1.985000 -0.085000 2.155000 0.085000 ;
      RECT 1.985000 2.755000 2.155000 2.925000 ;
      RECT 1.985000 5.355000 2.155000 5.525000 ;
      RECT 2.000000 4.485000 2.170000 4.655000 ;
      RECT 2.050000 1.165000 2.220000 1.335000 ;
      RECT 2.445000 -0.085000 2.615000 0.085000 ;
      RECT 2.445000 5.355000 2.615000 5.525000 ;
      RECT 2.580000 4.855000 2.750000 5.025000 ;
      RECT 2.630000 0.415000 2.800000 0.585000 ;
      RECT 2.905000 -0.085000 3.075000 0.085000 ;
      RECT 2.905000 5.355000 3.075000 5.525000 ;
      RECT 3.365000 -0.085000 3.535000 0.085000 ;
      RECT 3.365000 5.355000 3.535000 5.525000 ;
      RECT 3.550000 4.145000 3.720000 4.315000 ;
      RECT 3.825000 -0.085000 3.995000 0.085000 ;
      RECT 3.825000 2.755000 3.995000 2.925000 ;
      RECT 3.825000 5.355000 3.995000 5.525000 ;
      RECT 3.990000 1.515000 4.160000 1.685000 ;
      RECT 4.030000 4.485000 4.200000 4.655000 ;
      RECT 4.285000 -0.085000 4.455000 0.085000 ;
      RECT 4.285000 2.515000 4.455000 2.685000 ;
      RECT 4.285000 5.355000 4.455000 5.525000 ;
      RECT 4.720000 4.145000 4.890000 4.315000 ;
      RECT 4.745000 -0.085000 4.915000 0.085000 ;
      RECT 4.745000 2.755000 4.915000 2.925000 ;
      RECT 4.745000 5.355000 4.915000 5.525000 ;
      RECT 4.935000 4.855000 5.105000 5.025000 ;
      RECT 5.205000 -0.085000 5.375000 0.085000 ;
      RECT 5.205000 5.355000 5.375000 5.525000 ;
      RECT 5.495000 4.145000 5.665000 4.315000 ;
      RECT 5.665000 -0.085000 5.835000 0.085000 ;
      RECT 5.665000 5.355000 5.835000 5.525000 ;
      RECT 5.840000 4.855000 6.010000 5.025000 ;
      RECT 5.960000 0.415000 6.130000 0.585000 ;
      RECT 6.125000 -0.085000 6.295000 0.085000 ;
      RECT 6.125000 5.355000 6.295000 5.525000 ;
      RECT 6.185000 4.145000 6.355000 4.315000 ;
      RECT 6.585000 -0.085000 6.755000 0.085000 ;
      RECT 6.585000 2.755000 6.755000 2.925000 ;
      RECT 6.585000 5.355000 6.755000 5.525000 ;
      RECT 6.745000 3.805000 6.915000 3.975000 ;
      RECT 7.045000 -0.085000 7.215000 0.085000 ;
      RECT 7.045000 5.355000 7.215000 5.525000 ;
      RECT 7.320000 0.415000 7.490000 0.585000 ;
      RECT 7.320000 1.515000 7.490000 1.685000 ;
      RECT 7.370000 4.855000 7.540000 5.025000 ;
      RECT 7.505000 -0.085000 7.675000 0.085000 ;
      RECT 7.505000 5.355000 7.675000 5.525000 ;
      RECT 7.900000 1.165000 8.070000 1.335000 ;
      RECT 7.950000 3.805000 8.120000 3.975000 ;
      RECT 7.965000 -0.085000 8.135000 0.085000 ;
      RECT 7.965000 2.755000 8.135000 2.925000 ;
      RECT 7.965000 5.355000 8.135000 5.525000 ;
      RECT 8.425000 -0.085000 8.595000 0.085000 ;
      RECT 8.425000 5.355000 8.595000 5.525000 ;
      RECT 8.480000 0.415000 8.650000 0.585000 ;
      RECT 8.480000 0.785000 8.650000 0.955000 ;
      RECT 8.485000 4.485000 8.655000 4.655000 ;
      RECT 8.530000 4.855000 8.700000 5.025000 ;
      RECT 8.885000 -0.085000 9.055000 0.085000 ;
      RECT 8.885000 2.755000 9.055000 2.925000 ;
      RECT 8.885000 5.355000 9.055000 5.525000 ;
      RECT 9.060000 1.165000 9.230000 1.335000 ;
      RECT 9.110000 3.805000 9.280000 3.975000 ;
      RECT 9.345000 -0.085000 9.515000 0.085000 ;
      RECT 9.345000 5.355000 9.515000 5.525000 ;
      RECT 9.640000 0.415000 9.810000 0.585000 ;
      RECT 9.690000 2.115000 9.860000 2.285000 ;
      RECT 9.690000 3.155000 9.860000 3.325000 ;
      RECT 9.690000 4.855000 9.860000 5.025000 ;
      RECT 9.805000 -0.085000 9.975000 0.085000 ;
      RECT 9.805000 5.355000 9.975000 5.525000 ;
    LAYER met1 ;
      RECT 0.200000 1.180000 1.990000 1.320000 ;
      RECT 0.200000 2.085000 0.490000 2.315000 ;
      RECT 0.200000 3.125000 0.490000 3.355000 ;
      RECT 0.200000 4.825000 0.490000 4.870000 ;
      RECT 0.200000 4.870000 2.520000 5.010000 ;
      RECT 0.200000 5.010000 0.490000 5.055000 ;
      RECT 0.250000 0.385000 0.540000 0.430000 ;
      RECT 0.250000 0.430000 5.900000 0.570000 ;
      RECT 0.250000 0.570000 0.540000 0.615000 ;
      RECT 0.275000 1.320000 0.415000 2.085000 ;
      RECT 0.275000 3.355000 0.415000 4.825000 ;
      RECT 0.780000 4.455000 1.070000 4.500000 ;
      RECT 0.780000 4.500000 8.425000 4.640000 ;
      RECT 0.780000 4.640000 1.070000 4.685000 ;
      RECT 0.830000 1.135000 1.120000 1.180000 ;
      RECT 0.830000 1.320000 1.120000 1.365000 ;
      RECT 1.360000 4.825000 1.650000 4.870000 ;
      RECT 1.360000 5.010000 1.650000 5.055000 ;
      RECT 1.405000 3.775000 1.695000 3.820000 ;
      RECT 1.405000 3.820000 9.050000 3.960000 ;
      RECT 1.405000 3.960000 1.695000 4.005000 ;
      RECT 1.410000 0.385000 1.700000 0.430000 ;
      RECT 1.410000 0.570000 1.700000 0.615000 ;
      RECT 1.410000 0.755000 1.700000 0.940000 ;
      RECT 1.410000 0.940000 1.700000 0.985000 ;
      RECT 1.700000 0.800000 2.465000 0.940000 ;
      RECT 1.940000 4.455000 2.230000 4.500000 ;
      RECT 1.940000 4.640000 2.230000 4.685000 ;
      RECT 1.990000 1.135000 2.280000 1.365000 ;
      RECT 2.465000 0.800000 2.605000 1.180000 ;
      RECT 2.465000 1.180000 7.515000 1.320000 ;
      RECT 2.520000 4.825000 2.810000 5.055000 ;
      RECT 2.570000 0.385000 2.860000 0.430000 ;
      RECT 2.570000 0.570000 2.860000 0.615000 ;
      RECT 3.490000 4.115000 3.780000 4.160000 ;
      RECT 3.490000 4.160000 6.125000 4.300000 ;
      RECT 3.490000 4.300000 3.780000 4.345000 ;
      RECT 3.930000 1.485000 4.220000 1.530000 ;
      RECT 3.930000 1.530000 7.260000 1.670000 ;
      RECT 3.930000 1.670000 4.220000 1.715000 ;
      RECT 3.970000 4.455000 4.260000 4.500000 ;
      RECT 3.970000 4.640000 4.260000 4.685000 ;
      RECT 4.660000 4.115000 4.950000 4.160000 ;
      RECT 4.660000 4.300000 4.950000 4.345000 ;
      RECT 4.875000 4.825000 5.165000 4.870000 ;
      RECT 4.875000 4.870000 5.780000 5.010000 ;
      RECT 4.875000 5.010000 5.165000 5.055000 ;
      RECT 5.435000 4.115000 5.725000 4.160000 ;
      RECT 5.435000 4.300000 5.725000 4.345000 ;
      RECT 5.780000 4.825000 6.070000 5.055000 ;
      RECT 5.900000 0.385000 6.190000 0.615000 ;
      RECT 6.125000 4.115000 6.415000 4.345000 ;
      RECT 6.685000 3.775000 6.975000 3.820000 ;
      RECT 6.685000 3.960000 6.975000 4.005000 ;
      RECT 7.260000 0.385000 7.550000 0.430000 ;
      RECT 7.260000 0.430000 9.580000 0.570000 ;
      RECT 7.260000 0.570000 7.550000 0.615000 ;
      RECT 7.260000 1.485000 7.550000 1.715000 ;
      RECT 7.310000 4.825000 7.600000 4.870000 ;
      RECT 7.310000 4.870000 9.630000 5.010000 ;
      RECT 7.310000 5.010000 7.600000 5.055000 ;
      RECT 7.515000 0.800000 8.420000 0.940000 ;
      RECT 7.515000 0.940000 7.655000 1.320000 ;
      RECT 7.840000 1.135000 8.130000 1.180000 ;
      RECT 7.840000 1.180000 9.920000 1.320000 ;
      RECT 7.840000 1.320000 8.130000 1.365000 ;
      RECT 7.890000 3.775000 8.180000 3.820000 ;
      RECT 7.890000 3.960000 8.180000 4.005000 ;
      RECT 8.420000 0.385000 8.710000 0.430000 ;
      RECT 8.420000 0.570000 8.710000 0.615000 ;
      RECT 8.420000 0.755000 8.710000 0.985000 ;
      RECT 8.425000 4.455000 8.715000 4.685000 ;
      RECT 8.470000 4.825000 8.760000 4.870000 ;
      RECT 8.470000 5.010000 8.760000 5.055000 ;
      RECT 9.000000 1.135000 9.290000 1.180000 ;
      RECT 9.000000 1.320000 9.290000 1.365000 ;
      RECT 9.050000 3.775000 9.340000 4.005000 ;
      RECT 9.580000 0.385000 9.870000 0.615000 ;
      RECT 9.630000 2.085000 9.920000 2.315000 ;
      RECT 9.630000 3.125000 9.920000 3.355000 ;
      RECT 9.630000 4.825000 9.920000 5.055000 ;
      RECT 9.705000 1.320000 9.845000 2.085000 ;
      RECT 9.705000 3.355000 9.845000 4.825000 ;
  END
END esmaj3sa_1

END LIBRARY
