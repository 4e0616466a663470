VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hr_tdpl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_inv_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 0.84 4.18 1.58 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 0.84 6.1 1.58 ;
    END
  END A_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 9.96 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 9.96 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 9.96 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 2.075 7.54 2.795 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 2.075 2.74 2.795 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 2.41 2.72 2.57 3.56 ;
        RECT 3.43 2.72 3.59 3.56 ;
        RECT 4.96 2.72 5.12 3.56 ;
        RECT 6.49 2.72 6.65 3.56 ;
        RECT 7.51 2.72 7.67 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 2.92 0.22 3.08 1.08 ;
        RECT 4.96 0.22 5.12 1.08 ;
        RECT 7 0.22 7.16 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.875 2.33 3.105 2.54 ;
      RECT 1.9 2.54 2.06 3.3 ;
      RECT 2.41 0.48 2.57 2.33 ;
      RECT 2.92 2.54 3.08 3.3 ;
      RECT 2.97 1.26 3.4 1.47 ;
      RECT 3.04 1.785 3.47 1.995 ;
      RECT 3.365 0.425 3.655 0.635 ;
      RECT 3.365 2.33 3.655 2.355 ;
      RECT 3.365 2.355 3.895 2.515 ;
      RECT 3.365 2.515 3.655 2.54 ;
      RECT 3.43 0.635 3.59 1.08 ;
      RECT 3.635 1.285 4.225 1.445 ;
      RECT 3.915 2.865 4.125 3.155 ;
      RECT 3.935 1.26 4.225 1.285 ;
      RECT 3.935 1.445 4.225 1.47 ;
      RECT 3.94 0.48 4.1 1.08 ;
      RECT 3.94 2.72 4.1 2.865 ;
      RECT 3.94 3.155 4.1 3.3 ;
      RECT 4.145 2.015 5.695 2.175 ;
      RECT 4.385 1.625 4.675 1.65 ;
      RECT 4.385 1.65 5.935 1.81 ;
      RECT 4.385 1.81 4.675 1.835 ;
      RECT 4.425 0.84 4.635 1.13 ;
      RECT 4.425 2.865 4.635 3.155 ;
      RECT 4.45 0.48 4.61 0.84 ;
      RECT 4.45 2.72 4.61 2.865 ;
      RECT 4.45 3.155 4.61 3.3 ;
      RECT 4.785 1.26 5.295 1.47 ;
      RECT 4.785 2.355 5.295 2.535 ;
      RECT 5.405 1.99 5.695 2.015 ;
      RECT 5.405 2.175 5.695 2.2 ;
      RECT 5.445 0.84 5.655 1.13 ;
      RECT 5.445 2.865 5.655 3.155 ;
      RECT 5.47 0.48 5.63 0.84 ;
      RECT 5.47 2.72 5.63 2.865 ;
      RECT 5.47 3.155 5.63 3.3 ;
      RECT 5.855 1.26 6.145 1.285 ;
      RECT 5.855 1.285 6.445 1.445 ;
      RECT 5.855 1.445 6.145 1.47 ;
      RECT 5.955 2.865 6.165 3.155 ;
      RECT 5.98 0.48 6.14 1.08 ;
      RECT 5.98 2.72 6.14 2.865 ;
      RECT 5.98 3.155 6.14 3.3 ;
      RECT 6.185 2.355 6.715 2.515 ;
      RECT 6.425 0.425 6.715 0.635 ;
      RECT 6.425 2.33 6.715 2.355 ;
      RECT 6.425 2.515 6.715 2.54 ;
      RECT 6.49 0.635 6.65 1.08 ;
      RECT 6.61 1.785 7.04 1.995 ;
      RECT 6.68 1.26 7.11 1.47 ;
      RECT 6.975 2.33 8.205 2.54 ;
      RECT 7 2.54 7.16 3.3 ;
      RECT 7.51 0.48 7.67 2.33 ;
      RECT 8.02 2.54 8.18 3.3 ;
    LAYER Metal2 ;
      RECT 3.11 1.79 4.63 1.99 ;
      RECT 3.115 0.905 3.355 1.51 ;
      RECT 3.365 0.43 6.715 0.63 ;
      RECT 3.41 2.29 3.61 3.01 ;
      RECT 3.92 1.99 4.12 3.155 ;
      RECT 4.385 2.91 5.695 3.11 ;
      RECT 4.43 0.84 4.63 1.79 ;
      RECT 4.43 1.99 4.63 2.24 ;
      RECT 4.94 1.22 5.14 2.605 ;
      RECT 5.45 0.84 5.65 1.79 ;
      RECT 5.45 1.79 6.97 1.99 ;
      RECT 5.45 1.99 5.65 2.24 ;
      RECT 5.96 1.99 6.16 3.155 ;
      RECT 6.47 2.29 6.67 3.01 ;
      RECT 6.725 0.905 6.965 1.51 ;
  END
