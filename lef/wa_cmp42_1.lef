VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wa_cmp42_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wa_cmp42_1 0 0 ;
  SIZE 34.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 27.77 2.08 27.98 2.37 ;
        RECT 27.795 2.37 27.955 3.23 ;
        RECT 29.72 2.08 29.93 2.37 ;
        RECT 29.745 1.8 29.905 2.08 ;
        RECT 31.575 0.695 31.785 1.405 ;
        RECT 31.575 2.08 31.785 2.37 ;
        RECT 31.6 0.6 31.76 0.695 ;
        RECT 31.6 1.405 31.76 2.08 ;
    END
  END P0
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1157 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 31.575 2.9 31.785 3.19 ;
        RECT 31.6 2.71 31.76 2.9 ;
        RECT 31.6 3.19 31.76 3.28 ;
        RECT 33.015 1.535 33.225 2.245 ;
        RECT 33.015 2.9 33.225 3.19 ;
        RECT 33.04 2.245 33.2 2.9 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.095 2.375 19.305 3.085 ;
        RECT 19.12 2.21 19.28 2.375 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1157 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.36 1.67 11.57 1.96 ;
        RECT 11.385 1.96 11.545 3.28 ;
        RECT 13.815 1.67 14.025 1.96 ;
        RECT 13.815 2.375 14.025 3.085 ;
        RECT 13.84 1.96 14 2.375 ;
    END
  END P3
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1157 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 1.405 ;
        RECT 0.855 2.08 1.065 2.37 ;
        RECT 0.88 1.405 1.04 2.08 ;
        RECT 2.21 2.08 2.42 2.37 ;
        RECT 2.235 2.37 2.395 3.28 ;
    END
  END CIN
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.535 4.905 2.245 ;
        RECT 4.72 0.55 4.88 1.535 ;
        RECT 4.72 2.245 4.88 3.24 ;
    END
  END S
  PIN C
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.455 0.44 10.665 0.73 ;
        RECT 10.455 1.955 10.665 2.665 ;
        RECT 10.48 0.73 10.64 1.955 ;
        RECT 11.36 0.44 11.57 0.73 ;
        RECT 11.385 0.73 11.545 1.15 ;
    END
  END C
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.855 2.375 25.065 3.085 ;
        RECT 24.88 0.55 25.04 2.375 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 34.08 4 ;
        RECT 1.335 3.02 1.495 3.78 ;
        RECT 3.795 2.64 3.955 3.78 ;
        RECT 8.2 2.97 8.36 3.78 ;
        RECT 10.48 3.02 10.64 3.78 ;
        RECT 12.945 2.64 13.105 3.78 ;
        RECT 16.095 2.64 16.255 3.78 ;
        RECT 19.575 2.97 19.735 3.78 ;
        RECT 26.505 2.97 26.665 3.78 ;
        RECT 30.135 2.97 30.295 3.78 ;
        RECT 30.645 3.02 30.805 3.78 ;
        RECT 33.495 3.02 33.655 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 34.08 0.22 ;
        RECT 1.335 0 1.495 0.81 ;
        RECT 2.235 0 2.395 0.76 ;
        RECT 3.795 0 3.955 0.81 ;
        RECT 8.2 0 8.36 0.86 ;
        RECT 12.945 0 13.105 0.81 ;
        RECT 16.095 0 16.255 0.81 ;
        RECT 19.575 0 19.735 0.86 ;
        RECT 26.505 0 26.665 0.86 ;
        RECT 30.135 0 30.295 0.86 ;
        RECT 33.495 0 33.655 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 2.49 0.365 2.78 ;
      RECT 0.18 0.55 0.34 2.49 ;
      RECT 0.18 2.78 0.34 3.28 ;
      RECT 2.99 0.44 3.2 0.73 ;
      RECT 3.015 0.73 3.175 3.24 ;
      RECT 3.38 2.49 3.59 3.19 ;
      RECT 3.405 1.89 3.565 2.49 ;
      RECT 4.16 0.85 4.37 1.14 ;
      RECT 4.185 1.14 4.345 1.57 ;
      RECT 5.205 0.44 5.415 0.73 ;
      RECT 5.205 2.08 5.415 2.37 ;
      RECT 5.205 2.9 5.415 3.19 ;
      RECT 5.23 0.73 5.39 2.08 ;
      RECT 5.23 2.63 5.39 2.9 ;
      RECT 5.23 3.19 5.39 3.23 ;
      RECT 5.595 1.26 5.805 1.55 ;
      RECT 5.62 1.55 5.78 1.83 ;
      RECT 5.985 0.44 6.195 0.73 ;
      RECT 5.985 2.9 6.195 3.19 ;
      RECT 6.01 0.73 6.17 2.9 ;
      RECT 6.375 0.85 6.585 1.14 ;
      RECT 6.375 2.49 6.585 2.78 ;
      RECT 6.4 0.6 6.56 0.85 ;
      RECT 6.4 1.14 6.56 2.49 ;
      RECT 6.4 2.78 6.56 3.23 ;
      RECT 6.885 0.44 7.095 0.73 ;
      RECT 6.885 1.67 7.095 2.37 ;
      RECT 6.91 0.73 7.07 1.01 ;
      RECT 6.91 2.37 7.07 3.23 ;
      RECT 7.275 0.85 7.485 1.14 ;
      RECT 7.3 1.14 7.46 1.42 ;
      RECT 7.665 2.49 7.875 2.78 ;
      RECT 7.69 0.6 7.85 2.49 ;
      RECT 7.69 2.78 7.85 3.23 ;
      RECT 8.565 1.26 8.775 1.55 ;
      RECT 8.59 1.55 8.75 1.83 ;
      RECT 8.955 0.85 9.165 1.14 ;
      RECT 8.98 0.6 9.14 0.85 ;
      RECT 8.98 1.14 9.14 3.23 ;
      RECT 9.465 1.67 9.675 1.96 ;
      RECT 9.49 0.55 9.65 1.67 ;
      RECT 9.855 1.26 10.065 1.55 ;
      RECT 9.88 1.55 10.04 1.83 ;
      RECT 10.91 2.08 11.12 2.37 ;
      RECT 10.935 1.8 11.095 2.08 ;
      RECT 11.75 0.85 11.96 1.14 ;
      RECT 11.775 1.14 11.935 1.57 ;
      RECT 12.14 0.44 12.35 0.73 ;
      RECT 12.165 0.73 12.325 3.24 ;
      RECT 12.53 0.85 12.74 1.14 ;
      RECT 12.53 2.08 12.74 2.37 ;
      RECT 12.555 1.14 12.715 2.08 ;
      RECT 14.27 0.85 14.48 1.14 ;
      RECT 14.27 2.08 14.48 2.37 ;
      RECT 14.295 0.55 14.455 0.85 ;
      RECT 14.295 1.14 14.455 2.08 ;
      RECT 14.295 2.37 14.455 3.28 ;
      RECT 14.78 0.85 14.99 1.14 ;
      RECT 14.805 0.6 14.965 0.85 ;
      RECT 14.805 1.14 14.965 3.23 ;
      RECT 15.17 2.08 15.38 2.37 ;
      RECT 15.195 1.8 15.355 2.08 ;
      RECT 15.56 1.67 15.77 1.96 ;
      RECT 15.56 2.49 15.77 2.78 ;
      RECT 15.585 0.6 15.745 1.67 ;
      RECT 15.585 2.78 15.745 3.23 ;
      RECT 16.46 2.08 16.67 2.78 ;
      RECT 16.485 1.89 16.645 2.08 ;
      RECT 16.85 1.67 17.06 1.96 ;
      RECT 16.875 0.55 17.035 1.67 ;
      RECT 16.875 1.96 17.035 3.24 ;
      RECT 17.24 0.44 17.45 0.73 ;
      RECT 17.265 0.73 17.425 1.25 ;
      RECT 17.63 0.85 17.84 1.14 ;
      RECT 17.655 0.6 17.815 0.85 ;
      RECT 17.655 1.14 17.815 3.23 ;
      RECT 18.41 2.08 18.62 2.37 ;
      RECT 18.435 0.6 18.595 2.08 ;
      RECT 18.435 2.37 18.595 3.23 ;
      RECT 19.94 0.85 20.15 1.14 ;
      RECT 19.94 2.08 20.15 2.37 ;
      RECT 19.965 1.14 20.125 2.08 ;
      RECT 20.33 0.44 20.54 0.73 ;
      RECT 20.355 0.73 20.515 3.23 ;
      RECT 20.84 1.26 21.05 1.55 ;
      RECT 20.865 0.6 21.025 1.26 ;
      RECT 20.865 1.55 21.025 3.23 ;
      RECT 21.23 0.85 21.44 1.14 ;
      RECT 21.255 1.14 21.415 1.42 ;
      RECT 21.62 0.44 21.83 0.73 ;
      RECT 21.62 2.08 21.83 2.37 ;
      RECT 21.645 0.73 21.805 1.01 ;
      RECT 21.645 2.37 21.805 3.23 ;
      RECT 22.13 1.26 22.34 1.55 ;
      RECT 22.155 0.6 22.315 1.26 ;
      RECT 22.155 1.55 22.315 3.23 ;
      RECT 22.52 0.44 22.73 0.73 ;
      RECT 22.52 2.9 22.73 3.19 ;
      RECT 22.545 0.73 22.705 2.9 ;
      RECT 22.91 1.26 23.12 1.55 ;
      RECT 22.935 1.55 23.095 1.83 ;
      RECT 23.3 2.08 23.51 2.37 ;
      RECT 23.3 2.9 23.51 3.19 ;
      RECT 23.325 0.6 23.485 2.08 ;
      RECT 23.325 2.63 23.485 2.9 ;
      RECT 23.325 3.19 23.485 3.23 ;
      RECT 23.81 1.67 24.02 1.96 ;
      RECT 23.835 0.55 23.995 1.67 ;
      RECT 24.2 0.85 24.41 1.14 ;
      RECT 24.225 1.14 24.385 1.57 ;
      RECT 25.31 1.26 25.52 1.55 ;
      RECT 25.31 2.08 25.52 2.37 ;
      RECT 25.335 1.55 25.495 2.08 ;
      RECT 25.7 1.67 25.91 1.96 ;
      RECT 25.725 0.55 25.885 1.67 ;
      RECT 25.725 1.96 25.885 3.23 ;
      RECT 26.09 1.26 26.3 1.55 ;
      RECT 26.115 1.55 26.275 1.83 ;
      RECT 26.87 0.85 27.08 1.14 ;
      RECT 26.895 1.14 27.055 1.42 ;
      RECT 27.26 2.08 27.47 2.37 ;
      RECT 27.285 0.6 27.445 2.08 ;
      RECT 27.285 2.37 27.445 3.23 ;
      RECT 27.77 0.44 27.98 0.73 ;
      RECT 27.795 0.73 27.955 1.01 ;
      RECT 28.16 1.67 28.37 1.96 ;
      RECT 28.185 1.96 28.345 2.24 ;
      RECT 28.55 0.85 28.76 1.14 ;
      RECT 28.575 0.6 28.735 0.85 ;
      RECT 28.575 1.14 28.735 3.23 ;
      RECT 28.94 1.26 29.15 1.96 ;
      RECT 29.33 0.44 29.54 0.73 ;
      RECT 29.355 0.73 29.515 3.23 ;
      RECT 30.62 0.85 30.83 1.14 ;
      RECT 30.645 0.6 30.805 0.85 ;
      RECT 30.645 1.14 30.805 1.17 ;
      RECT 31.07 1.67 31.28 1.96 ;
      RECT 31.07 2.49 31.28 2.78 ;
      RECT 31.095 1.96 31.255 2.49 ;
      RECT 32.085 2.49 32.295 2.78 ;
      RECT 32.11 0.55 32.27 2.49 ;
      RECT 32.11 2.78 32.27 3.28 ;
    LAYER Metal2 ;
      RECT 0.115 2.535 3.63 2.735 ;
      RECT 0.815 2.125 2.46 2.325 ;
      RECT 2.95 0.485 5.455 0.685 ;
      RECT 3.34 2.945 5.455 3.145 ;
      RECT 4.12 0.895 6.235 1.095 ;
      RECT 5.165 2.125 6.235 2.325 ;
      RECT 5.165 2.945 6.235 3.145 ;
      RECT 5.535 1.305 6.255 1.505 ;
      RECT 5.925 0.895 6.645 1.095 ;
      RECT 5.945 0.485 7.135 0.685 ;
      RECT 5.945 1.305 8.815 1.505 ;
      RECT 5.945 2.125 7.135 2.325 ;
      RECT 6.335 2.535 7.915 2.735 ;
      RECT 6.845 1.715 9.715 1.915 ;
      RECT 7.235 0.895 9.205 1.095 ;
      RECT 8.525 1.305 10.105 1.505 ;
      RECT 8.915 0.895 12 1.095 ;
      RECT 9.815 1.305 21.09 1.505 ;
      RECT 10.415 0.485 11.61 0.685 ;
      RECT 10.87 2.125 12.78 2.325 ;
      RECT 11.32 1.715 14.065 1.915 ;
      RECT 12.1 0.485 17.49 0.685 ;
      RECT 12.49 0.895 14.52 1.095 ;
      RECT 14.23 2.125 15.42 2.325 ;
      RECT 14.74 0.895 17.88 1.095 ;
      RECT 15.52 1.715 17.1 1.915 ;
      RECT 15.52 2.535 16.71 2.735 ;
      RECT 16.42 2.125 18.66 2.325 ;
      RECT 16.81 1.715 22.77 1.915 ;
      RECT 17.59 0.895 20.19 1.095 ;
      RECT 19.9 2.125 21.87 2.325 ;
      RECT 20.29 0.485 21.87 0.685 ;
      RECT 20.8 1.305 22.38 1.505 ;
      RECT 21.19 0.895 22.77 1.095 ;
      RECT 21.58 0.485 22.77 0.685 ;
      RECT 21.58 2.125 22.77 2.325 ;
      RECT 22.48 0.895 24.45 1.095 ;
      RECT 22.48 1.715 24.06 1.915 ;
      RECT 22.48 2.125 23.55 2.325 ;
      RECT 22.48 2.945 23.55 3.145 ;
      RECT 22.87 1.305 25.56 1.505 ;
      RECT 24.16 0.895 27.12 1.095 ;
      RECT 25.27 2.125 27.51 2.325 ;
      RECT 25.66 1.715 28.41 1.915 ;
      RECT 26.05 1.305 29.19 1.505 ;
      RECT 26.83 0.895 28.8 1.095 ;
      RECT 27.73 0.485 29.58 0.685 ;
      RECT 27.73 2.125 29.97 2.325 ;
      RECT 28.51 0.895 30.87 1.095 ;
      RECT 28.9 1.715 31.32 1.915 ;
      RECT 29.68 2.125 31.825 2.325 ;
      RECT 31.03 2.535 32.335 2.735 ;
      RECT 31.535 2.945 33.265 3.145 ;
  END
END wa_cmp42_1

END LIBRARY
