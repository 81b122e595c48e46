# Written by python -m esmaj.views.lef --gds-dir build/gds --cells-dir cells --out build/lef/esmaj.lef esmaj_atmr_1 esmaj_atmrl_1 esmaj_atmrst_1 esmaj_cel2_1
# Do not edit, rebuild it with the same command.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO esmaj_atmr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN esmaj_atmr_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.375 0.51 2.535 1.33 ;
        RECT 2.375 1.33 2.61 2.26 ;
        RECT 2.375 2.26 2.535 3.15 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1144 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.33 0.78 2.26 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1144 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.33 1.29 2.26 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1144 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 1.33 1.8 2.26 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.825 2.89 0.985 3.56 ;
        RECT 1.865 2.89 2.025 3.56 ;
        RECT 2.885 2.89 3.045 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.825 0.22 0.985 0.77 ;
        RECT 1.865 0.22 2.025 0.77 ;
        RECT 2.885 0.22 3.045 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.51 0.475 0.99 ;
      RECT 0.315 0.99 2.195 1.15 ;
      RECT 0.315 2.44 2.195 2.6 ;
      RECT 0.315 2.6 0.475 3.15 ;
      RECT 1.335 0.51 1.495 0.99 ;
      RECT 1.335 2.6 1.495 3.15 ;
      RECT 1.985 1.15 2.145 2.44 ;
  END
END esmaj_atmr_1

