# ppair_interdigitated abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ppair_interdigitated
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.405 BY 7.17 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.94 10.17 5.23 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 5.42 10.17 5.71 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 4 1.455 4.29 ; 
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
                RECT 0.99 4.46 10.17 4.75 ; 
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
            RECT 0.18 0.59 0.59 6.58 ; 
            RECT 0.18 6.58 11.225 6.99 ; 
            RECT 1.225 4.06 7.185 4.23 ; 
            RECT 1.655 1.645 1.825 3.675 ; 
            RECT 1.655 5.91 2.31 6.08 ; 
            RECT 2.465 1.645 2.635 3.675 ; 
            RECT 3.275 1.645 3.445 3.675 ; 
            RECT 4.085 1.645 4.255 3.675 ; 
            RECT 4.395 1.09 10.355 1.26 ; 
            RECT 4.895 1.645 5.065 3.675 ; 
            RECT 5.705 1.645 5.875 3.675 ; 
            RECT 6.515 1.645 6.685 3.675 ; 
            RECT 7.325 1.645 7.495 3.675 ; 
            RECT 8.135 1.645 8.305 3.675 ; 
            RECT 8.945 1.645 9.115 3.675 ; 
            RECT 9.27 5.91 9.925 6.08 ; 
            RECT 9.755 1.645 9.925 3.675 ; 
            RECT 10.815 0.59 11.225 6.58 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 6.58 ; 
            RECT 0.18 6.58 11.225 6.99 ; 
            RECT 1.61 4.445 1.87 4.765 ; 
            RECT 1.625 1.615 1.855 4.605 ; 
            RECT 1.625 4.46 1.855 6.14 ; 
            RECT 2.42 4.445 2.68 4.765 ; 
            RECT 2.435 1.615 2.665 4.605 ; 
            RECT 3.23 4.925 3.49 5.245 ; 
            RECT 3.245 1.615 3.475 5.085 ; 
            RECT 4.04 4.445 4.3 4.765 ; 
            RECT 4.055 1.615 4.285 4.605 ; 
            RECT 4.85 5.405 5.11 5.725 ; 
            RECT 4.865 1.615 5.095 5.565 ; 
            RECT 5.66 4.445 5.92 4.765 ; 
            RECT 5.675 1.615 5.905 4.605 ; 
            RECT 6.47 4.925 6.73 5.245 ; 
            RECT 6.485 1.615 6.715 5.085 ; 
            RECT 7.28 4.445 7.54 4.765 ; 
            RECT 7.295 1.615 7.525 4.605 ; 
            RECT 8.09 5.405 8.35 5.725 ; 
            RECT 8.105 1.615 8.335 5.565 ; 
            RECT 8.9 4.445 9.16 4.765 ; 
            RECT 8.915 1.615 9.145 4.605 ; 
            RECT 9.71 4.445 9.97 4.765 ; 
            RECT 9.725 1.615 9.955 4.605 ; 
            RECT 9.725 4.46 9.955 6.14 ; 
            RECT 10.815 0.59 11.225 6.58 ; 
    END 
END ppair_interdigitated 
END LIBRARY 

