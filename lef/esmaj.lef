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
  SIZE 23.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 0.5 0.355 3.28 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4212 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.725 2.34 17.125 2.5 ;
        RECT 14.85 2.5 15.8 2.84 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5616 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.25 2 20.6 2.16 ;
        RECT 5.17 2.16 6.12 2.5 ;
    END
  END GATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 23.04 4 ;
        RECT 0.705 3.02 0.865 3.56 ;
        RECT 2.535 3.02 2.695 3.56 ;
        RECT 5.71 3.02 5.87 3.56 ;
        RECT 7.03 3.02 7.19 3.56 ;
        RECT 8.56 3.02 8.72 3.56 ;
        RECT 9.88 3.02 10.04 3.56 ;
        RECT 13.12 3.02 13.28 3.56 ;
        RECT 14.83 3.02 14.99 3.56 ;
        RECT 16.66 3.02 16.82 3.56 ;
        RECT 17.98 3.02 18.14 3.56 ;
        RECT 21.155 3.02 21.315 3.56 ;
        RECT 22.175 3.02 22.335 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 23.04 0.22 ;
        RECT 0.705 0.22 0.865 0.76 ;
        RECT 2.535 0.22 2.695 0.76 ;
        RECT 5.71 0.22 5.87 0.76 ;
        RECT 7.03 0.22 7.19 0.76 ;
        RECT 8.56 0.22 8.72 0.76 ;
        RECT 9.88 0.22 10.04 0.76 ;
        RECT 13.12 0.22 13.28 0.76 ;
        RECT 14.83 0.22 14.99 0.76 ;
        RECT 16.66 0.22 16.82 0.76 ;
        RECT 17.98 0.22 18.14 0.76 ;
        RECT 21.155 0.22 21.315 0.76 ;
        RECT 22.175 0.22 22.335 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.61 0.695 1.66 ;
      RECT 0.535 1.66 22.845 1.82 ;
      RECT 0.535 1.82 0.695 1.87 ;
      RECT 1.045 2.29 1.205 2.34 ;
      RECT 1.045 2.34 3.715 2.5 ;
      RECT 1.045 2.5 1.205 2.55 ;
      RECT 1.215 0.5 1.375 0.55 ;
      RECT 1.215 0.55 1.795 0.71 ;
      RECT 1.215 0.71 1.375 0.76 ;
      RECT 1.215 3.02 1.375 3.07 ;
      RECT 1.215 3.07 1.795 3.23 ;
      RECT 1.215 3.23 1.375 3.28 ;
      RECT 1.99 0.5 2.185 0.76 ;
      RECT 1.99 0.76 2.15 1.32 ;
      RECT 1.99 1.32 3.07 1.48 ;
      RECT 2.025 2.68 3.085 2.84 ;
      RECT 2.025 2.84 2.185 3.28 ;
      RECT 2.33 0.98 3.715 1.14 ;
      RECT 3.29 1.32 7.7 1.48 ;
      RECT 3.555 0.5 3.715 0.98 ;
      RECT 3.555 2.5 3.715 3.28 ;
      RECT 4.065 0.5 4.225 0.55 ;
      RECT 4.065 0.55 5.36 0.71 ;
      RECT 4.065 0.71 4.225 0.76 ;
      RECT 4.065 3.02 4.225 3.07 ;
      RECT 4.065 3.07 5.36 3.23 ;
      RECT 4.065 3.23 4.225 3.28 ;
      RECT 4.385 2.34 4.99 2.5 ;
      RECT 4.83 2.5 4.99 2.68 ;
      RECT 4.83 2.68 7.7 2.84 ;
      RECT 5.2 0.5 5.36 0.55 ;
      RECT 5.2 0.71 5.36 0.76 ;
      RECT 5.2 3.02 5.36 3.07 ;
      RECT 5.2 3.23 5.36 3.28 ;
      RECT 6.1 0.55 6.68 0.71 ;
      RECT 6.1 3.07 6.68 3.23 ;
      RECT 6.52 0.5 6.68 0.55 ;
      RECT 6.52 0.71 6.68 0.76 ;
      RECT 6.52 3.02 6.68 3.07 ;
      RECT 6.52 3.23 6.68 3.28 ;
      RECT 7.54 0.5 7.7 1.32 ;
      RECT 7.54 2.84 7.7 3.28 ;
      RECT 8.05 0.5 8.21 1.32 ;
      RECT 8.05 1.32 12.525 1.48 ;
      RECT 8.05 2.68 11.43 2.84 ;
      RECT 8.05 2.84 8.21 3.28 ;
      RECT 9.07 0.5 9.23 0.55 ;
      RECT 9.07 0.55 9.65 0.71 ;
      RECT 9.07 0.71 9.23 0.76 ;
      RECT 9.07 3.02 9.23 3.07 ;
      RECT 9.07 3.07 9.65 3.23 ;
      RECT 9.07 3.23 9.23 3.28 ;
      RECT 10.39 0.5 10.55 0.55 ;
      RECT 10.39 0.55 11.75 0.71 ;
      RECT 10.39 0.71 10.55 0.76 ;
      RECT 10.39 3.02 10.55 3.07 ;
      RECT 10.39 3.07 11.75 3.23 ;
      RECT 10.39 3.23 10.55 3.28 ;
      RECT 11.59 0.5 11.75 0.55 ;
      RECT 11.59 0.71 11.75 0.76 ;
      RECT 11.59 3.02 11.75 3.07 ;
      RECT 11.59 3.23 11.75 3.28 ;
      RECT 12.1 0.5 12.26 0.98 ;
      RECT 12.1 0.98 15.295 1.14 ;
      RECT 12.1 2.68 14.67 2.84 ;
      RECT 12.1 2.84 12.26 3.28 ;
      RECT 12.815 1.32 14.21 1.48 ;
      RECT 13.63 0.5 13.79 0.55 ;
      RECT 13.63 0.55 14.21 0.71 ;
      RECT 13.63 0.71 13.79 0.76 ;
      RECT 13.63 3.02 13.79 3.07 ;
      RECT 13.63 3.07 14.21 3.23 ;
      RECT 13.63 3.23 13.79 3.28 ;
      RECT 15.34 0.5 15.5 0.55 ;
      RECT 15.34 0.55 15.92 0.71 ;
      RECT 15.34 0.71 15.5 0.76 ;
      RECT 15.34 3.02 15.5 3.07 ;
      RECT 15.34 3.07 15.92 3.23 ;
      RECT 15.34 3.23 15.5 3.28 ;
      RECT 16.15 0.5 16.31 1.32 ;
      RECT 16.15 1.32 20.56 1.48 ;
      RECT 16.15 2.68 19.02 2.84 ;
      RECT 16.15 2.84 16.31 3.28 ;
      RECT 17.17 0.5 17.33 0.55 ;
      RECT 17.17 0.55 17.75 0.71 ;
      RECT 17.17 0.71 17.33 0.76 ;
      RECT 17.17 3.02 17.33 3.07 ;
      RECT 17.17 3.07 17.75 3.23 ;
      RECT 17.17 3.23 17.33 3.28 ;
      RECT 18.49 0.5 18.65 0.55 ;
      RECT 18.49 0.55 19.785 0.71 ;
      RECT 18.49 0.71 18.65 0.76 ;
      RECT 18.49 3.02 18.65 3.07 ;
      RECT 18.49 3.07 19.785 3.23 ;
      RECT 18.49 3.23 18.65 3.28 ;
      RECT 18.86 2.34 19.465 2.5 ;
      RECT 18.86 2.5 19.02 2.68 ;
      RECT 19.625 0.5 19.785 0.55 ;
      RECT 19.625 0.71 19.785 0.76 ;
      RECT 19.625 3.02 19.785 3.07 ;
      RECT 19.625 3.23 19.785 3.28 ;
      RECT 20.135 0.5 20.295 0.98 ;
      RECT 20.135 0.98 21.52 1.14 ;
      RECT 20.135 2.34 22.505 2.5 ;
      RECT 20.135 2.5 20.295 3.28 ;
      RECT 20.765 2.68 21.825 2.84 ;
      RECT 20.78 1.32 21.86 1.48 ;
      RECT 21.665 0.5 21.86 0.76 ;
      RECT 21.665 2.84 21.825 3.28 ;
      RECT 21.7 0.76 21.86 1.32 ;
      RECT 22.345 2.29 22.505 2.34 ;
      RECT 22.345 2.5 22.505 2.55 ;
      RECT 22.685 0.5 22.845 1.66 ;
      RECT 22.685 1.82 22.845 3.28 ;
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
