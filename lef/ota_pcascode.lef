# ota_pcascode abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_pcascode
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.16 BY 13.15 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 11.4 10.17 11.69 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 10.46 1.455 10.75 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 10.92 10.17 11.21 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 10.98 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 10.98 0.59 ; 
            RECT 0.18 0.59 0.59 12.56 ; 
            RECT 0.18 12.56 10.98 12.97 ; 
            RECT 1.225 10.52 8.845 10.69 ; 
            RECT 1.655 1.205 1.825 10.035 ; 
            RECT 1.655 11.89 2.31 12.06 ; 
            RECT 2.465 1.205 2.635 10.035 ; 
            RECT 3.275 1.205 3.445 10.035 ; 
            RECT 4.085 1.205 4.255 10.035 ; 
            RECT 4.895 1.205 5.065 10.035 ; 
            RECT 5.705 1.205 5.875 10.035 ; 
            RECT 6.515 1.205 6.685 10.035 ; 
            RECT 7.325 1.205 7.495 10.035 ; 
            RECT 8.135 1.205 8.305 10.035 ; 
            RECT 8.945 1.205 9.115 10.035 ; 
            RECT 9.27 11.89 9.925 12.06 ; 
            RECT 9.755 1.205 9.925 10.035 ; 
            RECT 10.57 0.59 10.98 12.56 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 12.56 ; 
            RECT 0.18 12.56 10.98 12.97 ; 
            RECT 1.61 10.905 1.87 11.225 ; 
            RECT 1.625 1.155 1.855 11.065 ; 
            RECT 1.625 10.92 1.855 12.12 ; 
            RECT 2.42 10.905 2.68 11.225 ; 
            RECT 2.435 1.155 2.665 11.065 ; 
            RECT 3.23 11.385 3.49 11.705 ; 
            RECT 3.245 1.155 3.475 11.545 ; 
            RECT 4.04 10.905 4.3 11.225 ; 
            RECT 4.055 1.155 4.285 11.065 ; 
            RECT 4.85 11.385 5.11 11.705 ; 
            RECT 4.865 1.155 5.095 11.545 ; 
            RECT 5.66 10.905 5.92 11.225 ; 
            RECT 5.675 1.155 5.905 11.065 ; 
            RECT 6.47 11.385 6.73 11.705 ; 
            RECT 6.485 1.155 6.715 11.545 ; 
            RECT 7.28 10.905 7.54 11.225 ; 
            RECT 7.295 1.155 7.525 11.065 ; 
            RECT 8.09 11.385 8.35 11.705 ; 
            RECT 8.105 1.155 8.335 11.545 ; 
            RECT 8.9 10.905 9.16 11.225 ; 
            RECT 8.915 1.155 9.145 11.065 ; 
            RECT 9.71 10.905 9.97 11.225 ; 
            RECT 9.725 1.155 9.955 11.065 ; 
            RECT 9.725 10.92 9.955 12.12 ; 
            RECT 10.57 0.59 10.98 12.56 ; 
    END 
END ota_pcascode 
END LIBRARY 

