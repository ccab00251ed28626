# kbank_reference_reset abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_reference_reset
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.55 BY 6.04 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.345 6.615 4.635 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 3.405 1.4 3.695 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.865 6.615 4.155 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 7.425 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 7.425 0.535 ; 
            RECT 0.125 0.535 0.535 5.505 ; 
            RECT 0.125 5.505 7.425 5.915 ; 
            RECT 1.17 3.465 5.51 3.635 ; 
            RECT 1.6 1.05 1.77 3.08 ; 
            RECT 1.6 4.835 2.08 5.005 ; 
            RECT 2.06 1.05 2.23 3.08 ; 
            RECT 2.52 1.05 2.69 3.08 ; 
            RECT 2.98 1.05 3.15 3.08 ; 
            RECT 3.44 1.05 3.61 3.08 ; 
            RECT 3.9 1.05 4.07 3.08 ; 
            RECT 4.36 1.05 4.53 3.08 ; 
            RECT 4.82 1.05 4.99 3.08 ; 
            RECT 5.28 1.05 5.45 3.08 ; 
            RECT 5.74 1.05 5.91 3.08 ; 
            RECT 5.89 4.835 6.37 5.005 ; 
            RECT 6.2 1.05 6.37 3.08 ; 
            RECT 7.015 0.535 7.425 5.505 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 5.505 ; 
            RECT 0.125 5.505 7.425 5.915 ; 
            RECT 1.555 3.85 1.815 4.17 ; 
            RECT 1.57 1.02 1.8 4.01 ; 
            RECT 1.57 3.865 1.8 5.065 ; 
            RECT 2.015 3.85 2.275 4.17 ; 
            RECT 2.03 1.02 2.26 4.01 ; 
            RECT 2.475 4.33 2.735 4.65 ; 
            RECT 2.49 1.02 2.72 4.49 ; 
            RECT 2.935 3.85 3.195 4.17 ; 
            RECT 2.95 1.02 3.18 4.01 ; 
            RECT 3.395 4.33 3.655 4.65 ; 
            RECT 3.41 1.02 3.64 4.49 ; 
            RECT 3.855 3.85 4.115 4.17 ; 
            RECT 3.87 1.02 4.1 4.01 ; 
            RECT 4.315 4.33 4.575 4.65 ; 
            RECT 4.33 1.02 4.56 4.49 ; 
            RECT 4.775 3.85 5.035 4.17 ; 
            RECT 4.79 1.02 5.02 4.01 ; 
            RECT 5.235 4.33 5.495 4.65 ; 
            RECT 5.25 1.02 5.48 4.49 ; 
            RECT 5.695 3.85 5.955 4.17 ; 
            RECT 5.71 1.02 5.94 4.01 ; 
            RECT 6.155 3.85 6.415 4.17 ; 
            RECT 6.17 1.02 6.4 4.01 ; 
            RECT 6.17 3.865 6.4 5.065 ; 
            RECT 7.015 0.535 7.425 5.505 ; 
    END 
END kbank_reference_reset 
END LIBRARY 

