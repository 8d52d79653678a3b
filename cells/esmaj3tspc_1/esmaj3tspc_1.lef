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

END LIBRARY
