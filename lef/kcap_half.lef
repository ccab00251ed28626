# kcap_half abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kcap_half
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 69.71 BY 69.05 ;
    PIN A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 68.71 36.045 69.71 36.545 ; 
        END 
    END A 
    PIN SUM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 68.05 2.035 69.05 ; 
        END 
    END SUM 
    PIN B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 61.575 68.05 61.975 69.05 ; 
        END 
    END B 
    PIN T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 62.375 68.05 62.775 69.05 ; 
        END 
    END T0 
    PIN T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.175 68.05 63.575 69.05 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.975 68.05 64.375 69.05 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.775 68.05 65.175 69.05 ; 
        END 
    END T3 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 65.575 68.05 65.975 69.05 ; 
        END 
    END VCM 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 66.375 68.05 66.775 69.05 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0 0 68.41 67.75 ; 
        LAYER met1 ;
            RECT 0 0 68.41 67.75 ; 
        LAYER met2 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 61.575 67.75 61.975 68.05 ; 
            RECT 62.375 67.75 62.775 68.05 ; 
            RECT 63.175 67.75 63.575 68.05 ; 
            RECT 63.975 67.75 64.375 68.05 ; 
            RECT 64.775 67.75 65.175 68.05 ; 
            RECT 65.575 67.75 65.975 68.05 ; 
            RECT 66.375 67.75 66.775 68.05 ; 
        LAYER met3 ;
            RECT 0 0 68.41 67.75 ; 
        LAYER met4 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 1.535 67.75 2.035 68.05 ; 
            RECT 68.41 36.045 68.71 36.545 ; 
        LAYER met5 ;
            RECT 0 0 68.41 67.75 ; 
    END 
END kcap_half 
END LIBRARY 

