# pfet_w0p42_l0p15_f1 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO pfet_w0p42_l0p15_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.44 BY 4.57 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 2.82 3.45 3.11 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 1.88 1.455 2.17 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 2.34 3.45 2.63 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 4.26 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 4.26 0.59 ; 
            RECT 0.18 0.59 0.59 3.98 ; 
            RECT 0.18 3.98 4.26 4.39 ; 
            RECT 1.225 1.94 2.595 2.11 ; 
            RECT 1.655 1.165 1.825 1.495 ; 
            RECT 1.655 3.31 2.135 3.48 ; 
            RECT 2.115 1.165 2.285 1.495 ; 
            RECT 2.575 1.165 2.745 1.495 ; 
            RECT 2.725 3.31 3.205 3.48 ; 
            RECT 3.035 1.165 3.205 1.495 ; 
            RECT 3.85 0.59 4.26 3.98 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 3.98 ; 
            RECT 0.18 3.98 4.26 4.39 ; 
            RECT 1.61 2.325 1.87 2.645 ; 
            RECT 1.625 1.185 1.855 2.485 ; 
            RECT 1.625 2.34 1.855 3.54 ; 
            RECT 2.07 2.325 2.33 2.645 ; 
            RECT 2.085 1.185 2.315 2.485 ; 
            RECT 2.53 2.805 2.79 3.125 ; 
            RECT 2.545 1.185 2.775 2.965 ; 
            RECT 2.99 2.805 3.25 3.125 ; 
            RECT 3.005 1.185 3.235 2.965 ; 
            RECT 3.005 2.82 3.235 3.54 ; 
            RECT 3.85 0.59 4.26 3.98 ; 
    END 
END pfet_w0p42_l0p15_f1 
END LIBRARY 

