# kcap_ref abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kcap_ref
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 56.25 BY 58.07 ;
    PIN SUMP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 6.665 57.07 7.165 58.07 ; 
        END 
    END SUMP 
    PIN SUMN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 57.07 2.035 58.07 ; 
        END 
    END SUMN 
    PIN XP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 52.615 57.07 53.015 58.07 ; 
        END 
    END XP 
    PIN XN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 53.415 57.07 53.815 58.07 ; 
        END 
    END XN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 54.215 57.07 54.615 58.07 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0 0 56.25 56.77 ; 
        LAYER met1 ;
            RECT 0 0 56.25 56.77 ; 
        LAYER met2 ;
            RECT 0 0 56.25 56.77 ; 
            RECT 52.615 56.77 53.015 57.07 ; 
            RECT 53.415 56.77 53.815 57.07 ; 
            RECT 54.215 56.77 54.615 57.07 ; 
        LAYER met3 ;
            RECT 0 0 56.25 56.77 ; 
        LAYER met4 ;
            RECT 0 0 56.25 56.77 ; 
            RECT 1.535 56.77 2.035 57.07 ; 
            RECT 6.665 56.77 7.165 57.07 ; 
        LAYER met5 ;
            RECT 0 0 56.25 56.77 ; 
    END 
END kcap_ref 
END LIBRARY 

