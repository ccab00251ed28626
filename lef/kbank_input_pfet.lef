# kbank_input_pfet abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_input_pfet
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.66 BY 6.15 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.4 6.67 4.69 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 3.46 1.455 3.75 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.92 6.67 4.21 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 7.48 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 7.48 0.59 ; 
            RECT 0.18 0.59 0.59 5.56 ; 
            RECT 0.18 5.56 7.48 5.97 ; 
            RECT 1.225 3.52 5.565 3.69 ; 
            RECT 1.655 1.105 1.825 3.135 ; 
            RECT 1.655 4.89 2.135 5.06 ; 
            RECT 2.115 1.105 2.285 3.135 ; 
            RECT 2.575 1.105 2.745 3.135 ; 
            RECT 3.035 1.105 3.205 3.135 ; 
            RECT 3.495 1.105 3.665 3.135 ; 
            RECT 3.955 1.105 4.125 3.135 ; 
            RECT 4.415 1.105 4.585 3.135 ; 
            RECT 4.875 1.105 5.045 3.135 ; 
            RECT 5.335 1.105 5.505 3.135 ; 
            RECT 5.795 1.105 5.965 3.135 ; 
            RECT 5.945 4.89 6.425 5.06 ; 
            RECT 6.255 1.105 6.425 3.135 ; 
            RECT 7.07 0.59 7.48 5.56 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 5.56 ; 
            RECT 0.18 5.56 7.48 5.97 ; 
            RECT 1.61 3.905 1.87 4.225 ; 
            RECT 1.625 1.075 1.855 4.065 ; 
            RECT 1.625 3.92 1.855 5.12 ; 
            RECT 2.07 3.905 2.33 4.225 ; 
            RECT 2.085 1.075 2.315 4.065 ; 
            RECT 2.53 4.385 2.79 4.705 ; 
            RECT 2.545 1.075 2.775 4.545 ; 
            RECT 2.99 3.905 3.25 4.225 ; 
            RECT 3.005 1.075 3.235 4.065 ; 
            RECT 3.45 4.385 3.71 4.705 ; 
            RECT 3.465 1.075 3.695 4.545 ; 
            RECT 3.91 3.905 4.17 4.225 ; 
            RECT 3.925 1.075 4.155 4.065 ; 
            RECT 4.37 4.385 4.63 4.705 ; 
            RECT 4.385 1.075 4.615 4.545 ; 
            RECT 4.83 3.905 5.09 4.225 ; 
            RECT 4.845 1.075 5.075 4.065 ; 
            RECT 5.29 4.385 5.55 4.705 ; 
            RECT 5.305 1.075 5.535 4.545 ; 
            RECT 5.75 3.905 6.01 4.225 ; 
            RECT 5.765 1.075 5.995 4.065 ; 
            RECT 6.21 3.905 6.47 4.225 ; 
            RECT 6.225 1.075 6.455 4.065 ; 
            RECT 6.225 3.92 6.455 5.12 ; 
            RECT 7.07 0.59 7.48 5.56 ; 
    END 
END kbank_input_pfet 
END LIBRARY 

