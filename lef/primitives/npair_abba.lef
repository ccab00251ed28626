# npair_abba abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO npair_abba
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.295 BY 9.06 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 6.885 10.115 7.175 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 7.365 10.115 7.655 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 5.945 1.4 6.235 ; 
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
                RECT 0.935 6.405 10.115 6.695 ; 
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
            RECT 0.125 0.535 0.535 8.525 ; 
            RECT 0.125 8.525 11.17 8.935 ; 
            RECT 1.17 6.005 8.79 6.175 ; 
            RECT 1.6 1.74 1.77 5.47 ; 
            RECT 1.6 7.855 2.255 8.025 ; 
            RECT 2.41 1.74 2.58 5.47 ; 
            RECT 3.22 1.74 3.39 5.47 ; 
            RECT 4.03 1.74 4.2 5.47 ; 
            RECT 4.38 1.035 10.3 1.205 ; 
            RECT 4.84 1.74 5.01 5.47 ; 
            RECT 5.65 1.74 5.82 5.47 ; 
            RECT 6.46 1.74 6.63 5.47 ; 
            RECT 7.27 1.74 7.44 5.47 ; 
            RECT 8.08 1.74 8.25 5.47 ; 
            RECT 8.89 1.74 9.06 5.47 ; 
            RECT 9.215 7.855 9.87 8.025 ; 
            RECT 9.7 1.74 9.87 5.47 ; 
            RECT 10.76 0.535 11.17 8.525 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 8.525 ; 
            RECT 0.125 8.525 11.17 8.935 ; 
            RECT 1.555 6.39 1.815 6.71 ; 
            RECT 1.57 1.84 1.8 6.55 ; 
            RECT 1.57 6.405 1.8 8.085 ; 
            RECT 2.365 6.39 2.625 6.71 ; 
            RECT 2.38 1.84 2.61 6.55 ; 
            RECT 3.175 6.87 3.435 7.19 ; 
            RECT 3.19 1.84 3.42 7.03 ; 
            RECT 3.985 6.39 4.245 6.71 ; 
            RECT 4 1.84 4.23 6.55 ; 
            RECT 4.795 7.35 5.055 7.67 ; 
            RECT 4.81 1.84 5.04 7.51 ; 
            RECT 5.605 6.39 5.865 6.71 ; 
            RECT 5.62 1.84 5.85 6.55 ; 
            RECT 6.415 7.35 6.675 7.67 ; 
            RECT 6.43 1.84 6.66 7.51 ; 
            RECT 7.225 6.39 7.485 6.71 ; 
            RECT 7.24 1.84 7.47 6.55 ; 
            RECT 8.035 6.87 8.295 7.19 ; 
            RECT 8.05 1.84 8.28 7.03 ; 
            RECT 8.845 6.39 9.105 6.71 ; 
            RECT 8.86 1.84 9.09 6.55 ; 
            RECT 9.655 6.39 9.915 6.71 ; 
            RECT 9.67 1.84 9.9 6.55 ; 
            RECT 9.67 6.405 9.9 8.085 ; 
            RECT 10.76 0.535 11.17 8.525 ; 
    END 
END npair_abba 
END LIBRARY 

