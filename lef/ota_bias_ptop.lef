# ota_bias_ptop abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias_ptop
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.49 BY 5.55 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.8 4.5 4.09 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 2.86 1.455 3.15 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.32 4.5 3.61 ; 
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
            RECT 0.18 0.59 0.59 4.96 ; 
            RECT 0.18 4.96 5.31 5.37 ; 
            RECT 1.225 2.92 3.12 3.09 ; 
            RECT 1.655 1.145 1.825 2.495 ; 
            RECT 1.655 4.29 2.31 4.46 ; 
            RECT 2.465 1.145 2.635 2.495 ; 
            RECT 3.275 1.145 3.445 2.495 ; 
            RECT 3.6 4.29 4.255 4.46 ; 
            RECT 4.085 1.145 4.255 2.495 ; 
            RECT 4.9 0.59 5.31 4.96 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 4.96 ; 
            RECT 0.18 4.96 5.31 5.37 ; 
            RECT 1.61 3.305 1.87 3.625 ; 
            RECT 1.625 1.135 1.855 3.465 ; 
            RECT 1.625 3.32 1.855 4.52 ; 
            RECT 2.42 3.305 2.68 3.625 ; 
            RECT 2.435 1.135 2.665 3.465 ; 
            RECT 3.23 3.785 3.49 4.105 ; 
            RECT 3.245 1.135 3.475 3.945 ; 
            RECT 4.04 3.785 4.3 4.105 ; 
            RECT 4.055 1.135 4.285 3.945 ; 
            RECT 4.055 3.8 4.285 4.52 ; 
            RECT 4.9 0.59 5.31 4.96 ; 
    END 
END ota_bias_ptop 
END LIBRARY 

