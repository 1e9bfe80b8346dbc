# voltdom standard-cell library LEF, assembled by scripts/lef_assemble.sh from Magic's 'lef write'.
# Do not edit: run 'make lef-update'. Use with views/voltdom.tlef (site voltdom_site, layers, vias).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE voltdom_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END voltdom_site

MACRO voltdom__decap_4
  CLASS CORE SPACER ;
  FOREIGN voltdom__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.085 0.365 0.810 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 1.840 2.465 ;
        RECT 1.475 1.570 1.645 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.030 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.195 1.150 0.365 2.120 ;
        RECT 1.085 1.180 1.645 1.350 ;
        RECT 0.195 0.980 0.755 1.150 ;
        RECT 1.475 0.260 1.645 1.180 ;
  END
END voltdom__decap_4

MACRO voltdom__decap_8
  CLASS CORE SPACER ;
  FOREIGN voltdom__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.085 0.365 0.810 ;
        RECT 2.035 0.085 2.205 0.810 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 3.680 2.465 ;
        RECT 1.475 1.570 1.645 2.295 ;
        RECT 3.315 1.570 3.485 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 3.870 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.195 1.150 0.365 2.120 ;
        RECT 1.085 1.180 1.645 1.350 ;
        RECT 0.195 0.980 0.755 1.150 ;
        RECT 1.475 0.260 1.645 1.180 ;
        RECT 2.035 1.150 2.205 2.120 ;
        RECT 2.925 1.180 3.485 1.350 ;
        RECT 2.035 0.980 2.595 1.150 ;
        RECT 3.315 0.260 3.485 1.180 ;
  END
END voltdom__decap_8

