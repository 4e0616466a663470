VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hr_tdpl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_inv_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0.11 7.06 2.7 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 0.11 9.94 2.7 ;
    END
  END A_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 16.68 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 16.68 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 16.68 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.1 0.635 13.3 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 0.635 3.7 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 4.255 2.72 4.865 3.56 ;
        RECT 7.135 2.72 7.745 3.56 ;
        RECT 9.055 2.72 9.665 3.56 ;
        RECT 11.935 2.72 12.545 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 4.255 0.22 4.865 1.08 ;
        RECT 8.095 0.22 8.705 1.08 ;
        RECT 11.935 0.22 12.545 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.295 0.675 3.905 0.885 ;
      RECT 3.295 2.905 3.905 3.115 ;
      RECT 3.745 0.48 3.905 0.675 ;
      RECT 3.745 0.885 3.905 1.08 ;
      RECT 3.745 2.72 3.905 2.905 ;
      RECT 3.745 3.115 3.905 3.3 ;
      RECT 3.95 1.65 10.93 1.81 ;
      RECT 4.755 1.26 5.185 1.47 ;
      RECT 4.755 2.33 5.185 2.54 ;
      RECT 5.215 0.48 5.375 0.675 ;
      RECT 5.215 0.675 5.825 0.885 ;
      RECT 5.215 0.885 5.375 1.08 ;
      RECT 5.215 2.72 5.375 2.905 ;
      RECT 5.215 2.905 5.825 3.115 ;
      RECT 5.215 3.115 5.375 3.3 ;
      RECT 5.375 1.625 5.665 1.65 ;
      RECT 5.375 1.81 5.665 1.835 ;
      RECT 5.665 0.48 5.825 0.675 ;
      RECT 5.665 0.885 5.825 1.08 ;
      RECT 5.665 2.72 5.825 2.905 ;
      RECT 5.665 3.115 5.825 3.3 ;
      RECT 5.87 1.99 12.85 2.15 ;
      RECT 6.175 0.48 6.335 1.08 ;
      RECT 6.175 2.72 6.335 2.905 ;
      RECT 6.175 2.905 6.785 3.115 ;
      RECT 6.175 3.115 6.335 3.3 ;
      RECT 6.625 0.48 6.785 1.08 ;
      RECT 6.625 2.72 6.785 2.905 ;
      RECT 6.625 3.115 6.785 3.3 ;
      RECT 6.675 1.26 7.105 1.47 ;
      RECT 6.83 2.355 9.97 2.515 ;
      RECT 7.135 0.445 7.745 0.655 ;
      RECT 7.135 0.655 7.295 1.08 ;
      RECT 7.585 0.655 7.745 1.08 ;
      RECT 7.775 2.33 8.065 2.355 ;
      RECT 7.775 2.515 8.065 2.54 ;
      RECT 7.79 1.285 9.01 1.445 ;
      RECT 8.255 1.26 8.545 1.285 ;
      RECT 8.255 1.445 8.545 1.47 ;
      RECT 9.055 0.445 9.665 0.655 ;
      RECT 9.055 0.655 9.215 1.08 ;
      RECT 9.505 0.655 9.665 1.08 ;
      RECT 9.695 1.26 10.125 1.47 ;
      RECT 10.015 0.48 10.175 1.08 ;
      RECT 10.015 2.72 10.175 2.905 ;
      RECT 10.015 2.905 10.625 3.115 ;
      RECT 10.015 3.115 10.175 3.3 ;
      RECT 10.465 0.48 10.625 1.08 ;
      RECT 10.465 2.72 10.625 2.905 ;
      RECT 10.465 3.115 10.625 3.3 ;
      RECT 10.975 0.48 11.135 0.675 ;
      RECT 10.975 0.675 11.585 0.885 ;
      RECT 10.975 0.885 11.135 1.08 ;
      RECT 10.975 2.72 11.135 2.905 ;
      RECT 10.975 2.905 11.585 3.115 ;
      RECT 10.975 3.115 11.135 3.3 ;
      RECT 11.135 1.965 11.425 1.99 ;
      RECT 11.135 2.15 11.425 2.175 ;
      RECT 11.425 0.48 11.585 0.675 ;
      RECT 11.425 0.885 11.585 1.08 ;
      RECT 11.425 2.72 11.585 2.905 ;
      RECT 11.425 3.115 11.585 3.3 ;
      RECT 11.615 1.26 12.045 1.47 ;
      RECT 11.615 2.33 12.045 2.54 ;
      RECT 12.895 0.48 13.055 0.675 ;
      RECT 12.895 0.675 13.505 0.885 ;
      RECT 12.895 0.885 13.055 1.08 ;
      RECT 12.895 2.72 13.055 2.905 ;
      RECT 12.895 2.905 13.505 3.115 ;
      RECT 12.895 3.115 13.055 3.3 ;
    LAYER Metal2 ;
      RECT 4.915 2.29 5.165 2.875 ;
      RECT 4.94 1.22 5.14 2.035 ;
      RECT 5.42 0.635 5.62 3.155 ;
      RECT 6.335 2.91 10.465 3.11 ;
      RECT 7.295 0.45 9.505 0.65 ;
      RECT 7.82 1.745 8.02 2.58 ;
      RECT 8.28 0.905 8.52 1.51 ;
      RECT 11.18 0.635 11.38 3.155 ;
      RECT 11.635 2.29 11.885 2.875 ;
      RECT 11.66 1.22 11.86 2.035 ;
  END
