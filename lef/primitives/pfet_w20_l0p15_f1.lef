# pfet_w20_l0p15_f1 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO pfet_w20_l0p15_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.44 BY 24.15 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 22.4 3.45 22.69 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 21.46 1.455 21.75 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 21.92 3.45 22.21 ; 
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
            RECT 0.18 0.59 0.59 23.56 ; 
            RECT 0.18 23.56 4.26 23.97 ; 
            RECT 1.225 21.52 2.595 21.69 ; 
            RECT 1.655 1.265 1.825 20.975 ; 
            RECT 1.655 22.89 2.135 23.06 ; 
            RECT 2.115 1.265 2.285 20.975 ; 
            RECT 2.575 1.265 2.745 20.975 ; 
            RECT 2.725 22.89 3.205 23.06 ; 
            RECT 3.035 1.265 3.205 20.975 ; 
            RECT 3.85 0.59 4.26 23.56 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 23.56 ; 
            RECT 0.18 23.56 4.26 23.97 ; 
            RECT 1.61 21.905 1.87 22.225 ; 
            RECT 1.625 1.255 1.855 22.065 ; 
            RECT 1.625 21.92 1.855 23.12 ; 
            RECT 2.07 21.905 2.33 22.225 ; 
            RECT 2.085 1.255 2.315 22.065 ; 
            RECT 2.53 22.385 2.79 22.705 ; 
            RECT 2.545 1.255 2.775 22.545 ; 
            RECT 2.99 22.385 3.25 22.705 ; 
            RECT 3.005 1.255 3.235 22.545 ; 
            RECT 3.005 22.4 3.235 23.12 ; 
            RECT 3.85 0.59 4.26 23.56 ; 
    END 
END pfet_w20_l0p15_f1 
END LIBRARY 

