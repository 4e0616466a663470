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

END LIBRARY
