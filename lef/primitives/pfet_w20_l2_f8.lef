# pfet_w20_l2_f8 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO pfet_w20_l2_f8
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 26.16 BY 24.15 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 22.4 25.17 22.69 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 21.46 1.455 21.75 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 21.92 25.17 22.21 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 25.98 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 25.98 0.59 ; 
            RECT 0.18 0.59 0.59 23.56 ; 
            RECT 0.18 23.56 25.98 23.97 ; 
            RECT 1.225 21.52 22.295 21.69 ; 
            RECT 1.655 1.265 1.825 20.975 ; 
            RECT 1.655 22.89 3.06 23.06 ; 
            RECT 3.965 1.265 4.135 20.975 ; 
            RECT 6.275 1.265 6.445 20.975 ; 
            RECT 8.585 1.265 8.755 20.975 ; 
            RECT 10.895 1.265 11.065 20.975 ; 
            RECT 13.205 1.265 13.375 20.975 ; 
            RECT 15.515 1.265 15.685 20.975 ; 
            RECT 17.825 1.265 17.995 20.975 ; 
            RECT 20.135 1.265 20.305 20.975 ; 
            RECT 22.445 1.265 22.615 20.975 ; 
            RECT 23.52 22.89 24.925 23.06 ; 
            RECT 24.755 1.265 24.925 20.975 ; 
            RECT 25.57 0.59 25.98 23.56 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 23.56 ; 
            RECT 0.18 23.56 25.98 23.97 ; 
            RECT 1.61 21.905 1.87 22.225 ; 
            RECT 1.625 1.255 1.855 22.065 ; 
            RECT 1.625 21.92 1.855 23.12 ; 
            RECT 3.92 21.905 4.18 22.225 ; 
            RECT 3.935 1.255 4.165 22.065 ; 
            RECT 6.23 22.385 6.49 22.705 ; 
            RECT 6.245 1.255 6.475 22.545 ; 
            RECT 8.54 21.905 8.8 22.225 ; 
            RECT 8.555 1.255 8.785 22.065 ; 
            RECT 10.85 22.385 11.11 22.705 ; 
            RECT 10.865 1.255 11.095 22.545 ; 
            RECT 13.16 21.905 13.42 22.225 ; 
            RECT 13.175 1.255 13.405 22.065 ; 
            RECT 15.47 22.385 15.73 22.705 ; 
            RECT 15.485 1.255 15.715 22.545 ; 
            RECT 17.78 21.905 18.04 22.225 ; 
            RECT 17.795 1.255 18.025 22.065 ; 
            RECT 20.09 22.385 20.35 22.705 ; 
            RECT 20.105 1.255 20.335 22.545 ; 
            RECT 22.4 21.905 22.66 22.225 ; 
            RECT 22.415 1.255 22.645 22.065 ; 
            RECT 24.71 21.905 24.97 22.225 ; 
            RECT 24.725 1.255 24.955 22.065 ; 
            RECT 24.725 21.92 24.955 23.12 ; 
            RECT 25.57 0.59 25.98 23.56 ; 
    END 
END pfet_w20_l2_f8 
END LIBRARY 