MACRO voltdom__dfn_1
  CLASS CORE ;
  FOREIGN voltdom__dfn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.205 1.105 0.535 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 2.665 0.260 2.835 2.120 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 11.045 1.060 11.215 2.120 ;
        RECT 11.045 0.890 11.855 1.060 ;
        RECT 11.045 0.260 11.215 0.890 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 12.045 0.260 12.215 2.120 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.285 0.085 0.455 0.720 ;
        RECT 1.285 0.085 1.455 0.720 ;
        RECT 4.735 0.085 4.905 0.720 ;
        RECT 5.295 0.085 5.465 0.720 ;
        RECT 9.185 0.085 9.355 0.720 ;
        RECT 10.605 0.085 10.775 0.720 ;
        RECT 11.605 0.085 11.775 0.720 ;
        RECT 0.000 -0.085 12.420 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 12.420 2.465 ;
        RECT 0.285 1.660 0.455 2.295 ;
        RECT 1.285 1.660 1.455 2.295 ;
        RECT 4.735 1.660 4.905 2.295 ;
        RECT 5.295 1.660 5.465 2.295 ;
        RECT 9.185 1.660 9.355 2.295 ;
        RECT 10.605 1.660 10.775 2.295 ;
        RECT 11.605 1.660 11.775 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 12.420 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 12.610 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.725 1.445 0.895 2.120 ;
        RECT 0.725 1.275 1.535 1.445 ;
        RECT 0.725 0.260 0.895 1.275 ;
        RECT 1.725 0.260 1.895 2.120 ;
        RECT 2.195 1.665 2.365 1.995 ;
        RECT 3.105 1.060 3.275 2.120 ;
        RECT 3.545 1.975 3.715 2.120 ;
        RECT 4.295 1.975 4.465 2.120 ;
        RECT 3.545 1.805 4.465 1.975 ;
        RECT 3.545 1.660 3.715 1.805 ;
        RECT 4.295 1.660 4.465 1.805 ;
        RECT 5.735 1.445 5.905 2.120 ;
        RECT 3.445 1.275 3.775 1.445 ;
        RECT 3.985 1.275 4.315 1.445 ;
        RECT 4.655 1.275 5.905 1.445 ;
        RECT 6.075 1.275 6.405 1.445 ;
        RECT 6.615 1.275 6.945 1.445 ;
        RECT 5.735 1.060 5.905 1.275 ;
        RECT 7.115 1.060 7.285 2.120 ;
        RECT 2.115 0.890 2.445 1.060 ;
        RECT 3.105 0.890 5.545 1.060 ;
        RECT 5.735 0.890 7.285 1.060 ;
        RECT 3.105 0.260 3.275 0.890 ;
        RECT 3.545 0.575 3.715 0.720 ;
        RECT 4.295 0.575 4.465 0.720 ;
        RECT 3.545 0.405 4.465 0.575 ;
        RECT 3.545 0.260 3.715 0.405 ;
        RECT 4.295 0.260 4.465 0.405 ;
        RECT 5.735 0.260 5.905 0.890 ;
        RECT 7.115 0.260 7.285 0.890 ;
        RECT 7.555 1.060 7.725 2.120 ;
        RECT 7.995 1.975 8.165 2.120 ;
        RECT 8.745 1.975 8.915 2.120 ;
        RECT 7.995 1.805 8.915 1.975 ;
        RECT 7.995 1.660 8.165 1.805 ;
        RECT 8.745 1.660 8.915 1.805 ;
        RECT 10.165 1.445 10.335 2.120 ;
        RECT 7.895 1.275 8.225 1.445 ;
        RECT 8.435 1.275 8.765 1.445 ;
        RECT 9.105 1.275 10.335 1.445 ;
        RECT 7.555 0.890 9.975 1.060 ;
        RECT 7.555 0.260 7.725 0.890 ;
        RECT 7.995 0.575 8.165 0.720 ;
        RECT 8.745 0.575 8.915 0.720 ;
        RECT 7.995 0.405 8.915 0.575 ;
        RECT 7.995 0.260 8.165 0.405 ;
        RECT 8.745 0.260 8.915 0.405 ;
        RECT 10.165 0.260 10.335 1.275 ;
      LAYER met1 ;
        RECT 0.665 1.900 0.955 1.975 ;
        RECT 2.135 1.900 2.425 1.975 ;
        RECT 0.665 1.760 8.130 1.900 ;
        RECT 0.665 1.685 0.955 1.760 ;
        RECT 2.135 1.685 2.425 1.760 ;
        RECT 4.080 1.505 4.220 1.760 ;
        RECT 6.170 1.505 6.310 1.760 ;
        RECT 7.990 1.505 8.130 1.760 ;
        RECT 3.465 1.215 3.755 1.505 ;
        RECT 4.005 1.215 4.295 1.505 ;
        RECT 6.095 1.215 6.385 1.505 ;
        RECT 6.635 1.215 6.925 1.505 ;
        RECT 7.915 1.215 8.205 1.505 ;
        RECT 8.455 1.215 8.745 1.505 ;
        RECT 1.665 1.045 2.425 1.120 ;
        RECT 3.540 1.045 3.680 1.215 ;
        RECT 6.710 1.045 6.850 1.215 ;
        RECT 8.530 1.045 8.670 1.215 ;
        RECT 1.665 0.905 8.670 1.045 ;
        RECT 1.665 0.830 2.425 0.905 ;
  END
END voltdom__dfn_1

MACRO voltdom__diode_2
  CLASS CORE ANTENNACELL ;
  FOREIGN voltdom__diode_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.331500 ;
    ANTENNADIFFAREA 0.331500 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.370 0.725 2.125 ;
    END
  END DIODE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 0.920 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 1.110 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.130 ;
    END
  END VNB
END voltdom__diode_2

MACRO voltdom__fill_1
  CLASS CORE SPACER ;
  FOREIGN voltdom__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 0.460 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 0.650 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.130 ;
    END
  END VNB
END voltdom__fill_1

MACRO voltdom__fill_2
  CLASS CORE SPACER ;
  FOREIGN voltdom__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 0.920 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 1.110 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.130 ;
    END
  END VNB
END voltdom__fill_2

