VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hr_tdpl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_tdpl_inv_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 0.11 5.14 2.7 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 0.11 8.02 2.7 ;
    END
  END A_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 13.32 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 13.32 1.15 ;
    END
  END EVAL
  PIN DISCHARGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 1.79 13.32 1.99 ;
    END
  END DISCHARGE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.18 0.635 11.38 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0.635 1.78 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 2.335 2.72 2.945 3.56 ;
        RECT 5.215 2.72 5.825 3.56 ;
        RECT 7.135 2.72 7.745 3.56 ;
        RECT 10.015 2.72 10.625 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 2.335 0.22 2.945 1.08 ;
        RECT 6.175 0.22 6.785 1.08 ;
        RECT 10.015 0.22 10.625 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.375 0.675 1.985 0.885 ;
      RECT 1.375 2.905 1.985 3.115 ;
      RECT 1.825 0.48 1.985 0.675 ;
      RECT 1.825 0.885 1.985 1.08 ;
      RECT 1.825 2.72 1.985 2.905 ;
      RECT 1.825 3.115 1.985 3.3 ;
      RECT 2.03 1.65 9.01 1.81 ;
      RECT 2.835 1.26 3.265 1.47 ;
      RECT 2.835 2.33 3.265 2.54 ;
      RECT 3.295 0.48 3.455 0.675 ;
      RECT 3.295 0.675 3.905 0.885 ;
      RECT 3.295 0.885 3.455 1.08 ;
      RECT 3.295 2.72 3.455 2.905 ;
      RECT 3.295 2.905 3.905 3.115 ;
      RECT 3.295 3.115 3.455 3.3 ;
      RECT 3.455 1.625 3.745 1.65 ;
      RECT 3.455 1.81 3.745 1.835 ;
      RECT 3.745 0.48 3.905 0.675 ;
      RECT 3.745 0.885 3.905 1.08 ;
      RECT 3.745 2.72 3.905 2.905 ;
      RECT 3.745 3.115 3.905 3.3 ;
      RECT 3.95 1.99 10.93 2.15 ;
      RECT 4.255 0.48 4.415 1.08 ;
      RECT 4.255 2.72 4.415 2.905 ;
      RECT 4.255 2.905 4.865 3.115 ;
      RECT 4.255 3.115 4.415 3.3 ;
      RECT 4.705 0.48 4.865 1.08 ;
      RECT 4.705 2.72 4.865 2.905 ;
      RECT 4.705 3.115 4.865 3.3 ;
      RECT 4.755 1.26 5.185 1.47 ;
      RECT 4.91 2.355 8.05 2.515 ;
      RECT 5.215 0.445 5.825 0.655 ;
      RECT 5.215 0.655 5.375 1.08 ;
      RECT 5.665 0.655 5.825 1.08 ;
      RECT 5.855 2.33 6.145 2.355 ;
      RECT 5.855 2.515 6.145 2.54 ;
      RECT 5.87 1.285 7.09 1.445 ;
      RECT 6.335 1.26 6.625 1.285 ;
      RECT 6.335 1.445 6.625 1.47 ;
      RECT 7.135 0.445 7.745 0.655 ;
      RECT 7.135 0.655 7.295 1.08 ;
      RECT 7.585 0.655 7.745 1.08 ;
      RECT 7.775 1.26 8.205 1.47 ;
      RECT 8.095 0.48 8.255 1.08 ;
      RECT 8.095 2.72 8.255 2.905 ;
      RECT 8.095 2.905 8.705 3.115 ;
      RECT 8.095 3.115 8.255 3.3 ;
      RECT 8.545 0.48 8.705 1.08 ;
      RECT 8.545 2.72 8.705 2.905 ;
      RECT 8.545 3.115 8.705 3.3 ;
      RECT 9.055 0.48 9.215 0.675 ;
      RECT 9.055 0.675 9.665 0.885 ;
      RECT 9.055 0.885 9.215 1.08 ;
      RECT 9.055 2.72 9.215 2.905 ;
      RECT 9.055 2.905 9.665 3.115 ;
      RECT 9.055 3.115 9.215 3.3 ;
      RECT 9.215 1.965 9.505 1.99 ;
      RECT 9.215 2.15 9.505 2.175 ;
      RECT 9.505 0.48 9.665 0.675 ;
      RECT 9.505 0.885 9.665 1.08 ;
      RECT 9.505 2.72 9.665 2.905 ;
      RECT 9.505 3.115 9.665 3.3 ;
      RECT 9.695 1.26 10.125 1.47 ;
      RECT 9.695 2.33 10.125 2.54 ;
      RECT 10.975 0.48 11.135 0.675 ;
      RECT 10.975 0.675 11.585 0.885 ;
      RECT 10.975 0.885 11.135 1.08 ;
      RECT 10.975 2.72 11.135 2.905 ;
      RECT 10.975 2.905 11.585 3.115 ;
      RECT 10.975 3.115 11.135 3.3 ;
    LAYER Metal2 ;
      RECT 2.995 2.29 3.245 2.875 ;
      RECT 3.02 1.22 3.22 2.035 ;
      RECT 3.5 0.635 3.7 3.155 ;
      RECT 4.415 2.91 8.545 3.11 ;
      RECT 5.375 0.45 7.585 0.65 ;
      RECT 5.9 1.745 6.1 2.58 ;
      RECT 6.36 0.905 6.6 1.51 ;
      RECT 9.26 0.635 9.46 3.155 ;
      RECT 9.715 2.29 9.965 2.875 ;
      RECT 9.74 1.22 9.94 2.035 ;
  END