END hr_tdpl_inv_1

MACRO hr_sabl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_inv_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 0.84 4.18 1.58 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.9 0.84 6.1 1.58 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 9.96 1.15 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 2.075 7.54 2.795 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 2.075 2.74 2.795 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 2.41 2.72 2.57 3.56 ;
        RECT 3.43 2.72 3.59 3.56 ;
        RECT 4.45 2.72 4.61 3.56 ;
        RECT 5.47 2.72 5.63 3.56 ;
        RECT 6.49 2.72 6.65 3.56 ;
        RECT 7.51 2.72 7.67 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 2.92 0.22 3.08 1.08 ;
        RECT 7 0.22 7.16 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.875 2.33 3.105 2.54 ;
      RECT 1.9 2.54 2.06 3.3 ;
      RECT 2.41 0.48 2.57 2.33 ;
      RECT 2.92 2.54 3.08 3.3 ;
      RECT 2.97 1.26 3.4 1.47 ;
      RECT 3.04 1.785 3.47 1.995 ;
      RECT 3.365 0.425 3.655 0.635 ;
      RECT 3.365 2.33 3.655 2.355 ;
      RECT 3.365 2.355 3.895 2.515 ;
      RECT 3.365 2.515 3.655 2.54 ;
      RECT 3.43 0.635 3.59 1.08 ;
      RECT 3.635 1.285 4.225 1.445 ;
      RECT 3.915 2.865 4.125 3.155 ;
      RECT 3.935 1.26 4.225 1.285 ;
      RECT 3.935 1.445 4.225 1.47 ;
      RECT 3.94 0.48 4.1 1.08 ;
      RECT 3.94 2.72 4.1 2.865 ;
      RECT 3.94 3.155 4.1 3.3 ;
      RECT 4.145 2.115 5.695 2.275 ;
      RECT 4.385 1.725 4.675 1.75 ;
      RECT 4.385 1.75 5.935 1.91 ;
      RECT 4.385 1.91 4.675 1.935 ;
      RECT 4.425 0.84 4.635 1.13 ;
      RECT 4.45 0.48 4.61 0.84 ;
      RECT 5.405 2.09 5.695 2.115 ;
      RECT 5.405 2.275 5.695 2.3 ;
      RECT 5.445 0.84 5.655 1.13 ;
      RECT 5.47 0.48 5.63 0.84 ;
      RECT 5.855 1.26 6.145 1.285 ;
      RECT 5.855 1.285 6.445 1.445 ;
      RECT 5.855 1.445 6.145 1.47 ;
      RECT 5.955 2.865 6.165 3.155 ;
      RECT 5.98 0.48 6.14 1.08 ;
      RECT 5.98 2.72 6.14 2.865 ;
      RECT 5.98 3.155 6.14 3.3 ;
      RECT 6.185 2.355 6.715 2.515 ;
      RECT 6.425 0.425 6.715 0.635 ;
      RECT 6.425 2.33 6.715 2.355 ;
      RECT 6.425 2.515 6.715 2.54 ;
      RECT 6.49 0.635 6.65 1.08 ;
      RECT 6.61 1.785 7.04 1.995 ;
      RECT 6.68 1.26 7.11 1.47 ;
      RECT 6.975 2.33 8.205 2.54 ;
      RECT 7 2.54 7.16 3.3 ;
      RECT 7.51 0.48 7.67 2.33 ;
      RECT 8.02 2.54 8.18 3.3 ;
    LAYER Metal2 ;
      RECT 3.11 1.79 4.63 1.99 ;
      RECT 3.115 0.905 3.355 1.51 ;
      RECT 3.365 0.43 6.715 0.63 ;
      RECT 3.41 2.29 3.61 3.365 ;
      RECT 3.41 3.365 6.67 3.565 ;
      RECT 3.92 1.99 4.12 3.155 ;
      RECT 4.43 0.84 4.63 1.79 ;
      RECT 4.43 1.99 4.63 2.34 ;
      RECT 4.94 0.905 5.14 3.365 ;
      RECT 5.45 0.84 5.65 1.79 ;
      RECT 5.45 1.79 6.97 1.99 ;
      RECT 5.45 1.99 5.65 2.34 ;
      RECT 5.96 1.99 6.16 3.155 ;
      RECT 6.47 2.29 6.67 3.365 ;
      RECT 6.725 0.905 6.965 1.51 ;
  END
END hr_sabl_inv_1