MACRO voltdom__spare_1
  CLASS CORE ;
  FOREIGN voltdom__spare_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN IY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.675 0.260 0.845 2.120 ;
    END
  END IY
  PIN NY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 1.715 1.060 1.885 2.120 ;
        RECT 1.715 0.890 2.325 1.060 ;
        RECT 2.155 0.260 2.325 0.890 ;
    END
  END NY
  PIN OY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 3.635 1.485 3.805 2.120 ;
        RECT 3.195 1.315 3.805 1.485 ;
        RECT 3.195 0.260 3.365 1.315 ;
    END
  END OY
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.235 0.085 0.405 0.720 ;
        RECT 1.275 0.085 1.445 0.720 ;
        RECT 2.755 0.085 2.925 0.720 ;
        RECT 3.635 0.085 3.805 0.720 ;
        RECT 4.235 0.085 4.405 0.720 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 5.520 2.465 ;
        RECT 0.235 1.660 0.405 2.295 ;
        RECT 1.275 1.660 1.445 2.295 ;
        RECT 2.155 1.660 2.325 2.295 ;
        RECT 2.755 1.660 2.925 2.295 ;
        RECT 5.115 1.660 5.285 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 5.520 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 5.710 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 3.195 1.660 3.365 2.120 ;
        RECT 0.155 1.105 0.485 1.275 ;
        RECT 1.195 1.105 1.525 1.275 ;
        RECT 2.075 1.270 2.405 1.440 ;
        RECT 4.675 1.400 4.845 2.120 ;
        RECT 2.675 1.105 3.005 1.275 ;
        RECT 4.155 1.230 4.845 1.400 ;
        RECT 5.035 1.270 5.365 1.440 ;
        RECT 3.555 0.895 3.885 1.065 ;
        RECT 4.155 0.895 4.485 1.230 ;
        RECT 5.115 1.060 5.285 1.270 ;
        RECT 4.675 0.890 5.285 1.060 ;
        RECT 1.715 0.260 1.885 0.720 ;
        RECT 4.675 0.260 4.845 0.890 ;
      LAYER met1 ;
        RECT 0.250 1.790 5.270 1.930 ;
        RECT 0.250 1.335 0.390 1.790 ;
        RECT 1.290 1.335 1.430 1.790 ;
        RECT 2.170 1.500 2.310 1.790 ;
        RECT 0.175 1.045 0.465 1.335 ;
        RECT 1.215 1.045 1.505 1.335 ;
        RECT 2.095 1.210 2.385 1.500 ;
        RECT 2.770 1.335 2.910 1.790 ;
        RECT 2.695 1.045 2.985 1.335 ;
        RECT 3.650 1.125 3.790 1.790 ;
        RECT 5.130 1.500 5.270 1.790 ;
        RECT 5.055 1.210 5.345 1.500 ;
        RECT 3.575 0.835 3.865 1.125 ;
  END
END voltdom__spare_1

MACRO voltdom__srand4_1
  CLASS CORE ;
  FOREIGN voltdom__srand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.575 1.560 3.745 2.090 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.015 1.220 4.185 1.550 ;
    END
  END C
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.455 1.560 4.625 2.090 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.895 1.220 5.065 1.550 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.610 0.995 2.120 ;
        RECT 1.830 0.610 2.000 0.690 ;
        RECT 0.825 0.440 2.000 0.610 ;
        RECT 0.825 0.260 0.995 0.440 ;
        RECT 1.830 0.360 2.000 0.440 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.495 1.150 2.665 1.230 ;
        RECT 3.135 1.150 3.305 1.230 ;
        RECT 2.495 0.980 3.305 1.150 ;
        RECT 2.495 0.900 2.665 0.980 ;
        RECT 3.135 0.900 3.305 0.980 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.720 ;
        RECT 2.915 0.085 3.085 0.720 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 5.520 2.465 ;
        RECT 0.385 1.660 0.555 2.295 ;
        RECT 1.385 1.660 1.555 2.295 ;
        RECT 2.715 1.660 2.885 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 5.520 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 5.710 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 2.275 1.635 2.445 2.120 ;
        RECT 0.385 1.275 0.555 1.355 ;
        RECT 0.305 1.105 0.635 1.275 ;
        RECT 0.385 1.025 0.555 1.105 ;
        RECT 3.355 0.260 3.525 0.720 ;
        RECT 3.795 0.260 3.965 0.720 ;
        RECT 4.235 0.260 4.405 0.720 ;
        RECT 4.675 0.260 4.845 0.720 ;
        RECT 5.115 0.260 5.285 0.720 ;
      LAYER met1 ;
        RECT 2.215 1.870 2.505 1.945 ;
        RECT 0.400 1.730 2.505 1.870 ;
        RECT 0.400 1.335 0.540 1.730 ;
        RECT 2.215 1.655 2.505 1.730 ;
        RECT 0.325 1.045 0.615 1.335 ;
        RECT 2.290 0.600 2.430 1.655 ;
        RECT 5.055 0.600 5.345 0.675 ;
        RECT 2.290 0.460 5.345 0.600 ;
        RECT 5.055 0.385 5.345 0.460 ;
  END