MACRO esmaj_atmrl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN esmaj_atmrl_1 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.5 0.41 3.28 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9996 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 2.34 2.955 2.5 ;
        RECT 2.03 2.5 2.19 3.28 ;
        RECT 2.795 2 11.765 2.16 ;
        RECT 2.795 2.16 2.955 2.34 ;
        RECT 11.605 2.16 11.765 2.34 ;
        RECT 11.605 2.34 15.835 2.5 ;
        RECT 12.37 2.5 12.53 3.28 ;
        RECT 14.91 2.5 15.07 3.28 ;
        RECT 15.675 2 18.04 2.16 ;
        RECT 15.675 2.16 15.835 2.34 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5616 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 1.66 19.655 1.82 ;
        RECT 18.705 1.82 19.655 2.16 ;
    END
  END GATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 20.16 4 ;
        RECT 0.76 3.02 0.92 3.56 ;
        RECT 3.05 3.02 3.21 3.56 ;
        RECT 6.31 3.02 6.47 3.56 ;
        RECT 8.09 3.02 8.25 3.56 ;
        RECT 11.35 3.02 11.51 3.56 ;
        RECT 13.64 3.02 13.8 3.56 ;
        RECT 15.93 3.02 16.09 3.56 ;
        RECT 19.19 3.02 19.35 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
        RECT 0.76 0.22 0.92 0.76 ;
        RECT 3.56 0.22 3.72 0.76 ;
        RECT 6.31 0.22 6.47 0.76 ;
        RECT 8.09 0.22 8.25 0.76 ;
        RECT 10.84 0.22 11 0.76 ;
        RECT 13.64 0.22 13.8 0.76 ;
        RECT 16.44 0.22 16.6 0.76 ;
        RECT 19.19 0.22 19.35 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.59 0.99 0.75 1.32 ;
      RECT 0.59 1.32 19.995 1.48 ;
      RECT 1.27 0.5 1.43 0.55 ;
      RECT 1.27 0.55 1.85 0.71 ;
      RECT 1.27 0.71 1.43 0.76 ;
      RECT 1.27 3.02 1.43 3.07 ;
      RECT 1.27 3.07 1.85 3.23 ;
      RECT 1.27 3.23 1.43 3.28 ;
      RECT 1.59 2 2.495 2.16 ;
      RECT 2.03 0.5 2.19 0.98 ;
      RECT 2.03 0.98 6.775 1.14 ;
      RECT 2.54 2.68 6.725 2.84 ;
      RECT 2.54 2.84 2.7 3.28 ;
      RECT 3.255 2.34 5.64 2.5 ;
      RECT 4.07 0.5 4.23 0.98 ;
      RECT 4.58 0.5 4.74 0.55 ;
      RECT 4.58 0.55 5.16 0.71 ;
      RECT 4.58 0.71 4.74 0.76 ;
      RECT 4.58 2.84 4.74 3.28 ;
      RECT 5.38 0.55 5.96 0.71 ;
      RECT 5.38 3.07 5.96 3.23 ;
      RECT 5.8 0.5 5.96 0.55 ;
      RECT 5.8 0.71 5.96 0.76 ;
      RECT 5.8 3.02 5.96 3.07 ;
      RECT 5.8 3.23 5.96 3.28 ;
      RECT 6.055 2.45 6.215 2.68 ;
      RECT 6.565 2.45 6.725 2.68 ;
      RECT 6.82 0.5 6.98 0.55 ;
      RECT 6.82 0.55 7.74 0.71 ;
      RECT 6.82 0.71 6.98 0.76 ;
      RECT 6.82 3.02 6.98 3.07 ;
      RECT 6.82 3.07 7.74 3.23 ;
      RECT 6.82 3.23 6.98 3.28 ;
      RECT 7.58 0.5 7.74 0.55 ;
      RECT 7.58 0.71 7.74 0.76 ;
      RECT 7.58 3.02 7.74 3.07 ;
      RECT 7.58 3.23 7.74 3.28 ;
      RECT 7.785 0.98 12.53 1.14 ;
      RECT 7.835 2.45 7.995 2.68 ;
      RECT 7.835 2.68 12.02 2.84 ;
      RECT 8.345 2.45 8.505 2.68 ;
      RECT 8.6 0.5 8.76 0.55 ;
      RECT 8.6 0.55 9.18 0.71 ;
      RECT 8.6 0.71 8.76 0.76 ;
      RECT 8.6 3.02 8.76 3.07 ;
      RECT 8.6 3.07 9.18 3.23 ;
      RECT 8.6 3.23 8.76 3.28 ;
      RECT 8.92 2.34 11.305 2.5 ;
      RECT 9.4 0.55 9.98 0.71 ;
      RECT 9.82 0.5 9.98 0.55 ;
      RECT 9.82 0.71 9.98 0.76 ;
      RECT 9.82 2.84 9.98 3.28 ;
      RECT 10.33 0.5 10.49 0.98 ;
      RECT 11.86 2.84 12.02 3.28 ;
      RECT 12.065 2 12.97 2.16 ;
      RECT 12.37 0.5 12.53 0.98 ;
      RECT 12.71 0.55 13.29 0.71 ;
      RECT 12.71 3.07 13.29 3.23 ;
      RECT 13.13 0.5 13.29 0.55 ;
      RECT 13.13 0.71 13.29 0.76 ;
      RECT 13.13 3.02 13.29 3.07 ;
      RECT 13.13 3.23 13.29 3.28 ;
      RECT 14.15 0.5 14.31 0.55 ;
      RECT 14.15 0.55 14.73 0.71 ;
      RECT 14.15 0.71 14.31 0.76 ;
      RECT 14.15 3.02 14.31 3.07 ;
      RECT 14.15 3.07 14.73 3.23 ;
      RECT 14.15 3.23 14.31 3.28 ;
      RECT 14.47 2 15.375 2.16 ;
      RECT 14.91 0.5 15.07 0.98 ;
      RECT 14.91 0.98 19.655 1.14 ;
      RECT 15.42 2.68 19.605 2.84 ;
      RECT 15.42 2.84 15.58 3.28 ;
      RECT 16.135 2.34 18.52 2.5 ;
      RECT 16.95 0.5 17.11 0.98 ;
      RECT 17.46 0.5 17.62 0.55 ;
      RECT 17.46 0.55 18.04 0.71 ;
      RECT 17.46 0.71 17.62 0.76 ;
      RECT 17.46 2.84 17.62 3.28 ;
      RECT 18.26 0.55 18.84 0.71 ;
      RECT 18.26 3.07 18.84 3.23 ;
      RECT 18.68 0.5 18.84 0.55 ;
      RECT 18.68 0.71 18.84 0.76 ;
      RECT 18.68 3.02 18.84 3.07 ;
      RECT 18.68 3.23 18.84 3.28 ;
      RECT 18.935 2.45 19.095 2.68 ;
      RECT 19.445 2.45 19.605 2.68 ;
      RECT 19.7 0.5 19.995 0.76 ;
      RECT 19.7 3.02 19.995 3.28 ;
      RECT 19.835 0.76 19.995 1.32 ;
      RECT 19.835 1.48 19.995 3.02 ;
  END
