# nmirror_1to1 abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO nmirror_1to1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 16.05 BY 6.52 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.345 15.115 4.635 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.825 15.115 5.115 ; 
        END 
    END OUT 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 3.865 15.115 4.155 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 15.925 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 15.925 0.535 ; 
            RECT 0.125 0.535 0.535 5.985 ; 
            RECT 0.125 5.985 15.925 6.395 ; 
            RECT 1.17 3.465 13.16 3.635 ; 
            RECT 1.6 1.05 1.77 3.08 ; 
            RECT 1.6 5.315 2.505 5.485 ; 
            RECT 2.91 1.05 3.08 3.08 ; 
            RECT 4.22 1.05 4.39 3.08 ; 
            RECT 5.53 1.05 5.7 3.08 ; 
            RECT 6.84 1.05 7.01 3.08 ; 
            RECT 8.15 1.05 8.32 3.08 ; 
            RECT 9.46 1.05 9.63 3.08 ; 
            RECT 10.77 1.05 10.94 3.08 ; 
            RECT 12.08 1.05 12.25 3.08 ; 
            RECT 13.39 1.05 13.56 3.08 ; 
            RECT 13.965 5.315 14.87 5.485 ; 
            RECT 14.7 1.05 14.87 3.08 ; 
            RECT 15.515 0.535 15.925 5.985 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 5.985 ; 
            RECT 0.125 5.985 15.925 6.395 ; 
            RECT 1.11 3.405 1.4 4.49 ; 
            RECT 1.125 4.33 1.385 4.65 ; 
            RECT 1.555 3.85 1.815 4.17 ; 
            RECT 1.57 1.02 1.8 4.01 ; 
            RECT 1.57 3.865 1.8 5.545 ; 
            RECT 2.865 3.85 3.125 4.17 ; 
            RECT 2.88 1.02 3.11 4.01 ; 
            RECT 4.175 4.33 4.435 4.65 ; 
            RECT 4.19 1.02 4.42 4.49 ; 
            RECT 5.485 3.85 5.745 4.17 ; 
            RECT 5.5 1.02 5.73 4.01 ; 
            RECT 6.795 4.81 7.055 5.13 ; 
            RECT 6.81 1.02 7.04 4.97 ; 
            RECT 8.105 3.85 8.365 4.17 ; 
            RECT 8.12 1.02 8.35 4.01 ; 
            RECT 9.415 4.81 9.675 5.13 ; 
            RECT 9.43 1.02 9.66 4.97 ; 
            RECT 10.725 3.85 10.985 4.17 ; 
            RECT 10.74 1.02 10.97 4.01 ; 
            RECT 12.035 4.33 12.295 4.65 ; 
            RECT 12.05 1.02 12.28 4.49 ; 
            RECT 13.345 3.85 13.605 4.17 ; 
            RECT 13.36 1.02 13.59 4.01 ; 
            RECT 14.655 3.85 14.915 4.17 ; 
            RECT 14.67 1.02 14.9 4.01 ; 
            RECT 14.67 3.865 14.9 5.545 ; 
            RECT 15.515 0.535 15.925 5.985 ; 
    END 
END nmirror_1to1 
END LIBRARY 

