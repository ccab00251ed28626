# ota abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 50.31 BY 43.365 ;
    PIN INP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 10.62 1 10.92 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 49.31 10.62 50.31 10.92 ; 
        END 
    END INN 
    PIN OUTP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 49.31 27.05 50.31 27.35 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0 27.05 1 27.35 ; 
        END 
    END OUTN 
    PIN CMFB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 27.05 1 27.35 ; 
        END 
    END CMFB 
    PIN ITAIL 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 7.81 1 8.1 ; 
        END 
    END ITAIL 
    PIN VCASN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 26.25 1 26.55 ; 
        END 
    END VCASN 
    PIN VCASP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 49.31 27.85 50.31 28.15 ; 
        END 
    END VCASP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0 42.365 50.31 43.365 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 0 50.31 1 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.125 0.59 49.185 1 ; 
            RECT 1.125 1 1.535 9.45 ; 
            RECT 1.125 9.45 49.185 9.86 ; 
            RECT 2.17 6.93 46.95 7.1 ; 
            RECT 2.6 1.655 2.77 6.405 ; 
            RECT 2.6 8.78 3.255 8.95 ; 
            RECT 3.41 1.655 3.58 6.405 ; 
            RECT 3.855 29.985 14.655 30.395 ; 
            RECT 3.855 30.395 4.265 42.365 ; 
            RECT 3.855 42.365 14.655 42.775 ; 
            RECT 4.22 1.655 4.39 6.405 ; 
            RECT 4.9 40.325 12.52 40.495 ; 
            RECT 5.03 1.655 5.2 6.405 ; 
            RECT 5.33 31.01 5.5 39.84 ; 
            RECT 5.33 41.695 5.985 41.865 ; 
            RECT 5.84 1.655 6.01 6.405 ; 
            RECT 6.14 31.01 6.31 39.84 ; 
            RECT 6.65 1.655 6.82 6.405 ; 
            RECT 6.95 31.01 7.12 39.84 ; 
            RECT 7.205 11.68 14.765 12.09 ; 
            RECT 7.205 12.09 7.615 24.06 ; 
            RECT 7.205 24.06 14.765 24.47 ; 
            RECT 7.46 1.655 7.63 6.405 ; 
            RECT 7.76 31.01 7.93 39.84 ; 
            RECT 8.25 22.02 12.55 22.19 ; 
            RECT 8.27 1.655 8.44 6.405 ; 
            RECT 8.57 31.01 8.74 39.84 ; 
            RECT 8.68 12.705 8.85 21.535 ; 
            RECT 8.68 23.39 9.335 23.56 ; 
            RECT 9.08 1.655 9.25 6.405 ; 
            RECT 9.38 31.01 9.55 39.84 ; 
            RECT 9.49 12.705 9.66 21.535 ; 
            RECT 9.89 1.655 10.06 6.405 ; 
            RECT 10.19 31.01 10.36 39.84 ; 
            RECT 10.3 12.705 10.47 21.535 ; 
            RECT 10.7 1.655 10.87 6.405 ; 
            RECT 11 31.01 11.17 39.84 ; 
            RECT 11.11 12.705 11.28 21.535 ; 
            RECT 11.51 1.655 11.68 6.405 ; 
            RECT 11.81 31.01 11.98 39.84 ; 
            RECT 11.92 12.705 12.09 21.535 ; 
            RECT 12.32 1.655 12.49 6.405 ; 
            RECT 12.62 31.01 12.79 39.84 ; 
            RECT 12.73 12.705 12.9 21.535 ; 
            RECT 12.945 41.695 13.6 41.865 ; 
            RECT 13.055 23.39 13.71 23.56 ; 
            RECT 13.13 1.655 13.3 6.405 ; 
            RECT 13.43 31.01 13.6 39.84 ; 
            RECT 13.54 12.705 13.71 21.535 ; 
            RECT 13.94 1.655 14.11 6.405 ; 
            RECT 14.245 30.395 14.655 42.365 ; 
            RECT 14.355 12.09 14.765 24.06 ; 
            RECT 14.75 1.655 14.92 6.405 ; 
            RECT 15.56 1.655 15.73 6.405 ; 
            RECT 16.37 1.655 16.54 6.405 ; 
            RECT 16.515 11.68 34.04 12.09 ; 
            RECT 16.515 12.09 16.925 25.08 ; 
            RECT 16.515 25.08 34.04 25.49 ; 
            RECT 16.515 28.965 34.04 29.375 ; 
            RECT 16.515 29.375 16.925 42.365 ; 
            RECT 16.515 42.365 34.04 42.775 ; 
            RECT 17.18 1.655 17.35 6.405 ; 
            RECT 17.56 22.56 31.65 22.73 ; 
            RECT 17.56 39.845 31.65 40.015 ; 
            RECT 17.99 1.655 18.16 6.405 ; 
            RECT 17.99 13.245 18.16 22.075 ; 
            RECT 17.99 24.41 18.645 24.58 ; 
            RECT 17.99 30.53 18.16 39.36 ; 
            RECT 17.99 41.695 18.645 41.865 ; 
            RECT 18.8 1.655 18.97 6.405 ; 
            RECT 18.8 13.245 18.97 22.075 ; 
            RECT 18.8 30.53 18.97 39.36 ; 
            RECT 19.61 1.655 19.78 6.405 ; 
            RECT 19.61 13.245 19.78 22.075 ; 
            RECT 19.61 30.53 19.78 39.36 ; 
            RECT 20.42 1.655 20.59 6.405 ; 
            RECT 20.42 13.245 20.59 22.075 ; 
            RECT 20.42 30.53 20.59 39.36 ; 
            RECT 20.78 12.59 33.17 12.76 ; 
            RECT 20.78 29.875 33.17 30.045 ; 
            RECT 21.23 1.655 21.4 6.405 ; 
            RECT 21.23 13.245 21.4 22.075 ; 
            RECT 21.23 30.53 21.4 39.36 ; 
            RECT 22.04 1.655 22.21 6.405 ; 
            RECT 22.04 13.245 22.21 22.075 ; 
            RECT 22.04 30.53 22.21 39.36 ; 
            RECT 22.85 1.655 23.02 6.405 ; 
            RECT 22.85 13.245 23.02 22.075 ; 
            RECT 22.85 30.53 23.02 39.36 ; 
            RECT 23.66 1.655 23.83 6.405 ; 
            RECT 23.66 13.245 23.83 22.075 ; 
            RECT 23.66 30.53 23.83 39.36 ; 
            RECT 24.47 1.655 24.64 6.405 ; 
            RECT 24.47 13.245 24.64 22.075 ; 
            RECT 24.47 30.53 24.64 39.36 ; 
            RECT 25.28 1.655 25.45 6.405 ; 
            RECT 25.28 13.245 25.45 22.075 ; 
            RECT 25.28 30.53 25.45 39.36 ; 
            RECT 26.09 1.655 26.26 6.405 ; 
            RECT 26.09 13.245 26.26 22.075 ; 
            RECT 26.09 30.53 26.26 39.36 ; 
            RECT 26.9 1.655 27.07 6.405 ; 
            RECT 26.9 13.245 27.07 22.075 ; 
            RECT 26.9 30.53 27.07 39.36 ; 
            RECT 27.71 1.655 27.88 6.405 ; 
            RECT 27.71 13.245 27.88 22.075 ; 
            RECT 27.71 30.53 27.88 39.36 ; 
            RECT 28.52 1.655 28.69 6.405 ; 
            RECT 28.52 13.245 28.69 22.075 ; 
            RECT 28.52 30.53 28.69 39.36 ; 
            RECT 29.33 1.655 29.5 6.405 ; 
            RECT 29.33 13.245 29.5 22.075 ; 
            RECT 29.33 30.53 29.5 39.36 ; 
            RECT 30.14 1.655 30.31 6.405 ; 
            RECT 30.14 13.245 30.31 22.075 ; 
            RECT 30.14 30.53 30.31 39.36 ; 
            RECT 30.95 1.655 31.12 6.405 ; 
            RECT 30.95 13.245 31.12 22.075 ; 
            RECT 30.95 30.53 31.12 39.36 ; 
            RECT 31.76 1.655 31.93 6.405 ; 
            RECT 31.76 13.245 31.93 22.075 ; 
            RECT 31.76 30.53 31.93 39.36 ; 
            RECT 32.085 24.41 32.74 24.58 ; 
            RECT 32.085 41.695 32.74 41.865 ; 
            RECT 32.57 1.655 32.74 6.405 ; 
            RECT 32.57 13.245 32.74 22.075 ; 
            RECT 32.57 30.53 32.74 39.36 ; 
            RECT 33.38 1.655 33.55 6.405 ; 
            RECT 33.63 12.09 34.04 25.08 ; 
            RECT 33.63 29.375 34.04 42.365 ; 
            RECT 34.19 1.655 34.36 6.405 ; 
            RECT 35 1.655 35.17 6.405 ; 
            RECT 35.81 1.655 35.98 6.405 ; 
            RECT 35.965 11.68 43.525 12.09 ; 
            RECT 35.965 12.09 36.375 24.06 ; 
            RECT 35.965 24.06 43.525 24.47 ; 
            RECT 36.075 29.985 46.875 30.395 ; 
            RECT 36.075 30.395 36.485 42.365 ; 
            RECT 36.075 42.365 46.875 42.775 ; 
            RECT 36.62 1.655 36.79 6.405 ; 
            RECT 37.02 12.705 37.19 21.535 ; 
            RECT 37.02 23.39 37.675 23.56 ; 
            RECT 37.13 31.01 37.3 39.84 ; 
            RECT 37.13 41.695 37.785 41.865 ; 
            RECT 37.43 1.655 37.6 6.405 ; 
            RECT 37.83 12.705 38 21.535 ; 
            RECT 37.94 31.01 38.11 39.84 ; 
            RECT 38.18 22.02 42.48 22.19 ; 
            RECT 38.21 40.325 45.83 40.495 ; 
            RECT 38.24 1.655 38.41 6.405 ; 
            RECT 38.64 12.705 38.81 21.535 ; 
            RECT 38.75 31.01 38.92 39.84 ; 
            RECT 39.05 1.655 39.22 6.405 ; 
            RECT 39.45 12.705 39.62 21.535 ; 
            RECT 39.56 31.01 39.73 39.84 ; 
            RECT 39.86 1.655 40.03 6.405 ; 
            RECT 40.26 12.705 40.43 21.535 ; 
            RECT 40.37 31.01 40.54 39.84 ; 
            RECT 40.67 1.655 40.84 6.405 ; 
            RECT 41.07 12.705 41.24 21.535 ; 
            RECT 41.18 31.01 41.35 39.84 ; 
            RECT 41.395 23.39 42.05 23.56 ; 
            RECT 41.48 1.655 41.65 6.405 ; 
            RECT 41.88 12.705 42.05 21.535 ; 
            RECT 41.99 31.01 42.16 39.84 ; 
            RECT 42.29 1.655 42.46 6.405 ; 
            RECT 42.8 31.01 42.97 39.84 ; 
            RECT 43.1 1.655 43.27 6.405 ; 
            RECT 43.115 12.09 43.525 24.06 ; 
            RECT 43.61 31.01 43.78 39.84 ; 
            RECT 43.91 1.655 44.08 6.405 ; 
            RECT 44.42 31.01 44.59 39.84 ; 
            RECT 44.72 1.655 44.89 6.405 ; 
            RECT 44.745 41.695 45.4 41.865 ; 
            RECT 45.23 31.01 45.4 39.84 ; 
            RECT 45.53 1.655 45.7 6.405 ; 
            RECT 46.34 1.655 46.51 6.405 ; 
            RECT 46.465 30.395 46.875 42.365 ; 
            RECT 47.15 1.655 47.32 6.405 ; 
            RECT 47.475 8.78 48.13 8.95 ; 
            RECT 47.96 1.655 48.13 6.405 ; 
            RECT 48.775 1 49.185 9.45 ; 
        LAYER met1 ;
            RECT 1.125 0.59 49.185 1 ; 
            RECT 1.125 1 1.535 9.45 ; 
            RECT 1.125 9.45 49.185 9.86 ; 
            RECT 2.11 6.87 2.4 7.955 ; 
            RECT 2.125 7.795 2.385 8.115 ; 
            RECT 2.555 7.315 2.815 7.635 ; 
            RECT 2.57 1.725 2.8 7.475 ; 
            RECT 2.57 7.33 2.8 9.01 ; 
            RECT 3.365 7.315 3.625 7.635 ; 
            RECT 3.38 1.725 3.61 7.475 ; 
            RECT 3.855 29.985 14.655 30.395 ; 
            RECT 3.855 30.395 4.265 42.365 ; 
            RECT 3.855 42.365 14.655 42.775 ; 
            RECT 4.175 8.275 4.435 8.595 ; 
            RECT 4.19 1.725 4.42 8.435 ; 
            RECT 4.84 40.265 5.13 40.555 ; 
            RECT 4.855 40.2 5.115 40.52 ; 
            RECT 4.985 7.315 5.245 7.635 ; 
            RECT 5 1.725 5.23 7.475 ; 
            RECT 5.285 40.71 5.545 41.03 ; 
            RECT 5.3 30.96 5.53 40.87 ; 
            RECT 5.3 40.725 5.53 41.925 ; 
            RECT 5.795 8.275 6.055 8.595 ; 
            RECT 5.81 1.725 6.04 8.435 ; 
            RECT 6.095 40.71 6.355 41.03 ; 
            RECT 6.11 30.96 6.34 40.87 ; 
            RECT 6.605 7.315 6.865 7.635 ; 
            RECT 6.62 1.725 6.85 7.475 ; 
            RECT 6.905 41.19 7.165 41.51 ; 
            RECT 6.92 30.96 7.15 41.35 ; 
            RECT 7.205 9.45 43.525 12.09 ; 
            RECT 7.205 12.09 7.615 24.06 ; 
            RECT 7.205 24.06 14.765 24.47 ; 
            RECT 7.415 8.275 7.675 8.595 ; 
            RECT 7.43 1.725 7.66 8.435 ; 
            RECT 7.715 40.71 7.975 41.03 ; 
            RECT 7.73 30.96 7.96 40.87 ; 
            RECT 8.19 21.96 8.48 22.25 ; 
            RECT 8.205 21.895 8.465 22.215 ; 
            RECT 8.225 7.315 8.485 7.635 ; 
            RECT 8.24 1.725 8.47 7.475 ; 
            RECT 8.525 41.19 8.785 41.51 ; 
            RECT 8.54 30.96 8.77 41.35 ; 
            RECT 8.635 22.405 8.895 22.725 ; 
            RECT 8.65 12.655 8.88 22.565 ; 
            RECT 8.65 22.42 8.88 23.62 ; 
            RECT 9.035 8.275 9.295 8.595 ; 
            RECT 9.05 1.725 9.28 8.435 ; 
            RECT 9.335 40.71 9.595 41.03 ; 
            RECT 9.35 30.96 9.58 40.87 ; 
            RECT 9.445 22.405 9.705 22.725 ; 
            RECT 9.46 12.655 9.69 22.565 ; 
            RECT 9.845 7.315 10.105 7.635 ; 
            RECT 9.86 1.725 10.09 7.475 ; 
            RECT 10.145 41.19 10.405 41.51 ; 
            RECT 10.16 30.96 10.39 41.35 ; 
            RECT 10.255 22.885 10.515 23.205 ; 
            RECT 10.27 12.655 10.5 23.045 ; 
            RECT 10.655 8.275 10.915 8.595 ; 
            RECT 10.67 1.725 10.9 8.435 ; 
            RECT 10.955 40.71 11.215 41.03 ; 
            RECT 10.97 30.96 11.2 40.87 ; 
            RECT 11.065 22.405 11.325 22.725 ; 
            RECT 11.08 12.655 11.31 22.565 ; 
            RECT 11.465 7.315 11.725 7.635 ; 
            RECT 11.48 1.725 11.71 7.475 ; 
            RECT 11.765 41.19 12.025 41.51 ; 
            RECT 11.78 30.96 12.01 41.35 ; 
            RECT 11.875 22.885 12.135 23.205 ; 
            RECT 11.89 12.655 12.12 23.045 ; 
            RECT 12.275 8.275 12.535 8.595 ; 
            RECT 12.29 1.725 12.52 8.435 ; 
            RECT 12.575 40.71 12.835 41.03 ; 
            RECT 12.59 30.96 12.82 40.87 ; 
            RECT 12.685 22.405 12.945 22.725 ; 
            RECT 12.7 12.655 12.93 22.565 ; 
            RECT 13.085 7.315 13.345 7.635 ; 
            RECT 13.1 1.725 13.33 7.475 ; 
            RECT 13.385 40.71 13.645 41.03 ; 
            RECT 13.4 30.96 13.63 40.87 ; 
            RECT 13.4 40.725 13.63 41.925 ; 
            RECT 13.495 22.405 13.755 22.725 ; 
            RECT 13.51 12.655 13.74 22.565 ; 
            RECT 13.51 22.42 13.74 23.62 ; 
            RECT 13.895 8.275 14.155 8.595 ; 
            RECT 13.91 1.725 14.14 8.435 ; 
            RECT 14.245 30.395 14.655 42.365 ; 
            RECT 14.355 12.09 14.765 24.06 ; 
            RECT 14.705 7.315 14.965 7.635 ; 
            RECT 14.72 1.725 14.95 7.475 ; 
            RECT 15.515 8.275 15.775 8.595 ; 
            RECT 15.53 1.725 15.76 8.435 ; 
            RECT 16.325 7.315 16.585 7.635 ; 
            RECT 16.34 1.725 16.57 7.475 ; 
            RECT 16.515 12.09 16.925 25.08 ; 
            RECT 16.515 25.08 34.04 25.49 ; 
            RECT 16.515 28.965 34.04 29.375 ; 
            RECT 16.515 29.375 16.925 42.365 ; 
            RECT 16.515 42.365 34.04 42.775 ; 
            RECT 17.135 8.275 17.395 8.595 ; 
            RECT 17.15 1.725 17.38 8.435 ; 
            RECT 17.5 22.5 17.79 22.79 ; 
            RECT 17.5 39.785 17.79 40.075 ; 
            RECT 17.515 22.435 17.775 22.755 ; 
            RECT 17.515 39.72 17.775 40.04 ; 
            RECT 17.945 7.315 18.205 7.635 ; 
            RECT 17.945 22.945 18.205 23.265 ; 
            RECT 17.945 40.23 18.205 40.55 ; 
            RECT 17.96 1.725 18.19 7.475 ; 
            RECT 17.96 13.195 18.19 23.105 ; 
            RECT 17.96 22.96 18.19 24.64 ; 
            RECT 17.96 30.48 18.19 40.39 ; 
            RECT 17.96 40.245 18.19 41.925 ; 
            RECT 18.755 8.275 19.015 8.595 ; 
            RECT 18.755 22.945 19.015 23.265 ; 
            RECT 18.755 40.23 19.015 40.55 ; 
            RECT 18.77 1.725 19 8.435 ; 
            RECT 18.77 13.195 19 23.105 ; 
            RECT 18.77 30.48 19 40.39 ; 
            RECT 19.565 7.315 19.825 7.635 ; 
            RECT 19.565 23.425 19.825 23.745 ; 
            RECT 19.565 40.71 19.825 41.03 ; 
            RECT 19.58 1.725 19.81 7.475 ; 
            RECT 19.58 13.195 19.81 23.585 ; 
            RECT 19.58 30.48 19.81 40.87 ; 
            RECT 20.375 8.275 20.635 8.595 ; 
            RECT 20.375 22.945 20.635 23.265 ; 
            RECT 20.375 40.23 20.635 40.55 ; 
            RECT 20.39 1.725 20.62 8.435 ; 
            RECT 20.39 13.195 20.62 23.105 ; 
            RECT 20.39 30.48 20.62 40.39 ; 
            RECT 21.185 7.315 21.445 7.635 ; 
            RECT 21.185 23.905 21.445 24.225 ; 
            RECT 21.185 41.19 21.445 41.51 ; 
            RECT 21.2 1.725 21.43 7.475 ; 
            RECT 21.2 13.195 21.43 24.065 ; 
            RECT 21.2 30.48 21.43 41.35 ; 
            RECT 21.995 8.275 22.255 8.595 ; 
            RECT 21.995 22.945 22.255 23.265 ; 
            RECT 21.995 40.23 22.255 40.55 ; 
            RECT 22.01 1.725 22.24 8.435 ; 
            RECT 22.01 13.195 22.24 23.105 ; 
            RECT 22.01 30.48 22.24 40.39 ; 
            RECT 22.805 7.315 23.065 7.635 ; 
            RECT 22.805 23.905 23.065 24.225 ; 
            RECT 22.805 41.19 23.065 41.51 ; 
            RECT 22.82 1.725 23.05 7.475 ; 
            RECT 22.82 13.195 23.05 24.065 ; 
            RECT 22.82 30.48 23.05 41.35 ; 
            RECT 23.615 8.275 23.875 8.595 ; 
            RECT 23.615 22.945 23.875 23.265 ; 
            RECT 23.615 40.23 23.875 40.55 ; 
            RECT 23.63 1.725 23.86 8.435 ; 
            RECT 23.63 13.195 23.86 23.105 ; 
            RECT 23.63 30.48 23.86 40.39 ; 
            RECT 24.425 7.315 24.685 7.635 ; 
            RECT 24.425 23.425 24.685 23.745 ; 
            RECT 24.425 40.71 24.685 41.03 ; 
            RECT 24.44 1.725 24.67 7.475 ; 
            RECT 24.44 13.195 24.67 23.585 ; 
            RECT 24.44 30.48 24.67 40.87 ; 
            RECT 25.235 7.795 25.495 8.115 ; 
            RECT 25.235 22.945 25.495 23.265 ; 
            RECT 25.235 40.23 25.495 40.55 ; 
            RECT 25.25 1.725 25.48 7.955 ; 
            RECT 25.25 13.195 25.48 23.105 ; 
            RECT 25.25 30.48 25.48 40.39 ; 
            RECT 26.045 7.315 26.305 7.635 ; 
            RECT 26.045 23.425 26.305 23.745 ; 
            RECT 26.045 40.71 26.305 41.03 ; 
            RECT 26.06 1.725 26.29 7.475 ; 
            RECT 26.06 13.195 26.29 23.585 ; 
            RECT 26.06 30.48 26.29 40.87 ; 
            RECT 26.855 8.275 27.115 8.595 ; 
            RECT 26.855 22.945 27.115 23.265 ; 
            RECT 26.855 40.23 27.115 40.55 ; 
            RECT 26.87 1.725 27.1 8.435 ; 
            RECT 26.87 13.195 27.1 23.105 ; 
            RECT 26.87 30.48 27.1 40.39 ; 
            RECT 27.665 7.315 27.925 7.635 ; 
            RECT 27.665 23.905 27.925 24.225 ; 
            RECT 27.665 41.19 27.925 41.51 ; 
            RECT 27.68 1.725 27.91 7.475 ; 
            RECT 27.68 13.195 27.91 24.065 ; 
            RECT 27.68 30.48 27.91 41.35 ; 
            RECT 28.475 8.275 28.735 8.595 ; 
            RECT 28.475 22.945 28.735 23.265 ; 
            RECT 28.475 40.23 28.735 40.55 ; 
            RECT 28.49 1.725 28.72 8.435 ; 
            RECT 28.49 13.195 28.72 23.105 ; 
            RECT 28.49 30.48 28.72 40.39 ; 
            RECT 29.285 7.315 29.545 7.635 ; 
            RECT 29.285 23.905 29.545 24.225 ; 
            RECT 29.285 41.19 29.545 41.51 ; 
            RECT 29.3 1.725 29.53 7.475 ; 
            RECT 29.3 13.195 29.53 24.065 ; 
            RECT 29.3 30.48 29.53 41.35 ; 
            RECT 30.095 8.275 30.355 8.595 ; 
            RECT 30.095 22.945 30.355 23.265 ; 
            RECT 30.095 40.23 30.355 40.55 ; 
            RECT 30.11 1.725 30.34 8.435 ; 
            RECT 30.11 13.195 30.34 23.105 ; 
            RECT 30.11 30.48 30.34 40.39 ; 
            RECT 30.905 7.315 31.165 7.635 ; 
            RECT 30.905 23.425 31.165 23.745 ; 
            RECT 30.905 40.71 31.165 41.03 ; 
            RECT 30.92 1.725 31.15 7.475 ; 
            RECT 30.92 13.195 31.15 23.585 ; 
            RECT 30.92 30.48 31.15 40.87 ; 
            RECT 31.715 8.275 31.975 8.595 ; 
            RECT 31.715 22.945 31.975 23.265 ; 
            RECT 31.715 40.23 31.975 40.55 ; 
            RECT 31.73 1.725 31.96 8.435 ; 
            RECT 31.73 13.195 31.96 23.105 ; 
            RECT 31.73 30.48 31.96 40.39 ; 
            RECT 32.525 7.315 32.785 7.635 ; 
            RECT 32.525 22.945 32.785 23.265 ; 
            RECT 32.525 40.23 32.785 40.55 ; 
            RECT 32.54 1.725 32.77 7.475 ; 
            RECT 32.54 13.195 32.77 23.105 ; 
            RECT 32.54 22.96 32.77 24.64 ; 
            RECT 32.54 30.48 32.77 40.39 ; 
            RECT 32.54 40.245 32.77 41.925 ; 
            RECT 32.94 12.53 33.23 12.82 ; 
            RECT 32.94 29.815 33.23 30.105 ; 
            RECT 32.955 12.465 33.215 12.785 ; 
            RECT 32.955 29.75 33.215 30.07 ; 
            RECT 33.335 8.275 33.595 8.595 ; 
            RECT 33.35 1.725 33.58 8.435 ; 
            RECT 33.63 12.09 34.04 25.08 ; 
            RECT 33.63 29.375 34.04 42.365 ; 
            RECT 34.145 7.315 34.405 7.635 ; 
            RECT 34.16 1.725 34.39 7.475 ; 
            RECT 34.955 8.275 35.215 8.595 ; 
            RECT 34.97 1.725 35.2 8.435 ; 
            RECT 35.765 7.315 36.025 7.635 ; 
            RECT 35.78 1.725 36.01 7.475 ; 
            RECT 35.965 12.09 36.375 24.06 ; 
            RECT 35.965 24.06 43.525 24.47 ; 
            RECT 36.075 29.985 46.875 30.395 ; 
            RECT 36.075 30.395 36.485 42.365 ; 
            RECT 36.075 42.365 46.875 42.775 ; 
            RECT 36.575 8.275 36.835 8.595 ; 
            RECT 36.59 1.725 36.82 8.435 ; 
            RECT 36.975 22.405 37.235 22.725 ; 
            RECT 36.99 12.655 37.22 22.565 ; 
            RECT 36.99 22.42 37.22 23.62 ; 
            RECT 37.085 40.71 37.345 41.03 ; 
            RECT 37.1 30.96 37.33 40.87 ; 
            RECT 37.1 40.725 37.33 41.925 ; 
            RECT 37.385 7.315 37.645 7.635 ; 
            RECT 37.4 1.725 37.63 7.475 ; 
            RECT 37.785 22.405 38.045 22.725 ; 
            RECT 37.8 12.655 38.03 22.565 ; 
            RECT 37.895 40.71 38.155 41.03 ; 
            RECT 37.91 30.96 38.14 40.87 ; 
            RECT 38.195 8.275 38.455 8.595 ; 
            RECT 38.21 1.725 38.44 8.435 ; 
            RECT 38.595 22.885 38.855 23.205 ; 
            RECT 38.61 12.655 38.84 23.045 ; 
            RECT 38.705 41.19 38.965 41.51 ; 
            RECT 38.72 30.96 38.95 41.35 ; 
            RECT 39.005 7.315 39.265 7.635 ; 
            RECT 39.02 1.725 39.25 7.475 ; 
            RECT 39.405 22.405 39.665 22.725 ; 
            RECT 39.42 12.655 39.65 22.565 ; 
            RECT 39.515 40.71 39.775 41.03 ; 
            RECT 39.53 30.96 39.76 40.87 ; 
            RECT 39.815 8.275 40.075 8.595 ; 
            RECT 39.83 1.725 40.06 8.435 ; 
            RECT 40.215 22.885 40.475 23.205 ; 
            RECT 40.23 12.655 40.46 23.045 ; 
            RECT 40.325 41.19 40.585 41.51 ; 
            RECT 40.34 30.96 40.57 41.35 ; 
            RECT 40.625 7.315 40.885 7.635 ; 
            RECT 40.64 1.725 40.87 7.475 ; 
            RECT 41.025 22.405 41.285 22.725 ; 
            RECT 41.04 12.655 41.27 22.565 ; 
            RECT 41.135 40.71 41.395 41.03 ; 
            RECT 41.15 30.96 41.38 40.87 ; 
            RECT 41.435 8.275 41.695 8.595 ; 
            RECT 41.45 1.725 41.68 8.435 ; 
            RECT 41.835 22.405 42.095 22.725 ; 
            RECT 41.85 12.655 42.08 22.565 ; 
            RECT 41.85 22.42 42.08 23.62 ; 
            RECT 41.945 41.19 42.205 41.51 ; 
            RECT 41.96 30.96 42.19 41.35 ; 
            RECT 42.245 7.315 42.505 7.635 ; 
            RECT 42.25 21.96 42.54 22.25 ; 
            RECT 42.26 1.725 42.49 7.475 ; 
            RECT 42.265 21.895 42.525 22.215 ; 
            RECT 42.755 40.71 43.015 41.03 ; 
            RECT 42.77 30.96 43 40.87 ; 
            RECT 43.055 8.275 43.315 8.595 ; 
            RECT 43.07 1.725 43.3 8.435 ; 
            RECT 43.115 12.09 43.525 24.06 ; 
            RECT 43.565 41.19 43.825 41.51 ; 
            RECT 43.58 30.96 43.81 41.35 ; 
            RECT 43.865 7.315 44.125 7.635 ; 
            RECT 43.88 1.725 44.11 7.475 ; 
            RECT 44.375 40.71 44.635 41.03 ; 
            RECT 44.39 30.96 44.62 40.87 ; 
            RECT 44.675 8.275 44.935 8.595 ; 
            RECT 44.69 1.725 44.92 8.435 ; 
            RECT 45.185 40.71 45.445 41.03 ; 
            RECT 45.2 30.96 45.43 40.87 ; 
            RECT 45.2 40.725 45.43 41.925 ; 
            RECT 45.485 7.315 45.745 7.635 ; 
            RECT 45.5 1.725 45.73 7.475 ; 
            RECT 45.6 40.265 45.89 40.555 ; 
            RECT 45.615 40.2 45.875 40.52 ; 
            RECT 46.295 8.275 46.555 8.595 ; 
            RECT 46.31 1.725 46.54 8.435 ; 
            RECT 46.465 30.395 46.875 42.365 ; 
            RECT 47.105 7.315 47.365 7.635 ; 
            RECT 47.12 1.725 47.35 7.475 ; 
            RECT 47.915 7.315 48.175 7.635 ; 
            RECT 47.93 1.725 48.16 7.475 ; 
            RECT 47.93 7.33 48.16 9.01 ; 
            RECT 48.775 1 49.185 9.45 ; 
        LAYER met2 ;
            RECT 1 7.81 48.375 8.1 ; 
            RECT 1 10.62 17.83 10.92 ; 
            RECT 1 26.25 42.58 26.55 ; 
            RECT 1 27.05 33.27 27.35 ; 
            RECT 1.47 0.61 1.84 0.98 ; 
            RECT 1.935 7.33 48.375 7.62 ; 
            RECT 1.935 8.29 48.375 8.58 ; 
            RECT 2.47 0.61 2.84 0.98 ; 
            RECT 2.705 22.86 3.075 23.23 ; 
            RECT 2.705 22.9 13.955 23.19 ; 
            RECT 2.705 41.165 3.075 41.535 ; 
            RECT 2.705 41.205 13.845 41.495 ; 
            RECT 3.47 0.61 3.84 0.98 ; 
            RECT 4.47 0.61 4.84 0.98 ; 
            RECT 4.57 42.385 4.94 42.755 ; 
            RECT 4.665 40.725 15.77 41.015 ; 
            RECT 4.8 27.815 5.17 28.185 ; 
            RECT 4.8 27.85 49.31 28.15 ; 
            RECT 4.8 40.175 5.17 40.545 ; 
            RECT 5.47 0.61 5.84 0.98 ; 
            RECT 5.57 42.385 5.94 42.755 ; 
            RECT 6.47 0.61 6.84 0.98 ; 
            RECT 6.57 42.385 6.94 42.755 ; 
            RECT 7.47 0.61 7.84 0.98 ; 
            RECT 7.57 42.385 7.94 42.755 ; 
            RECT 8.015 22.42 15.825 22.71 ; 
            RECT 8.055 7.29 8.425 7.66 ; 
            RECT 8.15 21.87 8.52 22.24 ; 
            RECT 8.15 26.215 8.52 26.585 ; 
            RECT 8.47 0.61 8.84 0.98 ; 
            RECT 8.57 42.385 8.94 42.755 ; 
            RECT 9.47 0.61 9.84 0.98 ; 
            RECT 9.57 42.385 9.94 42.755 ; 
            RECT 10.47 0.61 10.84 0.98 ; 
            RECT 10.57 42.385 10.94 42.755 ; 
            RECT 11.47 0.61 11.84 0.98 ; 
            RECT 11.57 42.385 11.94 42.755 ; 
            RECT 12.47 0.61 12.84 0.98 ; 
            RECT 12.57 42.385 12.94 42.755 ; 
            RECT 13.47 0.61 13.84 0.98 ; 
            RECT 13.57 42.385 13.94 42.755 ; 
            RECT 14.47 0.61 14.84 0.98 ; 
            RECT 15.4 40.725 32.985 41.015 ; 
            RECT 15.455 22.38 15.825 22.75 ; 
            RECT 15.455 23.4 15.825 23.77 ; 
            RECT 15.455 23.44 32.985 23.73 ; 
            RECT 15.47 0.61 15.84 0.98 ; 
            RECT 16.47 0.61 16.84 0.98 ; 
            RECT 17.09 42.385 17.46 42.755 ; 
            RECT 17.325 22.96 32.985 23.25 ; 
            RECT 17.325 23.92 35.275 24.21 ; 
            RECT 17.325 40.245 32.985 40.535 ; 
            RECT 17.325 41.205 35.33 41.495 ; 
            RECT 17.46 10.585 17.83 10.955 ; 
            RECT 17.46 22.41 17.83 22.78 ; 
            RECT 17.46 27.015 17.83 27.385 ; 
            RECT 17.46 39.695 17.83 40.065 ; 
            RECT 17.47 0.61 17.84 0.98 ; 
            RECT 18.09 42.385 18.46 42.755 ; 
            RECT 18.47 0.61 18.84 0.98 ; 
            RECT 19.09 42.385 19.46 42.755 ; 
            RECT 19.47 0.61 19.84 0.98 ; 
            RECT 19.475 7.29 19.845 7.66 ; 
            RECT 20.09 42.385 20.46 42.755 ; 
            RECT 20.22 8.25 20.59 8.62 ; 
            RECT 20.22 22.92 20.59 23.29 ; 
            RECT 20.22 40.205 20.59 40.575 ; 
            RECT 20.47 0.61 20.84 0.98 ; 
            RECT 21.09 42.385 21.46 42.755 ; 
            RECT 21.47 0.61 21.84 0.98 ; 
            RECT 22.09 42.385 22.46 42.755 ; 
            RECT 22.47 0.61 22.84 0.98 ; 
            RECT 23.09 42.385 23.46 42.755 ; 
            RECT 23.47 0.61 23.84 0.98 ; 
            RECT 24.09 42.385 24.46 42.755 ; 
            RECT 24.47 0.61 24.84 0.98 ; 
            RECT 25.09 42.385 25.46 42.755 ; 
            RECT 25.18 8.25 25.55 8.62 ; 
            RECT 25.18 22.92 25.55 23.29 ; 
            RECT 25.18 40.205 25.55 40.575 ; 
            RECT 25.47 0.61 25.84 0.98 ; 
            RECT 26.09 42.385 26.46 42.755 ; 
            RECT 26.47 0.61 26.84 0.98 ; 
            RECT 27.09 42.385 27.46 42.755 ; 
            RECT 27.47 0.61 27.84 0.98 ; 
            RECT 28.09 42.385 28.46 42.755 ; 
            RECT 28.47 0.61 28.84 0.98 ; 
            RECT 29.09 42.385 29.46 42.755 ; 
            RECT 29.47 0.61 29.84 0.98 ; 
            RECT 30.09 42.385 30.46 42.755 ; 
            RECT 30.14 8.25 30.51 8.62 ; 
            RECT 30.14 22.92 30.51 23.29 ; 
            RECT 30.14 40.205 30.51 40.575 ; 
            RECT 30.47 0.61 30.84 0.98 ; 
            RECT 30.885 7.29 31.255 7.66 ; 
            RECT 31.09 42.385 31.46 42.755 ; 
            RECT 31.47 0.61 31.84 0.98 ; 
            RECT 32.09 42.385 32.46 42.755 ; 
            RECT 32.47 0.61 32.84 0.98 ; 
            RECT 32.9 10.585 33.27 10.955 ; 
            RECT 32.9 10.62 49.31 10.92 ; 
            RECT 32.9 12.44 33.27 12.81 ; 
            RECT 32.9 27.015 33.27 27.385 ; 
            RECT 32.9 29.725 33.27 30.095 ; 
            RECT 33.09 42.385 33.46 42.755 ; 
            RECT 33.47 0.61 33.84 0.98 ; 
            RECT 34.47 0.61 34.84 0.98 ; 
            RECT 34.905 22.38 35.275 22.75 ; 
            RECT 34.905 22.42 42.715 22.71 ; 
            RECT 34.905 23.88 35.275 24.25 ; 
            RECT 34.96 40.685 35.33 41.055 ; 
            RECT 34.96 40.725 46.065 41.015 ; 
            RECT 34.96 40.87 35.33 41.35 ; 
            RECT 34.96 41.165 35.33 41.535 ; 
            RECT 35.47 0.61 35.84 0.98 ; 
            RECT 36.47 0.61 36.84 0.98 ; 
            RECT 36.775 22.9 48.025 23.19 ; 
            RECT 36.79 42.385 37.16 42.755 ; 
            RECT 36.885 41.205 48.025 41.495 ; 
            RECT 37.47 0.61 37.84 0.98 ; 
            RECT 37.79 42.385 38.16 42.755 ; 
            RECT 38.47 0.61 38.84 0.98 ; 
            RECT 38.79 42.385 39.16 42.755 ; 
            RECT 39.47 0.61 39.84 0.98 ; 
            RECT 39.79 42.385 40.16 42.755 ; 
            RECT 40.47 0.61 40.84 0.98 ; 
            RECT 40.79 42.385 41.16 42.755 ; 
            RECT 41.47 0.61 41.84 0.98 ; 
            RECT 41.79 42.385 42.16 42.755 ; 
            RECT 42.21 21.87 42.58 22.24 ; 
            RECT 42.21 26.215 42.58 26.585 ; 
            RECT 42.305 7.29 42.675 7.66 ; 
            RECT 42.47 0.61 42.84 0.98 ; 
            RECT 42.79 42.385 43.16 42.755 ; 
            RECT 43.47 0.61 43.84 0.98 ; 
            RECT 43.79 42.385 44.16 42.755 ; 
            RECT 44.47 0.61 44.84 0.98 ; 
            RECT 44.79 42.385 45.16 42.755 ; 
            RECT 45.47 0.61 45.84 0.98 ; 
            RECT 45.56 27.815 45.93 28.185 ; 
            RECT 45.56 40.175 45.93 40.545 ; 
            RECT 45.79 42.385 46.16 42.755 ; 
            RECT 46.47 0.61 46.84 0.98 ; 
            RECT 47.47 0.61 47.84 0.98 ; 
            RECT 47.655 22.86 48.025 23.23 ; 
            RECT 47.655 41.165 48.025 41.535 ; 
            RECT 48.47 0.61 48.84 0.98 ; 
        LAYER met3 ;
            RECT 1 27.05 2.89 27.35 ; 
            RECT 2.705 22.86 3.075 23.23 ; 
            RECT 2.705 23.045 3.075 41.35 ; 
            RECT 2.705 41.165 3.075 41.535 ; 
            RECT 4.8 27.815 5.17 28.185 ; 
            RECT 4.8 28 5.17 40.36 ; 
            RECT 4.8 40.175 5.17 40.545 ; 
            RECT 8.055 1 8.425 7.475 ; 
            RECT 8.055 7.29 8.425 7.66 ; 
            RECT 8.15 21.87 8.52 22.24 ; 
            RECT 8.15 22.055 8.52 26.4 ; 
            RECT 8.15 26.215 8.52 26.585 ; 
            RECT 15.455 22.38 15.825 22.75 ; 
            RECT 15.455 22.565 15.825 23.585 ; 
            RECT 15.455 23.4 15.825 23.77 ; 
            RECT 17.46 10.585 17.83 10.955 ; 
            RECT 17.46 10.77 17.83 22.595 ; 
            RECT 17.46 22.41 17.83 22.78 ; 
            RECT 17.46 27.015 17.83 27.385 ; 
            RECT 17.46 27.2 17.83 39.88 ; 
            RECT 17.46 39.695 17.83 40.065 ; 
            RECT 19.475 1 19.845 7.475 ; 
            RECT 19.475 7.29 19.845 7.66 ; 
            RECT 20.22 8.25 20.59 8.62 ; 
            RECT 20.22 8.435 20.59 23.105 ; 
            RECT 20.22 22.92 20.59 23.29 ; 
            RECT 20.22 40.205 20.59 40.575 ; 
            RECT 20.22 40.39 20.59 42.365 ; 
            RECT 25.18 8.25 25.55 8.62 ; 
            RECT 25.18 8.435 25.55 23.105 ; 
            RECT 25.18 22.92 25.55 23.29 ; 
            RECT 25.18 40.205 25.55 40.575 ; 
            RECT 25.18 40.39 25.55 42.365 ; 
            RECT 30.14 8.25 30.51 8.62 ; 
            RECT 30.14 8.435 30.51 23.105 ; 
            RECT 30.14 22.92 30.51 23.29 ; 
            RECT 30.14 40.205 30.51 40.575 ; 
            RECT 30.14 40.39 30.51 42.365 ; 
            RECT 30.885 1 31.255 7.475 ; 
            RECT 30.885 7.29 31.255 7.66 ; 
            RECT 32.9 10.585 33.27 10.955 ; 
            RECT 32.9 10.77 33.27 12.625 ; 
            RECT 32.9 12.44 33.27 12.81 ; 
            RECT 32.9 27.015 33.27 27.385 ; 
            RECT 32.9 27.2 33.27 29.91 ; 
            RECT 32.9 29.725 33.27 30.095 ; 
            RECT 34.905 22.38 35.275 22.75 ; 
            RECT 34.905 22.565 35.275 24.065 ; 
            RECT 34.905 23.88 35.275 24.25 ; 
            RECT 34.96 40.685 35.33 41.055 ; 
            RECT 34.96 40.87 35.33 41.35 ; 
            RECT 34.96 41.165 35.33 41.535 ; 
            RECT 42.21 21.87 42.58 22.24 ; 
            RECT 42.21 22.055 42.58 26.4 ; 
            RECT 42.21 26.215 42.58 26.585 ; 
            RECT 42.305 1 42.675 7.475 ; 
            RECT 42.305 7.29 42.675 7.66 ; 
            RECT 45.56 27.815 45.93 28.185 ; 
            RECT 45.56 28 45.93 40.36 ; 
            RECT 45.56 40.175 45.93 40.545 ; 
            RECT 47.655 22.86 48.025 23.23 ; 
            RECT 47.655 23.045 48.025 41.35 ; 
            RECT 47.655 41.165 48.025 41.535 ; 
            RECT 47.84 27.05 49.31 27.35 ; 
    END 
END ota 
END LIBRARY 

