# ota_pair abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_pair
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 17.775 BY 14.06 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 11.885 16.595 12.175 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 12.365 16.595 12.655 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 10.945 1.4 11.235 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 16.55 0.975 16.84 1.265 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 11.405 16.595 11.695 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 17.65 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 17.65 0.535 ; 
            RECT 0.125 0.535 0.535 13.525 ; 
            RECT 0.125 13.525 17.65 13.935 ; 
            RECT 1.17 11.005 15.26 11.175 ; 
            RECT 1.6 1.69 1.77 10.52 ; 
            RECT 1.6 12.855 2.255 13.025 ; 
            RECT 2.41 1.69 2.58 10.52 ; 
            RECT 3.22 1.69 3.39 10.52 ; 
            RECT 4.03 1.69 4.2 10.52 ; 
            RECT 4.39 1.035 16.78 1.205 ; 
            RECT 4.84 1.69 5.01 10.52 ; 
            RECT 5.65 1.69 5.82 10.52 ; 
            RECT 6.46 1.69 6.63 10.52 ; 
            RECT 7.27 1.69 7.44 10.52 ; 
            RECT 8.08 1.69 8.25 10.52 ; 
            RECT 8.89 1.69 9.06 10.52 ; 
            RECT 9.7 1.69 9.87 10.52 ; 
            RECT 10.51 1.69 10.68 10.52 ; 
            RECT 11.32 1.69 11.49 10.52 ; 
            RECT 12.13 1.69 12.3 10.52 ; 
            RECT 12.94 1.69 13.11 10.52 ; 
            RECT 13.75 1.69 13.92 10.52 ; 
            RECT 14.56 1.69 14.73 10.52 ; 
            RECT 15.37 1.69 15.54 10.52 ; 
            RECT 15.695 12.855 16.35 13.025 ; 
            RECT 16.18 1.69 16.35 10.52 ; 
            RECT 17.24 0.535 17.65 13.525 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 13.525 ; 
            RECT 0.125 13.525 17.65 13.935 ; 
            RECT 1.555 11.39 1.815 11.71 ; 
            RECT 1.57 1.64 1.8 11.55 ; 
            RECT 1.57 11.405 1.8 13.085 ; 
            RECT 2.365 11.39 2.625 11.71 ; 
            RECT 2.38 1.64 2.61 11.55 ; 
            RECT 3.175 11.87 3.435 12.19 ; 
            RECT 3.19 1.64 3.42 12.03 ; 
            RECT 3.985 11.39 4.245 11.71 ; 
            RECT 4 1.64 4.23 11.55 ; 
            RECT 4.795 12.35 5.055 12.67 ; 
            RECT 4.81 1.64 5.04 12.51 ; 
            RECT 5.605 11.39 5.865 11.71 ; 
            RECT 5.62 1.64 5.85 11.55 ; 
            RECT 6.415 12.35 6.675 12.67 ; 
            RECT 6.43 1.64 6.66 12.51 ; 
            RECT 7.225 11.39 7.485 11.71 ; 
            RECT 7.24 1.64 7.47 11.55 ; 
            RECT 8.035 11.87 8.295 12.19 ; 
            RECT 8.05 1.64 8.28 12.03 ; 
            RECT 8.845 11.39 9.105 11.71 ; 
            RECT 8.86 1.64 9.09 11.55 ; 
            RECT 9.655 11.87 9.915 12.19 ; 
            RECT 9.67 1.64 9.9 12.03 ; 
            RECT 10.465 11.39 10.725 11.71 ; 
            RECT 10.48 1.64 10.71 11.55 ; 
            RECT 11.275 12.35 11.535 12.67 ; 
            RECT 11.29 1.64 11.52 12.51 ; 
            RECT 12.085 11.39 12.345 11.71 ; 
            RECT 12.1 1.64 12.33 11.55 ; 
            RECT 12.895 12.35 13.155 12.67 ; 
            RECT 12.91 1.64 13.14 12.51 ; 
            RECT 13.705 11.39 13.965 11.71 ; 
            RECT 13.72 1.64 13.95 11.55 ; 
            RECT 14.515 11.87 14.775 12.19 ; 
            RECT 14.53 1.64 14.76 12.03 ; 
            RECT 15.325 11.39 15.585 11.71 ; 
            RECT 15.34 1.64 15.57 11.55 ; 
            RECT 16.135 11.39 16.395 11.71 ; 
            RECT 16.15 1.64 16.38 11.55 ; 
            RECT 16.15 11.405 16.38 13.085 ; 
            RECT 17.24 0.535 17.65 13.525 ; 
    END 
END ota_pair 
END LIBRARY 