END voltdom__srand4_1

MACRO voltdom__sror4_1
  CLASS CORE ;
  FOREIGN voltdom__sror4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.575 1.560 3.745 2.090 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.015 1.220 4.185 1.550 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.455 1.560 4.625 2.090 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.895 1.220 5.065 1.550 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.610 0.995 2.120 ;
        RECT 1.830 0.610 2.000 0.690 ;
        RECT 0.825 0.440 2.000 0.610 ;
        RECT 0.825 0.260 0.995 0.440 ;
        RECT 1.830 0.360 2.000 0.440 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.495 1.150 2.665 1.230 ;
        RECT 3.135 1.150 3.305 1.580 ;
        RECT 2.495 0.980 3.305 1.150 ;
        RECT 2.495 0.900 2.665 0.980 ;
        RECT 3.135 0.900 3.305 0.980 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.720 ;
        RECT 2.915 0.085 3.085 0.720 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 5.520 2.465 ;
        RECT 0.385 1.660 0.555 2.295 ;
        RECT 1.385 1.660 1.555 2.295 ;
        RECT 2.715 1.660 2.885 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 5.520 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 5.710 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 2.275 1.635 2.445 2.120 ;
        RECT 0.385 1.275 0.555 1.355 ;
        RECT 0.305 1.105 0.635 1.275 ;
        RECT 0.385 1.025 0.555 1.105 ;
        RECT 3.355 0.260 3.525 0.720 ;
        RECT 3.795 0.260 3.965 1.050 ;
        RECT 4.235 0.260 4.405 0.720 ;
        RECT 4.675 0.260 4.845 1.050 ;
        RECT 5.115 0.260 5.285 0.720 ;
      LAYER met1 ;
        RECT 2.215 1.870 2.505 1.945 ;
        RECT 0.400 1.730 2.505 1.870 ;
        RECT 0.400 1.335 0.540 1.730 ;
        RECT 2.215 1.655 2.505 1.730 ;
        RECT 0.325 1.045 0.615 1.335 ;
        RECT 2.290 0.955 2.430 1.655 ;
        RECT 3.735 0.955 4.025 1.030 ;
        RECT 4.615 0.955 4.905 1.030 ;
        RECT 2.290 0.815 4.905 0.955 ;
        RECT 3.735 0.740 4.025 0.815 ;
        RECT 4.615 0.740 4.905 0.815 ;
        RECT 3.295 0.600 3.585 0.675 ;
        RECT 4.175 0.600 4.465 0.675 ;
        RECT 5.055 0.600 5.345 0.675 ;
        RECT 3.295 0.460 5.345 0.600 ;
        RECT 3.295 0.385 3.585 0.460 ;
        RECT 4.175 0.385 4.465 0.460 ;
        RECT 5.055 0.385 5.345 0.460 ;
  END
END voltdom__sror4_1

MACRO voltdom__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN voltdom__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.130 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.685 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 0.650 2.570 ;
      LAYER li1 ;
        RECT 0.000 2.295 0.460 2.465 ;
        RECT 0.145 1.695 0.315 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
END voltdom__tap_1

MACRO voltdom__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN voltdom__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.121800 ;
    PORT
      LAYER li1 ;
        RECT 1.015 1.140 1.185 2.120 ;
        RECT 1.015 0.810 1.225 1.140 ;
        RECT 1.015 0.740 1.185 0.810 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.720 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 1.840 2.465 ;
        RECT 0.575 1.660 0.745 2.295 ;
        RECT 1.455 1.660 1.625 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.030 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.155 1.485 0.325 1.565 ;
        RECT 0.155 1.235 0.365 1.485 ;
        RECT 0.195 0.260 0.365 1.235 ;
  END
END voltdom__tiehi_1

MACRO voltdom__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN voltdom__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.121800 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.485 0.325 1.565 ;
        RECT 0.155 1.235 0.365 1.485 ;
        RECT 0.195 0.260 0.365 1.235 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.720 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 1.380 2.465 ;
        RECT 0.575 1.660 0.745 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 1.570 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.015 1.140 1.185 2.120 ;
        RECT 1.015 0.890 1.225 1.140 ;
        RECT 1.055 0.810 1.225 0.890 ;
  END
