# pfet_w0p42_l2_f8 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO pfet_w0p42_l2_f8
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 26.16 BY 4.57 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 2.82 25.17 3.11 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.165 1.88 1.455 2.17 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.99 2.34 25.17 2.63 ; 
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
            RECT 0.18 0.59 0.59 3.98 ; 
            RECT 0.18 3.98 25.98 4.39 ; 
            RECT 1.225 1.94 22.295 2.11 ; 
            RECT 1.655 1.165 1.825 1.495 ; 
            RECT 1.655 3.31 3.06 3.48 ; 
            RECT 3.965 1.165 4.135 1.495 ; 
            RECT 6.275 1.165 6.445 1.495 ; 
            RECT 8.585 1.165 8.755 1.495 ; 
            RECT 10.895 1.165 11.065 1.495 ; 
            RECT 13.205 1.165 13.375 1.495 ; 
            RECT 15.515 1.165 15.685 1.495 ; 
            RECT 17.825 1.165 17.995 1.495 ; 
            RECT 20.135 1.165 20.305 1.495 ; 
            RECT 22.445 1.165 22.615 1.495 ; 
            RECT 23.52 3.31 24.925 3.48 ; 
            RECT 24.755 1.165 24.925 1.495 ; 
            RECT 25.57 0.59 25.98 3.98 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 3.98 ; 
            RECT 0.18 3.98 25.98 4.39 ; 
            RECT 1.61 2.325 1.87 2.645 ; 
            RECT 1.625 1.185 1.855 2.485 ; 
            RECT 1.625 2.34 1.855 3.54 ; 
            RECT 3.92 2.325 4.18 2.645 ; 
            RECT 3.935 1.185 4.165 2.485 ; 
            RECT 6.23 2.805 6.49 3.125 ; 
            RECT 6.245 1.185 6.475 2.965 ; 
            RECT 8.54 2.325 8.8 2.645 ; 
            RECT 8.555 1.185 8.785 2.485 ; 
            RECT 10.85 2.805 11.11 3.125 ; 
            RECT 10.865 1.185 11.095 2.965 ; 
            RECT 13.16 2.325 13.42 2.645 ; 
            RECT 13.175 1.185 13.405 2.485 ; 
            RECT 15.47 2.805 15.73 3.125 ; 
            RECT 15.485 1.185 15.715 2.965 ; 
            RECT 17.78 2.325 18.04 2.645 ; 
            RECT 17.795 1.185 18.025 2.485 ; 
            RECT 20.09 2.805 20.35 3.125 ; 
            RECT 20.105 1.185 20.335 2.965 ; 
            RECT 22.4 2.325 22.66 2.645 ; 
            RECT 22.415 1.185 22.645 2.485 ; 
            RECT 24.71 2.325 24.97 2.645 ; 
            RECT 24.725 1.185 24.955 2.485 ; 
            RECT 24.725 2.34 24.955 3.54 ; 
            RECT 25.57 0.59 25.98 3.98 ; 
    END 
END pfet_w0p42_l2_f8 
END LIBRARY 

