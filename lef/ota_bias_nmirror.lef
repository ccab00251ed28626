# ota_bias_nmirror abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_nmirror
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.05 BY 5.82 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.645 10.115 3.935 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.125 10.115 4.415 ; 
        END 
    END OUT 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.165 10.115 3.455 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 10.925 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 10.925 0.535 ; 
            RECT 0.125 0.535 0.535 5.285 ; 
            RECT 0.125 5.285 10.925 5.695 ; 
            RECT 1.17 2.765 8.79 2.935 ; 
            RECT 1.6 1.21 1.77 2.22 ; 
            RECT 1.6 4.615 2.255 4.785 ; 
            RECT 2.41 1.21 2.58 2.22 ; 
            RECT 3.22 1.21 3.39 2.22 ; 
            RECT 4.03 1.21 4.2 2.22 ; 
            RECT 4.84 1.21 5.01 2.22 ; 
            RECT 5.65 1.21 5.82 2.22 ; 
            RECT 6.46 1.21 6.63 2.22 ; 
            RECT 7.27 1.21 7.44 2.22 ; 
            RECT 8.08 1.21 8.25 2.22 ; 
            RECT 8.89 1.21 9.06 2.22 ; 
            RECT 9.215 4.615 9.87 4.785 ; 
            RECT 9.7 1.21 9.87 2.22 ; 
            RECT 10.515 0.535 10.925 5.285 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 5.285 ; 
            RECT 0.125 5.285 10.925 5.695 ; 
            RECT 1.11 2.705 1.4 3.79 ; 
            RECT 1.125 3.63 1.385 3.95 ; 
            RECT 1.555 3.15 1.815 3.47 ; 
            RECT 1.57 1.21 1.8 3.31 ; 
            RECT 1.57 3.165 1.8 4.845 ; 
            RECT 2.365 3.15 2.625 3.47 ; 
            RECT 2.38 1.21 2.61 3.31 ; 
            RECT 3.175 3.63 3.435 3.95 ; 
            RECT 3.19 1.21 3.42 3.79 ; 
            RECT 3.985 3.15 4.245 3.47 ; 
            RECT 4 1.21 4.23 3.31 ; 
            RECT 4.795 4.11 5.055 4.43 ; 
            RECT 4.81 1.21 5.04 4.27 ; 
            RECT 5.605 3.15 5.865 3.47 ; 
            RECT 5.62 1.21 5.85 3.31 ; 
            RECT 6.415 4.11 6.675 4.43 ; 
            RECT 6.43 1.21 6.66 4.27 ; 
            RECT 7.225 3.15 7.485 3.47 ; 
            RECT 7.24 1.21 7.47 3.31 ; 
            RECT 8.035 3.63 8.295 3.95 ; 
            RECT 8.05 1.21 8.28 3.79 ; 
            RECT 8.845 3.15 9.105 3.47 ; 
            RECT 8.86 1.21 9.09 3.31 ; 
            RECT 9.655 3.15 9.915 3.47 ; 
            RECT 9.67 1.21 9.9 3.31 ; 
            RECT 9.67 3.165 9.9 4.845 ; 
            RECT 10.515 0.535 10.925 5.285 ; 
    END 
END ota_bias_nmirror 
END LIBRARY 