END hr_tdpl_inv_1

MACRO hr_sabl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_inv_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0.11 7.06 2.7 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 0.11 9.94 2.7 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 16.68 1.15 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.1 0.635 13.3 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 0.635 3.7 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 4.255 2.72 4.865 3.56 ;
        RECT 6.175 2.72 6.785 3.56 ;
        RECT 10.015 2.72 10.625 3.56 ;
        RECT 11.935 2.72 12.545 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 4.255 0.22 4.865 1.08 ;
        RECT 8.095 0.22 8.705 1.08 ;
        RECT 11.935 0.22 12.545 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.295 0.675 3.905 0.885 ;
      RECT 3.295 2.905 3.905 3.115 ;
      RECT 3.745 0.48 3.905 0.675 ;
      RECT 3.745 0.885 3.905 1.08 ;
      RECT 3.745 2.72 3.905 2.905 ;
      RECT 3.745 3.115 3.905 3.3 ;
      RECT 3.95 1.65 10.93 1.81 ;
      RECT 4.755 2.33 5.185 2.54 ;
      RECT 5.215 0.675 5.825 0.885 ;
      RECT 5.215 2.72 5.375 2.905 ;
      RECT 5.215 2.905 5.825 3.115 ;
      RECT 5.215 3.115 5.375 3.3 ;
      RECT 5.375 1.625 5.665 1.65 ;
      RECT 5.375 1.81 5.665 1.835 ;
      RECT 5.665 0.48 5.825 0.675 ;
      RECT 5.665 0.885 5.825 1.08 ;
      RECT 5.665 2.72 5.825 2.905 ;
      RECT 5.665 3.115 5.825 3.3 ;
      RECT 5.87 1.99 12.85 2.15 ;
      RECT 6.175 0.48 6.335 1.08 ;
      RECT 6.625 0.48 6.785 1.08 ;
      RECT 6.675 1.26 7.105 1.47 ;
      RECT 7.135 0.445 7.745 0.655 ;
      RECT 7.135 0.655 7.295 1.08 ;
      RECT 7.585 0.655 7.745 1.08 ;
      RECT 7.79 1.285 9.01 1.445 ;
      RECT 8.255 1.26 8.545 1.285 ;
      RECT 8.255 1.445 8.545 1.47 ;
      RECT 9.055 0.445 9.665 0.655 ;
      RECT 9.055 0.655 9.215 1.08 ;
      RECT 9.505 0.655 9.665 1.08 ;
      RECT 9.695 1.26 10.125 1.47 ;
      RECT 10.015 0.48 10.175 1.08 ;
      RECT 10.465 0.48 10.625 1.08 ;
      RECT 10.975 0.48 11.135 0.675 ;
      RECT 10.975 0.675 11.585 0.885 ;
      RECT 10.975 0.885 11.135 1.08 ;
      RECT 10.975 2.72 11.135 2.905 ;
      RECT 10.975 2.905 11.585 3.115 ;
      RECT 10.975 3.115 11.135 3.3 ;
      RECT 11.135 1.965 11.425 1.99 ;
      RECT 11.135 2.15 11.425 2.175 ;
      RECT 11.425 2.72 11.585 2.905 ;
      RECT 11.425 3.115 11.585 3.3 ;
      RECT 11.615 2.33 12.045 2.54 ;
      RECT 12.895 0.48 13.055 0.675 ;
      RECT 12.895 0.675 13.505 0.885 ;
      RECT 12.895 0.885 13.055 1.08 ;
      RECT 12.895 2.72 13.055 2.905 ;
      RECT 12.895 2.905 13.505 3.115 ;
      RECT 12.895 3.115 13.055 3.3 ;
    LAYER Metal2 ;
      RECT 4.94 0.905 5.14 2.58 ;
      RECT 5.42 0.635 5.62 3.155 ;
      RECT 7.295 0.45 9.505 0.65 ;
      RECT 8.28 0.905 8.52 1.51 ;
      RECT 11.18 0.635 11.38 3.155 ;
      RECT 11.66 0.905 11.86 2.58 ;
  END
