# kcap abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kcap
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 347.09 BY 74.55 ;
    PIN SUMP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 152.085 74.05 279.415 74.55 ; 
        END 
    END SUMP 
    PIN SUMN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 74.05 147.455 74.55 ; 
        END 
    END SUMN 
    PIN XP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 198.035 68.05 198.435 69.05 ; 
        END 
    END XP 
    PIN XN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 198.835 68.05 199.235 69.05 ; 
        END 
    END XN 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0 67.8 1 68.2 ; 
        END 
    END VCM 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 68.6 1 69 ; 
        END 
    END VSS 
    PIN X4P_A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 68.71 36.045 69.71 36.545 ; 
        END 
    END X4P_A 
    PIN X4P_B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 61.575 68.05 61.975 69.05 ; 
        END 
    END X4P_B 
    PIN X4P_T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 62.375 68.05 62.775 69.05 ; 
        END 
    END X4P_T0 
    PIN X4P_T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.175 68.05 63.575 69.05 ; 
        END 
    END X4P_T1 
    PIN X4P_T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.975 68.05 64.375 69.05 ; 
        END 
    END X4P_T2 
    PIN X4P_T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.775 68.05 65.175 69.05 ; 
        END 
    END X4P_T3 
    PIN X4N_A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 273.38 36.045 274.38 36.545 ; 
        END 
    END X4N_A 
    PIN X4N_B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 266.245 68.05 266.645 69.05 ; 
        END 
    END X4N_B 
    PIN X4N_T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 267.045 68.05 267.445 69.05 ; 
        END 
    END X4N_T0 
    PIN X4N_T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 267.845 68.05 268.245 69.05 ; 
        END 
    END X4N_T1 
    PIN X4N_T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 268.645 68.05 269.045 69.05 ; 
        END 
    END X4N_T2 
    PIN X4N_T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 269.445 68.05 269.845 69.05 ; 
        END 
    END X4N_T3 
    PIN I2P_A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 141.42 36.045 142.42 36.545 ; 
        END 
    END I2P_A 
    PIN I2P_B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 134.285 68.05 134.685 69.05 ; 
        END 
    END I2P_B 
    PIN I2P_T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 135.085 68.05 135.485 69.05 ; 
        END 
    END I2P_T0 
    PIN I2P_T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 135.885 68.05 136.285 69.05 ; 
        END 
    END I2P_T1 
    PIN I2P_T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 136.685 68.05 137.085 69.05 ; 
        END 
    END I2P_T2 
    PIN I2P_T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 137.485 68.05 137.885 69.05 ; 
        END 
    END I2P_T3 
    PIN I2N_A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 346.09 36.045 347.09 36.545 ; 
        END 
    END I2N_A 
    PIN I2N_B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 338.955 68.05 339.355 69.05 ; 
        END 
    END I2N_B 
    PIN I2N_T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 339.755 68.05 340.155 69.05 ; 
        END 
    END I2N_T0 
    PIN I2N_T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 340.555 68.05 340.955 69.05 ; 
        END 
    END I2N_T1 
    PIN I2N_T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 341.355 68.05 341.755 69.05 ; 
        END 
    END I2N_T2 
    PIN I2N_T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 342.155 68.05 342.555 69.05 ; 
        END 
    END I2N_T3 
    OBS 
        LAYER li1 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 72.71 0 141.12 67.75 ; 
            RECT 145.42 10.98 201.67 67.75 ; 
            RECT 204.67 0 273.08 67.75 ; 
            RECT 277.38 0 345.79 67.75 ; 
        LAYER met1 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 72.71 0 141.12 67.75 ; 
            RECT 145.42 10.98 201.67 67.75 ; 
            RECT 204.67 0 273.08 67.75 ; 
            RECT 277.38 0 345.79 67.75 ; 
        LAYER met2 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 61.575 67.75 61.975 68.05 ; 
            RECT 62.375 67.75 62.775 68.05 ; 
            RECT 63.175 67.75 63.575 68.05 ; 
            RECT 63.975 67.75 64.375 68.05 ; 
            RECT 64.775 67.75 65.175 68.05 ; 
            RECT 65.575 67.75 65.975 69.05 ; 
            RECT 66.375 67.75 66.775 69.05 ; 
            RECT 72.71 0 141.12 67.75 ; 
            RECT 134.285 67.75 134.685 68.05 ; 
            RECT 135.085 67.75 135.485 68.05 ; 
            RECT 135.885 67.75 136.285 68.05 ; 
            RECT 136.685 67.75 137.085 68.05 ; 
            RECT 137.485 67.75 137.885 68.05 ; 
            RECT 138.285 67.75 138.685 69.05 ; 
            RECT 139.085 67.75 139.485 69.05 ; 
            RECT 145.42 10.98 201.67 67.75 ; 
            RECT 198.035 67.75 198.435 68.05 ; 
            RECT 198.835 67.75 199.235 68.05 ; 
            RECT 199.635 67.75 200.035 69.05 ; 
            RECT 204.67 0 273.08 67.75 ; 
            RECT 266.245 67.75 266.645 68.05 ; 
            RECT 267.045 67.75 267.445 68.05 ; 
            RECT 267.845 67.75 268.245 68.05 ; 
            RECT 268.645 67.75 269.045 68.05 ; 
            RECT 269.445 67.75 269.845 68.05 ; 
            RECT 270.245 67.75 270.645 69.05 ; 
            RECT 271.045 67.75 271.445 69.05 ; 
            RECT 277.38 0 345.79 67.75 ; 
            RECT 338.955 67.75 339.355 68.05 ; 
            RECT 339.755 67.75 340.155 68.05 ; 
            RECT 340.555 67.75 340.955 68.05 ; 
            RECT 341.355 67.75 341.755 68.05 ; 
            RECT 342.155 67.75 342.555 68.05 ; 
            RECT 342.955 67.75 343.355 69.05 ; 
            RECT 343.755 67.75 344.155 69.05 ; 
        LAYER met3 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 1 67.8 347.09 68.2 ; 
            RECT 1 68.6 347.09 69 ; 
            RECT 72.71 0 141.12 67.75 ; 
            RECT 145.42 10.98 201.67 67.75 ; 
            RECT 204.67 0 273.08 67.75 ; 
            RECT 277.38 0 345.79 67.75 ; 
        LAYER met4 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 1.535 67.75 2.035 69.05 ; 
            RECT 1.535 68.05 2.035 74.05 ; 
            RECT 68.41 36.045 68.71 36.545 ; 
            RECT 72.71 0 141.12 67.75 ; 
            RECT 74.245 67.75 74.745 69.05 ; 
            RECT 74.245 68.05 74.745 74.05 ; 
            RECT 141.12 36.045 141.42 36.545 ; 
            RECT 145.42 10.98 201.67 67.75 ; 
            RECT 146.955 67.75 147.455 69.05 ; 
            RECT 146.955 68.05 147.455 74.05 ; 
            RECT 152.085 67.75 152.585 69.05 ; 
            RECT 152.085 68.05 152.585 74.05 ; 
            RECT 204.67 0 273.08 67.75 ; 
            RECT 206.205 67.75 206.705 69.05 ; 
            RECT 206.205 68.05 206.705 74.05 ; 
            RECT 273.08 36.045 273.38 36.545 ; 
            RECT 277.38 0 345.79 67.75 ; 
            RECT 278.915 67.75 279.415 69.05 ; 
            RECT 278.915 68.05 279.415 74.05 ; 
            RECT 345.79 36.045 346.09 36.545 ; 
        LAYER met5 ;
            RECT 0 0 68.41 67.75 ; 
            RECT 72.71 0 141.12 67.75 ; 
            RECT 145.42 10.98 201.67 67.75 ; 
            RECT 204.67 0 273.08 67.75 ; 
            RECT 277.38 0 345.79 67.75 ; 
    END 
END kcap 
END LIBRARY 

