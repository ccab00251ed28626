# intcap abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO intcap
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 88.35 BY 63.12 ;
    PIN S1P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 11.935 62.12 12.335 63.12 ; 
        END 
    END S1P 
    PIN S1N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 11.135 62.12 11.535 63.12 ; 
        END 
    END S1N 
    PIN X4P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 76.715 62.12 77.115 63.12 ; 
        END 
    END X4P 
    PIN X4N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 77.515 62.12 77.915 63.12 ; 
        END 
    END X4N 
    PIN R1P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 10.335 62.12 10.735 63.12 ; 
        END 
    END R1P 
    PIN R1N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 9.535 62.12 9.935 63.12 ; 
        END 
    END R1N 
    PIN L1P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 78.315 62.12 78.715 63.12 ; 
        END 
    END L1P 
    PIN L1N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 79.115 62.12 79.515 63.12 ; 
        END 
    END L1N 
    PIN L2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 79.915 62.12 80.315 63.12 ; 
        END 
    END L2P 
    PIN L2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 80.715 62.12 81.115 63.12 ; 
        END 
    END L2N 
    PIN S2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 8.735 62.12 9.135 63.12 ; 
        END 
    END S2P 
    PIN S2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.935 62.12 8.335 63.12 ; 
        END 
    END S2N 
    PIN I2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 81.515 62.12 81.915 63.12 ; 
        END 
    END I2P 
    PIN I2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 82.315 62.12 82.715 63.12 ; 
        END 
    END I2N 
    PIN R2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.135 62.12 7.535 63.12 ; 
        END 
    END R2P 
    PIN R2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 6.335 62.12 6.735 63.12 ; 
        END 
    END R2N 
    PIN L3P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 83.115 62.12 83.515 63.12 ; 
        END 
    END L3P 
    PIN L3N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 83.915 62.12 84.315 63.12 ; 
        END 
    END L3N 
    PIN CM1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 5.535 62.12 5.935 63.12 ; 
        END 
    END CM1 
    PIN CM2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 4.735 62.12 5.135 63.12 ; 
        END 
    END CM2 
    PIN RT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 84.715 62.12 85.115 63.12 ; 
        END 
    END RT1 
    PIN RT2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 85.515 62.12 85.915 63.12 ; 
        END 
    END RT2 
    PIN RB1P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.935 62.12 4.335 63.12 ; 
        END 
    END RB1P 
    PIN RB1N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.135 62.12 3.535 63.12 ; 
        END 
    END RB1N 
    PIN RB2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 2.335 62.12 2.735 63.12 ; 
        END 
    END RB2P 
    PIN RB2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 1.535 62.12 1.935 63.12 ; 
        END 
    END RB2N 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 86.315 62.12 86.715 63.12 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0 0 88.35 61.82 ; 
        LAYER met1 ;
            RECT 0 0 88.35 61.82 ; 
        LAYER met2 ;
            RECT 0 0 88.35 61.82 ; 
            RECT 76.715 61.82 77.115 62.12 ; 
            RECT 77.515 61.82 77.915 62.12 ; 
            RECT 78.315 61.82 78.715 62.12 ; 
            RECT 79.115 61.82 79.515 62.12 ; 
            RECT 79.915 61.82 80.315 62.12 ; 
            RECT 80.715 61.82 81.115 62.12 ; 
            RECT 81.515 61.82 81.915 62.12 ; 
            RECT 82.315 61.82 82.715 62.12 ; 
            RECT 83.115 61.82 83.515 62.12 ; 
            RECT 83.915 61.82 84.315 62.12 ; 
            RECT 84.715 61.82 85.115 62.12 ; 
            RECT 85.515 61.82 85.915 62.12 ; 
            RECT 86.315 61.82 86.715 62.12 ; 
        LAYER met3 ;
            RECT 0 0 88.35 61.82 ; 
            RECT 1.535 61.82 1.935 62.12 ; 
            RECT 2.335 61.82 2.735 62.12 ; 
            RECT 3.135 61.82 3.535 62.12 ; 
            RECT 3.935 61.82 4.335 62.12 ; 
            RECT 4.735 61.82 5.135 62.12 ; 
            RECT 5.535 61.82 5.935 62.12 ; 
            RECT 6.335 61.82 6.735 62.12 ; 
            RECT 7.135 61.82 7.535 62.12 ; 
            RECT 7.935 61.82 8.335 62.12 ; 
            RECT 8.735 61.82 9.135 62.12 ; 
            RECT 9.535 61.82 9.935 62.12 ; 
            RECT 10.335 61.82 10.735 62.12 ; 
            RECT 11.135 61.82 11.535 62.12 ; 
            RECT 11.935 61.82 12.335 62.12 ; 
        LAYER met4 ;
            RECT 0 0 88.35 61.82 ; 
        LAYER met5 ;
            RECT 0 0 88.35 61.82 ; 
    END 
END intcap 
END LIBRARY 