MACRO hr_tdpl_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_and2_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 1.265 7.54 2.035 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.265 2.74 2.035 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 1.265 8.02 2.035 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.265 2.26 2.035 ;
    END
  END B_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 9.96 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 9.96 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 9.96 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.78 2.075 8.98 2.795 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.075 1.3 2.795 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 0.88 2.72 1.04 3.56 ;
        RECT 1.9 2.72 2.06 3.56 ;
        RECT 3.43 2.72 3.59 3.56 ;
        RECT 4.96 2.72 5.12 3.56 ;
        RECT 6.49 2.72 6.65 3.56 ;
        RECT 7.51 2.72 7.67 3.56 ;
        RECT 8.02 2.72 8.18 3.56 ;
        RECT 9.04 2.72 9.2 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 1.39 0.22 1.55 1.08 ;
        RECT 4.96 0.22 5.12 1.08 ;
        RECT 8.53 0.22 8.69 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 2.33 1.575 2.54 ;
      RECT 0.37 2.54 0.53 3.3 ;
      RECT 0.88 0.48 1.04 2.33 ;
      RECT 1.39 2.54 1.55 3.3 ;
      RECT 1.44 1.26 1.87 1.47 ;
      RECT 1.645 1.235 1.805 1.26 ;
      RECT 1.645 1.47 1.805 1.495 ;
      RECT 1.875 0.4 2.085 0.69 ;
      RECT 1.9 0.69 2.06 1.08 ;
      RECT 2.055 1.265 2.315 1.615 ;
      RECT 2.41 0.48 2.57 0.82 ;
      RECT 2.41 0.82 3.225 0.98 ;
      RECT 2.41 0.98 2.57 1.08 ;
      RECT 2.495 1.305 2.785 1.33 ;
      RECT 2.495 1.33 3.73 1.49 ;
      RECT 2.495 1.49 2.785 1.515 ;
      RECT 3.015 0.755 3.225 0.82 ;
      RECT 3.015 0.98 3.225 1.045 ;
      RECT 3.365 1.785 3.795 1.995 ;
      RECT 3.43 0.48 3.695 0.77 ;
      RECT 3.43 0.77 3.59 1.08 ;
      RECT 3.435 2.33 3.865 2.54 ;
      RECT 3.915 2.865 4.125 3.155 ;
      RECT 3.94 0.48 4.1 0.935 ;
      RECT 3.94 0.935 4.225 1.08 ;
      RECT 3.94 2.72 4.1 2.865 ;
      RECT 3.94 3.155 4.1 3.3 ;
      RECT 4.015 1.08 4.225 1.225 ;
      RECT 4.145 2.015 5.695 2.175 ;
      RECT 4.385 1.625 4.675 1.65 ;
      RECT 4.385 1.65 5.935 1.81 ;
      RECT 4.385 1.81 4.675 1.835 ;
      RECT 4.425 1.005 4.635 1.295 ;
      RECT 4.425 2.865 4.635 3.155 ;
      RECT 4.45 0.48 4.61 1.005 ;
      RECT 4.45 2.72 4.61 2.865 ;
      RECT 4.45 3.155 4.61 3.3 ;
      RECT 4.785 2.355 5.295 2.535 ;
      RECT 4.825 1.26 5.255 1.47 ;
      RECT 5.405 1.99 5.695 2.015 ;
      RECT 5.405 2.175 5.695 2.2 ;
      RECT 5.445 1.005 5.655 1.295 ;
      RECT 5.445 2.865 5.655 3.155 ;
      RECT 5.47 0.48 5.63 1.005 ;
      RECT 5.47 2.72 5.63 2.865 ;
      RECT 5.47 3.155 5.63 3.3 ;
      RECT 5.81 0.4 6.31 0.56 ;
      RECT 5.855 0.935 6.14 1.08 ;
      RECT 5.855 1.08 6.065 1.225 ;
      RECT 5.955 2.865 6.165 3.155 ;
      RECT 5.98 0.56 6.14 0.935 ;
      RECT 5.98 2.72 6.14 2.865 ;
      RECT 5.98 3.155 6.14 3.3 ;
      RECT 6.215 2.33 6.645 2.54 ;
      RECT 6.285 1.785 6.715 1.995 ;
      RECT 6.35 1.33 7.585 1.49 ;
      RECT 6.49 0.48 7.67 0.64 ;
      RECT 6.49 0.64 6.65 1.08 ;
      RECT 6.855 0.64 7.065 0.77 ;
      RECT 6.855 2.455 7.065 2.52 ;
      RECT 6.855 2.52 7.16 2.745 ;
      RECT 6.96 2.745 7.16 2.8 ;
      RECT 7 2.8 7.16 3.285 ;
      RECT 7.295 1.305 7.585 1.33 ;
      RECT 7.295 1.49 7.585 1.515 ;
      RECT 7.51 0.64 7.67 1.08 ;
      RECT 7.765 1.265 8.025 1.615 ;
      RECT 7.995 0.4 8.205 0.69 ;
      RECT 8.02 0.69 8.18 1.08 ;
      RECT 8.21 1.26 8.64 1.47 ;
      RECT 8.275 1.235 8.435 1.26 ;
      RECT 8.275 1.47 8.435 1.495 ;
      RECT 8.505 2.33 9.735 2.54 ;
      RECT 8.53 2.54 8.69 3.3 ;
      RECT 9.04 0.48 9.2 2.33 ;
      RECT 9.55 2.54 9.71 3.3 ;
    LAYER Metal2 ;
      RECT 1.585 0.905 1.825 1.51 ;
      RECT 1.88 0.115 8.2 0.315 ;
      RECT 1.88 0.315 2.08 0.69 ;
      RECT 3.02 0.755 3.22 0.98 ;
      RECT 3.02 0.98 4.22 1.18 ;
      RECT 3.435 1.79 4.63 1.99 ;
      RECT 3.445 0.525 7.105 0.725 ;
      RECT 3.48 2.29 3.68 3.01 ;
      RECT 3.92 1.99 4.12 3.155 ;
      RECT 4.02 0.935 4.22 0.98 ;
      RECT 4.02 1.18 4.22 1.225 ;
      RECT 4.385 2.91 5.695 3.11 ;
      RECT 4.43 1.005 4.63 1.79 ;
      RECT 4.43 1.99 4.63 2.24 ;
      RECT 4.94 1.22 5.14 2.605 ;
      RECT 5.45 1.005 5.65 1.79 ;
      RECT 5.45 1.79 6.645 1.99 ;
      RECT 5.45 1.99 5.65 2.24 ;
      RECT 5.86 0.935 6.06 0.98 ;
      RECT 5.86 0.98 6.65 1.18 ;
      RECT 5.86 1.18 6.06 1.225 ;
      RECT 5.96 1.99 6.16 3.155 ;
      RECT 6.4 2.29 6.6 3.01 ;
      RECT 6.86 0.725 7.06 2.745 ;
      RECT 8 0.315 8.2 0.69 ;
      RECT 8.255 0.905 8.495 1.51 ;
  END
