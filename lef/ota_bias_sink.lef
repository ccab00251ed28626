# ota_bias_sink abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_sink
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.81 BY 5.34 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.645 6.875 3.935 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 2.705 1.4 2.995 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.165 6.875 3.455 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 7.685 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 7.685 0.535 ; 
            RECT 0.125 0.535 0.535 4.805 ; 
            RECT 0.125 4.805 7.685 5.215 ; 
            RECT 1.17 2.765 5.47 2.935 ; 
            RECT 1.6 1.21 1.77 2.22 ; 
            RECT 1.6 4.135 2.255 4.305 ; 
            RECT 2.41 1.21 2.58 2.22 ; 
            RECT 3.22 1.21 3.39 2.22 ; 
            RECT 4.03 1.21 4.2 2.22 ; 
            RECT 4.84 1.21 5.01 2.22 ; 
            RECT 5.65 1.21 5.82 2.22 ; 
            RECT 5.975 4.135 6.63 4.305 ; 
            RECT 6.46 1.21 6.63 2.22 ; 
            RECT 7.275 0.535 7.685 4.805 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 4.805 ; 
            RECT 0.125 4.805 7.685 5.215 ; 
            RECT 1.555 3.15 1.815 3.47 ; 
            RECT 1.57 1.21 1.8 3.31 ; 
            RECT 1.57 3.165 1.8 4.365 ; 
            RECT 2.365 3.15 2.625 3.47 ; 
            RECT 2.38 1.21 2.61 3.31 ; 
            RECT 3.175 3.63 3.435 3.95 ; 
            RECT 3.19 1.21 3.42 3.79 ; 
            RECT 3.985 3.15 4.245 3.47 ; 
            RECT 4 1.21 4.23 3.31 ; 
            RECT 4.795 3.63 5.055 3.95 ; 
            RECT 4.81 1.21 5.04 3.79 ; 
            RECT 5.605 3.15 5.865 3.47 ; 
            RECT 5.62 1.21 5.85 3.31 ; 
            RECT 6.415 3.15 6.675 3.47 ; 
            RECT 6.43 1.21 6.66 3.31 ; 
            RECT 6.43 3.165 6.66 4.365 ; 
            RECT 7.275 0.535 7.685 4.805 ; 
    END 
END ota_bias_sink 
END LIBRARY 