END hr_sabl_inv_1

MACRO hr_tdpl_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_and2_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.14 0.86 12.34 2.7 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.22 0.86 10.42 2.7 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 0.86 9.46 2.7 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 0.86 4.66 2.7 ;
    END
  END B_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 16.68 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 16.68 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 16.68 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.5 0.635 15.7 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 0.635 1.3 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 1.855 2.72 2.465 3.56 ;
        RECT 5.695 2.72 6.305 3.56 ;
        RECT 6.655 2.72 7.265 3.56 ;
        RECT 10.495 2.72 11.105 3.56 ;
        RECT 14.335 2.72 14.945 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 1.855 0.22 2.465 1.08 ;
        RECT 6.655 0.22 7.265 1.08 ;
        RECT 7.615 0.22 8.225 1.08 ;
        RECT 14.335 0.22 14.945 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.895 0.675 1.505 0.885 ;
      RECT 0.895 2.905 1.505 3.115 ;
      RECT 1.345 0.48 1.505 0.675 ;
      RECT 1.345 0.885 1.505 1.08 ;
      RECT 1.345 2.72 1.505 2.905 ;
      RECT 1.345 3.115 1.505 3.3 ;
      RECT 1.55 1.99 13.33 2.15 ;
      RECT 2.355 1.26 2.785 1.47 ;
      RECT 2.355 2.33 2.785 2.54 ;
      RECT 2.815 0.48 2.975 0.675 ;
      RECT 2.815 0.675 3.425 0.885 ;
      RECT 2.815 0.885 2.975 1.08 ;
      RECT 2.815 2.72 2.975 2.905 ;
      RECT 2.815 2.905 3.425 3.115 ;
      RECT 2.815 3.115 2.975 3.3 ;
      RECT 2.975 1.965 3.265 1.99 ;
      RECT 2.975 2.15 3.265 2.175 ;
      RECT 3.265 0.48 3.425 0.675 ;
      RECT 3.265 0.885 3.425 1.08 ;
      RECT 3.265 2.72 3.425 2.905 ;
      RECT 3.265 3.115 3.425 3.3 ;
      RECT 3.47 1.65 15.25 1.81 ;
      RECT 3.775 0.48 3.935 0.675 ;
      RECT 3.775 0.675 4.385 0.885 ;
      RECT 3.775 0.885 3.935 1.08 ;
      RECT 3.775 2.72 3.935 3.08 ;
      RECT 3.775 3.08 4.385 3.29 ;
      RECT 3.775 3.29 3.935 3.3 ;
      RECT 3.935 2.33 4.225 2.355 ;
      RECT 3.935 2.355 10.945 2.515 ;
      RECT 3.935 2.515 4.225 2.54 ;
      RECT 4.225 0.48 4.385 0.675 ;
      RECT 4.225 0.885 4.385 1.08 ;
      RECT 4.275 1.26 4.705 1.47 ;
      RECT 4.735 0.445 5.345 0.655 ;
      RECT 4.735 0.655 4.895 1.08 ;
      RECT 4.735 3.08 5.345 3.29 ;
      RECT 5.185 2.72 5.345 3.08 ;
      RECT 5.185 3.29 5.345 3.3 ;
      RECT 5.375 1.26 5.805 1.47 ;
      RECT 5.695 0.445 6.305 0.655 ;
      RECT 6.145 0.655 6.305 1.08 ;
      RECT 6.335 1.26 6.765 1.47 ;
      RECT 7.295 1.26 7.725 1.47 ;
      RECT 7.615 2.72 7.775 3.08 ;
      RECT 7.615 3.08 8.225 3.29 ;
      RECT 7.615 3.29 7.775 3.3 ;
      RECT 8.255 1.26 8.685 1.47 ;
      RECT 8.575 0.445 9.185 0.655 ;
      RECT 8.575 0.655 8.735 1.08 ;
      RECT 9.025 0.655 9.185 1.08 ;
      RECT 9.215 1.26 9.645 1.47 ;
      RECT 9.535 0.445 10.145 0.655 ;
      RECT 9.535 0.655 9.695 1.08 ;
      RECT 9.985 0.655 10.145 1.08 ;
      RECT 10.035 1.26 10.465 1.47 ;
      RECT 10.495 0.48 10.655 0.675 ;
      RECT 10.495 0.675 11.105 0.885 ;
      RECT 10.495 0.885 10.945 1.08 ;
      RECT 10.655 1.08 10.945 1.47 ;
      RECT 10.655 2.33 10.945 2.355 ;
      RECT 10.655 2.515 10.945 2.54 ;
      RECT 11.135 1.26 11.565 1.47 ;
      RECT 11.455 0.445 12.065 0.655 ;
      RECT 11.455 2.435 12.065 2.72 ;
      RECT 11.455 2.72 11.615 3.02 ;
      RECT 11.615 2.33 11.905 2.435 ;
      RECT 11.905 0.655 12.065 1.08 ;
      RECT 12.095 1.26 12.525 1.47 ;
      RECT 12.415 0.48 12.575 1.08 ;
      RECT 12.415 3.08 13.025 3.29 ;
      RECT 12.865 0.48 13.025 1.08 ;
      RECT 12.865 2.72 13.025 3.08 ;
      RECT 12.865 3.29 13.025 3.3 ;
      RECT 13.375 0.48 13.535 0.675 ;
      RECT 13.375 0.675 13.985 0.885 ;
      RECT 13.375 0.885 13.535 1.08 ;
      RECT 13.375 2.72 13.535 2.905 ;
      RECT 13.375 2.905 13.985 3.115 ;
      RECT 13.375 3.115 13.535 3.3 ;
      RECT 13.535 1.625 13.825 1.65 ;
      RECT 13.535 1.81 13.825 1.835 ;
      RECT 13.825 0.48 13.985 0.675 ;
      RECT 13.825 0.885 13.985 1.08 ;
      RECT 13.825 2.72 13.985 2.905 ;
      RECT 13.825 3.115 13.985 3.3 ;
      RECT 14.015 1.26 14.445 1.47 ;
      RECT 14.015 2.33 14.445 2.54 ;
      RECT 15.295 0.48 15.455 0.675 ;
      RECT 15.295 0.675 15.905 0.885 ;
      RECT 15.295 0.885 15.455 1.08 ;
      RECT 15.295 2.72 15.455 2.905 ;
      RECT 15.295 2.905 15.905 3.115 ;
      RECT 15.295 3.115 15.455 3.3 ;
    LAYER Metal2 ;
      RECT 2.515 2.29 2.765 2.875 ;
      RECT 2.54 1.22 2.74 2.035 ;
      RECT 3.02 0.635 3.22 3.155 ;
      RECT 3.935 3.085 12.865 3.285 ;
      RECT 3.98 0.635 4.18 2.58 ;
      RECT 4.895 0.45 9.025 0.65 ;
      RECT 5.42 1.22 5.62 2.035 ;
      RECT 6.36 0.905 6.6 1.51 ;
      RECT 7.34 1.22 7.54 2.035 ;
      RECT 8.28 0.905 8.52 1.51 ;
      RECT 9.695 0.45 11.905 0.65 ;
      RECT 10.7 1.22 10.9 2.58 ;
      RECT 11.18 1.22 11.38 2.875 ;
      RECT 11.66 0.405 11.86 0.45 ;
      RECT 11.66 0.65 11.86 2.58 ;
      RECT 13.58 0.635 13.78 3.155 ;
      RECT 14.035 2.29 14.285 2.875 ;
      RECT 14.06 1.22 14.26 2.035 ;
  END
