# ota_bias_ndiode abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_ndiode
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 6.19 BY 5.69 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.995 5.255 4.285 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 3.055 1.4 3.345 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.515 5.255 3.805 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 6.065 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 6.065 0.535 ; 
            RECT 0.125 0.535 0.535 5.155 ; 
            RECT 0.125 5.155 6.065 5.565 ; 
            RECT 1.17 3.115 3.81 3.285 ; 
            RECT 1.6 1.045 1.77 2.735 ; 
            RECT 1.6 4.485 2.255 4.655 ; 
            RECT 2.41 1.045 2.58 2.735 ; 
            RECT 3.22 1.045 3.39 2.735 ; 
            RECT 4.03 1.045 4.2 2.735 ; 
            RECT 4.355 4.485 5.01 4.655 ; 
            RECT 4.84 1.045 5.01 2.735 ; 
            RECT 5.655 0.535 6.065 5.155 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 5.155 ; 
            RECT 0.125 5.155 6.065 5.565 ; 
            RECT 1.555 3.5 1.815 3.82 ; 
            RECT 1.57 1.025 1.8 3.66 ; 
            RECT 1.57 3.515 1.8 4.715 ; 
            RECT 2.365 3.5 2.625 3.82 ; 
            RECT 2.38 1.025 2.61 3.66 ; 
            RECT 3.175 3.98 3.435 4.3 ; 
            RECT 3.19 1.025 3.42 4.14 ; 
            RECT 3.985 3.5 4.245 3.82 ; 
            RECT 4 1.025 4.23 3.66 ; 
            RECT 4.795 3.5 5.055 3.82 ; 
            RECT 4.81 1.025 5.04 3.66 ; 
            RECT 4.81 3.515 5.04 4.715 ; 
            RECT 5.655 0.535 6.065 5.155 ; 
    END 
END ota_bias_ndiode 
END LIBRARY 

