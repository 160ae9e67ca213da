# imsac technology LEF: the library's SITE, the wells, li1 to met5 and
# their cut layers (the kit's names) with the vias between them.
# Written by flow/lef/tlef.tcl from tech/template.tcl, which names the
# kit's design rule or file each value comes from.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;
USEMINSPACING OBS OFF ;

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

SITE imsac_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.48 BY 3.33 ;
END imsac_site

LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;
END pwell

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 0.37 ;
  OFFSET 0.24 0.185 ;
  WIDTH 0.17 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.17 ;
  AREA 0.0561 ;
  THICKNESS 0.1 ;
  RESISTANCE RPERSQ 12.8 ;
  CAPACITANCE CPERSQDIST 36.9866E-6 ;
  EDGECAPACITANCE 40.697E-6 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  SPACING 0.19 ;
  ENCLOSURE BELOW 0 0 ;
  ENCLOSURE ABOVE 0.03 0.06 ;
  RESISTANCE 9.30 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.37 0.37 ;
  OFFSET 0.185 0.185 ;
  WIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3 0.28 ;
  AREA 0.083 ;
  MINENCLOSEDAREA 0.14 ;
  THICKNESS 0.35 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  EDGECAPACITANCE 40.567E-6 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
  ENCLOSURE BELOW 0.055 0.085 ;
  ENCLOSURE ABOVE 0.055 0.085 ;
  RESISTANCE 4.50 ;
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 0.48 ;
  OFFSET 0.24 0.24 ;
  WIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3 0.28 ;
  AREA 0.0676 ;
  MINENCLOSEDAREA 0.14 ;
  THICKNESS 0.35 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 16.9423E-6 ;
  EDGECAPACITANCE 37.759E-6 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
  ENCLOSURE BELOW 0.04 0.085 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.74 0.74 ;
  OFFSET 0.37 0.37 ;
  WIDTH 0.3 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.3
    WIDTH 3 0.4 ;
  AREA 0.24 ;
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 12.3729E-6 ;
  EDGECAPACITANCE 40.989E-6 ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
  ENCLOSURE BELOW 0.06 0.09 ;
  ENCLOSURE ABOVE 0.065 0.065 ;
  RESISTANCE 3.41 ;
END via3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.96 0.96 ;
  OFFSET 0.48 0.48 ;
  WIDTH 0.3 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.3
    WIDTH 3 0.4 ;
  AREA 0.24 ;
  THICKNESS 0.8 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 8.41537E-6 ;
  EDGECAPACITANCE 36.676E-6 ;
END met4

LAYER via4
  TYPE CUT ;
  WIDTH 0.8 ;
  SPACING 0.8 ;
  ENCLOSURE BELOW 0.19 0.19 ;
  ENCLOSURE ABOVE 0.31 0.31 ;
  RESISTANCE 0.38 ;
END via4

LAYER met5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 3.33 3.33 ;
  OFFSET 1.85 1.85 ;
  WIDTH 1.6 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 1.6 ;
  AREA 4.0 ;
  THICKNESS 1.2 ;
  RESISTANCE RPERSQ 0.0285 ;
  CAPACITANCE CPERSQDIST 6.32063E-6 ;
  EDGECAPACITANCE 38.851E-6 ;
END met5

VIA L1M1_PR DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR

VIARULE L1M1_PR GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
  LAYER met1 ;
    ENCLOSURE 0.06 0.03 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.360 BY 0.360 ;
END L1M1_PR

VIA L1M1_PR_R DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.115 -0.145 0.115 0.145 ;
END L1M1_PR_R

VIARULE L1M1_PR_R GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
  LAYER met1 ;
    ENCLOSURE 0.03 0.06 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.360 BY 0.360 ;
END L1M1_PR_R

VIA L1M1_PR_M DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.115 -0.145 0.115 0.145 ;
END L1M1_PR_M

VIARULE L1M1_PR_M GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
  LAYER met1 ;
    ENCLOSURE 0.03 0.06 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.360 BY 0.360 ;
END L1M1_PR_M

VIA L1M1_PR_MR DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR_MR

VIARULE L1M1_PR_MR GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
  LAYER met1 ;
    ENCLOSURE 0.06 0.03 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.360 BY 0.360 ;
END L1M1_PR_MR

VIA M1M2_PR DEFAULT
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met1 ;
    RECT -0.160 -0.130 0.160 0.130 ;
  LAYER met2 ;
    RECT -0.130 -0.160 0.130 0.160 ;
END M1M2_PR

VIARULE M1M2_PR GENERATE
  LAYER met1 ;
    ENCLOSURE 0.085 0.055 ;
  LAYER met2 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.320 BY 0.320 ;
END M1M2_PR

VIA M1M2_PR_R DEFAULT
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met1 ;
    RECT -0.130 -0.160 0.130 0.160 ;
  LAYER met2 ;
    RECT -0.160 -0.130 0.160 0.130 ;
END M1M2_PR_R

VIARULE M1M2_PR_R GENERATE
  LAYER met1 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER met2 ;
    ENCLOSURE 0.085 0.055 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.320 BY 0.320 ;
END M1M2_PR_R

VIA M1M2_PR_M DEFAULT
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met1 ;
    RECT -0.160 -0.130 0.160 0.130 ;
  LAYER met2 ;
    RECT -0.160 -0.130 0.160 0.130 ;
END M1M2_PR_M

VIARULE M1M2_PR_M GENERATE
  LAYER met1 ;
    ENCLOSURE 0.085 0.055 ;
  LAYER met2 ;
    ENCLOSURE 0.085 0.055 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.320 BY 0.320 ;