END hr_tdpl_and2_1

MACRO hr_sabl_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_and2_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.14 0.86 12.34 2.7 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.22 0.86 10.42 2.7 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 0.86 9.46 2.7 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 0.86 4.66 2.7 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 16.68 1.15 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.5 0.635 15.7 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 0.635 1.3 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 1.855 2.72 2.465 3.56 ;
        RECT 3.775 2.72 4.385 3.56 ;
        RECT 12.415 2.72 13.025 3.56 ;
        RECT 14.335 2.72 14.945 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 1.855 0.22 2.465 1.08 ;
        RECT 6.655 0.22 7.265 1.08 ;
        RECT 7.615 0.22 8.225 1.08 ;
        RECT 14.335 0.22 14.945 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.895 0.675 1.505 0.885 ;
      RECT 0.895 2.905 1.505 3.115 ;
      RECT 1.345 0.48 1.505 0.675 ;
      RECT 1.345 0.885 1.505 1.08 ;
      RECT 1.345 2.72 1.505 2.905 ;
      RECT 1.345 3.115 1.505 3.3 ;
      RECT 1.55 1.99 13.33 2.15 ;
      RECT 2.355 2.33 2.785 2.54 ;
      RECT 2.815 0.675 3.425 0.885 ;
      RECT 2.815 2.72 2.975 2.905 ;
      RECT 2.815 2.905 3.425 3.115 ;
      RECT 2.815 3.115 2.975 3.3 ;
      RECT 2.975 1.965 3.265 1.99 ;
      RECT 2.975 2.15 3.265 2.175 ;
      RECT 3.265 0.48 3.425 0.675 ;
      RECT 3.265 0.885 3.425 1.08 ;
      RECT 3.265 2.72 3.425 2.905 ;
      RECT 3.265 3.115 3.425 3.3 ;
      RECT 3.47 1.65 15.25 1.81 ;
      RECT 3.775 0.48 3.935 0.675 ;
      RECT 3.775 0.675 4.385 0.885 ;
      RECT 3.775 0.885 3.935 1.08 ;
      RECT 3.935 2.33 4.225 2.355 ;
      RECT 3.935 2.355 10.945 2.515 ;
      RECT 3.935 2.515 4.225 2.54 ;
      RECT 4.225 0.48 4.385 0.675 ;
      RECT 4.225 0.885 4.385 1.08 ;
      RECT 4.275 1.26 4.705 1.47 ;
      RECT 4.735 0.445 5.345 0.655 ;
      RECT 4.735 0.655 4.895 1.08 ;
      RECT 5.695 0.445 6.305 0.655 ;
      RECT 6.145 0.655 6.305 1.08 ;
      RECT 6.335 1.26 6.765 1.47 ;
      RECT 8.255 1.26 8.685 1.47 ;
      RECT 8.575 0.445 9.185 0.655 ;
      RECT 8.575 0.655 8.735 1.08 ;
      RECT 9.025 0.655 9.185 1.08 ;
      RECT 9.215 1.26 9.645 1.47 ;
      RECT 9.535 0.445 10.145 0.655 ;
      RECT 9.535 0.655 9.695 1.08 ;
      RECT 9.985 0.655 10.145 1.08 ;
      RECT 10.035 1.26 10.465 1.47 ;
      RECT 10.495 0.48 10.655 0.675 ;
      RECT 10.495 0.675 11.105 0.885 ;
      RECT 10.495 0.885 10.945 1.08 ;
      RECT 10.655 1.08 10.945 1.47 ;
      RECT 10.655 2.33 10.945 2.355 ;
      RECT 10.655 2.515 10.945 2.54 ;
      RECT 11.455 0.445 12.065 0.655 ;
      RECT 11.905 0.655 12.065 1.08 ;
      RECT 12.095 1.26 12.525 1.47 ;
      RECT 12.415 0.48 12.575 1.08 ;
      RECT 12.865 0.48 13.025 1.08 ;
      RECT 13.375 0.48 13.535 0.675 ;
      RECT 13.375 0.675 13.985 0.885 ;
      RECT 13.375 0.885 13.535 1.08 ;
      RECT 13.375 2.72 13.535 2.905 ;
      RECT 13.375 2.905 13.985 3.115 ;
      RECT 13.375 3.115 13.535 3.3 ;
      RECT 13.535 1.625 13.825 1.65 ;
      RECT 13.535 1.81 13.825 1.835 ;
      RECT 13.825 2.72 13.985 2.905 ;
      RECT 13.825 3.115 13.985 3.3 ;
      RECT 14.015 2.33 14.445 2.54 ;
      RECT 15.295 0.48 15.455 0.675 ;
      RECT 15.295 0.675 15.905 0.885 ;
      RECT 15.295 0.885 15.455 1.08 ;
      RECT 15.295 2.72 15.455 2.905 ;
      RECT 15.295 2.905 15.905 3.115 ;
      RECT 15.295 3.115 15.455 3.3 ;
    LAYER Metal2 ;
      RECT 2.54 0.905 2.74 2.58 ;
      RECT 3.02 0.635 3.22 3.155 ;
      RECT 3.98 0.635 4.18 2.58 ;
      RECT 4.895 0.45 9.025 0.65 ;
      RECT 6.36 0.905 6.6 1.51 ;
      RECT 8.28 0.905 8.52 1.51 ;
      RECT 9.695 0.45 11.905 0.65 ;
      RECT 10.7 1.22 10.9 2.58 ;
      RECT 13.58 0.635 13.78 3.155 ;
      RECT 14.06 0.905 14.26 2.58 ;
  END