END voltdom__tielo_1

MACRO voltdom__xcdand2_1
  CLASS CORE ;
  FOREIGN voltdom__xcdand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 1.315 0.890 1.485 1.220 ;
    END
  END CLK
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.260 0.365 2.120 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 2.835 0.260 3.005 2.120 ;
      LAYER met1 ;
        RECT 2.775 0.690 3.065 1.260 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.305 3.995 1.785 ;
        RECT 3.745 1.135 4.075 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.205 1.615 4.535 1.785 ;
        RECT 4.285 1.135 4.455 1.615 ;
    END
  END B
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.305 4.915 1.785 ;
        RECT 4.665 1.135 4.995 1.305 ;
    END
  END A_N
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 5.125 1.615 5.455 1.785 ;
        RECT 5.205 1.135 5.375 1.615 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.720 ;
        RECT 1.075 0.085 1.245 0.720 ;
        RECT 2.395 0.085 2.565 0.720 ;
        RECT 0.000 -0.085 6.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 6.440 2.465 ;
        RECT 0.635 1.660 0.805 2.295 ;
        RECT 1.515 1.660 1.685 2.295 ;
        RECT 2.395 1.660 2.565 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 6.440 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 6.630 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.075 1.585 1.245 2.120 ;
        RECT 1.955 1.660 2.125 2.120 ;
        RECT 3.190 1.955 5.955 2.125 ;
        RECT 3.190 1.690 3.360 1.955 ;
        RECT 0.995 1.415 1.325 1.585 ;
        RECT 0.835 0.890 1.005 1.220 ;
        RECT 2.175 0.890 2.345 1.220 ;
        RECT 5.785 0.965 5.955 1.955 ;
        RECT 3.505 0.795 3.835 0.965 ;
        RECT 4.825 0.795 5.155 0.965 ;
        RECT 5.705 0.795 6.035 0.965 ;
        RECT 1.515 0.260 1.685 0.720 ;
        RECT 3.585 0.260 3.755 0.795 ;
        RECT 4.025 0.260 4.195 0.720 ;
        RECT 4.465 0.260 4.635 0.720 ;
        RECT 4.905 0.260 5.075 0.795 ;
        RECT 5.345 0.260 5.515 0.720 ;
      LAYER met1 ;
        RECT 1.895 1.925 2.185 2.000 ;
        RECT 3.130 1.925 3.420 2.000 ;
        RECT 0.495 1.785 3.420 1.925 ;
        RECT 0.495 1.125 0.635 1.785 ;
        RECT 1.895 1.710 2.185 1.785 ;
        RECT 3.130 1.710 3.420 1.785 ;
        RECT 1.015 1.570 1.305 1.645 ;
        RECT 1.015 1.430 3.345 1.570 ;
        RECT 1.015 1.355 1.305 1.430 ;
        RECT 2.190 1.200 2.330 1.430 ;
        RECT 0.775 1.125 1.065 1.200 ;
        RECT 0.495 0.985 1.065 1.125 ;
        RECT 0.775 0.910 1.065 0.985 ;
        RECT 2.115 0.910 2.405 1.200 ;
        RECT 3.205 0.950 3.345 1.430 ;
        RECT 3.525 0.950 3.815 1.025 ;
        RECT 3.205 0.810 3.815 0.950 ;
        RECT 3.525 0.735 3.815 0.810 ;
        RECT 4.845 0.950 5.135 1.025 ;
        RECT 5.725 0.950 6.015 1.025 ;
        RECT 4.845 0.810 6.015 0.950 ;
        RECT 4.845 0.735 5.135 0.810 ;
        RECT 5.725 0.735 6.015 0.810 ;
        RECT 1.455 0.520 1.745 0.670 ;
        RECT 4.405 0.520 4.695 0.670 ;
        RECT 5.285 0.520 5.575 0.670 ;
        RECT 1.455 0.380 5.575 0.520 ;
  END
END voltdom__xcdand2_1

