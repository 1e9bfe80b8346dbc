# voltdom technology LEF: the voltdom_site row and the SKY130 layers and vias a router needs to place and
# route voltdom cells (use with views/voltdom.lef). Written for voltdom; the layer numbers are the SKY130
# design-rule values (rule names in the comments) and the kit's published track pitches, parasitics and
# antenna ratios. The site must match tech/rules.tcl (vd::row site_name, site_width, height): checked by
# scripts/lef_pins.tcl in `make test`.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.005 ;                      # x.1
USEMINSPACING OBS OFF ;
PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

# one voltdom row: 0.46 (li1/met2 track pitch) by 2.38 (7 met1 tracks), rows flip about X to share rails
SITE voltdom_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END voltdom_site

# ---- wells (cell pins VPB / VNB) ----
LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell
LAYER pwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;
END pwell
LAYER licon
  TYPE CUT ;
END licon

# ---- local interconnect: signal pins of the cells are li1 shapes ----
LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 0.34 ;
  OFFSET 0.23 0.17 ;
  WIDTH 0.17 ;                                 # li.1
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.17 ;   # li.3
  AREA 0.0561 ;                                # li.6
  THICKNESS 0.1 ;
  RESISTANCE RPERSQ 12.8 ;
  CAPACITANCE CPERSQDIST 36.9866E-6 ;
  EDGECAPACITANCE 40.697E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 75 ) ( 0.0125 75 ) ( 0.0225 85.125 ) ( 22.5 10200 ) ) ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;                                 # ct.1
  SPACING 0.19 ;                               # ct.2
  ENCLOSURE BELOW 0 0 ;                        # ct.4
  ENCLOSURE ABOVE 0.03 0.06 ;                  # m1.4, m1.5
  RESISTANCE 9.3 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 3 ) ( 0.0125 3 ) ( 0.0225 3.405 ) ( 22.5 408 ) ) ;
END mcon

# ---- metals: met1 horizontal on the 0.34 pitch (7 tracks a row), met2 vertical on the site pitch ----
LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  OFFSET 0.17 ;
  WIDTH 0.14 ;                                 # m1.1
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.14 WIDTH 3 0.28 ;   # m1.2, m1.3b
  AREA 0.083 ;                                 # m1.6
  MINENCLOSEDAREA 0.14 ;                       # m1.7
  THICKNESS 0.35 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;                                 # via.1a
  SPACING 0.17 ;                               # via.2
  ENCLOSURE BELOW 0.055 0.085 ;                # via.4a, via.5a
  ENCLOSURE ABOVE 0.055 0.085 ;                # m2.4, m2.5
  RESISTANCE 4.5 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 ;
  OFFSET 0.23 ;
  WIDTH 0.14 ;                                 # m2.1
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.14 WIDTH 3 0.28 ;   # m2.2, m2.3b
  AREA 0.0676 ;                                # m2.6
  MINENCLOSEDAREA 0.14 ;                       # m2.7
  THICKNESS 0.35 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 16.9423E-6 ;
  EDGECAPACITANCE 37.759E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;                                  # via2.1a
  SPACING 0.2 ;                                # via2.2
  ENCLOSURE BELOW 0.04 0.085 ;                 # via2.4, via2.4a
  ENCLOSURE ABOVE 0.065 0.065 ;                # m3.4
  RESISTANCE 3.41 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.68 ;
  OFFSET 0.34 ;
  WIDTH 0.3 ;                                  # m3.1
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.3 WIDTH 3 0.4 ;     # m3.2, m3.3c
  AREA 0.24 ;                                  # m3.6
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 12.3729E-6 ;
  EDGECAPACITANCE 40.989E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;                                  # via3.1
  SPACING 0.2 ;                                # via3.2
  ENCLOSURE BELOW 0.06 0.09 ;                  # via3.4, via3.5
  ENCLOSURE ABOVE 0.065 0.065 ;                # m4.3
  RESISTANCE 3.41 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.92 ;
  OFFSET 0.46 ;
  WIDTH 0.3 ;                                  # m4.1
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 0.3 WIDTH 3 0.4 ;     # m4.2, m4.5b
  AREA 0.24 ;                                  # m4.4a
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 8.41537E-6 ;
  EDGECAPACITANCE 36.676E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met4

LAYER via4
  TYPE CUT ;
  WIDTH 0.8 ;                                  # via4.1
  SPACING 0.8 ;                                # via4.2
  ENCLOSURE BELOW 0.19 0.19 ;                  # via4.4
  ENCLOSURE ABOVE 0.31 0.31 ;                  # m5.3
  RESISTANCE 0.38 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 6 ) ( 0.0125 6 ) ( 0.0225 6.81 ) ( 22.5 816 ) ) ;
END via4

