# ota_bias_ptop abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_ptop
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.49 BY 4.95 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.2 4.5 3.49 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 2.26 1.455 2.55 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 2.72 4.5 3.01 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 5.31 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 5.31 0.59 ; 
            RECT 0.18 0.59 0.59 4.36 ; 
            RECT 0.18 4.36 5.31 4.77 ; 
            RECT 1.225 2.32 3.12 2.49 ; 
            RECT 1.655 1.185 1.825 1.855 ; 
            RECT 1.655 3.69 2.31 3.86 ; 
            RECT 2.465 1.185 2.635 1.855 ; 
            RECT 3.275 1.185 3.445 1.855 ; 
            RECT 3.6 3.69 4.255 3.86 ; 
            RECT 4.085 1.185 4.255 1.855 ; 
            RECT 4.9 0.59 5.31 4.36 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 4.36 ; 
            RECT 0.18 4.36 5.31 4.77 ; 
            RECT 1.61 2.705 1.87 3.025 ; 
            RECT 1.625 1.195 1.855 2.865 ; 
            RECT 1.625 2.72 1.855 3.92 ; 
            RECT 2.42 2.705 2.68 3.025 ; 
            RECT 2.435 1.195 2.665 2.865 ; 
            RECT 3.23 3.185 3.49 3.505 ; 
            RECT 3.245 1.195 3.475 3.345 ; 
            RECT 4.04 3.185 4.3 3.505 ; 
            RECT 4.055 1.195 4.285 3.345 ; 
            RECT 4.055 3.2 4.285 3.92 ; 
            RECT 4.9 0.59 5.31 4.36 ; 
    END 
END ota_bias_ptop 
END LIBRARY 

