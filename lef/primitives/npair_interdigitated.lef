# npair_interdigitated abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO npair_interdigitated
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.295 BY 7.06 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.885 10.115 5.175 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 5.365 10.115 5.655 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 3.945 1.4 4.235 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 10.07 0.975 10.36 1.265 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 4.405 10.115 4.695 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 11.17 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 11.17 0.535 ; 
            RECT 0.125 0.535 0.535 6.525 ; 
            RECT 0.125 6.525 11.17 6.935 ; 
            RECT 1.17 4.005 7.13 4.175 ; 
            RECT 1.6 1.59 1.77 3.62 ; 
            RECT 1.6 5.855 2.255 6.025 ; 
            RECT 2.41 1.59 2.58 3.62 ; 
            RECT 3.22 1.59 3.39 3.62 ; 
            RECT 4.03 1.59 4.2 3.62 ; 
            RECT 4.34 1.035 10.3 1.205 ; 
            RECT 4.84 1.59 5.01 3.62 ; 
            RECT 5.65 1.59 5.82 3.62 ; 
            RECT 6.46 1.59 6.63 3.62 ; 
            RECT 7.27 1.59 7.44 3.62 ; 
            RECT 8.08 1.59 8.25 3.62 ; 
            RECT 8.89 1.59 9.06 3.62 ; 
            RECT 9.215 5.855 9.87 6.025 ; 
            RECT 9.7 1.59 9.87 3.62 ; 
            RECT 10.76 0.535 11.17 6.525 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 6.525 ; 
            RECT 0.125 6.525 11.17 6.935 ; 
            RECT 1.555 4.39 1.815 4.71 ; 
            RECT 1.57 1.56 1.8 4.55 ; 
            RECT 1.57 4.405 1.8 6.085 ; 
            RECT 2.365 4.39 2.625 4.71 ; 
            RECT 2.38 1.56 2.61 4.55 ; 
            RECT 3.175 4.87 3.435 5.19 ; 
            RECT 3.19 1.56 3.42 5.03 ; 
            RECT 3.985 4.39 4.245 4.71 ; 
            RECT 4 1.56 4.23 4.55 ; 
            RECT 4.795 5.35 5.055 5.67 ; 
            RECT 4.81 1.56 5.04 5.51 ; 
            RECT 5.605 4.39 5.865 4.71 ; 
            RECT 5.62 1.56 5.85 4.55 ; 
            RECT 6.415 4.87 6.675 5.19 ; 
            RECT 6.43 1.56 6.66 5.03 ; 
            RECT 7.225 4.39 7.485 4.71 ; 
            RECT 7.24 1.56 7.47 4.55 ; 
            RECT 8.035 5.35 8.295 5.67 ; 
            RECT 8.05 1.56 8.28 5.51 ; 
            RECT 8.845 4.39 9.105 4.71 ; 
            RECT 8.86 1.56 9.09 4.55 ; 
            RECT 9.655 4.39 9.915 4.71 ; 
            RECT 9.67 1.56 9.9 4.55 ; 
            RECT 9.67 4.405 9.9 6.085 ; 
            RECT 10.76 0.535 11.17 6.525 ; 
    END 
END npair_interdigitated 
END LIBRARY 

