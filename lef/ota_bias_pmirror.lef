# ota_bias_pmirror abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_pmirror
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.16 BY 6.28 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.05 10.17 4.34 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.53 10.17 4.82 ; 
        END 
    END OUT 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.57 10.17 3.86 ; 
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
            RECT 0.18 0.59 0.59 5.69 ; 
            RECT 0.18 5.69 10.98 6.1 ; 
            RECT 1.225 3.17 8.845 3.34 ; 
            RECT 1.655 1.1 1.825 2.79 ; 
            RECT 1.655 5.02 2.31 5.19 ; 
            RECT 2.465 1.1 2.635 2.79 ; 
            RECT 3.275 1.1 3.445 2.79 ; 
            RECT 4.085 1.1 4.255 2.79 ; 
            RECT 4.895 1.1 5.065 2.79 ; 
            RECT 5.705 1.1 5.875 2.79 ; 
            RECT 6.515 1.1 6.685 2.79 ; 
            RECT 7.325 1.1 7.495 2.79 ; 
            RECT 8.135 1.1 8.305 2.79 ; 
            RECT 8.945 1.1 9.115 2.79 ; 
            RECT 9.27 5.02 9.925 5.19 ; 
            RECT 9.755 1.1 9.925 2.79 ; 
            RECT 10.57 0.59 10.98 5.69 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 5.69 ; 
            RECT 0.18 5.69 10.98 6.1 ; 
            RECT 1.165 3.11 1.455 4.195 ; 
            RECT 1.18 4.035 1.44 4.355 ; 
            RECT 1.61 3.555 1.87 3.875 ; 
            RECT 1.625 1.08 1.855 3.715 ; 
            RECT 1.625 3.57 1.855 5.25 ; 
            RECT 2.42 3.555 2.68 3.875 ; 
            RECT 2.435 1.08 2.665 3.715 ; 
            RECT 3.23 4.035 3.49 4.355 ; 
            RECT 3.245 1.08 3.475 4.195 ; 
            RECT 4.04 3.555 4.3 3.875 ; 
            RECT 4.055 1.08 4.285 3.715 ; 
            RECT 4.85 4.515 5.11 4.835 ; 
            RECT 4.865 1.08 5.095 4.675 ; 
            RECT 5.66 3.555 5.92 3.875 ; 
            RECT 5.675 1.08 5.905 3.715 ; 
            RECT 6.47 4.515 6.73 4.835 ; 
            RECT 6.485 1.08 6.715 4.675 ; 
            RECT 7.28 3.555 7.54 3.875 ; 
            RECT 7.295 1.08 7.525 3.715 ; 
            RECT 8.09 4.035 8.35 4.355 ; 
            RECT 8.105 1.08 8.335 4.195 ; 
            RECT 8.9 3.555 9.16 3.875 ; 
            RECT 8.915 1.08 9.145 3.715 ; 
            RECT 9.71 3.555 9.97 3.875 ; 
            RECT 9.725 1.08 9.955 3.715 ; 
            RECT 9.725 3.57 9.955 5.25 ; 
            RECT 10.57 0.59 10.98 5.69 ; 
    END 
END ota_bias_pmirror 
END LIBRARY 

