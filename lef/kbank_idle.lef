# kbank_idle abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_idle
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.79 BY 6.04 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.345 3.855 4.635 ; 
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
                RECT 0.935 3.865 3.855 4.155 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 4.665 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 4.665 0.535 ; 
            RECT 0.125 0.535 0.535 5.505 ; 
            RECT 0.125 5.505 4.665 5.915 ; 
            RECT 1.17 3.465 2.77 3.635 ; 
            RECT 1.6 1.05 1.77 3.08 ; 
            RECT 1.6 4.835 2.08 5.005 ; 
            RECT 2.06 1.05 2.23 3.08 ; 
            RECT 2.52 1.05 2.69 3.08 ; 
            RECT 2.98 1.05 3.15 3.08 ; 
            RECT 3.13 4.835 3.61 5.005 ; 
            RECT 3.44 1.05 3.61 3.08 ; 
            RECT 4.255 0.535 4.665 5.505 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 5.505 ; 
            RECT 0.125 5.505 4.665 5.915 ; 
            RECT 1.555 3.85 1.815 4.17 ; 
            RECT 1.57 1.02 1.8 4.01 ; 
            RECT 1.57 3.865 1.8 5.065 ; 
            RECT 2.015 3.85 2.275 4.17 ; 
            RECT 2.03 1.02 2.26 4.01 ; 
            RECT 2.475 4.33 2.735 4.65 ; 
            RECT 2.49 1.02 2.72 4.49 ; 
            RECT 2.935 3.85 3.195 4.17 ; 
            RECT 2.95 1.02 3.18 4.01 ; 
            RECT 3.395 3.85 3.655 4.17 ; 
            RECT 3.41 1.02 3.64 4.01 ; 
            RECT 3.41 3.865 3.64 5.065 ; 
            RECT 4.255 0.535 4.665 5.505 ; 
    END 
END kbank_idle 
END LIBRARY 