END M1M2_PR_M

VIA M1M2_PR_MR DEFAULT
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met1 ;
    RECT -0.130 -0.160 0.130 0.160 ;
  LAYER met2 ;
    RECT -0.130 -0.160 0.130 0.160 ;
END M1M2_PR_MR

VIARULE M1M2_PR_MR GENERATE
  LAYER met1 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER met2 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.320 BY 0.320 ;
END M1M2_PR_MR

VIA M2M3_PR DEFAULT
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met2 ;
    RECT -0.140 -0.185 0.140 0.185 ;
  LAYER met3 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M2M3_PR

VIARULE M2M3_PR GENERATE
  LAYER met2 ;
    ENCLOSURE 0.04 0.085 ;
  LAYER met3 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M2M3_PR

VIA M2M3_PR_R DEFAULT
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met2 ;
    RECT -0.185 -0.140 0.185 0.140 ;
  LAYER met3 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M2M3_PR_R

VIARULE M2M3_PR_R GENERATE
  LAYER met2 ;
    ENCLOSURE 0.085 0.04 ;
  LAYER met3 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M2M3_PR_R

VIA M2M3_PR_M DEFAULT
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met2 ;
    RECT -0.140 -0.185 0.140 0.185 ;
  LAYER met3 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M2M3_PR_M

VIARULE M2M3_PR_M GENERATE
  LAYER met2 ;
    ENCLOSURE 0.04 0.085 ;
  LAYER met3 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M2M3_PR_M

VIA M2M3_PR_MR DEFAULT
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met2 ;
    RECT -0.185 -0.140 0.185 0.140 ;
  LAYER met3 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M2M3_PR_MR

VIARULE M2M3_PR_MR GENERATE
  LAYER met2 ;
    ENCLOSURE 0.085 0.04 ;
  LAYER met3 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M2M3_PR_MR

VIA M3M4_PR DEFAULT
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met3 ;
    RECT -0.190 -0.160 0.190 0.160 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M3M4_PR

VIARULE M3M4_PR GENERATE
  LAYER met3 ;
    ENCLOSURE 0.09 0.06 ;
  LAYER met4 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M3M4_PR

VIA M3M4_PR_R DEFAULT
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met3 ;
    RECT -0.160 -0.190 0.160 0.190 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M3M4_PR_R

VIARULE M3M4_PR_R GENERATE
  LAYER met3 ;
    ENCLOSURE 0.06 0.09 ;
  LAYER met4 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M3M4_PR_R

VIA M3M4_PR_M DEFAULT
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met3 ;
    RECT -0.190 -0.160 0.190 0.160 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M3M4_PR_M

VIARULE M3M4_PR_M GENERATE
  LAYER met3 ;
    ENCLOSURE 0.09 0.06 ;
  LAYER met4 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M3M4_PR_M

VIA M3M4_PR_MR DEFAULT
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met3 ;
    RECT -0.160 -0.190 0.160 0.190 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M3M4_PR_MR

VIARULE M3M4_PR_MR GENERATE
  LAYER met3 ;
    ENCLOSURE 0.06 0.09 ;
  LAYER met4 ;
    ENCLOSURE 0.065 0.065 ;
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
    SPACING 0.400 BY 0.400 ;
END M3M4_PR_MR

VIA M4M5_PR DEFAULT
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
  LAYER met4 ;
    RECT -0.590 -0.590 0.590 0.590 ;
  LAYER met5 ;
    RECT -0.710 -0.710 0.710 0.710 ;
END M4M5_PR

VIARULE M4M5_PR GENERATE
  LAYER met4 ;
    ENCLOSURE 0.19 0.19 ;
  LAYER met5 ;
    ENCLOSURE 0.31 0.31 ;
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
    SPACING 1.600 BY 1.600 ;
END M4M5_PR

VIA M4M5_PR_R DEFAULT
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
  LAYER met4 ;
    RECT -0.590 -0.590 0.590 0.590 ;
  LAYER met5 ;
    RECT -0.710 -0.710 0.710 0.710 ;
END M4M5_PR_R

VIARULE M4M5_PR_R GENERATE
  LAYER met4 ;
    ENCLOSURE 0.19 0.19 ;
  LAYER met5 ;
    ENCLOSURE 0.31 0.31 ;
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
    SPACING 1.600 BY 1.600 ;
END M4M5_PR_R

VIA M4M5_PR_M DEFAULT
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
  LAYER met4 ;
    RECT -0.590 -0.590 0.590 0.590 ;
  LAYER met5 ;
    RECT -0.710 -0.710 0.710 0.710 ;
END M4M5_PR_M

VIARULE M4M5_PR_M GENERATE
  LAYER met4 ;
    ENCLOSURE 0.19 0.19 ;
  LAYER met5 ;
    ENCLOSURE 0.31 0.31 ;
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
    SPACING 1.600 BY 1.600 ;
END M4M5_PR_M

VIA M4M5_PR_MR DEFAULT
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
  LAYER met4 ;
    RECT -0.590 -0.590 0.590 0.590 ;
  LAYER met5 ;
    RECT -0.710 -0.710 0.710 0.710 ;
END M4M5_PR_MR

VIARULE M4M5_PR_MR GENERATE
  LAYER met4 ;
    ENCLOSURE 0.19 0.19 ;
  LAYER met5 ;
    ENCLOSURE 0.31 0.31 ;
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
    SPACING 1.600 BY 1.600 ;
END M4M5_PR_MR

END LIBRARY