END hr_tdpl_inv_1

MACRO hr_sabl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_sabl_inv_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 0.11 5.14 2.7 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 0.11 8.02 2.7 ;
    END
  END A_N
  PIN CHARGE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 2.63 13.32 2.83 ;
    END
  END CHARGE_N
  PIN EVAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.12 0.95 13.32 1.15 ;
    END
  END EVAL
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.18 0.635 11.38 3.155 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0.635 1.78 3.155 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 2.335 2.72 2.945 3.56 ;
        RECT 4.255 2.72 4.865 3.56 ;
        RECT 8.095 2.72 8.705 3.56 ;
        RECT 10.015 2.72 10.625 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 2.335 0.22 2.945 1.08 ;
        RECT 6.175 0.22 6.785 1.08 ;
        RECT 10.015 0.22 10.625 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.375 0.675 1.985 0.885 ;
      RECT 1.375 2.905 1.985 3.115 ;
      RECT 1.825 0.48 1.985 0.675 ;
      RECT 1.825 0.885 1.985 1.08 ;
      RECT 1.825 2.72 1.985 2.905 ;
      RECT 1.825 3.115 1.985 3.3 ;
      RECT 2.03 1.65 9.01 1.81 ;
      RECT 2.835 2.33 3.265 2.54 ;
      RECT 3.295 0.675 3.905 0.885 ;
      RECT 3.295 2.72 3.455 2.905 ;
      RECT 3.295 2.905 3.905 3.115 ;
      RECT 3.295 3.115 3.455 3.3 ;
      RECT 3.455 1.625 3.745 1.65 ;
      RECT 3.455 1.81 3.745 1.835 ;
      RECT 3.745 0.48 3.905 0.675 ;
      RECT 3.745 0.885 3.905 1.08 ;
      RECT 3.745 2.72 3.905 2.905 ;
      RECT 3.745 3.115 3.905 3.3 ;
      RECT 3.95 1.99 10.93 2.15 ;
      RECT 4.255 0.48 4.415 1.08 ;
      RECT 4.705 0.48 4.865 1.08 ;
      RECT 4.755 1.26 5.185 1.47 ;
      RECT 5.215 0.445 5.825 0.655 ;
      RECT 5.215 0.655 5.375 1.08 ;
      RECT 5.665 0.655 5.825 1.08 ;
      RECT 5.87 1.285 7.09 1.445 ;
      RECT 6.335 1.26 6.625 1.285 ;
      RECT 6.335 1.445 6.625 1.47 ;
      RECT 7.135 0.445 7.745 0.655 ;
      RECT 7.135 0.655 7.295 1.08 ;
      RECT 7.585 0.655 7.745 1.08 ;
      RECT 7.775 1.26 8.205 1.47 ;
      RECT 8.095 0.48 8.255 1.08 ;
      RECT 8.545 0.48 8.705 1.08 ;
      RECT 9.055 0.48 9.215 0.675 ;
      RECT 9.055 0.675 9.665 0.885 ;
      RECT 9.055 0.885 9.215 1.08 ;
      RECT 9.055 2.72 9.215 2.905 ;
      RECT 9.055 2.905 9.665 3.115 ;
      RECT 9.055 3.115 9.215 3.3 ;
      RECT 9.215 1.965 9.505 1.99 ;
      RECT 9.215 2.15 9.505 2.175 ;
      RECT 9.505 2.72 9.665 2.905 ;
      RECT 9.505 3.115 9.665 3.3 ;
      RECT 9.695 2.33 10.125 2.54 ;
      RECT 10.975 0.48 11.135 0.675 ;
      RECT 10.975 0.675 11.585 0.885 ;
      RECT 10.975 0.885 11.135 1.08 ;
      RECT 10.975 2.72 11.135 2.905 ;
      RECT 10.975 2.905 11.585 3.115 ;
      RECT 10.975 3.115 11.135 3.3 ;
    LAYER Metal2 ;
      RECT 2.995 2.29 3.245 2.875 ;
      RECT 3.5 0.635 3.7 3.155 ;
      RECT 5.375 0.45 7.585 0.65 ;
      RECT 6.36 0.905 6.6 1.51 ;
      RECT 9.26 0.635 9.46 3.155 ;
      RECT 9.715 2.29 9.965 2.875 ;
  END
END hr_sabl_inv_1

END LIBRARY
