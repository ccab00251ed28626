# nfet_w20_l0p15_f1 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO nfet_w20_l0p15_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.33 BY 24.04 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 22.345 3.395 22.635 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 21.405 1.4 21.695 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 21.865 3.395 22.155 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 4.205 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 4.205 0.535 ; 
            RECT 0.125 0.535 0.535 23.505 ; 
            RECT 0.125 23.505 4.205 23.915 ; 
            RECT 1.17 21.465 2.54 21.635 ; 
            RECT 1.6 1.21 1.77 20.92 ; 
            RECT 1.6 22.835 2.08 23.005 ; 
            RECT 2.06 1.21 2.23 20.92 ; 
            RECT 2.52 1.21 2.69 20.92 ; 
            RECT 2.67 22.835 3.15 23.005 ; 
            RECT 2.98 1.21 3.15 20.92 ; 
            RECT 3.795 0.535 4.205 23.505 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 23.505 ; 
            RECT 0.125 23.505 4.205 23.915 ; 
            RECT 1.555 21.85 1.815 22.17 ; 
            RECT 1.57 1.2 1.8 22.01 ; 
            RECT 1.57 21.865 1.8 23.065 ; 
            RECT 2.015 21.85 2.275 22.17 ; 
            RECT 2.03 1.2 2.26 22.01 ; 
            RECT 2.475 22.33 2.735 22.65 ; 
            RECT 2.49 1.2 2.72 22.49 ; 
            RECT 2.935 22.33 3.195 22.65 ; 
            RECT 2.95 1.2 3.18 22.49 ; 
            RECT 2.95 22.345 3.18 23.065 ; 
            RECT 3.795 0.535 4.205 23.505 ; 
    END 
END nfet_w20_l0p15_f1 
END LIBRARY 