END hr_tdpl_and2_1

MACRO hr_sabl_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_and2_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.34 1.265 7.54 2.035 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.265 2.74 2.035 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 1.265 8.02 2.035 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.265 2.26 2.035 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 9.96 1.15 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.78 2.075 8.98 2.795 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 2.075 1.3 2.795 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 0.88 2.72 1.04 3.56 ;
        RECT 1.9 2.72 2.06 3.56 ;
        RECT 3.43 2.72 3.59 3.56 ;
        RECT 4.45 2.72 4.61 3.56 ;
        RECT 5.47 2.72 5.63 3.56 ;
        RECT 6.49 2.72 6.65 3.56 ;
        RECT 8.02 2.72 8.18 3.56 ;
        RECT 9.04 2.72 9.2 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 1.39 0.22 1.55 1.08 ;
        RECT 8.53 0.22 8.69 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 2.33 1.575 2.54 ;
      RECT 0.37 2.54 0.53 3.3 ;
      RECT 0.88 0.48 1.04 2.33 ;
      RECT 1.39 2.54 1.55 3.3 ;
      RECT 1.44 1.26 1.87 1.47 ;
      RECT 1.645 1.235 1.805 1.26 ;
      RECT 1.645 1.47 1.805 1.495 ;
      RECT 1.875 0.4 2.085 0.69 ;
      RECT 1.9 0.69 2.06 1.08 ;
      RECT 2.055 1.265 2.315 1.615 ;
      RECT 2.41 0.48 2.57 0.82 ;
      RECT 2.41 0.82 3.225 0.98 ;
      RECT 2.41 0.98 2.57 1.08 ;
      RECT 2.495 1.305 2.785 1.33 ;
      RECT 2.495 1.33 3.73 1.49 ;
      RECT 2.495 1.49 2.785 1.515 ;
      RECT 3.015 0.755 3.225 0.82 ;
      RECT 3.015 0.98 3.225 1.045 ;
      RECT 3.365 1.785 3.795 1.995 ;
      RECT 3.43 0.48 3.695 0.77 ;
      RECT 3.43 0.77 3.59 1.08 ;
      RECT 3.435 2.33 3.865 2.54 ;
      RECT 3.915 2.865 4.125 3.155 ;
      RECT 3.94 0.48 4.1 0.935 ;
      RECT 3.94 0.935 4.225 1.08 ;
      RECT 3.94 2.72 4.1 2.865 ;
      RECT 3.94 3.155 4.1 3.3 ;
      RECT 4.015 1.08 4.225 1.225 ;
      RECT 4.145 2.115 5.695 2.275 ;
      RECT 4.385 1.725 4.675 1.75 ;
      RECT 4.385 1.75 5.935 1.91 ;
      RECT 4.385 1.91 4.675 1.935 ;
      RECT 4.425 1.005 4.635 1.295 ;
      RECT 4.45 0.48 4.61 1.005 ;
      RECT 5.405 2.09 5.695 2.115 ;
      RECT 5.405 2.275 5.695 2.3 ;
      RECT 5.445 1.005 5.655 1.295 ;
      RECT 5.47 0.48 5.63 1.005 ;
      RECT 5.81 0.4 6.31 0.56 ;
      RECT 5.855 0.935 6.14 1.08 ;
      RECT 5.855 1.08 6.065 1.225 ;
      RECT 5.955 2.865 6.165 3.155 ;
      RECT 5.98 0.56 6.14 0.935 ;
      RECT 5.98 2.72 6.14 2.865 ;
      RECT 5.98 3.155 6.14 3.3 ;
      RECT 6.215 2.33 6.645 2.54 ;
      RECT 6.285 1.785 6.715 1.995 ;
      RECT 6.35 1.33 7.585 1.49 ;
      RECT 6.49 0.48 7.67 0.64 ;
      RECT 6.49 0.64 6.65 1.08 ;
      RECT 6.855 0.64 7.065 0.77 ;
      RECT 7.295 1.305 7.585 1.33 ;
      RECT 7.295 1.49 7.585 1.515 ;
      RECT 7.51 0.64 7.67 1.08 ;
      RECT 7.765 1.265 8.025 1.615 ;
      RECT 7.995 0.4 8.205 0.69 ;
      RECT 8.02 0.69 8.18 1.08 ;
      RECT 8.21 1.26 8.64 1.47 ;
      RECT 8.275 1.235 8.435 1.26 ;
      RECT 8.275 1.47 8.435 1.495 ;
      RECT 8.505 2.33 9.735 2.54 ;
      RECT 8.53 2.54 8.69 3.3 ;
      RECT 9.04 0.48 9.2 2.33 ;
      RECT 9.55 2.54 9.71 3.3 ;
    LAYER Metal2 ;
      RECT 1.585 0.905 1.825 1.51 ;
      RECT 1.88 0.115 8.2 0.315 ;
      RECT 1.88 0.315 2.08 0.69 ;
      RECT 3.02 0.755 3.22 0.98 ;
      RECT 3.02 0.98 4.22 1.18 ;
      RECT 3.435 1.79 4.63 1.99 ;
      RECT 3.445 0.525 7.105 0.725 ;
      RECT 3.48 2.29 3.68 3.365 ;
      RECT 3.48 3.365 6.6 3.565 ;
      RECT 3.92 1.99 4.12 3.155 ;
      RECT 4.02 0.935 4.22 0.98 ;
      RECT 4.02 1.18 4.22 1.225 ;
      RECT 4.43 1.005 4.63 1.79 ;
      RECT 4.43 1.99 4.63 2.34 ;
      RECT 4.895 0.95 5.185 1.15 ;
      RECT 4.94 1.15 5.14 3.365 ;
      RECT 5.45 1.005 5.65 1.79 ;
      RECT 5.45 1.79 6.645 1.99 ;
      RECT 5.45 1.99 5.65 2.34 ;
      RECT 5.86 0.935 6.06 0.98 ;
      RECT 5.86 0.98 7.06 1.18 ;
      RECT 5.86 1.18 6.06 1.225 ;
      RECT 5.96 1.99 6.16 3.155 ;
      RECT 6.4 2.29 6.6 3.365 ;
      RECT 8 0.315 8.2 0.69 ;
      RECT 8.255 0.905 8.495 1.51 ;
  END
