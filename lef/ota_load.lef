# ota_load abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_load
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 17.885 BY 14.17 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 11.94 16.65 12.23 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 12.42 16.65 12.71 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 11 1.455 11.29 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 16.605 1.03 16.895 1.32 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 11.46 16.65 11.75 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 17.705 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 17.705 0.59 ; 
            RECT 0.18 0.59 0.59 13.58 ; 
            RECT 0.18 13.58 17.705 13.99 ; 
            RECT 1.225 11.06 15.315 11.23 ; 
            RECT 1.655 1.745 1.825 10.575 ; 
            RECT 1.655 12.91 2.31 13.08 ; 
            RECT 2.465 1.745 2.635 10.575 ; 
            RECT 3.275 1.745 3.445 10.575 ; 
            RECT 4.085 1.745 4.255 10.575 ; 
            RECT 4.445 1.09 16.835 1.26 ; 
            RECT 4.895 1.745 5.065 10.575 ; 
            RECT 5.705 1.745 5.875 10.575 ; 
            RECT 6.515 1.745 6.685 10.575 ; 
            RECT 7.325 1.745 7.495 10.575 ; 
            RECT 8.135 1.745 8.305 10.575 ; 
            RECT 8.945 1.745 9.115 10.575 ; 
            RECT 9.755 1.745 9.925 10.575 ; 
            RECT 10.565 1.745 10.735 10.575 ; 
            RECT 11.375 1.745 11.545 10.575 ; 
            RECT 12.185 1.745 12.355 10.575 ; 
            RECT 12.995 1.745 13.165 10.575 ; 
            RECT 13.805 1.745 13.975 10.575 ; 
            RECT 14.615 1.745 14.785 10.575 ; 
            RECT 15.425 1.745 15.595 10.575 ; 
            RECT 15.75 12.91 16.405 13.08 ; 
            RECT 16.235 1.745 16.405 10.575 ; 
            RECT 17.295 0.59 17.705 13.58 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 13.58 ; 
            RECT 0.18 13.58 17.705 13.99 ; 
            RECT 1.61 11.445 1.87 11.765 ; 
            RECT 1.625 1.695 1.855 11.605 ; 
            RECT 1.625 11.46 1.855 13.14 ; 
            RECT 2.42 11.445 2.68 11.765 ; 
            RECT 2.435 1.695 2.665 11.605 ; 
            RECT 3.23 11.925 3.49 12.245 ; 
            RECT 3.245 1.695 3.475 12.085 ; 
            RECT 4.04 11.445 4.3 11.765 ; 
            RECT 4.055 1.695 4.285 11.605 ; 
            RECT 4.85 12.405 5.11 12.725 ; 
            RECT 4.865 1.695 5.095 12.565 ; 
            RECT 5.66 11.445 5.92 11.765 ; 
            RECT 5.675 1.695 5.905 11.605 ; 
            RECT 6.47 12.405 6.73 12.725 ; 
            RECT 6.485 1.695 6.715 12.565 ; 
            RECT 7.28 11.445 7.54 11.765 ; 
            RECT 7.295 1.695 7.525 11.605 ; 
            RECT 8.09 11.925 8.35 12.245 ; 
            RECT 8.105 1.695 8.335 12.085 ; 
            RECT 8.9 11.445 9.16 11.765 ; 
            RECT 8.915 1.695 9.145 11.605 ; 
            RECT 9.71 11.925 9.97 12.245 ; 
            RECT 9.725 1.695 9.955 12.085 ; 
            RECT 10.52 11.445 10.78 11.765 ; 
            RECT 10.535 1.695 10.765 11.605 ; 
            RECT 11.33 12.405 11.59 12.725 ; 
            RECT 11.345 1.695 11.575 12.565 ; 
            RECT 12.14 11.445 12.4 11.765 ; 
            RECT 12.155 1.695 12.385 11.605 ; 
            RECT 12.95 12.405 13.21 12.725 ; 
            RECT 12.965 1.695 13.195 12.565 ; 
            RECT 13.76 11.445 14.02 11.765 ; 
            RECT 13.775 1.695 14.005 11.605 ; 
            RECT 14.57 11.925 14.83 12.245 ; 
            RECT 14.585 1.695 14.815 12.085 ; 
            RECT 15.38 11.445 15.64 11.765 ; 
            RECT 15.395 1.695 15.625 11.605 ; 
            RECT 16.19 11.445 16.45 11.765 ; 
            RECT 16.205 1.695 16.435 11.605 ; 
            RECT 16.205 11.46 16.435 13.14 ; 
            RECT 17.295 0.59 17.705 13.58 ; 
    END 
END ota_load 
END LIBRARY 