LAYER met5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 3.4 ;
  OFFSET 1.7 ;
  WIDTH 1.6 ;                                  # m5.1
  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 0 1.6 ;                 # m5.2
  AREA 4 ;                                     # m5.4
  THICKNESS 1.2 ;
  RESISTANCE RPERSQ 0.0285 ;
  CAPACITANCE CPERSQDIST 6.32063E-6 ;
  EDGECAPACITANCE 38.851E-6 ;
  ANTENNAMODEL OXIDE1 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225 2609 ) ( 22.5 11600 ) ) ;
END met5

# ---- single-cut vias: the cut at the centre, each metal stretched along its routing direction ----
VIA VD_L1M1_V DEFAULT
  LAYER li1 ;   RECT -0.085 -0.085 0.085 0.085 ;
  LAYER mcon ;  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;  RECT -0.115 -0.145 0.115 0.145 ;
END VD_L1M1_V
# the same mcon with its met1 stretched along met1's direction (as the kit's L1M1_PR): a pin whose li1 sits
# between met1 above and below still gets landings at more heights
VIA VD_L1M1_H DEFAULT
  LAYER li1 ;   RECT -0.085 -0.085 0.085 0.085 ;
  LAYER mcon ;  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;  RECT -0.145 -0.115 0.145 0.115 ;
END VD_L1M1_H
VIA VD_M1M2_V DEFAULT
  LAYER met1 ;  RECT -0.13 -0.16 0.13 0.16 ;
  LAYER via ;   RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;  RECT -0.13 -0.16 0.13 0.16 ;
END VD_M1M2_V
VIA VD_M1M2_X DEFAULT
  LAYER met1 ;  RECT -0.13 -0.16 0.13 0.16 ;
  LAYER via ;   RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;  RECT -0.16 -0.13 0.16 0.13 ;
END VD_M1M2_X
# met1 stretched along met1's (horizontal) direction: the router's default via1 when met1 is a routing layer
# (without it OpenROAD generates an equal via_FR of its own, written into the DEF as RECTs)
VIA VD_M1M2_H DEFAULT
  LAYER met1 ;  RECT -0.16 -0.13 0.16 0.13 ;
  LAYER via ;   RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;  RECT -0.13 -0.16 0.13 0.16 ;
END VD_M1M2_H
VIA VD_M2M3 DEFAULT
  LAYER met2 ;  RECT -0.14 -0.185 0.14 0.185 ;
  LAYER via2 ;  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met3 ;  RECT -0.165 -0.165 0.165 0.165 ;
END VD_M2M3
VIA VD_M2M3_H DEFAULT
  LAYER met2 ;  RECT -0.185 -0.14 0.185 0.14 ;
  LAYER via2 ;  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met3 ;  RECT -0.165 -0.165 0.165 0.165 ;
END VD_M2M3_H
VIA VD_M3M4 DEFAULT
  LAYER met3 ;  RECT -0.19 -0.16 0.19 0.16 ;
  LAYER via3 ;  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met4 ;  RECT -0.165 -0.165 0.165 0.165 ;
END VD_M3M4
VIA VD_M3M4_V DEFAULT
  LAYER met3 ;  RECT -0.16 -0.19 0.16 0.19 ;
  LAYER via3 ;  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met4 ;  RECT -0.165 -0.165 0.165 0.165 ;
END VD_M3M4_V
VIA VD_M4M5 DEFAULT
  LAYER met4 ;  RECT -0.59 -0.59 0.59 0.59 ;
  LAYER via4 ;  RECT -0.4 -0.4 0.4 0.4 ;
  LAYER met5 ;  RECT -0.71 -0.71 0.71 0.71 ;
END VD_M4M5

# ---- via arrays for the power grid (cut size and pitch from the cut rules, enclosures as above) ----
VIARULE VD_M1M2_G GENERATE
  LAYER met1 ;  ENCLOSURE 0.085 0.055 ;
  LAYER met2 ;  ENCLOSURE 0.055 0.085 ;
  LAYER via ;   RECT -0.075 -0.075 0.075 0.075 ;  SPACING 0.32 BY 0.32 ;
END VD_M1M2_G
VIARULE VD_M2M3_G GENERATE
  LAYER met2 ;  ENCLOSURE 0.085 0.04 ;
  LAYER met3 ;  ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;  RECT -0.1 -0.1 0.1 0.1 ;  SPACING 0.4 BY 0.4 ;
END VD_M2M3_G
VIARULE VD_M3M4_G GENERATE
  LAYER met3 ;  ENCLOSURE 0.09 0.06 ;
  LAYER met4 ;  ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;  RECT -0.1 -0.1 0.1 0.1 ;  SPACING 0.4 BY 0.4 ;
END VD_M3M4_G
VIARULE VD_M4M5_G GENERATE
  LAYER met4 ;  ENCLOSURE 0.19 0.19 ;
  LAYER met5 ;  ENCLOSURE 0.31 0.31 ;
  LAYER via4 ;  RECT -0.4 -0.4 0.4 0.4 ;  SPACING 1.6 BY 1.6 ;
END VD_M4M5_G

END LIBRARY
