# nfet_w20_l2_f8 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO nfet_w20_l2_f8
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 26.05 BY 24.04 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 22.345 25.115 22.635 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 21.405 1.4 21.695 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 21.865 25.115 22.155 ; 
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
            RECT 0.125 0.535 0.535 23.505 ; 
            RECT 0.125 23.505 25.925 23.915 ; 
            RECT 1.17 21.465 22.24 21.635 ; 
            RECT 1.6 1.21 1.77 20.92 ; 
            RECT 1.6 22.835 3.005 23.005 ; 
            RECT 3.91 1.21 4.08 20.92 ; 
            RECT 6.22 1.21 6.39 20.92 ; 
            RECT 8.53 1.21 8.7 20.92 ; 
            RECT 10.84 1.21 11.01 20.92 ; 
            RECT 13.15 1.21 13.32 20.92 ; 
            RECT 15.46 1.21 15.63 20.92 ; 
            RECT 17.77 1.21 17.94 20.92 ; 
            RECT 20.08 1.21 20.25 20.92 ; 
            RECT 22.39 1.21 22.56 20.92 ; 
            RECT 23.465 22.835 24.87 23.005 ; 
            RECT 24.7 1.21 24.87 20.92 ; 
            RECT 25.515 0.535 25.925 23.505 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 23.505 ; 
            RECT 0.125 23.505 25.925 23.915 ; 
            RECT 1.555 21.85 1.815 22.17 ; 
            RECT 1.57 1.2 1.8 22.01 ; 
            RECT 1.57 21.865 1.8 23.065 ; 
            RECT 3.865 21.85 4.125 22.17 ; 
            RECT 3.88 1.2 4.11 22.01 ; 
            RECT 6.175 22.33 6.435 22.65 ; 
            RECT 6.19 1.2 6.42 22.49 ; 
            RECT 8.485 21.85 8.745 22.17 ; 
            RECT 8.5 1.2 8.73 22.01 ; 
            RECT 10.795 22.33 11.055 22.65 ; 
            RECT 10.81 1.2 11.04 22.49 ; 
            RECT 13.105 21.85 13.365 22.17 ; 
            RECT 13.12 1.2 13.35 22.01 ; 
            RECT 15.415 22.33 15.675 22.65 ; 
            RECT 15.43 1.2 15.66 22.49 ; 
            RECT 17.725 21.85 17.985 22.17 ; 
            RECT 17.74 1.2 17.97 22.01 ; 
            RECT 20.035 22.33 20.295 22.65 ; 
            RECT 20.05 1.2 20.28 22.49 ; 
            RECT 22.345 21.85 22.605 22.17 ; 
            RECT 22.36 1.2 22.59 22.01 ; 
            RECT 24.655 21.85 24.915 22.17 ; 
            RECT 24.67 1.2 24.9 22.01 ; 
            RECT 24.67 21.865 24.9 23.065 ; 
            RECT 25.515 0.535 25.925 23.505 ; 
    END 
END nfet_w20_l2_f8 
END LIBRARY 

