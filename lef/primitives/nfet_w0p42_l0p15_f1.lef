# nfet_w0p42_l0p15_f1 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO nfet_w0p42_l0p15_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.33 BY 4.46 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 2.765 3.395 3.055 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 1.825 1.4 2.115 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 2.285 3.395 2.575 ; 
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
            RECT 0.125 0.535 0.535 3.925 ; 
            RECT 0.125 3.925 4.205 4.335 ; 
            RECT 1.17 1.885 2.54 2.055 ; 
            RECT 1.6 1.11 1.77 1.44 ; 
            RECT 1.6 3.255 2.08 3.425 ; 
            RECT 2.06 1.11 2.23 1.44 ; 
            RECT 2.52 1.11 2.69 1.44 ; 
            RECT 2.67 3.255 3.15 3.425 ; 
            RECT 2.98 1.11 3.15 1.44 ; 
            RECT 3.795 0.535 4.205 3.925 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 3.925 ; 
            RECT 0.125 3.925 4.205 4.335 ; 
            RECT 1.555 2.27 1.815 2.59 ; 
            RECT 1.57 1.13 1.8 2.43 ; 
            RECT 1.57 2.285 1.8 3.485 ; 
            RECT 2.015 2.27 2.275 2.59 ; 
            RECT 2.03 1.13 2.26 2.43 ; 
            RECT 2.475 2.75 2.735 3.07 ; 
            RECT 2.49 1.13 2.72 2.91 ; 
            RECT 2.935 2.75 3.195 3.07 ; 
            RECT 2.95 1.13 3.18 2.91 ; 
            RECT 2.95 2.765 3.18 3.485 ; 
            RECT 3.795 0.535 4.205 3.925 ; 
    END 
END nfet_w0p42_l0p15_f1 
END LIBRARY 