END hr_sabl_and2_1

MACRO hr_tdpl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_xor2_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.755 1.3 2.6 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.75 2.26 2.55 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 1.75 8.02 2.55 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 1.1 9.46 1.85 ;
    END
  END B_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 9.96 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 9.96 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 9.96 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 1.8 7.06 2.55 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 1.8 3.22 2.55 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 1.135 2.72 1.295 3.56 ;
        RECT 2.665 2.72 2.825 3.56 ;
        RECT 3.685 2.72 3.845 3.56 ;
        RECT 6.235 2.72 6.395 3.56 ;
        RECT 7.255 2.72 7.415 3.56 ;
        RECT 8.785 2.72 8.945 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 3.685 0.22 3.845 1.08 ;
        RECT 6.235 0.22 6.395 1.08 ;
        RECT 8.275 0.22 8.435 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.24 0.445 0.705 0.48 ;
      RECT 0.24 0.48 0.785 0.655 ;
      RECT 0.24 0.655 0.4 2.93 ;
      RECT 0.24 2.93 0.785 3.09 ;
      RECT 0.58 2.21 0.87 2.54 ;
      RECT 0.6 1.295 0.81 1.585 ;
      RECT 0.625 0.655 0.785 1.295 ;
      RECT 0.625 2.72 0.785 2.93 ;
      RECT 0.625 3.09 0.785 3.3 ;
      RECT 0.88 1.77 1.305 2.03 ;
      RECT 1.055 2.295 1.345 2.32 ;
      RECT 1.055 2.32 1.945 2.48 ;
      RECT 1.055 2.48 1.345 2.505 ;
      RECT 1.07 0.925 1.36 1.135 ;
      RECT 1.095 1.755 1.305 1.77 ;
      RECT 1.095 2.03 1.305 2.045 ;
      RECT 1.135 0.48 1.295 0.925 ;
      RECT 1.34 1.32 2.455 1.48 ;
      RECT 1.505 1.715 1.79 2.065 ;
      RECT 1.58 0.445 1.87 0.655 ;
      RECT 1.62 2.995 1.83 3.285 ;
      RECT 1.645 0.655 1.805 1.08 ;
      RECT 1.645 2.72 1.805 2.995 ;
      RECT 1.645 3.285 1.805 3.3 ;
      RECT 1.785 2.27 1.945 2.32 ;
      RECT 1.785 2.48 1.945 2.53 ;
      RECT 2.015 1.845 2.305 2.055 ;
      RECT 2.08 1.27 2.455 1.32 ;
      RECT 2.08 1.48 2.455 1.53 ;
      RECT 2.08 1.53 2.24 1.845 ;
      RECT 2.09 0.515 2.38 0.725 ;
      RECT 2.155 0.48 2.315 0.515 ;
      RECT 2.155 0.725 2.315 1.08 ;
      RECT 2.155 2.37 3.335 2.53 ;
      RECT 2.155 2.53 2.315 3.3 ;
      RECT 2.64 1.295 2.85 1.585 ;
      RECT 2.665 0.48 2.825 1.295 ;
      RECT 2.975 1.945 3.335 2.155 ;
      RECT 3.175 0.48 3.335 1.945 ;
      RECT 3.175 2.155 3.335 2.37 ;
      RECT 3.175 2.53 3.335 3.3 ;
      RECT 3.545 1.27 3.705 1.32 ;
      RECT 3.545 1.32 5.515 1.48 ;
      RECT 3.545 1.48 3.705 1.53 ;
      RECT 3.6 1.75 4.015 2.03 ;
      RECT 3.6 2.25 4.015 2.54 ;
      RECT 3.8 1.745 4.01 1.75 ;
      RECT 3.8 2.03 4.01 2.035 ;
      RECT 4.195 0.48 4.355 1.32 ;
      RECT 4.195 1.48 4.355 3.3 ;
      RECT 4.565 1.66 4.725 1.71 ;
      RECT 4.565 1.71 5.885 1.87 ;
      RECT 4.565 1.87 4.725 1.92 ;
      RECT 4.64 0.925 4.93 1.135 ;
      RECT 4.705 0.48 4.865 0.925 ;
      RECT 4.705 2.72 5.375 3.3 ;
      RECT 5.15 0.515 5.44 0.725 ;
      RECT 5.215 0.48 5.375 0.515 ;
      RECT 5.215 0.725 5.375 1.08 ;
      RECT 5.355 1.27 5.515 1.32 ;
      RECT 5.355 1.48 5.515 1.53 ;
      RECT 5.725 0.48 5.885 1.32 ;
      RECT 5.725 1.32 6.535 1.48 ;
      RECT 5.725 1.48 5.885 1.71 ;
      RECT 5.725 1.87 5.885 3.3 ;
      RECT 6.065 1.75 6.48 2.03 ;
      RECT 6.065 2.25 6.48 2.54 ;
      RECT 6.07 1.745 6.28 1.75 ;
      RECT 6.07 2.03 6.28 2.035 ;
      RECT 6.375 1.27 6.535 1.32 ;
      RECT 6.375 1.48 6.535 1.53 ;
      RECT 6.745 0.48 6.905 1.945 ;
      RECT 6.745 1.945 7.105 2.155 ;
      RECT 6.745 2.155 6.905 2.37 ;
      RECT 6.745 2.37 7.925 2.53 ;
      RECT 6.745 2.53 6.905 3.3 ;
      RECT 7.23 1.295 7.44 1.585 ;
      RECT 7.255 0.48 7.415 1.295 ;
      RECT 7.625 1.27 7.785 1.845 ;
      RECT 7.625 1.845 8.065 2.055 ;
      RECT 7.7 0.515 7.99 0.725 ;
      RECT 7.765 0.48 7.925 0.515 ;
      RECT 7.765 0.725 7.925 1.08 ;
      RECT 7.765 2.53 7.925 3.3 ;
      RECT 8.085 1.32 8.855 1.48 ;
      RECT 8.25 2.995 8.46 3.285 ;
      RECT 8.275 2.72 8.435 2.995 ;
      RECT 8.275 3.285 8.435 3.3 ;
      RECT 8.325 1.295 8.615 1.32 ;
      RECT 8.325 1.48 8.615 1.505 ;
      RECT 8.48 1.715 8.74 2.065 ;
      RECT 8.72 0.515 9.01 0.725 ;
      RECT 8.785 0.48 8.945 0.515 ;
      RECT 8.785 0.725 8.945 1.08 ;
      RECT 9.01 2.25 9.425 2.54 ;
      RECT 9.155 1.26 9.465 1.56 ;
      RECT 9.23 0.445 9.84 0.655 ;
      RECT 9.255 1.56 9.465 1.565 ;
      RECT 9.295 0.655 9.455 1.08 ;
      RECT 9.295 2.72 9.455 2.93 ;
      RECT 9.295 2.93 9.84 3.09 ;
      RECT 9.295 3.09 9.455 3.3 ;
      RECT 9.68 0.655 9.84 2.93 ;
    LAYER Metal2 ;
      RECT 0.545 2.63 0.835 2.83 ;
      RECT 0.56 1.34 7.48 1.54 ;
      RECT 0.56 2.25 0.82 2.63 ;
      RECT 1.07 0.93 4.93 1.13 ;
      RECT 1.54 1.75 1.85 2.22 ;
      RECT 1.58 3.04 8.5 3.24 ;
      RECT 1.625 0.11 9.475 0.31 ;
      RECT 1.625 0.31 1.825 0.695 ;
      RECT 2.09 0.52 5.44 0.72 ;
      RECT 3.655 1.75 4.155 2.04 ;
      RECT 3.76 2.63 4.05 2.83 ;
      RECT 3.775 2.25 4.035 2.63 ;
      RECT 5.925 1.75 6.425 2.04 ;
      RECT 6.03 2.63 6.32 2.83 ;
      RECT 6.045 2.25 6.305 2.63 ;
      RECT 7.7 0.52 9.01 0.72 ;
      RECT 8.325 0.95 8.615 1.5 ;
      RECT 8.36 1.75 8.86 2.04 ;
      RECT 8.975 2.63 9.265 2.83 ;
      RECT 8.99 2.25 9.25 2.63 ;
      RECT 9.275 0.31 9.475 0.695 ;
  END