MACRO voltdom__xcdmaj3_1
  CLASS CORE ;
  FOREIGN voltdom__xcdmaj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 1.315 0.890 1.485 1.220 ;
    END
  END CLK
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.260 0.365 2.120 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 2.835 0.260 3.005 2.120 ;
      LAYER met1 ;
        RECT 2.775 0.690 3.065 1.260 ;
    END
  END Y
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.305 4.455 1.785 ;
        RECT 4.205 1.135 4.535 1.305 ;
    END
  END C
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.305 5.375 1.785 ;
        RECT 5.125 1.135 5.455 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 1.615 4.995 1.785 ;
        RECT 4.745 1.135 4.915 1.615 ;
    END
  END B
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.305 7.215 1.785 ;
        RECT 6.965 1.135 7.295 1.305 ;
    END
  END A_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.305 8.135 1.785 ;
        RECT 7.885 1.135 8.215 1.305 ;
    END
  END C_N
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 7.425 1.615 7.755 1.785 ;
        RECT 7.505 1.135 7.675 1.615 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.720 ;
        RECT 1.075 0.085 1.245 0.720 ;
        RECT 2.395 0.085 2.565 0.720 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 9.200 2.465 ;
        RECT 0.635 1.660 0.805 2.295 ;
        RECT 1.515 1.660 1.685 2.295 ;
        RECT 2.395 1.660 2.565 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 9.200 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 9.390 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.075 1.585 1.245 2.120 ;
        RECT 1.955 1.660 2.125 2.120 ;
        RECT 3.190 1.955 8.845 2.125 ;
        RECT 3.190 1.690 3.360 1.955 ;
        RECT 0.995 1.415 1.325 1.585 ;
        RECT 0.835 0.890 1.005 1.220 ;
        RECT 2.175 0.890 2.345 1.220 ;
        RECT 8.675 0.965 8.845 1.955 ;
        RECT 3.315 0.795 3.645 0.965 ;
        RECT 5.075 0.795 5.405 0.965 ;
        RECT 6.835 0.795 7.165 0.965 ;
        RECT 8.595 0.795 8.925 0.965 ;
        RECT 1.515 0.260 1.685 0.720 ;
        RECT 3.395 0.260 3.565 0.795 ;
        RECT 3.835 0.260 4.005 0.720 ;
        RECT 4.275 0.260 4.445 0.720 ;
        RECT 4.715 0.260 4.885 0.720 ;
        RECT 5.155 0.260 5.325 0.795 ;
        RECT 5.595 0.260 5.765 0.720 ;
        RECT 6.035 0.260 6.205 0.720 ;
        RECT 6.475 0.260 6.645 0.720 ;
        RECT 6.915 0.260 7.085 0.795 ;
        RECT 7.355 0.260 7.525 0.720 ;
        RECT 7.795 0.260 7.965 0.720 ;
        RECT 8.235 0.260 8.405 0.720 ;
        RECT 8.675 0.260 8.845 0.795 ;
      LAYER met1 ;
        RECT 1.895 1.925 2.185 2.000 ;
        RECT 3.130 1.925 3.420 2.000 ;
        RECT 0.495 1.785 3.420 1.925 ;
        RECT 0.495 1.125 0.635 1.785 ;
        RECT 1.895 1.710 2.185 1.785 ;
        RECT 3.130 1.710 3.420 1.785 ;
        RECT 1.015 1.570 1.305 1.645 ;
        RECT 1.015 1.430 3.345 1.570 ;
        RECT 1.015 1.355 1.305 1.430 ;
        RECT 2.190 1.200 2.330 1.430 ;
        RECT 0.775 1.125 1.065 1.200 ;
        RECT 0.495 0.985 1.065 1.125 ;
        RECT 0.775 0.910 1.065 0.985 ;
        RECT 2.115 0.910 2.405 1.200 ;
        RECT 3.205 1.025 3.345 1.430 ;
        RECT 3.205 0.950 3.625 1.025 ;
        RECT 5.095 0.950 5.385 1.025 ;
        RECT 3.205 0.810 5.385 0.950 ;
        RECT 3.335 0.735 3.625 0.810 ;
        RECT 5.095 0.735 5.385 0.810 ;
        RECT 6.855 0.950 7.145 1.025 ;
        RECT 8.615 0.950 8.905 1.025 ;
        RECT 6.855 0.810 8.905 0.950 ;
        RECT 6.855 0.735 7.145 0.810 ;
        RECT 8.615 0.735 8.905 0.810 ;
        RECT 1.455 0.520 1.745 0.670 ;
        RECT 4.215 0.520 4.505 0.670 ;
        RECT 5.975 0.520 6.265 0.670 ;
        RECT 7.735 0.520 8.025 0.670 ;
        RECT 1.455 0.380 8.025 0.520 ;
  END
