# pmirror_1to1 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO pmirror_1to1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 16.16 BY 6.63 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.4 15.17 4.69 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 4.88 15.17 5.17 ; 
        END 
    END OUT 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 3.92 15.17 4.21 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 15.98 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 15.98 0.59 ; 
            RECT 0.18 0.59 0.59 6.04 ; 
            RECT 0.18 6.04 15.98 6.45 ; 
            RECT 1.225 3.52 13.215 3.69 ; 
            RECT 1.655 1.105 1.825 3.135 ; 
            RECT 1.655 5.37 2.56 5.54 ; 
            RECT 2.965 1.105 3.135 3.135 ; 
            RECT 4.275 1.105 4.445 3.135 ; 
            RECT 5.585 1.105 5.755 3.135 ; 
            RECT 6.895 1.105 7.065 3.135 ; 
            RECT 8.205 1.105 8.375 3.135 ; 
            RECT 9.515 1.105 9.685 3.135 ; 
            RECT 10.825 1.105 10.995 3.135 ; 
            RECT 12.135 1.105 12.305 3.135 ; 
            RECT 13.445 1.105 13.615 3.135 ; 
            RECT 14.02 5.37 14.925 5.54 ; 
            RECT 14.755 1.105 14.925 3.135 ; 
            RECT 15.57 0.59 15.98 6.04 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 6.04 ; 
            RECT 0.18 6.04 15.98 6.45 ; 
            RECT 1.165 3.46 1.455 4.545 ; 
            RECT 1.18 4.385 1.44 4.705 ; 
            RECT 1.61 3.905 1.87 4.225 ; 
            RECT 1.625 1.075 1.855 4.065 ; 
            RECT 1.625 3.92 1.855 5.6 ; 
            RECT 2.92 3.905 3.18 4.225 ; 
            RECT 2.935 1.075 3.165 4.065 ; 
            RECT 4.23 4.385 4.49 4.705 ; 
            RECT 4.245 1.075 4.475 4.545 ; 
            RECT 5.54 3.905 5.8 4.225 ; 
            RECT 5.555 1.075 5.785 4.065 ; 
            RECT 6.85 4.865 7.11 5.185 ; 
            RECT 6.865 1.075 7.095 5.025 ; 
            RECT 8.16 3.905 8.42 4.225 ; 
            RECT 8.175 1.075 8.405 4.065 ; 
            RECT 9.47 4.865 9.73 5.185 ; 
            RECT 9.485 1.075 9.715 5.025 ; 
            RECT 10.78 3.905 11.04 4.225 ; 
            RECT 10.795 1.075 11.025 4.065 ; 
            RECT 12.09 4.385 12.35 4.705 ; 
            RECT 12.105 1.075 12.335 4.545 ; 
            RECT 13.4 3.905 13.66 4.225 ; 
            RECT 13.415 1.075 13.645 4.065 ; 
            RECT 14.71 3.905 14.97 4.225 ; 
            RECT 14.725 1.075 14.955 4.065 ; 
            RECT 14.725 3.92 14.955 5.6 ; 
            RECT 15.57 0.59 15.98 6.04 ; 
    END 
END pmirror_1to1 
END LIBRARY 

