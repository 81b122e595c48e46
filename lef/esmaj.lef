# Written by python -m esmaj.views.lef --gds-dir build/gds --cells-dir cells --out build/lef/esmaj.lef esmaj_atmr_1 esmaj_atmrst_1 esmaj_cel2_1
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
