# mim_1to2 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO mim_1to2
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 33.05 BY 28.73 ;
    PIN TA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 6.665 27.73 7.165 28.73 ; 
        END 
    END TA 
    PIN TB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 27.73 2.035 28.73 ; 
        END 
    END TB 
    PIN B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 30.215 27.73 30.615 28.73 ; 
        END 
    END B 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 31.015 27.73 31.415 28.73 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0 0 33.05 27.43 ; 
        LAYER met1 ;
            RECT 0 0 33.05 27.43 ; 
        LAYER met2 ;
            RECT 0 0 33.05 27.43 ; 
            RECT 30.215 27.43 30.615 27.73 ; 
            RECT 31.015 27.43 31.415 27.73 ; 
        LAYER met3 ;
            RECT 0 0 33.05 27.43 ; 
        LAYER met4 ;
            RECT 0 0 33.05 27.43 ; 
            RECT 1.535 27.43 2.035 27.73 ; 
            RECT 6.665 27.43 7.165 27.73 ; 
        LAYER met5 ;
            RECT 0 0 33.05 27.43 ; 
    END 
END mim_1to2 
END LIBRARY 

