# nfet_w0p42_l2_f8 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO nfet_w0p42_l2_f8
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 26.05 BY 4.46 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 2.765 25.115 3.055 ; 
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
                RECT 0.935 2.285 25.115 2.575 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 25.925 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 25.925 0.535 ; 
            RECT 0.125 0.535 0.535 3.925 ; 
            RECT 0.125 3.925 25.925 4.335 ; 
            RECT 1.17 1.885 22.24 2.055 ; 
            RECT 1.6 1.11 1.77 1.44 ; 
            RECT 1.6 3.255 3.005 3.425 ; 
            RECT 3.91 1.11 4.08 1.44 ; 
            RECT 6.22 1.11 6.39 1.44 ; 
            RECT 8.53 1.11 8.7 1.44 ; 
            RECT 10.84 1.11 11.01 1.44 ; 
            RECT 13.15 1.11 13.32 1.44 ; 
            RECT 15.46 1.11 15.63 1.44 ; 
            RECT 17.77 1.11 17.94 1.44 ; 
            RECT 20.08 1.11 20.25 1.44 ; 
            RECT 22.39 1.11 22.56 1.44 ; 
            RECT 23.465 3.255 24.87 3.425 ; 
            RECT 24.7 1.11 24.87 1.44 ; 
            RECT 25.515 0.535 25.925 3.925 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 3.925 ; 
            RECT 0.125 3.925 25.925 4.335 ; 
            RECT 1.555 2.27 1.815 2.59 ; 
            RECT 1.57 1.13 1.8 2.43 ; 
            RECT 1.57 2.285 1.8 3.485 ; 
            RECT 3.865 2.27 4.125 2.59 ; 
            RECT 3.88 1.13 4.11 2.43 ; 
            RECT 6.175 2.75 6.435 3.07 ; 
            RECT 6.19 1.13 6.42 2.91 ; 
            RECT 8.485 2.27 8.745 2.59 ; 
            RECT 8.5 1.13 8.73 2.43 ; 
            RECT 10.795 2.75 11.055 3.07 ; 
            RECT 10.81 1.13 11.04 2.91 ; 
            RECT 13.105 2.27 13.365 2.59 ; 
            RECT 13.12 1.13 13.35 2.43 ; 
            RECT 15.415 2.75 15.675 3.07 ; 
            RECT 15.43 1.13 15.66 2.91 ; 
            RECT 17.725 2.27 17.985 2.59 ; 
            RECT 17.74 1.13 17.97 2.43 ; 
            RECT 20.035 2.75 20.295 3.07 ; 
            RECT 20.05 1.13 20.28 2.91 ; 
            RECT 22.345 2.27 22.605 2.59 ; 
            RECT 22.36 1.13 22.59 2.43 ; 
            RECT 24.655 2.27 24.915 2.59 ; 
            RECT 24.67 1.13 24.9 2.43 ; 
            RECT 24.67 2.285 24.9 3.485 ; 
            RECT 25.515 0.535 25.925 3.925 ; 
    END 
END nfet_w0p42_l2_f8 
END LIBRARY 