END hr_sabl_and2_1

MACRO hr_tdpl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_xor2_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.62 0.86 12.82 1.58 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.66 0.86 11.86 1.58 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0.86 7.06 1.58 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 0.86 9.94 1.58 ;
    END
  END B_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 16.68 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 16.68 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 16.68 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.98 0.635 16.18 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0.635 0.82 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 1.375 2.72 1.985 3.56 ;
        RECT 4.255 2.72 4.415 3.56 ;
        RECT 12.385 2.72 12.545 3.56 ;
        RECT 14.815 2.72 15.425 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 1.375 0.22 1.985 1.08 ;
        RECT 8.095 0.22 8.705 1.08 ;
        RECT 14.815 0.22 15.425 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.415 0.675 1.025 0.885 ;
      RECT 0.415 2.905 1.025 3.115 ;
      RECT 0.865 0.48 1.025 0.675 ;
      RECT 0.865 0.885 1.025 1.08 ;
      RECT 0.865 2.72 1.025 2.905 ;
      RECT 0.865 3.115 1.025 3.3 ;
      RECT 1.07 1.65 13.81 1.81 ;
      RECT 1.875 1.26 2.305 1.47 ;
      RECT 1.875 2.33 2.305 2.54 ;
      RECT 2.335 0.48 2.495 0.675 ;
      RECT 2.335 0.675 2.945 0.885 ;
      RECT 2.335 0.885 2.495 1.08 ;
      RECT 2.335 2.72 2.495 2.905 ;
      RECT 2.335 2.905 2.945 3.115 ;
      RECT 2.335 3.115 2.495 3.3 ;
      RECT 2.495 1.625 2.785 1.65 ;
      RECT 2.495 1.81 2.785 1.835 ;
      RECT 2.785 0.48 2.945 0.675 ;
      RECT 2.785 0.885 2.945 1.08 ;
      RECT 2.785 2.72 2.945 2.905 ;
      RECT 2.785 3.115 2.945 3.3 ;
      RECT 2.99 1.99 15.73 2.15 ;
      RECT 3.295 0.48 3.455 0.675 ;
      RECT 3.295 0.675 3.905 0.885 ;
      RECT 3.295 0.885 3.455 1.08 ;
      RECT 3.295 2.72 3.455 2.905 ;
      RECT 3.295 2.905 3.905 3.115 ;
      RECT 3.295 3.115 3.455 3.3 ;
      RECT 3.455 2.33 3.745 2.355 ;
      RECT 3.455 2.355 11.425 2.515 ;
      RECT 3.455 2.515 3.745 2.54 ;
      RECT 3.745 0.48 3.905 0.675 ;
      RECT 3.745 0.885 3.905 1.08 ;
      RECT 3.745 2.72 3.905 2.905 ;
      RECT 3.745 3.115 3.905 3.3 ;
      RECT 4.255 0.445 4.865 0.655 ;
      RECT 4.255 0.655 4.415 1.08 ;
      RECT 4.705 0.655 4.865 1.08 ;
      RECT 4.895 2.695 5.325 2.905 ;
      RECT 5.215 0.48 5.375 0.675 ;
      RECT 5.215 0.675 5.825 0.885 ;
      RECT 5.215 0.885 5.665 1.08 ;
      RECT 5.375 1.08 5.665 1.47 ;
      RECT 6.175 0.445 6.785 0.655 ;
      RECT 6.625 0.655 6.785 1.08 ;
      RECT 6.675 1.26 7.105 1.47 ;
      RECT 7.135 0.445 7.745 0.655 ;
      RECT 7.135 0.655 7.295 1.08 ;
      RECT 7.585 0.655 7.745 1.08 ;
      RECT 7.79 1.285 9.01 1.445 ;
      RECT 8.255 1.26 8.545 1.285 ;
      RECT 8.255 1.445 8.545 1.47 ;
      RECT 9.055 0.445 9.665 0.655 ;
      RECT 9.055 0.655 9.215 1.08 ;
      RECT 9.505 0.655 9.665 1.08 ;
      RECT 9.695 1.26 10.125 1.47 ;
      RECT 10.015 0.445 10.625 0.655 ;
      RECT 10.015 0.655 10.175 1.08 ;
      RECT 10.975 0.675 11.585 0.885 ;
      RECT 11.135 0.885 11.585 1.08 ;
      RECT 11.135 1.08 11.425 1.47 ;
      RECT 11.135 2.33 11.425 2.355 ;
      RECT 11.135 2.515 11.425 2.54 ;
      RECT 11.425 0.48 11.585 0.675 ;
      RECT 11.615 1.26 12.045 1.47 ;
      RECT 11.935 0.445 12.545 0.655 ;
      RECT 11.935 0.655 12.095 1.08 ;
      RECT 12.385 0.655 12.545 1.08 ;
      RECT 12.575 1.26 13.005 1.47 ;
      RECT 12.895 0.48 13.055 0.675 ;
      RECT 12.895 0.675 13.505 0.885 ;
      RECT 12.895 0.885 13.055 1.08 ;
      RECT 12.895 2.435 13.825 2.54 ;
      RECT 12.895 2.54 13.505 3.01 ;
      RECT 12.895 3.01 13.055 3.3 ;
      RECT 13.2 2.33 13.825 2.435 ;
      RECT 13.345 0.48 13.505 0.675 ;
      RECT 13.345 0.885 13.505 1.08 ;
      RECT 13.345 3.01 13.505 3.3 ;
      RECT 13.855 0.48 14.015 0.675 ;
      RECT 13.855 0.675 14.465 0.885 ;
      RECT 13.855 0.885 14.015 1.08 ;
      RECT 13.855 2.72 14.015 2.905 ;
      RECT 13.855 2.905 14.465 3.115 ;
      RECT 13.855 3.115 14.015 3.3 ;
      RECT 14.015 1.965 14.305 1.99 ;
      RECT 14.015 2.15 14.305 2.175 ;
      RECT 14.305 0.48 14.465 0.675 ;
      RECT 14.305 0.885 14.465 1.08 ;
      RECT 14.305 2.72 14.465 2.905 ;
      RECT 14.305 3.115 14.465 3.3 ;
      RECT 14.495 1.26 14.925 1.47 ;
      RECT 14.495 2.33 14.925 2.54 ;
      RECT 15.775 0.48 15.935 0.675 ;
      RECT 15.775 0.675 16.385 0.885 ;
      RECT 15.775 0.885 15.935 1.08 ;
      RECT 15.775 2.72 15.935 2.905 ;
      RECT 15.775 2.905 16.385 3.115 ;
      RECT 15.775 3.115 15.935 3.3 ;
    LAYER Metal2 ;
      RECT 2.035 2.29 2.285 2.875 ;
      RECT 2.06 1.22 2.26 2.035 ;
      RECT 2.54 0.635 2.74 3.155 ;
      RECT 3.455 3.245 13.825 3.445 ;
      RECT 3.48 2.865 3.72 3.245 ;
      RECT 3.48 3.445 3.72 3.49 ;
      RECT 3.5 0.635 3.7 2.58 ;
      RECT 4.415 0.45 6.625 0.65 ;
      RECT 4.94 1.745 5.14 2.945 ;
      RECT 5.375 2.79 13.345 2.99 ;
      RECT 5.42 1.22 5.62 2.79 ;
      RECT 5.42 2.99 5.62 3.035 ;
      RECT 7.295 0.45 9.505 0.65 ;
      RECT 8.28 0.905 8.52 1.51 ;
      RECT 10.175 0.45 12.385 0.65 ;
      RECT 11.18 1.22 11.38 2.58 ;
      RECT 13.1 0.635 13.3 2.79 ;
      RECT 13.1 2.99 13.3 3.035 ;
      RECT 13.58 2.29 13.78 3.245 ;
      RECT 13.58 3.445 13.78 3.49 ;
      RECT 14.06 0.635 14.26 3.155 ;
      RECT 14.515 2.29 14.765 2.875 ;
      RECT 14.54 1.22 14.74 2.035 ;
  END
