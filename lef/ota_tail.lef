# ota_tail abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_tail
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 48.31 BY 9.52 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 7.345 47.375 7.635 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 7.825 47.375 8.115 ; 
        END 
    END OUT 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.935 6.865 47.375 7.155 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 48.185 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 48.185 0.535 ; 
            RECT 0.125 0.535 0.535 8.985 ; 
            RECT 0.125 8.985 48.185 9.395 ; 
            RECT 1.17 6.465 45.95 6.635 ; 
            RECT 1.6 1.19 1.77 5.94 ; 
            RECT 1.6 8.315 2.255 8.485 ; 
            RECT 2.41 1.19 2.58 5.94 ; 
            RECT 3.22 1.19 3.39 5.94 ; 
            RECT 4.03 1.19 4.2 5.94 ; 
            RECT 4.84 1.19 5.01 5.94 ; 
            RECT 5.65 1.19 5.82 5.94 ; 
            RECT 6.46 1.19 6.63 5.94 ; 
            RECT 7.27 1.19 7.44 5.94 ; 
            RECT 8.08 1.19 8.25 5.94 ; 
            RECT 8.89 1.19 9.06 5.94 ; 
            RECT 9.7 1.19 9.87 5.94 ; 
            RECT 10.51 1.19 10.68 5.94 ; 
            RECT 11.32 1.19 11.49 5.94 ; 
            RECT 12.13 1.19 12.3 5.94 ; 
            RECT 12.94 1.19 13.11 5.94 ; 
            RECT 13.75 1.19 13.92 5.94 ; 
            RECT 14.56 1.19 14.73 5.94 ; 
            RECT 15.37 1.19 15.54 5.94 ; 
            RECT 16.18 1.19 16.35 5.94 ; 
            RECT 16.99 1.19 17.16 5.94 ; 
            RECT 17.8 1.19 17.97 5.94 ; 
            RECT 18.61 1.19 18.78 5.94 ; 
            RECT 19.42 1.19 19.59 5.94 ; 
            RECT 20.23 1.19 20.4 5.94 ; 
            RECT 21.04 1.19 21.21 5.94 ; 
            RECT 21.85 1.19 22.02 5.94 ; 
            RECT 22.66 1.19 22.83 5.94 ; 
            RECT 23.47 1.19 23.64 5.94 ; 
            RECT 24.28 1.19 24.45 5.94 ; 
            RECT 25.09 1.19 25.26 5.94 ; 
            RECT 25.9 1.19 26.07 5.94 ; 
            RECT 26.71 1.19 26.88 5.94 ; 
            RECT 27.52 1.19 27.69 5.94 ; 
            RECT 28.33 1.19 28.5 5.94 ; 
            RECT 29.14 1.19 29.31 5.94 ; 
            RECT 29.95 1.19 30.12 5.94 ; 
            RECT 30.76 1.19 30.93 5.94 ; 
            RECT 31.57 1.19 31.74 5.94 ; 
            RECT 32.38 1.19 32.55 5.94 ; 
            RECT 33.19 1.19 33.36 5.94 ; 
            RECT 34 1.19 34.17 5.94 ; 
            RECT 34.81 1.19 34.98 5.94 ; 
            RECT 35.62 1.19 35.79 5.94 ; 
            RECT 36.43 1.19 36.6 5.94 ; 
            RECT 37.24 1.19 37.41 5.94 ; 
            RECT 38.05 1.19 38.22 5.94 ; 
            RECT 38.86 1.19 39.03 5.94 ; 
            RECT 39.67 1.19 39.84 5.94 ; 
            RECT 40.48 1.19 40.65 5.94 ; 
            RECT 41.29 1.19 41.46 5.94 ; 
            RECT 42.1 1.19 42.27 5.94 ; 
            RECT 42.91 1.19 43.08 5.94 ; 
            RECT 43.72 1.19 43.89 5.94 ; 
            RECT 44.53 1.19 44.7 5.94 ; 
            RECT 45.34 1.19 45.51 5.94 ; 
            RECT 46.15 1.19 46.32 5.94 ; 
            RECT 46.475 8.315 47.13 8.485 ; 
            RECT 46.96 1.19 47.13 5.94 ; 
            RECT 47.775 0.535 48.185 8.985 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 8.985 ; 
            RECT 0.125 8.985 48.185 9.395 ; 
            RECT 1.11 6.405 1.4 7.49 ; 
            RECT 1.125 7.33 1.385 7.65 ; 
            RECT 1.555 6.85 1.815 7.17 ; 
            RECT 1.57 1.26 1.8 7.01 ; 
            RECT 1.57 6.865 1.8 8.545 ; 
            RECT 2.365 6.85 2.625 7.17 ; 
            RECT 2.38 1.26 2.61 7.01 ; 
            RECT 3.175 7.81 3.435 8.13 ; 
            RECT 3.19 1.26 3.42 7.97 ; 
            RECT 3.985 6.85 4.245 7.17 ; 
            RECT 4 1.26 4.23 7.01 ; 
            RECT 4.795 7.81 5.055 8.13 ; 
            RECT 4.81 1.26 5.04 7.97 ; 
            RECT 5.605 6.85 5.865 7.17 ; 
            RECT 5.62 1.26 5.85 7.01 ; 
            RECT 6.415 7.81 6.675 8.13 ; 
            RECT 6.43 1.26 6.66 7.97 ; 
            RECT 7.225 6.85 7.485 7.17 ; 
            RECT 7.24 1.26 7.47 7.01 ; 
            RECT 8.035 7.81 8.295 8.13 ; 
            RECT 8.05 1.26 8.28 7.97 ; 
            RECT 8.845 6.85 9.105 7.17 ; 
            RECT 8.86 1.26 9.09 7.01 ; 
            RECT 9.655 7.81 9.915 8.13 ; 
            RECT 9.67 1.26 9.9 7.97 ; 
            RECT 10.465 6.85 10.725 7.17 ; 
            RECT 10.48 1.26 10.71 7.01 ; 
            RECT 11.275 7.81 11.535 8.13 ; 
            RECT 11.29 1.26 11.52 7.97 ; 
            RECT 12.085 6.85 12.345 7.17 ; 
            RECT 12.1 1.26 12.33 7.01 ; 
            RECT 12.895 7.81 13.155 8.13 ; 
            RECT 12.91 1.26 13.14 7.97 ; 
            RECT 13.705 6.85 13.965 7.17 ; 
            RECT 13.72 1.26 13.95 7.01 ; 
            RECT 14.515 7.81 14.775 8.13 ; 
            RECT 14.53 1.26 14.76 7.97 ; 
            RECT 15.325 6.85 15.585 7.17 ; 
            RECT 15.34 1.26 15.57 7.01 ; 
            RECT 16.135 7.81 16.395 8.13 ; 
            RECT 16.15 1.26 16.38 7.97 ; 
            RECT 16.945 6.85 17.205 7.17 ; 
            RECT 16.96 1.26 17.19 7.01 ; 
            RECT 17.755 7.81 18.015 8.13 ; 
            RECT 17.77 1.26 18 7.97 ; 
            RECT 18.565 6.85 18.825 7.17 ; 
            RECT 18.58 1.26 18.81 7.01 ; 
            RECT 19.375 7.81 19.635 8.13 ; 
            RECT 19.39 1.26 19.62 7.97 ; 
            RECT 20.185 6.85 20.445 7.17 ; 
            RECT 20.2 1.26 20.43 7.01 ; 
            RECT 20.995 7.81 21.255 8.13 ; 
            RECT 21.01 1.26 21.24 7.97 ; 
            RECT 21.805 6.85 22.065 7.17 ; 
            RECT 21.82 1.26 22.05 7.01 ; 
            RECT 22.615 7.81 22.875 8.13 ; 
            RECT 22.63 1.26 22.86 7.97 ; 
            RECT 23.425 6.85 23.685 7.17 ; 
            RECT 23.44 1.26 23.67 7.01 ; 
            RECT 24.235 7.33 24.495 7.65 ; 
            RECT 24.25 1.26 24.48 7.49 ; 
            RECT 25.045 6.85 25.305 7.17 ; 
            RECT 25.06 1.26 25.29 7.01 ; 
            RECT 25.855 7.81 26.115 8.13 ; 
            RECT 25.87 1.26 26.1 7.97 ; 
            RECT 26.665 6.85 26.925 7.17 ; 
            RECT 26.68 1.26 26.91 7.01 ; 
            RECT 27.475 7.81 27.735 8.13 ; 
            RECT 27.49 1.26 27.72 7.97 ; 
            RECT 28.285 6.85 28.545 7.17 ; 
            RECT 28.3 1.26 28.53 7.01 ; 
            RECT 29.095 7.81 29.355 8.13 ; 
            RECT 29.11 1.26 29.34 7.97 ; 
            RECT 29.905 6.85 30.165 7.17 ; 
            RECT 29.92 1.26 30.15 7.01 ; 
            RECT 30.715 7.81 30.975 8.13 ; 
            RECT 30.73 1.26 30.96 7.97 ; 
            RECT 31.525 6.85 31.785 7.17 ; 
            RECT 31.54 1.26 31.77 7.01 ; 
            RECT 32.335 7.81 32.595 8.13 ; 
            RECT 32.35 1.26 32.58 7.97 ; 
            RECT 33.145 6.85 33.405 7.17 ; 
            RECT 33.16 1.26 33.39 7.01 ; 
            RECT 33.955 7.81 34.215 8.13 ; 
            RECT 33.97 1.26 34.2 7.97 ; 
            RECT 34.765 6.85 35.025 7.17 ; 
            RECT 34.78 1.26 35.01 7.01 ; 
            RECT 35.575 7.81 35.835 8.13 ; 
            RECT 35.59 1.26 35.82 7.97 ; 
            RECT 36.385 6.85 36.645 7.17 ; 
            RECT 36.4 1.26 36.63 7.01 ; 
            RECT 37.195 7.81 37.455 8.13 ; 
            RECT 37.21 1.26 37.44 7.97 ; 
            RECT 38.005 6.85 38.265 7.17 ; 
            RECT 38.02 1.26 38.25 7.01 ; 
            RECT 38.815 7.81 39.075 8.13 ; 
            RECT 38.83 1.26 39.06 7.97 ; 
            RECT 39.625 6.85 39.885 7.17 ; 
            RECT 39.64 1.26 39.87 7.01 ; 
            RECT 40.435 7.81 40.695 8.13 ; 
            RECT 40.45 1.26 40.68 7.97 ; 
            RECT 41.245 6.85 41.505 7.17 ; 
            RECT 41.26 1.26 41.49 7.01 ; 
            RECT 42.055 7.81 42.315 8.13 ; 
            RECT 42.07 1.26 42.3 7.97 ; 
            RECT 42.865 6.85 43.125 7.17 ; 
            RECT 42.88 1.26 43.11 7.01 ; 
            RECT 43.675 7.81 43.935 8.13 ; 
            RECT 43.69 1.26 43.92 7.97 ; 
            RECT 44.485 6.85 44.745 7.17 ; 
            RECT 44.5 1.26 44.73 7.01 ; 
            RECT 45.295 7.81 45.555 8.13 ; 
            RECT 45.31 1.26 45.54 7.97 ; 
            RECT 46.105 6.85 46.365 7.17 ; 
            RECT 46.12 1.26 46.35 7.01 ; 
            RECT 46.915 6.85 47.175 7.17 ; 
            RECT 46.93 1.26 47.16 7.01 ; 
            RECT 46.93 6.865 47.16 8.545 ; 
            RECT 47.775 0.535 48.185 8.985 ; 
    END 
END ota_tail 
END LIBRARY 

