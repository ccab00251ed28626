# ppair_abba abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ppair_abba
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.405 BY 9.17 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 6.94 10.17 7.23 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 7.42 10.17 7.71 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 6 1.455 6.29 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 10.125 1.03 10.415 1.32 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 6.46 10.17 6.75 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 11.225 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 11.225 0.59 ; 
            RECT 0.18 0.59 0.59 8.58 ; 
            RECT 0.18 8.58 11.225 8.99 ; 
            RECT 1.225 6.06 8.845 6.23 ; 
            RECT 1.655 1.795 1.825 5.525 ; 
            RECT 1.655 7.91 2.31 8.08 ; 
            RECT 2.465 1.795 2.635 5.525 ; 
            RECT 3.275 1.795 3.445 5.525 ; 
            RECT 4.085 1.795 4.255 5.525 ; 
            RECT 4.435 1.09 10.355 1.26 ; 
            RECT 4.895 1.795 5.065 5.525 ; 
            RECT 5.705 1.795 5.875 5.525 ; 
            RECT 6.515 1.795 6.685 5.525 ; 
            RECT 7.325 1.795 7.495 5.525 ; 
            RECT 8.135 1.795 8.305 5.525 ; 
            RECT 8.945 1.795 9.115 5.525 ; 
            RECT 9.27 7.91 9.925 8.08 ; 
            RECT 9.755 1.795 9.925 5.525 ; 
            RECT 10.815 0.59 11.225 8.58 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 8.58 ; 
            RECT 0.18 8.58 11.225 8.99 ; 
            RECT 1.61 6.445 1.87 6.765 ; 
            RECT 1.625 1.895 1.855 6.605 ; 
            RECT 1.625 6.46 1.855 8.14 ; 
            RECT 2.42 6.445 2.68 6.765 ; 
            RECT 2.435 1.895 2.665 6.605 ; 
            RECT 3.23 6.925 3.49 7.245 ; 
            RECT 3.245 1.895 3.475 7.085 ; 
            RECT 4.04 6.445 4.3 6.765 ; 
            RECT 4.055 1.895 4.285 6.605 ; 
            RECT 4.85 7.405 5.11 7.725 ; 
            RECT 4.865 1.895 5.095 7.565 ; 
            RECT 5.66 6.445 5.92 6.765 ; 
            RECT 5.675 1.895 5.905 6.605 ; 
            RECT 6.47 7.405 6.73 7.725 ; 
            RECT 6.485 1.895 6.715 7.565 ; 
            RECT 7.28 6.445 7.54 6.765 ; 
            RECT 7.295 1.895 7.525 6.605 ; 
            RECT 8.09 6.925 8.35 7.245 ; 
            RECT 8.105 1.895 8.335 7.085 ; 
            RECT 8.9 6.445 9.16 6.765 ; 
            RECT 8.915 1.895 9.145 6.605 ; 
            RECT 9.71 6.445 9.97 6.765 ; 
            RECT 9.725 1.895 9.955 6.605 ; 
            RECT 9.725 6.46 9.955 8.14 ; 
            RECT 10.815 0.59 11.225 8.58 ; 
    END 
END ppair_abba 
END LIBRARY 

