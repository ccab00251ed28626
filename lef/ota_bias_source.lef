# ota_bias_source abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_source
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.92 BY 5.8 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.05 6.93 4.34 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 3.11 1.455 3.4 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.57 6.93 3.86 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 7.74 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 7.74 0.59 ; 
            RECT 0.18 0.59 0.59 5.21 ; 
            RECT 0.18 5.21 7.74 5.62 ; 
            RECT 1.225 3.17 5.525 3.34 ; 
            RECT 1.655 1.1 1.825 2.79 ; 
            RECT 1.655 4.54 2.31 4.71 ; 
            RECT 2.465 1.1 2.635 2.79 ; 
            RECT 3.275 1.1 3.445 2.79 ; 
            RECT 4.085 1.1 4.255 2.79 ; 
            RECT 4.895 1.1 5.065 2.79 ; 
            RECT 5.705 1.1 5.875 2.79 ; 
            RECT 6.03 4.54 6.685 4.71 ; 
            RECT 6.515 1.1 6.685 2.79 ; 
            RECT 7.33 0.59 7.74 5.21 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 5.21 ; 
            RECT 0.18 5.21 7.74 5.62 ; 
            RECT 1.61 3.555 1.87 3.875 ; 
            RECT 1.625 1.08 1.855 3.715 ; 
            RECT 1.625 3.57 1.855 4.77 ; 
            RECT 2.42 3.555 2.68 3.875 ; 
            RECT 2.435 1.08 2.665 3.715 ; 
            RECT 3.23 4.035 3.49 4.355 ; 
            RECT 3.245 1.08 3.475 4.195 ; 
            RECT 4.04 3.555 4.3 3.875 ; 
            RECT 4.055 1.08 4.285 3.715 ; 
            RECT 4.85 4.035 5.11 4.355 ; 
            RECT 4.865 1.08 5.095 4.195 ; 
            RECT 5.66 3.555 5.92 3.875 ; 
            RECT 5.675 1.08 5.905 3.715 ; 
            RECT 6.47 3.555 6.73 3.875 ; 
            RECT 6.485 1.08 6.715 3.715 ; 
            RECT 6.485 3.57 6.715 4.77 ; 
            RECT 7.33 0.59 7.74 5.21 ; 
    END 
END ota_bias_source 
END LIBRARY 