END hr_tdpl_xor2_1

MACRO hr_sabl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_xor2_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.62 0.86 12.82 1.58 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.66 0.86 11.86 1.58 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0.86 7.06 1.58 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 0.86 9.94 1.58 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 16.68 1.15 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.98 0.635 16.18 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0.635 0.82 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 1.375 2.72 1.985 3.56 ;
        RECT 3.295 2.72 3.905 3.56 ;
        RECT 12.895 2.72 13.505 3.56 ;
        RECT 14.815 2.72 15.425 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 1.375 0.22 1.985 1.08 ;
        RECT 8.095 0.22 8.705 1.08 ;
        RECT 14.815 0.22 15.425 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.415 0.675 1.025 0.885 ;
      RECT 0.415 2.905 1.025 3.115 ;
      RECT 0.865 0.48 1.025 0.675 ;
      RECT 0.865 0.885 1.025 1.08 ;
      RECT 0.865 2.72 1.025 2.905 ;
      RECT 0.865 3.115 1.025 3.3 ;
      RECT 1.07 1.65 13.81 1.81 ;
      RECT 1.875 2.33 2.305 2.54 ;
      RECT 2.335 0.675 2.945 0.885 ;
      RECT 2.335 2.72 2.495 2.905 ;
      RECT 2.335 2.905 2.945 3.115 ;
      RECT 2.335 3.115 2.495 3.3 ;
      RECT 2.495 1.625 2.785 1.65 ;
      RECT 2.495 1.81 2.785 1.835 ;
      RECT 2.785 0.48 2.945 0.675 ;
      RECT 2.785 0.885 2.945 1.08 ;
      RECT 2.785 2.72 2.945 2.905 ;
      RECT 2.785 3.115 2.945 3.3 ;
      RECT 2.99 1.99 15.73 2.15 ;
      RECT 3.295 0.48 3.455 0.675 ;
      RECT 3.295 0.675 3.905 0.885 ;
      RECT 3.295 0.885 3.455 1.08 ;
      RECT 3.455 2.33 3.745 2.355 ;
      RECT 3.455 2.355 11.425 2.515 ;
      RECT 3.455 2.515 3.745 2.54 ;
      RECT 3.745 0.48 3.905 0.675 ;
      RECT 3.745 0.885 3.905 1.08 ;
      RECT 4.255 0.445 4.865 0.655 ;
      RECT 4.255 0.655 4.415 1.08 ;
      RECT 4.705 0.655 4.865 1.08 ;
      RECT 5.215 0.48 5.375 0.675 ;
      RECT 5.215 0.675 5.825 0.885 ;
      RECT 5.215 0.885 5.665 1.08 ;
      RECT 5.375 1.08 5.665 1.47 ;
      RECT 6.175 0.445 6.785 0.655 ;
      RECT 6.625 0.655 6.785 1.08 ;
      RECT 6.675 1.26 7.105 1.47 ;
      RECT 7.135 0.445 7.745 0.655 ;
      RECT 7.135 0.655 7.295 1.08 ;
      RECT 7.585 0.655 7.745 1.08 ;
      RECT 7.79 1.285 9.01 1.445 ;
      RECT 8.255 1.26 8.545 1.285 ;
      RECT 8.255 1.445 8.545 1.47 ;
      RECT 9.055 0.445 9.665 0.655 ;
      RECT 9.055 0.655 9.215 1.08 ;
      RECT 9.505 0.655 9.665 1.08 ;
      RECT 9.695 1.26 10.125 1.47 ;
      RECT 10.015 0.445 10.625 0.655 ;
      RECT 10.015 0.655 10.175 1.08 ;
      RECT 10.975 0.675 11.585 0.885 ;
      RECT 11.135 0.885 11.585 1.08 ;
      RECT 11.135 1.08 11.425 1.47 ;
      RECT 11.135 2.33 11.425 2.355 ;
      RECT 11.135 2.515 11.425 2.54 ;
      RECT 11.425 0.48 11.585 0.675 ;
      RECT 11.615 1.26 12.045 1.47 ;
      RECT 11.935 0.445 12.545 0.655 ;
      RECT 11.935 0.655 12.095 1.08 ;
      RECT 12.385 0.655 12.545 1.08 ;
      RECT 12.575 1.26 13.005 1.47 ;
      RECT 12.895 0.48 13.055 0.675 ;
      RECT 12.895 0.675 13.505 0.885 ;
      RECT 12.895 0.885 13.055 1.08 ;
      RECT 13.345 0.48 13.505 0.675 ;
      RECT 13.345 0.885 13.505 1.08 ;
      RECT 13.855 0.48 14.015 0.675 ;
      RECT 13.855 0.675 14.465 0.885 ;
      RECT 13.855 0.885 14.015 1.08 ;
      RECT 13.855 2.72 14.015 2.905 ;
      RECT 13.855 2.905 14.465 3.115 ;
      RECT 13.855 3.115 14.015 3.3 ;
      RECT 14.015 1.965 14.305 1.99 ;
      RECT 14.015 2.15 14.305 2.175 ;
      RECT 14.305 2.72 14.465 2.905 ;
      RECT 14.305 3.115 14.465 3.3 ;
      RECT 14.495 2.33 14.925 2.54 ;
      RECT 15.775 0.48 15.935 0.675 ;
      RECT 15.775 0.675 16.385 0.885 ;
      RECT 15.775 0.885 15.935 1.08 ;
      RECT 15.775 2.72 15.935 2.905 ;
      RECT 15.775 2.905 16.385 3.115 ;
      RECT 15.775 3.115 15.935 3.3 ;
    LAYER Metal2 ;
      RECT 2.06 0.905 2.26 2.58 ;
      RECT 2.54 0.635 2.74 3.155 ;
      RECT 3.5 0.635 3.7 2.58 ;
      RECT 4.415 0.45 6.625 0.65 ;
      RECT 5.375 2.79 13.345 2.99 ;
      RECT 5.42 1.22 5.62 2.79 ;
      RECT 5.42 2.99 5.62 3.035 ;
      RECT 7.295 0.45 9.505 0.65 ;
      RECT 8.28 0.905 8.52 1.51 ;
      RECT 10.175 0.45 12.385 0.65 ;
      RECT 11.18 1.22 11.38 2.58 ;
      RECT 13.1 0.635 13.3 2.79 ;
      RECT 13.1 2.99 13.3 3.035 ;
      RECT 14.06 0.635 14.26 3.155 ;
      RECT 14.54 0.905 14.74 2.58 ;
  END
END hr_sabl_xor2_1

END LIBRARY