END esmaj_atmrl_1

MACRO esmaj_atmrst_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN esmaj_atmrst_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 1.62 4.23 1.88 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 1.28 0.695 2.5 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 1.28 1.205 2.5 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 1.28 1.715 2.5 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.74 3.02 0.9 3.56 ;
        RECT 1.76 3.02 1.92 3.56 ;
        RECT 2.29 3.02 2.45 3.56 ;
        RECT 4.58 0.5 4.74 0.94 ;
        RECT 4.58 0.94 5.13 1.1 ;
        RECT 4.97 1.1 5.13 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.74 0.22 0.9 0.76 ;
        RECT 1.76 0.22 1.92 0.76 ;
        RECT 2.29 0.22 2.45 1.28 ;
        RECT 2.29 1.28 4.74 1.44 ;
        RECT 4.58 1.44 4.74 3.28 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.5 0.39 0.94 ;
      RECT 0.23 0.94 2.105 1.1 ;
      RECT 0.23 2.68 2.105 2.84 ;
      RECT 0.23 2.84 0.39 3.28 ;
      RECT 1.25 0.5 1.41 0.94 ;
      RECT 1.25 2.84 1.41 3.28 ;
      RECT 1.895 1.71 2.155 1.97 ;
      RECT 1.945 1.1 2.105 1.71 ;
      RECT 1.945 1.97 2.105 2.68 ;
      RECT 2.8 0.5 2.96 0.94 ;
      RECT 2.8 0.94 4.23 1.1 ;
      RECT 2.8 2.06 4.23 2.22 ;
      RECT 2.8 2.22 2.96 3.28 ;
      RECT 3.31 0.5 3.47 0.55 ;
      RECT 3.31 0.55 3.89 0.71 ;
      RECT 3.31 0.71 3.47 0.76 ;
      RECT 3.31 3.02 3.47 3.07 ;
      RECT 3.31 3.07 3.89 3.23 ;
      RECT 3.31 3.23 3.47 3.28 ;
      RECT 4.07 0.5 4.23 0.94 ;
      RECT 4.07 2.22 4.23 3.28 ;
  END
END esmaj_atmrst_1

MACRO esmaj_cel2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN esmaj_cel2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.51 1.33 3.6 1.49 ;
        RECT 3.365 0.52 3.525 1.33 ;
        RECT 3.365 1.49 3.6 2.17 ;
        RECT 3.365 2.17 3.525 3.15 ;
    END
  END Q
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.67 2.79 1.83 ;
        RECT 2.46 1.83 2.79 2.17 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.285 1.67 0.82 2.01 ;
        RECT 0.285 2.01 2.28 2.17 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.795 2.89 0.955 3.56 ;
        RECT 2.855 2.89 3.015 3.56 ;
        RECT 3.875 2.89 4.035 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.795 0.22 0.955 0.78 ;
        RECT 2.855 0.22 3.015 0.78 ;
        RECT 3.875 0.22 4.035 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.285 0.52 0.445 0.99 ;
      RECT 0.285 0.99 1.465 1.15 ;
      RECT 0.285 2.35 1.465 2.51 ;
      RECT 0.285 2.51 0.445 3.15 ;
      RECT 1.305 0.52 1.465 0.99 ;
      RECT 1.305 2.51 1.465 3.15 ;
      RECT 1.815 0.52 1.975 0.99 ;
      RECT 1.815 0.99 3.185 1.15 ;
      RECT 1.815 2.35 3.185 2.51 ;
      RECT 1.815 2.51 1.975 3.15 ;
  END
END esmaj_cel2_1

END LIBRARY