END voltdom__xcdmaj3_1

MACRO voltdom__xcnand4_1
  CLASS CORE ;
  FOREIGN voltdom__xcnand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.190 3.995 2.060 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.190 4.455 2.060 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.190 4.915 2.060 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.190 5.375 2.060 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.190 5.835 2.060 ;
    END
  END D_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.190 6.295 2.060 ;
    END
  END C_N
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.190 6.755 2.060 ;
    END
  END B_N
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.190 7.215 2.060 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 1.315 0.890 1.485 1.220 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.260 0.365 2.120 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 2.835 0.260 3.005 2.120 ;
      LAYER met1 ;
        RECT 2.775 0.690 3.065 1.260 ;
    END
  END Y_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.720 ;
        RECT 1.075 0.085 1.245 0.720 ;
        RECT 2.395 0.085 2.565 0.720 ;
        RECT 0.000 -0.085 7.820 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 7.820 2.465 ;
        RECT 0.635 1.660 0.805 2.295 ;
        RECT 1.515 1.660 1.685 2.295 ;
        RECT 2.395 1.660 2.565 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 7.820 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 8.010 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.075 1.585 1.245 2.120 ;
        RECT 1.955 1.660 2.125 2.120 ;
        RECT 0.995 1.415 1.325 1.585 ;
        RECT 0.835 0.890 1.005 1.220 ;
        RECT 2.175 0.890 2.345 1.220 ;
        RECT 3.595 0.795 3.925 0.965 ;
        RECT 5.795 0.795 6.125 0.965 ;
        RECT 6.675 0.795 7.005 0.965 ;
        RECT 1.515 0.260 1.685 0.720 ;
        RECT 3.675 0.260 3.845 0.795 ;
        RECT 4.115 0.260 4.285 0.720 ;
        RECT 4.555 0.260 4.725 0.720 ;
        RECT 4.995 0.260 5.165 0.720 ;
        RECT 5.435 0.260 5.605 0.720 ;
        RECT 5.875 0.260 6.045 0.795 ;
        RECT 6.315 0.260 6.485 0.720 ;
        RECT 6.755 0.260 6.925 0.795 ;
        RECT 7.535 0.785 7.705 2.020 ;
        RECT 7.195 0.260 7.365 0.720 ;
      LAYER met1 ;
        RECT 0.495 1.860 7.735 2.000 ;
        RECT 0.495 1.125 0.635 1.860 ;
        RECT 1.895 1.710 2.185 1.860 ;
        RECT 7.505 1.710 7.735 1.860 ;
        RECT 1.015 1.570 1.305 1.645 ;
        RECT 1.015 1.430 3.345 1.570 ;
        RECT 1.015 1.355 1.305 1.430 ;
        RECT 2.190 1.200 2.330 1.430 ;
        RECT 0.775 1.125 1.065 1.200 ;
        RECT 0.495 0.985 1.065 1.125 ;
        RECT 0.775 0.910 1.065 0.985 ;
        RECT 2.115 0.910 2.405 1.200 ;
        RECT 3.205 0.950 3.345 1.430 ;
        RECT 3.615 0.950 3.905 1.025 ;
        RECT 3.205 0.810 3.905 0.950 ;
        RECT 3.615 0.735 3.905 0.810 ;
        RECT 5.815 0.950 6.105 1.025 ;
        RECT 6.695 0.950 6.985 1.025 ;
        RECT 7.505 0.950 7.735 1.095 ;
        RECT 5.815 0.810 7.735 0.950 ;
        RECT 5.815 0.735 6.105 0.810 ;
        RECT 6.695 0.735 6.985 0.810 ;
        RECT 7.505 0.805 7.735 0.810 ;
        RECT 1.455 0.520 1.745 0.670 ;
        RECT 5.375 0.520 5.665 0.670 ;
        RECT 6.255 0.520 6.545 0.670 ;
        RECT 7.135 0.520 7.425 0.670 ;
        RECT 1.455 0.380 7.425 0.520 ;
  END
