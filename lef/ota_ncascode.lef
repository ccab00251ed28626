# ota_ncascode abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_ncascode
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.81 BY 13.04 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 11.345 6.875 11.635 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.11 10.405 1.4 10.695 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 10.865 6.875 11.155 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 7.685 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 7.685 0.535 ; 
            RECT 0.125 0.535 0.535 12.505 ; 
            RECT 0.125 12.505 7.685 12.915 ; 
            RECT 1.17 10.465 5.47 10.635 ; 
            RECT 1.6 1.15 1.77 9.98 ; 
            RECT 1.6 11.835 2.255 12.005 ; 
            RECT 2.41 1.15 2.58 9.98 ; 
            RECT 3.22 1.15 3.39 9.98 ; 
            RECT 4.03 1.15 4.2 9.98 ; 
            RECT 4.84 1.15 5.01 9.98 ; 
            RECT 5.65 1.15 5.82 9.98 ; 
            RECT 5.975 11.835 6.63 12.005 ; 
            RECT 6.46 1.15 6.63 9.98 ; 
            RECT 7.275 0.535 7.685 12.505 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 12.505 ; 
            RECT 0.125 12.505 7.685 12.915 ; 
            RECT 1.555 10.85 1.815 11.17 ; 
            RECT 1.57 1.1 1.8 11.01 ; 
            RECT 1.57 10.865 1.8 12.065 ; 
            RECT 2.365 10.85 2.625 11.17 ; 
            RECT 2.38 1.1 2.61 11.01 ; 
            RECT 3.175 11.33 3.435 11.65 ; 
            RECT 3.19 1.1 3.42 11.49 ; 
            RECT 3.985 10.85 4.245 11.17 ; 
            RECT 4 1.1 4.23 11.01 ; 
            RECT 4.795 11.33 5.055 11.65 ; 
            RECT 4.81 1.1 5.04 11.49 ; 
            RECT 5.605 10.85 5.865 11.17 ; 
            RECT 5.62 1.1 5.85 11.01 ; 
            RECT 6.415 10.85 6.675 11.17 ; 
            RECT 6.43 1.1 6.66 11.01 ; 
            RECT 6.43 10.865 6.66 12.065 ; 
            RECT 7.275 0.535 7.685 12.505 ; 
    END 
END ota_ncascode 
END LIBRARY 

