# ota_bias_nbottom abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_nbottom
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.48 BY 4.46 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 2.765 6.545 3.055 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 1.825 1.4 2.115 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 2.285 6.545 2.575 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 7.355 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 7.355 0.535 ; 
            RECT 0.125 0.535 0.535 3.925 ; 
            RECT 0.125 3.925 7.355 4.335 ; 
            RECT 1.17 1.885 4.455 2.055 ; 
            RECT 1.6 1.11 1.77 1.44 ; 
            RECT 1.6 3.255 2.605 3.425 ; 
            RECT 3.11 1.11 3.28 1.44 ; 
            RECT 4.62 1.11 4.79 1.44 ; 
            RECT 5.295 3.255 6.3 3.425 ; 
            RECT 6.13 1.11 6.3 1.44 ; 
            RECT 6.945 0.535 7.355 3.925 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 3.925 ; 
            RECT 0.125 3.925 7.355 4.335 ; 
            RECT 1.555 2.27 1.815 2.59 ; 
            RECT 1.57 1.13 1.8 2.43 ; 
            RECT 1.57 2.285 1.8 3.485 ; 
            RECT 3.065 2.27 3.325 2.59 ; 
            RECT 3.08 1.13 3.31 2.43 ; 
            RECT 4.575 2.75 4.835 3.07 ; 
            RECT 4.59 1.13 4.82 2.91 ; 
            RECT 6.085 2.75 6.345 3.07 ; 
            RECT 6.1 1.13 6.33 2.91 ; 
            RECT 6.1 2.765 6.33 3.485 ; 
            RECT 6.945 0.535 7.355 3.925 ; 
    END 
END ota_bias_nbottom 
END LIBRARY 