END voltdom__xcnand4_1

MACRO voltdom__xcnor4_1
  CLASS CORE ;
  FOREIGN voltdom__xcnor4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.380 ;
  SYMMETRY X Y ;
  SITE voltdom_site ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.190 3.995 2.060 ;
    END
  END A_N
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.190 4.455 2.060 ;
    END
  END B_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.190 4.915 2.060 ;
    END
  END C_N
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.190 5.375 2.060 ;
    END
  END D_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.190 5.835 2.060 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.190 6.295 2.060 ;
    END
  END C
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.190 6.755 2.060 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.190 7.215 2.060 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 1.315 0.890 1.485 1.220 ;
    END
  END CLK
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.260 0.365 2.120 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 2.835 0.260 3.005 2.120 ;
      LAYER met1 ;
        RECT 2.775 0.690 3.065 1.260 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.720 ;
        RECT 1.075 0.085 1.245 0.720 ;
        RECT 2.395 0.085 2.565 0.720 ;
        RECT 0.000 -0.085 7.820 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 7.820 2.465 ;
        RECT 0.635 1.660 0.805 2.295 ;
        RECT 1.515 1.660 1.685 2.295 ;
        RECT 2.395 1.660 2.565 2.295 ;
      LAYER met1 ;
        RECT 0.000 2.140 7.820 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 8.010 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.075 1.585 1.245 2.120 ;
        RECT 1.955 1.660 2.125 2.120 ;
        RECT 0.995 1.415 1.325 1.585 ;
        RECT 0.835 0.890 1.005 1.220 ;
        RECT 2.175 0.890 2.345 1.220 ;
        RECT 3.595 0.795 3.925 0.965 ;
        RECT 5.795 0.795 6.125 0.965 ;
        RECT 6.675 0.795 7.005 0.965 ;
        RECT 1.515 0.260 1.685 0.720 ;
        RECT 3.675 0.260 3.845 0.795 ;
        RECT 4.115 0.260 4.285 0.720 ;
        RECT 4.555 0.260 4.725 0.720 ;
        RECT 4.995 0.260 5.165 0.720 ;
        RECT 5.435 0.260 5.605 0.720 ;
        RECT 5.875 0.260 6.045 0.795 ;
        RECT 6.315 0.260 6.485 0.720 ;
        RECT 6.755 0.260 6.925 0.795 ;
        RECT 7.535 0.785 7.705 2.020 ;
        RECT 7.195 0.260 7.365 0.720 ;
      LAYER met1 ;
        RECT 0.495 1.860 7.735 2.000 ;
        RECT 0.495 1.125 0.635 1.860 ;
        RECT 1.895 1.710 2.185 1.860 ;
        RECT 7.505 1.710 7.735 1.860 ;
        RECT 1.015 1.570 1.305 1.645 ;
        RECT 1.015 1.430 3.345 1.570 ;
        RECT 1.015 1.355 1.305 1.430 ;
        RECT 2.190 1.200 2.330 1.430 ;
        RECT 0.775 1.125 1.065 1.200 ;
        RECT 0.495 0.985 1.065 1.125 ;
        RECT 0.775 0.910 1.065 0.985 ;
        RECT 2.115 0.910 2.405 1.200 ;
        RECT 3.205 0.950 3.345 1.430 ;
        RECT 3.615 0.950 3.905 1.025 ;
        RECT 3.205 0.810 3.905 0.950 ;
        RECT 3.615 0.735 3.905 0.810 ;
        RECT 5.815 0.950 6.105 1.025 ;
        RECT 6.695 0.950 6.985 1.025 ;
        RECT 7.505 0.950 7.735 1.095 ;
        RECT 5.815 0.810 7.735 0.950 ;
        RECT 5.815 0.735 6.105 0.810 ;
        RECT 6.695 0.735 6.985 0.810 ;
        RECT 7.505 0.805 7.735 0.810 ;
        RECT 1.455 0.520 1.745 0.670 ;
        RECT 5.375 0.520 5.665 0.670 ;
        RECT 6.255 0.520 6.545 0.670 ;
        RECT 7.135 0.520 7.425 0.670 ;
        RECT 1.455 0.380 7.425 0.520 ;
  END
END voltdom__xcnor4_1

END LIBRARY