END hr_tdpl_xor2_1

MACRO hr_sabl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_xor2_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.8 0.82 2.6 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.75 2.26 2.55 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 1.75 8.02 2.55 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 1.1 9.46 1.85 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 9.96 1.15 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 1.8 7.06 2.55 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 1.8 3.22 2.55 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
        RECT 2.665 2.72 2.825 3.56 ;
        RECT 3.685 2.72 3.845 3.56 ;
        RECT 4.705 2.72 4.865 3.56 ;
        RECT 5.215 2.72 5.375 3.56 ;
        RECT 6.235 2.72 6.395 3.56 ;
        RECT 7.255 2.72 7.415 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 3.685 0.22 3.845 1.08 ;
        RECT 6.235 0.22 6.395 1.08 ;
        RECT 8.275 0.22 8.435 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.575 2.27 1.04 2.32 ;
      RECT 0.575 2.32 1.945 2.48 ;
      RECT 0.575 2.48 1.04 2.53 ;
      RECT 0.6 1.295 0.81 1.585 ;
      RECT 0.625 0.48 0.785 1.295 ;
      RECT 1.07 0.925 1.36 1.135 ;
      RECT 1.135 0.48 1.295 0.925 ;
      RECT 1.34 1.32 2.455 1.48 ;
      RECT 1.58 0.445 1.87 0.655 ;
      RECT 1.645 0.655 1.805 1.08 ;
      RECT 1.785 2.27 1.945 2.32 ;
      RECT 1.785 2.48 1.945 2.53 ;
      RECT 2.015 1.845 2.305 2.055 ;
      RECT 2.08 1.27 2.455 1.32 ;
      RECT 2.08 1.48 2.455 1.53 ;
      RECT 2.08 1.53 2.24 1.845 ;
      RECT 2.09 0.515 2.38 0.725 ;
      RECT 2.155 0.48 2.315 0.515 ;
      RECT 2.155 0.725 2.315 1.08 ;
      RECT 2.155 2.37 3.335 2.53 ;
      RECT 2.155 2.53 2.315 3.3 ;
      RECT 2.64 1.295 2.85 1.585 ;
      RECT 2.665 0.48 2.825 1.295 ;
      RECT 2.975 1.945 3.335 2.155 ;
      RECT 3.175 0.48 3.335 1.945 ;
      RECT 3.175 2.155 3.335 2.37 ;
      RECT 3.175 2.53 3.335 3.3 ;
      RECT 3.545 1.27 3.705 1.32 ;
      RECT 3.545 1.32 5.515 1.48 ;
      RECT 3.545 1.48 3.705 1.53 ;
      RECT 3.6 2.25 4.015 2.54 ;
      RECT 4.195 0.48 4.355 1.32 ;
      RECT 4.195 1.48 4.355 3.3 ;
      RECT 4.565 1.66 4.725 1.71 ;
      RECT 4.565 1.71 5.885 1.87 ;
      RECT 4.565 1.87 4.725 1.92 ;
      RECT 4.64 0.925 4.93 1.135 ;
      RECT 4.705 0.48 4.865 0.925 ;
      RECT 5.15 0.515 5.44 0.725 ;
      RECT 5.215 0.48 5.375 0.515 ;
      RECT 5.215 0.725 5.375 1.08 ;
      RECT 5.355 1.27 5.515 1.32 ;
      RECT 5.355 1.48 5.515 1.53 ;
      RECT 5.725 0.48 5.885 1.32 ;
      RECT 5.725 1.32 6.535 1.48 ;
      RECT 5.725 1.48 5.885 1.71 ;
      RECT 5.725 1.87 5.885 3.3 ;
      RECT 6.065 2.25 6.48 2.54 ;
      RECT 6.375 1.27 6.535 1.32 ;
      RECT 6.375 1.48 6.535 1.53 ;
      RECT 6.745 0.48 6.905 1.945 ;
      RECT 6.745 1.945 7.105 2.155 ;
      RECT 6.745 2.155 6.905 2.37 ;
      RECT 6.745 2.37 7.925 2.53 ;
      RECT 6.745 2.53 6.905 3.3 ;
      RECT 7.23 1.295 7.44 1.585 ;
      RECT 7.255 0.48 7.415 1.295 ;
      RECT 7.625 1.27 7.785 1.845 ;
      RECT 7.625 1.845 8.065 2.055 ;
      RECT 7.7 0.515 7.99 0.725 ;
      RECT 7.765 0.48 7.925 0.515 ;
      RECT 7.765 0.725 7.925 1.08 ;
      RECT 7.765 2.53 7.925 3.3 ;
      RECT 8.085 1.32 8.855 1.48 ;
      RECT 8.325 1.295 8.615 1.32 ;
      RECT 8.325 1.48 8.615 1.505 ;
      RECT 8.72 0.515 9.01 0.725 ;
      RECT 8.785 0.48 8.945 0.515 ;
      RECT 8.785 0.725 8.945 1.08 ;
      RECT 9.155 1.26 9.465 1.295 ;
      RECT 9.155 1.295 9.505 1.505 ;
      RECT 9.155 1.505 9.465 1.56 ;
      RECT 9.23 0.445 9.52 0.655 ;
      RECT 9.295 0.655 9.455 1.08 ;
    LAYER Metal2 ;
      RECT 0.56 1.34 7.48 1.54 ;
      RECT 1.07 0.93 4.93 1.13 ;
      RECT 1.625 0.11 9.475 0.31 ;
      RECT 1.625 0.31 1.825 0.695 ;
      RECT 2.09 0.52 5.44 0.72 ;
      RECT 3.805 2.25 4.005 3.04 ;
      RECT 3.805 3.04 8.57 3.24 ;
      RECT 6.075 2.25 6.275 3.04 ;
      RECT 7.7 0.52 9.01 0.72 ;
      RECT 8.325 0.95 8.615 1.5 ;
      RECT 8.37 1.5 8.57 3.04 ;
      RECT 9.275 0.31 9.475 0.695 ;
  END
END hr_sabl_xor2_1

END LIBRARY
