# kbank_half_switches abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_half_switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 72.71 BY 21.7 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 19.19 20.7 19.56 21.7 ; 
        END 
    END IN 
    PIN B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 61.575 0 61.975 1.2 ; 
        END 
    END B 
    PIN T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 62.375 0 62.775 1.2 ; 
        END 
    END T0 
    PIN T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.175 0 63.575 1.2 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.975 0 64.375 1.2 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.775 0 65.175 1.2 ; 
        END 
    END T3 
    PIN A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 69.21 0 69.71 2.075 ; 
        END 
    END A 
    PIN F 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 0 2.035 2.075 ; 
        END 
    END F 
    PIN SUM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 20 72.71 20.5 ; 
        END 
    END SUM 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 66.375 0 66.775 1.2 ; 
            LAYER met4 ;
                RECT 0 7.12 72.71 7.52 ; 
        END 
    END VSS 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 65.575 0 65.975 1.2 ; 
            LAYER met4 ;
                RECT 0 7.92 72.71 8.32 ; 
        END 
    END VCM 
    PIN PH2E 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 8.72 72.71 9.12 ; 
        END 
    END PH2E 
    PIN PH2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 9.52 72.71 9.92 ; 
        END 
    END PH2 
    PIN PH1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.32 72.71 10.72 ; 
        END 
    END PH1 
    PIN TRIM0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 11.12 72.71 11.52 ; 
        END 
    END TRIM0 
    PIN TRIM1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 11.92 72.71 12.32 ; 
        END 
    END TRIM1 
    PIN TRIM2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 12.72 72.71 13.12 ; 
        END 
    END TRIM2 
    PIN TRIM3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 13.52 72.71 13.92 ; 
        END 
    END TRIM3 
    PIN PH1B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 14.32 72.71 14.72 ; 
        END 
    END PH1B 
    PIN TRIMB0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 15.12 72.71 15.52 ; 
        END 
    END TRIMB0 
    PIN TRIMB1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 15.92 72.71 16.32 ; 
        END 
    END TRIMB1 
    PIN TRIMB2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 16.72 72.71 17.12 ; 
        END 
    END TRIMB2 
    PIN TRIMB3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 17.52 72.71 17.92 ; 
        END 
    END TRIMB3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 18.32 72.71 18.72 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.46 4.665 0.87 ; 
            RECT 0.125 0.87 0.535 5.84 ; 
            RECT 0.125 5.84 4.665 6.25 ; 
            RECT 1.17 2.74 2.77 2.91 ; 
            RECT 1.6 1.37 2.08 1.54 ; 
            RECT 1.6 3.295 1.77 5.325 ; 
            RECT 2.06 3.295 2.23 5.325 ; 
            RECT 2.52 3.295 2.69 5.325 ; 
            RECT 2.98 3.295 3.15 5.325 ; 
            RECT 3.13 1.37 3.61 1.54 ; 
            RECT 3.44 3.295 3.61 5.325 ; 
            RECT 4.255 0.87 4.665 5.84 ; 
            RECT 4.665 0.46 9.205 0.87 ; 
            RECT 4.665 0.87 5.075 5.84 ; 
            RECT 4.665 5.84 9.205 6.25 ; 
            RECT 5.71 2.74 7.31 2.91 ; 
            RECT 6.14 1.37 6.62 1.54 ; 
            RECT 6.14 3.295 6.31 5.325 ; 
            RECT 6.6 3.295 6.77 5.325 ; 
            RECT 7.06 3.295 7.23 5.325 ; 
            RECT 7.52 3.295 7.69 5.325 ; 
            RECT 7.67 1.37 8.15 1.54 ; 
            RECT 7.98 3.295 8.15 5.325 ; 
            RECT 8.795 0.87 9.205 5.84 ; 
            RECT 10.01 0.46 14.55 0.87 ; 
            RECT 10.01 0.87 10.42 5.84 ; 
            RECT 10.01 5.84 14.55 6.25 ; 
            RECT 11.055 2.74 12.655 2.91 ; 
            RECT 11.485 1.37 11.965 1.54 ; 
            RECT 11.485 3.295 11.655 5.325 ; 
            RECT 11.945 3.295 12.115 5.325 ; 
            RECT 12.405 3.295 12.575 5.325 ; 
            RECT 12.865 3.295 13.035 5.325 ; 
            RECT 13.015 1.37 13.495 1.54 ; 
            RECT 13.325 3.295 13.495 5.325 ; 
            RECT 14.14 0.87 14.55 5.84 ; 
            RECT 16.085 4.27 21.545 4.68 ; 
            RECT 16.085 4.68 16.495 9.65 ; 
            RECT 16.085 9.65 21.545 10.06 ; 
            RECT 16.79 10.92 24.09 11.33 ; 
            RECT 16.79 11.33 17.2 16.3 ; 
            RECT 16.79 16.3 24.09 16.71 ; 
            RECT 17.13 6.55 19.7 6.72 ; 
            RECT 17.56 5.18 18.04 5.35 ; 
            RECT 17.56 7.105 17.73 9.135 ; 
            RECT 17.835 13.2 22.175 13.37 ; 
            RECT 18.02 7.105 18.19 9.135 ; 
            RECT 18.265 11.83 18.745 12 ; 
            RECT 18.265 13.755 18.435 15.785 ; 
            RECT 18.48 7.105 18.65 9.135 ; 
            RECT 18.725 13.755 18.895 15.785 ; 
            RECT 18.94 7.105 19.11 9.135 ; 
            RECT 19.185 13.755 19.355 15.785 ; 
            RECT 19.4 7.105 19.57 9.135 ; 
            RECT 19.645 13.755 19.815 15.785 ; 
            RECT 19.86 7.105 20.03 9.135 ; 
            RECT 20.01 5.18 20.49 5.35 ; 
            RECT 20.105 13.755 20.275 15.785 ; 
            RECT 20.32 7.105 20.49 9.135 ; 
            RECT 20.565 13.755 20.735 15.785 ; 
            RECT 21.025 13.755 21.195 15.785 ; 
            RECT 21.135 4.68 21.545 9.65 ; 
            RECT 21.485 13.755 21.655 15.785 ; 
            RECT 21.545 4.27 28.845 4.68 ; 
            RECT 21.545 4.68 21.955 9.65 ; 
            RECT 21.545 9.65 28.845 10.06 ; 
            RECT 21.945 13.755 22.115 15.785 ; 
            RECT 22.405 13.755 22.575 15.785 ; 
            RECT 22.555 11.83 23.035 12 ; 
            RECT 22.59 6.55 26.93 6.72 ; 
            RECT 22.865 13.755 23.035 15.785 ; 
            RECT 23.02 5.18 23.5 5.35 ; 
            RECT 23.02 7.105 23.19 9.135 ; 
            RECT 23.48 7.105 23.65 9.135 ; 
            RECT 23.68 11.33 24.09 16.3 ; 
            RECT 23.94 7.105 24.11 9.135 ; 
            RECT 24.09 10.92 29.55 11.33 ; 
            RECT 24.09 11.33 24.5 16.3 ; 
            RECT 24.09 16.3 29.55 16.71 ; 
            RECT 24.4 7.105 24.57 9.135 ; 
            RECT 24.86 7.105 25.03 9.135 ; 
            RECT 25.135 13.2 27.705 13.37 ; 
            RECT 25.32 7.105 25.49 9.135 ; 
            RECT 25.565 11.83 26.045 12 ; 
            RECT 25.565 13.755 25.735 15.785 ; 
            RECT 25.78 7.105 25.95 9.135 ; 
            RECT 26.025 13.755 26.195 15.785 ; 
            RECT 26.24 7.105 26.41 9.135 ; 
            RECT 26.485 13.755 26.655 15.785 ; 
            RECT 26.7 7.105 26.87 9.135 ; 
            RECT 26.945 13.755 27.115 15.785 ; 
            RECT 27.16 7.105 27.33 9.135 ; 
            RECT 27.31 5.18 27.79 5.35 ; 
            RECT 27.405 13.755 27.575 15.785 ; 
            RECT 27.62 7.105 27.79 9.135 ; 
            RECT 27.865 13.755 28.035 15.785 ; 
            RECT 28.015 11.83 28.495 12 ; 
            RECT 28.325 13.755 28.495 15.785 ; 
            RECT 28.435 4.68 28.845 9.65 ; 
            RECT 28.845 4.27 33.385 4.68 ; 
            RECT 28.845 4.68 29.255 9.65 ; 
            RECT 28.845 9.65 33.385 10.06 ; 
            RECT 29.14 11.33 29.55 16.3 ; 
            RECT 29.55 10.92 35.01 11.33 ; 
            RECT 29.55 11.33 29.96 16.3 ; 
            RECT 29.55 16.3 35.01 16.71 ; 
            RECT 29.89 6.55 31.49 6.72 ; 
            RECT 30.32 5.18 30.8 5.35 ; 
            RECT 30.32 7.105 30.49 9.135 ; 
            RECT 30.595 13.2 33.165 13.37 ; 
            RECT 30.78 7.105 30.95 9.135 ; 
            RECT 31.025 11.83 31.505 12 ; 
            RECT 31.025 13.755 31.195 15.785 ; 
            RECT 31.24 7.105 31.41 9.135 ; 
            RECT 31.485 13.755 31.655 15.785 ; 
            RECT 31.7 7.105 31.87 9.135 ; 
            RECT 31.85 5.18 32.33 5.35 ; 
            RECT 31.945 13.755 32.115 15.785 ; 
            RECT 32.16 7.105 32.33 9.135 ; 
            RECT 32.405 13.755 32.575 15.785 ; 
            RECT 32.865 13.755 33.035 15.785 ; 
            RECT 32.975 4.68 33.385 9.65 ; 
            RECT 33.325 13.755 33.495 15.785 ; 
            RECT 33.385 4.27 37.925 4.68 ; 
            RECT 33.385 4.68 33.795 9.65 ; 
            RECT 33.385 9.65 37.925 10.06 ; 
            RECT 33.475 11.83 33.955 12 ; 
            RECT 33.785 13.755 33.955 15.785 ; 
            RECT 34.43 6.55 36.03 6.72 ; 
            RECT 34.6 11.33 35.01 16.3 ; 
            RECT 34.86 5.18 35.34 5.35 ; 
            RECT 34.86 7.105 35.03 9.135 ; 
            RECT 35.01 10.92 40.47 11.33 ; 
            RECT 35.01 11.33 35.42 16.3 ; 
            RECT 35.01 16.3 40.47 16.71 ; 
            RECT 35.32 7.105 35.49 9.135 ; 
            RECT 35.78 7.105 35.95 9.135 ; 
            RECT 36.055 13.2 38.625 13.37 ; 
            RECT 36.24 7.105 36.41 9.135 ; 
            RECT 36.39 5.18 36.87 5.35 ; 
            RECT 36.485 11.83 36.965 12 ; 
            RECT 36.485 13.755 36.655 15.785 ; 
            RECT 36.7 7.105 36.87 9.135 ; 
            RECT 36.945 13.755 37.115 15.785 ; 
            RECT 37.405 13.755 37.575 15.785 ; 
            RECT 37.515 4.68 37.925 9.65 ; 
            RECT 37.865 13.755 38.035 15.785 ; 
            RECT 37.925 4.27 42.465 4.68 ; 
            RECT 37.925 4.68 38.335 9.65 ; 
            RECT 37.925 9.65 42.465 10.06 ; 
            RECT 38.325 13.755 38.495 15.785 ; 
            RECT 38.785 13.755 38.955 15.785 ; 
            RECT 38.935 11.83 39.415 12 ; 
            RECT 38.97 6.55 40.57 6.72 ; 
            RECT 39.245 13.755 39.415 15.785 ; 
            RECT 39.4 5.18 39.88 5.35 ; 
            RECT 39.4 7.105 39.57 9.135 ; 
            RECT 39.86 7.105 40.03 9.135 ; 
            RECT 40.06 11.33 40.47 16.3 ; 
            RECT 40.32 7.105 40.49 9.135 ; 
            RECT 40.47 10.92 45.93 11.33 ; 
            RECT 40.47 11.33 40.88 16.3 ; 
            RECT 40.47 16.3 45.93 16.71 ; 
            RECT 40.78 7.105 40.95 9.135 ; 
            RECT 40.93 5.18 41.41 5.35 ; 
            RECT 41.24 7.105 41.41 9.135 ; 
            RECT 41.515 13.2 44.085 13.37 ; 
            RECT 41.945 11.83 42.425 12 ; 
            RECT 41.945 13.755 42.115 15.785 ; 
            RECT 42.055 4.68 42.465 9.65 ; 
            RECT 42.405 13.755 42.575 15.785 ; 
            RECT 42.465 4.27 47.005 4.68 ; 
            RECT 42.465 4.68 42.875 9.65 ; 
            RECT 42.465 9.65 47.005 10.06 ; 
            RECT 42.865 13.755 43.035 15.785 ; 
            RECT 43.325 13.755 43.495 15.785 ; 
            RECT 43.51 6.55 45.11 6.72 ; 
            RECT 43.785 13.755 43.955 15.785 ; 
            RECT 43.94 5.18 44.42 5.35 ; 
            RECT 43.94 7.105 44.11 9.135 ; 
            RECT 44.245 13.755 44.415 15.785 ; 
            RECT 44.395 11.83 44.875 12 ; 
            RECT 44.4 7.105 44.57 9.135 ; 
            RECT 44.705 13.755 44.875 15.785 ; 
            RECT 44.86 7.105 45.03 9.135 ; 
            RECT 45.32 7.105 45.49 9.135 ; 
            RECT 45.47 5.18 45.95 5.35 ; 
            RECT 45.52 11.33 45.93 16.3 ; 
            RECT 45.78 7.105 45.95 9.135 ; 
            RECT 46.595 4.68 47.005 9.65 ; 
            RECT 47.005 4.27 51.545 4.68 ; 
            RECT 47.005 4.68 47.415 9.65 ; 
            RECT 47.005 9.65 51.545 10.06 ; 
            RECT 48.05 6.55 49.65 6.72 ; 
            RECT 48.48 5.18 48.96 5.35 ; 
            RECT 48.48 7.105 48.65 9.135 ; 
            RECT 48.94 7.105 49.11 9.135 ; 
            RECT 49.4 7.105 49.57 9.135 ; 
            RECT 49.86 7.105 50.03 9.135 ; 
            RECT 50.01 5.18 50.49 5.35 ; 
            RECT 50.32 7.105 50.49 9.135 ; 
            RECT 51.135 4.68 51.545 9.65 ; 
            RECT 51.545 4.27 56.085 4.68 ; 
            RECT 51.545 4.68 51.955 9.65 ; 
            RECT 51.545 9.65 56.085 10.06 ; 
            RECT 52.59 6.55 54.19 6.72 ; 
            RECT 53.02 5.18 53.5 5.35 ; 
            RECT 53.02 7.105 53.19 9.135 ; 
            RECT 53.48 7.105 53.65 9.135 ; 
            RECT 53.94 7.105 54.11 9.135 ; 
            RECT 54.4 7.105 54.57 9.135 ; 
            RECT 54.55 5.18 55.03 5.35 ; 
            RECT 54.86 7.105 55.03 9.135 ; 
            RECT 55.675 4.68 56.085 9.65 ; 
            RECT 56.085 4.27 60.625 4.68 ; 
            RECT 56.085 4.68 56.495 9.65 ; 
            RECT 56.085 9.65 60.625 10.06 ; 
            RECT 57.13 6.55 58.73 6.72 ; 
            RECT 57.56 5.18 58.04 5.35 ; 
            RECT 57.56 7.105 57.73 9.135 ; 
            RECT 58.02 7.105 58.19 9.135 ; 
            RECT 58.48 7.105 58.65 9.135 ; 
            RECT 58.94 7.105 59.11 9.135 ; 
            RECT 59.09 5.18 59.57 5.35 ; 
            RECT 59.4 7.105 59.57 9.135 ; 
            RECT 60.215 4.68 60.625 9.65 ; 
            RECT 60.625 4.27 65.165 4.68 ; 
            RECT 60.625 4.68 61.035 9.65 ; 
            RECT 60.625 9.65 65.165 10.06 ; 
            RECT 61.67 6.55 63.27 6.72 ; 
            RECT 62.1 5.18 62.58 5.35 ; 
            RECT 62.1 7.105 62.27 9.135 ; 
            RECT 62.56 7.105 62.73 9.135 ; 
            RECT 63.02 7.105 63.19 9.135 ; 
            RECT 63.48 7.105 63.65 9.135 ; 
            RECT 63.63 5.18 64.11 5.35 ; 
            RECT 63.94 7.105 64.11 9.135 ; 
            RECT 64.755 4.68 65.165 9.65 ; 
            RECT 65.915 0.46 70.455 0.87 ; 
            RECT 65.915 0.87 66.325 5.84 ; 
            RECT 65.915 5.84 70.455 6.25 ; 
            RECT 66.96 2.74 68.56 2.91 ; 
            RECT 67.39 1.37 67.87 1.54 ; 
            RECT 67.39 3.295 67.56 5.325 ; 
            RECT 67.85 3.295 68.02 5.325 ; 
            RECT 68.31 3.295 68.48 5.325 ; 
            RECT 68.77 3.295 68.94 5.325 ; 
            RECT 68.92 1.37 69.4 1.54 ; 
            RECT 69.23 3.295 69.4 5.325 ; 
            RECT 70.045 0.87 70.455 5.84 ; 
        LAYER met1 ;
            RECT 0.125 0.46 4.665 0.87 ; 
            RECT 0.125 0.87 0.535 5.84 ; 
            RECT 0.125 5.84 4.665 6.25 ; 
            RECT 1.11 2.68 1.4 2.97 ; 
            RECT 1.125 2.715 1.385 3.035 ; 
            RECT 1.555 2.205 1.815 2.525 ; 
            RECT 1.57 1.31 1.8 2.51 ; 
            RECT 1.57 2.365 1.8 5.355 ; 
            RECT 2.015 2.205 2.275 2.525 ; 
            RECT 2.03 2.365 2.26 5.355 ; 
            RECT 2.475 1.725 2.735 2.045 ; 
            RECT 2.49 1.885 2.72 5.355 ; 
            RECT 2.935 2.205 3.195 2.525 ; 
            RECT 2.95 2.365 3.18 5.355 ; 
            RECT 3.395 2.205 3.655 2.525 ; 
            RECT 3.41 1.31 3.64 2.51 ; 
            RECT 3.41 2.365 3.64 5.355 ; 
            RECT 4.255 0.87 4.665 5.84 ; 
            RECT 4.665 0.46 9.205 0.87 ; 
            RECT 4.665 0.87 5.075 5.84 ; 
            RECT 4.665 5.84 9.205 6.25 ; 
            RECT 5.65 2.68 5.94 2.97 ; 
            RECT 5.665 2.715 5.925 3.035 ; 
            RECT 6.095 2.205 6.355 2.525 ; 
            RECT 6.11 1.31 6.34 2.51 ; 
            RECT 6.11 2.365 6.34 5.355 ; 
            RECT 6.555 2.205 6.815 2.525 ; 
            RECT 6.57 2.365 6.8 5.355 ; 
            RECT 7.015 1.725 7.275 2.045 ; 
            RECT 7.03 1.885 7.26 5.355 ; 
            RECT 7.475 2.205 7.735 2.525 ; 
            RECT 7.49 2.365 7.72 5.355 ; 
            RECT 7.935 2.205 8.195 2.525 ; 
            RECT 7.95 1.31 8.18 2.51 ; 
            RECT 7.95 2.365 8.18 5.355 ; 
            RECT 8.795 0.87 9.205 5.84 ; 
            RECT 10.01 0.46 14.55 0.87 ; 
            RECT 10.01 0.87 10.42 5.84 ; 
            RECT 10.01 5.84 14.55 6.25 ; 
            RECT 10.995 2.68 11.285 2.97 ; 
            RECT 11.01 2.715 11.27 3.035 ; 
            RECT 11.44 2.205 11.7 2.525 ; 
            RECT 11.455 1.31 11.685 2.51 ; 
            RECT 11.455 2.365 11.685 5.355 ; 
            RECT 11.9 2.205 12.16 2.525 ; 
            RECT 11.915 2.365 12.145 5.355 ; 
            RECT 12.36 1.725 12.62 2.045 ; 
            RECT 12.375 1.885 12.605 5.355 ; 
            RECT 12.82 2.205 13.08 2.525 ; 
            RECT 12.835 2.365 13.065 5.355 ; 
            RECT 13.28 2.205 13.54 2.525 ; 
            RECT 13.295 1.31 13.525 2.51 ; 
            RECT 13.295 2.365 13.525 5.355 ; 
            RECT 14.14 0.87 14.55 5.84 ; 
            RECT 16.085 4.27 21.545 4.68 ; 
            RECT 16.085 4.68 16.495 9.65 ; 
            RECT 16.085 9.65 21.545 10.06 ; 
            RECT 16.79 10.92 24.09 11.33 ; 
            RECT 16.79 11.33 17.2 16.3 ; 
            RECT 16.79 16.3 24.09 16.71 ; 
            RECT 17.07 6.49 17.36 6.78 ; 
            RECT 17.085 6.525 17.345 6.845 ; 
            RECT 17.515 6.015 17.775 6.335 ; 
            RECT 17.53 5.12 17.76 6.32 ; 
            RECT 17.53 6.175 17.76 9.165 ; 
            RECT 17.775 13.14 18.065 13.43 ; 
            RECT 17.79 13.175 18.05 13.495 ; 
            RECT 17.975 6.015 18.235 6.335 ; 
            RECT 17.99 6.175 18.22 9.165 ; 
            RECT 18.22 12.665 18.48 12.985 ; 
            RECT 18.235 11.77 18.465 12.97 ; 
            RECT 18.235 12.825 18.465 15.815 ; 
            RECT 18.435 5.535 18.695 5.855 ; 
            RECT 18.45 5.695 18.68 9.165 ; 
            RECT 18.68 12.665 18.94 12.985 ; 
            RECT 18.695 12.825 18.925 15.815 ; 
            RECT 18.895 6.015 19.155 6.335 ; 
            RECT 18.91 6.175 19.14 9.165 ; 
            RECT 19.14 12.185 19.4 12.505 ; 
            RECT 19.155 12.345 19.385 15.815 ; 
            RECT 19.355 5.535 19.615 5.855 ; 
            RECT 19.37 5.695 19.6 9.165 ; 
            RECT 19.6 12.665 19.86 12.985 ; 
            RECT 19.615 12.825 19.845 15.815 ; 
            RECT 19.815 6.015 20.075 6.335 ; 
            RECT 19.83 6.175 20.06 9.165 ; 
            RECT 20.06 12.185 20.32 12.505 ; 
            RECT 20.075 12.345 20.305 15.815 ; 
            RECT 20.275 6.015 20.535 6.335 ; 
            RECT 20.29 5.12 20.52 6.32 ; 
            RECT 20.29 6.175 20.52 9.165 ; 
            RECT 20.52 12.665 20.78 12.985 ; 
            RECT 20.535 12.825 20.765 15.815 ; 
            RECT 20.98 12.185 21.24 12.505 ; 
            RECT 20.995 12.345 21.225 15.815 ; 
            RECT 21.135 4.68 21.545 9.65 ; 
            RECT 21.44 12.665 21.7 12.985 ; 
            RECT 21.455 12.825 21.685 15.815 ; 
            RECT 21.545 4.27 28.845 4.68 ; 
            RECT 21.545 4.68 21.955 9.65 ; 
            RECT 21.545 9.65 28.845 10.06 ; 
            RECT 21.9 12.185 22.16 12.505 ; 
            RECT 21.915 12.345 22.145 15.815 ; 
            RECT 22.36 12.665 22.62 12.985 ; 
            RECT 22.375 12.825 22.605 15.815 ; 
            RECT 22.53 6.49 22.82 6.78 ; 
            RECT 22.545 6.525 22.805 6.845 ; 
            RECT 22.82 12.665 23.08 12.985 ; 
            RECT 22.835 11.77 23.065 12.97 ; 
            RECT 22.835 12.825 23.065 15.815 ; 
            RECT 22.975 6.015 23.235 6.335 ; 
            RECT 22.99 5.12 23.22 6.32 ; 
            RECT 22.99 6.175 23.22 9.165 ; 
            RECT 23.435 6.015 23.695 6.335 ; 
            RECT 23.45 6.175 23.68 9.165 ; 
            RECT 23.68 11.33 24.09 16.3 ; 
            RECT 23.895 5.535 24.155 5.855 ; 
            RECT 23.91 5.695 24.14 9.165 ; 
            RECT 24.09 10.92 29.55 11.33 ; 
            RECT 24.09 11.33 24.5 16.3 ; 
            RECT 24.09 16.3 29.55 16.71 ; 
            RECT 24.355 6.015 24.615 6.335 ; 
            RECT 24.37 6.175 24.6 9.165 ; 
            RECT 24.815 5.535 25.075 5.855 ; 
            RECT 24.83 5.695 25.06 9.165 ; 
            RECT 25.075 13.14 25.365 13.43 ; 
            RECT 25.09 13.175 25.35 13.495 ; 
            RECT 25.275 6.015 25.535 6.335 ; 
            RECT 25.29 6.175 25.52 9.165 ; 
            RECT 25.52 12.665 25.78 12.985 ; 
            RECT 25.535 11.77 25.765 12.97 ; 
            RECT 25.535 12.825 25.765 15.815 ; 
            RECT 25.735 5.535 25.995 5.855 ; 
            RECT 25.75 5.695 25.98 9.165 ; 
            RECT 25.98 12.665 26.24 12.985 ; 
            RECT 25.995 12.825 26.225 15.815 ; 
            RECT 26.195 6.015 26.455 6.335 ; 
            RECT 26.21 6.175 26.44 9.165 ; 
            RECT 26.44 12.185 26.7 12.505 ; 
            RECT 26.455 12.345 26.685 15.815 ; 
            RECT 26.655 5.535 26.915 5.855 ; 
            RECT 26.67 5.695 26.9 9.165 ; 
            RECT 26.9 12.665 27.16 12.985 ; 
            RECT 26.915 12.825 27.145 15.815 ; 
            RECT 27.115 6.015 27.375 6.335 ; 
            RECT 27.13 6.175 27.36 9.165 ; 
            RECT 27.36 12.185 27.62 12.505 ; 
            RECT 27.375 12.345 27.605 15.815 ; 
            RECT 27.575 6.015 27.835 6.335 ; 
            RECT 27.59 5.12 27.82 6.32 ; 
            RECT 27.59 6.175 27.82 9.165 ; 
            RECT 27.82 12.665 28.08 12.985 ; 
            RECT 27.835 12.825 28.065 15.815 ; 
            RECT 28.28 12.665 28.54 12.985 ; 
            RECT 28.295 11.77 28.525 12.97 ; 
            RECT 28.295 12.825 28.525 15.815 ; 
            RECT 28.435 4.68 28.845 9.65 ; 
            RECT 28.845 4.27 33.385 4.68 ; 
            RECT 28.845 4.68 29.255 9.65 ; 
            RECT 28.845 9.65 33.385 10.06 ; 
            RECT 29.14 11.33 29.55 16.3 ; 
            RECT 29.55 10.92 35.01 11.33 ; 
            RECT 29.55 11.33 29.96 16.3 ; 
            RECT 29.55 16.3 35.01 16.71 ; 
            RECT 29.83 6.49 30.12 6.78 ; 
            RECT 29.845 6.525 30.105 6.845 ; 
            RECT 30.275 6.015 30.535 6.335 ; 
            RECT 30.29 5.12 30.52 6.32 ; 
            RECT 30.29 6.175 30.52 9.165 ; 
            RECT 30.535 13.14 30.825 13.43 ; 
            RECT 30.55 13.175 30.81 13.495 ; 
            RECT 30.735 6.015 30.995 6.335 ; 
            RECT 30.75 6.175 30.98 9.165 ; 
            RECT 30.98 12.665 31.24 12.985 ; 
            RECT 30.995 11.77 31.225 12.97 ; 
            RECT 30.995 12.825 31.225 15.815 ; 
            RECT 31.195 5.535 31.455 5.855 ; 
            RECT 31.21 5.695 31.44 9.165 ; 
            RECT 31.44 12.665 31.7 12.985 ; 
            RECT 31.455 12.825 31.685 15.815 ; 
            RECT 31.655 6.015 31.915 6.335 ; 
            RECT 31.67 6.175 31.9 9.165 ; 
            RECT 31.9 12.185 32.16 12.505 ; 
            RECT 31.915 12.345 32.145 15.815 ; 
            RECT 32.115 6.015 32.375 6.335 ; 
            RECT 32.13 5.12 32.36 6.32 ; 
            RECT 32.13 6.175 32.36 9.165 ; 
            RECT 32.36 12.665 32.62 12.985 ; 
            RECT 32.375 12.825 32.605 15.815 ; 
            RECT 32.82 12.185 33.08 12.505 ; 
            RECT 32.835 12.345 33.065 15.815 ; 
            RECT 32.975 4.68 33.385 9.65 ; 
            RECT 33.28 12.665 33.54 12.985 ; 
            RECT 33.295 12.825 33.525 15.815 ; 
            RECT 33.385 4.27 37.925 4.68 ; 
            RECT 33.385 4.68 33.795 9.65 ; 
            RECT 33.385 9.65 37.925 10.06 ; 
            RECT 33.74 12.665 34 12.985 ; 
            RECT 33.755 11.77 33.985 12.97 ; 
            RECT 33.755 12.825 33.985 15.815 ; 
            RECT 34.37 6.49 34.66 6.78 ; 
            RECT 34.385 6.525 34.645 6.845 ; 
            RECT 34.6 11.33 35.01 16.3 ; 
            RECT 34.815 6.015 35.075 6.335 ; 
            RECT 34.83 5.12 35.06 6.32 ; 
            RECT 34.83 6.175 35.06 9.165 ; 
            RECT 35.01 10.92 40.47 11.33 ; 
            RECT 35.01 11.33 35.42 16.3 ; 
            RECT 35.01 16.3 40.47 16.71 ; 
            RECT 35.275 6.015 35.535 6.335 ; 
            RECT 35.29 6.175 35.52 9.165 ; 
            RECT 35.735 5.535 35.995 5.855 ; 
            RECT 35.75 5.695 35.98 9.165 ; 
            RECT 35.995 13.14 36.285 13.43 ; 
            RECT 36.01 13.175 36.27 13.495 ; 
            RECT 36.195 6.015 36.455 6.335 ; 
            RECT 36.21 6.175 36.44 9.165 ; 
            RECT 36.44 12.665 36.7 12.985 ; 
            RECT 36.455 11.77 36.685 12.97 ; 
            RECT 36.455 12.825 36.685 15.815 ; 
            RECT 36.655 6.015 36.915 6.335 ; 
            RECT 36.67 5.12 36.9 6.32 ; 
            RECT 36.67 6.175 36.9 9.165 ; 
            RECT 36.9 12.665 37.16 12.985 ; 
            RECT 36.915 12.825 37.145 15.815 ; 
            RECT 37.36 12.185 37.62 12.505 ; 
            RECT 37.375 12.345 37.605 15.815 ; 
            RECT 37.515 4.68 37.925 9.65 ; 
            RECT 37.82 12.665 38.08 12.985 ; 
            RECT 37.835 12.825 38.065 15.815 ; 
            RECT 37.925 4.27 42.465 4.68 ; 
            RECT 37.925 4.68 38.335 9.65 ; 
            RECT 37.925 9.65 42.465 10.06 ; 
            RECT 38.28 12.185 38.54 12.505 ; 
            RECT 38.295 12.345 38.525 15.815 ; 
            RECT 38.74 12.665 39 12.985 ; 
            RECT 38.755 12.825 38.985 15.815 ; 
            RECT 38.91 6.49 39.2 6.78 ; 
            RECT 38.925 6.525 39.185 6.845 ; 
            RECT 39.2 12.665 39.46 12.985 ; 
            RECT 39.215 11.77 39.445 12.97 ; 
            RECT 39.215 12.825 39.445 15.815 ; 
            RECT 39.355 6.015 39.615 6.335 ; 
            RECT 39.37 5.12 39.6 6.32 ; 
            RECT 39.37 6.175 39.6 9.165 ; 
            RECT 39.815 6.015 40.075 6.335 ; 
            RECT 39.83 6.175 40.06 9.165 ; 
            RECT 40.06 11.33 40.47 16.3 ; 
            RECT 40.275 5.535 40.535 5.855 ; 
            RECT 40.29 5.695 40.52 9.165 ; 
            RECT 40.47 10.92 45.93 11.33 ; 
            RECT 40.47 11.33 40.88 16.3 ; 
            RECT 40.47 16.3 45.93 16.71 ; 
            RECT 40.735 6.015 40.995 6.335 ; 
            RECT 40.75 6.175 40.98 9.165 ; 
            RECT 41.195 6.015 41.455 6.335 ; 
            RECT 41.21 5.12 41.44 6.32 ; 
            RECT 41.21 6.175 41.44 9.165 ; 
            RECT 41.455 13.14 41.745 13.43 ; 
            RECT 41.47 13.175 41.73 13.495 ; 
            RECT 41.9 12.665 42.16 12.985 ; 
            RECT 41.915 11.77 42.145 12.97 ; 
            RECT 41.915 12.825 42.145 15.815 ; 
            RECT 42.055 4.68 42.465 9.65 ; 
            RECT 42.36 12.665 42.62 12.985 ; 
            RECT 42.375 12.825 42.605 15.815 ; 
            RECT 42.465 4.27 47.005 4.68 ; 
            RECT 42.465 4.68 42.875 9.65 ; 
            RECT 42.465 9.65 47.005 10.06 ; 
            RECT 42.82 12.185 43.08 12.505 ; 
            RECT 42.835 12.345 43.065 15.815 ; 
            RECT 43.28 12.665 43.54 12.985 ; 
            RECT 43.295 12.825 43.525 15.815 ; 
            RECT 43.45 6.49 43.74 6.78 ; 
            RECT 43.465 6.525 43.725 6.845 ; 
            RECT 43.74 12.185 44 12.505 ; 
            RECT 43.755 12.345 43.985 15.815 ; 
            RECT 43.895 6.015 44.155 6.335 ; 
            RECT 43.91 5.12 44.14 6.32 ; 
            RECT 43.91 6.175 44.14 9.165 ; 
            RECT 44.2 12.665 44.46 12.985 ; 
            RECT 44.215 12.825 44.445 15.815 ; 
            RECT 44.355 6.015 44.615 6.335 ; 
            RECT 44.37 6.175 44.6 9.165 ; 
            RECT 44.66 12.665 44.92 12.985 ; 
            RECT 44.675 11.77 44.905 12.97 ; 
            RECT 44.675 12.825 44.905 15.815 ; 
            RECT 44.815 5.535 45.075 5.855 ; 
            RECT 44.83 5.695 45.06 9.165 ; 
            RECT 45.275 6.015 45.535 6.335 ; 
            RECT 45.29 6.175 45.52 9.165 ; 
            RECT 45.52 11.33 45.93 16.3 ; 
            RECT 45.735 6.015 45.995 6.335 ; 
            RECT 45.75 5.12 45.98 6.32 ; 
            RECT 45.75 6.175 45.98 9.165 ; 
            RECT 46.595 4.68 47.005 9.65 ; 
            RECT 47.005 4.27 51.545 4.68 ; 
            RECT 47.005 4.68 47.415 9.65 ; 
            RECT 47.005 9.65 51.545 10.06 ; 
            RECT 47.99 6.49 48.28 6.78 ; 
            RECT 48.005 6.525 48.265 6.845 ; 
            RECT 48.435 6.015 48.695 6.335 ; 
            RECT 48.45 5.12 48.68 6.32 ; 
            RECT 48.45 6.175 48.68 9.165 ; 
            RECT 48.895 6.015 49.155 6.335 ; 
            RECT 48.91 6.175 49.14 9.165 ; 
            RECT 49.355 5.535 49.615 5.855 ; 
            RECT 49.37 5.695 49.6 9.165 ; 
            RECT 49.815 6.015 50.075 6.335 ; 
            RECT 49.83 6.175 50.06 9.165 ; 
            RECT 50.275 6.015 50.535 6.335 ; 
            RECT 50.29 5.12 50.52 6.32 ; 
            RECT 50.29 6.175 50.52 9.165 ; 
            RECT 51.135 4.68 51.545 9.65 ; 
            RECT 51.545 4.27 56.085 4.68 ; 
            RECT 51.545 4.68 51.955 9.65 ; 
            RECT 51.545 9.65 56.085 10.06 ; 
            RECT 52.53 6.49 52.82 6.78 ; 
            RECT 52.545 6.525 52.805 6.845 ; 
            RECT 52.975 6.015 53.235 6.335 ; 
            RECT 52.99 5.12 53.22 6.32 ; 
            RECT 52.99 6.175 53.22 9.165 ; 
            RECT 53.435 6.015 53.695 6.335 ; 
            RECT 53.45 6.175 53.68 9.165 ; 
            RECT 53.895 5.535 54.155 5.855 ; 
            RECT 53.91 5.695 54.14 9.165 ; 
            RECT 54.355 6.015 54.615 6.335 ; 
            RECT 54.37 6.175 54.6 9.165 ; 
            RECT 54.815 6.015 55.075 6.335 ; 
            RECT 54.83 5.12 55.06 6.32 ; 
            RECT 54.83 6.175 55.06 9.165 ; 
            RECT 55.675 4.68 56.085 9.65 ; 
            RECT 56.085 4.27 60.625 4.68 ; 
            RECT 56.085 4.68 56.495 9.65 ; 
            RECT 56.085 9.65 60.625 10.06 ; 
            RECT 57.07 6.49 57.36 6.78 ; 
            RECT 57.085 6.525 57.345 6.845 ; 
            RECT 57.515 6.015 57.775 6.335 ; 
            RECT 57.53 5.12 57.76 6.32 ; 
            RECT 57.53 6.175 57.76 9.165 ; 
            RECT 57.975 6.015 58.235 6.335 ; 
            RECT 57.99 6.175 58.22 9.165 ; 
            RECT 58.435 5.535 58.695 5.855 ; 
            RECT 58.45 5.695 58.68 9.165 ; 
            RECT 58.895 6.015 59.155 6.335 ; 
            RECT 58.91 6.175 59.14 9.165 ; 
            RECT 59.355 6.015 59.615 6.335 ; 
            RECT 59.37 5.12 59.6 6.32 ; 
            RECT 59.37 6.175 59.6 9.165 ; 
            RECT 60.215 4.68 60.625 9.65 ; 
            RECT 60.625 4.27 65.165 4.68 ; 
            RECT 60.625 4.68 61.035 9.65 ; 
            RECT 60.625 9.65 65.165 10.06 ; 
            RECT 61.61 6.49 61.9 6.78 ; 
            RECT 61.625 6.525 61.885 6.845 ; 
            RECT 62.055 6.015 62.315 6.335 ; 
            RECT 62.07 5.12 62.3 6.32 ; 
            RECT 62.07 6.175 62.3 9.165 ; 
            RECT 62.515 6.015 62.775 6.335 ; 
            RECT 62.53 6.175 62.76 9.165 ; 
            RECT 62.975 5.535 63.235 5.855 ; 
            RECT 62.99 5.695 63.22 9.165 ; 
            RECT 63.435 6.015 63.695 6.335 ; 
            RECT 63.45 6.175 63.68 9.165 ; 
            RECT 63.895 6.015 64.155 6.335 ; 
            RECT 63.91 5.12 64.14 6.32 ; 
            RECT 63.91 6.175 64.14 9.165 ; 
            RECT 64.755 4.68 65.165 9.65 ; 
            RECT 65.915 0.46 70.455 0.87 ; 
            RECT 65.915 0.87 66.325 5.84 ; 
            RECT 65.915 5.84 70.455 6.25 ; 
            RECT 66.9 2.68 67.19 2.97 ; 
            RECT 66.915 2.715 67.175 3.035 ; 
            RECT 67.345 2.205 67.605 2.525 ; 
            RECT 67.36 1.31 67.59 2.51 ; 
            RECT 67.36 2.365 67.59 5.355 ; 
            RECT 67.805 2.205 68.065 2.525 ; 
            RECT 67.82 2.365 68.05 5.355 ; 
            RECT 68.265 1.725 68.525 2.045 ; 
            RECT 68.28 1.885 68.51 5.355 ; 
            RECT 68.725 2.205 68.985 2.525 ; 
            RECT 68.74 2.365 68.97 5.355 ; 
            RECT 69.185 2.205 69.445 2.525 ; 
            RECT 69.2 1.31 69.43 2.51 ; 
            RECT 69.2 2.365 69.43 5.355 ; 
            RECT 70.045 0.87 70.455 5.84 ; 
        LAYER met2 ;
            RECT 0.935 1.74 8.395 2.03 ; 
            RECT 0.935 2.22 3.855 2.51 ; 
            RECT 1.07 2.69 1.44 3.06 ; 
            RECT 1.6 1.7 1.97 2.07 ; 
            RECT 2.42 2.18 2.79 2.55 ; 
            RECT 2.435 0 61.435 0.9 ; 
            RECT 3.11 5.86 3.48 6.23 ; 
            RECT 5.475 1.74 13.74 2.03 ; 
            RECT 5.475 2.22 13.74 2.51 ; 
            RECT 5.61 2.69 5.98 3.06 ; 
            RECT 9.42 2.18 9.79 2.55 ; 
            RECT 10.955 2.69 11.325 3.06 ; 
            RECT 12.095 5.86 12.465 6.23 ; 
            RECT 16.105 7.135 16.475 7.505 ; 
            RECT 16.895 5.55 28.035 5.84 ; 
            RECT 16.895 6.03 20.735 6.32 ; 
            RECT 17.03 6.5 17.4 6.87 ; 
            RECT 17.6 12.2 23.28 12.49 ; 
            RECT 17.6 12.68 28.74 12.97 ; 
            RECT 17.735 13.15 18.105 13.52 ; 
            RECT 19.19 5.99 19.56 6.36 ; 
            RECT 19.19 12.16 19.56 12.53 ; 
            RECT 19.19 16.705 19.56 17.075 ; 
            RECT 19.19 16.89 19.56 20.7 ; 
            RECT 20.255 16.32 20.625 16.69 ; 
            RECT 22.355 6.03 32.575 6.32 ; 
            RECT 22.49 1.8 22.86 2.17 ; 
            RECT 22.49 1.835 61.975 2.135 ; 
            RECT 22.49 5.51 22.86 5.88 ; 
            RECT 22.49 6.5 22.86 6.87 ; 
            RECT 24.9 12.2 28.74 12.49 ; 
            RECT 24.9 12.68 34.2 12.97 ; 
            RECT 25.035 13.15 25.405 13.52 ; 
            RECT 26.845 2.6 27.215 2.97 ; 
            RECT 26.845 2.635 62.775 2.935 ; 
            RECT 26.845 12.16 27.215 12.53 ; 
            RECT 27.54 5.99 27.91 6.36 ; 
            RECT 29.655 5.55 37.115 5.84 ; 
            RECT 29.79 6.5 30.16 6.87 ; 
            RECT 30.36 12.2 34.2 12.49 ; 
            RECT 30.36 12.68 39.66 12.97 ; 
            RECT 30.495 13.15 30.865 13.52 ; 
            RECT 31.385 1.8 31.755 2.17 ; 
            RECT 31.385 12.64 31.755 13.01 ; 
            RECT 32.305 3.4 32.675 3.77 ; 
            RECT 32.305 3.435 63.575 3.735 ; 
            RECT 32.305 12.16 32.675 12.53 ; 
            RECT 33.41 2.6 33.78 2.97 ; 
            RECT 33.41 5.51 33.78 5.88 ; 
            RECT 34.195 6.03 41.655 6.32 ; 
            RECT 34.33 6.5 34.7 6.87 ; 
            RECT 35.82 12.2 39.66 12.49 ; 
            RECT 35.82 12.68 45.12 12.97 ; 
            RECT 35.955 13.15 36.325 13.52 ; 
            RECT 37.05 1.8 37.42 2.17 ; 
            RECT 37.05 5.99 37.42 6.36 ; 
            RECT 37.765 4.2 38.135 4.57 ; 
            RECT 37.765 4.235 64.375 4.535 ; 
            RECT 37.765 12.16 38.135 12.53 ; 
            RECT 38.735 5.55 46.195 5.84 ; 
            RECT 38.87 6.5 39.24 6.87 ; 
            RECT 41.28 12.2 45.12 12.49 ; 
            RECT 41.415 13.15 41.785 13.52 ; 
            RECT 42.04 3.4 42.41 3.77 ; 
            RECT 42.04 5.51 42.41 5.88 ; 
            RECT 42.725 5 43.095 5.37 ; 
            RECT 42.725 5.035 65.175 5.335 ; 
            RECT 42.725 12.16 43.095 12.53 ; 
            RECT 43.275 6.03 50.735 6.32 ; 
            RECT 43.41 6.5 43.78 6.87 ; 
            RECT 47.03 5.99 47.4 6.36 ; 
            RECT 47.815 5.55 55.275 5.84 ; 
            RECT 47.95 6.5 48.32 6.87 ; 
            RECT 51.57 4.2 51.94 4.57 ; 
            RECT 51.57 5.51 51.94 5.88 ; 
            RECT 52.355 6.03 59.815 6.32 ; 
            RECT 52.49 6.5 52.86 6.87 ; 
            RECT 56.11 1.8 56.48 2.17 ; 
            RECT 56.11 5.99 56.48 6.36 ; 
            RECT 56.895 5.55 64.355 5.84 ; 
            RECT 57.03 6.5 57.4 6.87 ; 
            RECT 60.65 5 61.02 5.37 ; 
            RECT 60.65 5.51 61.02 5.88 ; 
            RECT 61.435 6.03 64.355 6.32 ; 
            RECT 61.57 6.5 61.94 6.87 ; 
            RECT 61.575 1.2 61.975 2.135 ; 
            RECT 62.375 1.2 62.775 2.935 ; 
            RECT 62.92 5.99 63.29 6.36 ; 
            RECT 63.175 1.2 63.575 3.735 ; 
            RECT 63.975 1.2 64.375 4.535 ; 
            RECT 64.775 1.2 65.175 5.335 ; 
            RECT 65.575 1.2 65.975 1.57 ; 
            RECT 66.725 1.74 69.645 2.03 ; 
            RECT 66.725 2.22 69.645 2.51 ; 
            RECT 66.86 2.69 67.23 3.06 ; 
            RECT 68.21 2.18 68.58 2.55 ; 
            RECT 68.9 5.86 69.27 6.23 ; 
            RECT 69.275 1.7 69.645 2.07 ; 
        LAYER met3 ;
            RECT 0 19.8 72.71 20.7 ; 
            RECT 1.065 9.53 1.445 9.91 ; 
            RECT 1.07 2.69 1.44 3.06 ; 
            RECT 1.07 2.875 1.44 9.72 ; 
            RECT 1.54 1.64 2.03 2.13 ; 
            RECT 2.415 7.93 2.795 8.31 ; 
            RECT 2.42 2.18 2.79 2.55 ; 
            RECT 2.42 2.365 2.79 8.12 ; 
            RECT 2.435 0 66.82 0.9 ; 
            RECT 3.105 7.13 3.485 7.51 ; 
            RECT 3.11 5.86 3.48 6.23 ; 
            RECT 3.11 6.045 3.48 7.32 ; 
            RECT 5.605 10.33 5.985 10.71 ; 
            RECT 5.61 2.69 5.98 3.06 ; 
            RECT 5.61 2.875 5.98 10.52 ; 
            RECT 9.415 19.12 9.795 19.5 ; 
            RECT 9.42 2.18 9.79 2.55 ; 
            RECT 9.42 2.365 9.79 19.31 ; 
            RECT 10.95 14.33 11.33 14.71 ; 
            RECT 10.955 2.69 11.325 3.06 ; 
            RECT 10.955 2.875 11.325 14.52 ; 
            RECT 12.09 18.33 12.47 18.71 ; 
            RECT 12.095 5.86 12.465 6.23 ; 
            RECT 12.095 6.045 12.465 18.52 ; 
            RECT 16.045 7.075 16.535 7.565 ; 
            RECT 17.025 10.33 17.405 10.71 ; 
            RECT 17.03 6.5 17.4 6.87 ; 
            RECT 17.03 6.685 17.4 10.52 ; 
            RECT 17.73 14.33 18.11 14.71 ; 
            RECT 17.735 13.15 18.105 13.52 ; 
            RECT 17.735 13.335 18.105 14.52 ; 
            RECT 19.19 5.99 19.56 6.36 ; 
            RECT 19.19 6.175 19.56 12.345 ; 
            RECT 19.19 12.16 19.56 12.53 ; 
            RECT 19.19 12.345 19.56 16.89 ; 
            RECT 19.19 16.705 19.56 17.075 ; 
            RECT 20.25 18.33 20.63 18.71 ; 
            RECT 20.255 16.32 20.625 16.69 ; 
            RECT 20.255 16.505 20.625 18.52 ; 
            RECT 22.485 9.53 22.865 9.91 ; 
            RECT 22.49 1.8 22.86 2.17 ; 
            RECT 22.49 1.985 22.86 5.695 ; 
            RECT 22.49 5.51 22.86 5.88 ; 
            RECT 22.49 6.5 22.86 6.87 ; 
            RECT 22.49 6.685 22.86 9.72 ; 
            RECT 25.03 15.13 25.41 15.51 ; 
            RECT 25.035 13.15 25.405 13.52 ; 
            RECT 25.035 13.335 25.405 15.32 ; 
            RECT 26.845 2.6 27.215 2.97 ; 
            RECT 26.845 2.785 27.215 12.345 ; 
            RECT 26.845 12.16 27.215 12.53 ; 
            RECT 27.535 7.93 27.915 8.31 ; 
            RECT 27.54 5.99 27.91 6.36 ; 
            RECT 27.54 6.175 27.91 8.12 ; 
            RECT 29.785 15.13 30.165 15.51 ; 
            RECT 29.79 6.5 30.16 6.87 ; 
            RECT 29.79 6.685 30.16 15.32 ; 
            RECT 30.49 15.93 30.87 16.31 ; 
            RECT 30.495 13.15 30.865 13.52 ; 
            RECT 30.495 13.335 30.865 16.12 ; 
            RECT 31.385 1.8 31.755 2.17 ; 
            RECT 31.385 1.985 31.755 12.825 ; 
            RECT 31.385 12.64 31.755 13.01 ; 
            RECT 32.305 3.4 32.675 3.77 ; 
            RECT 32.305 3.585 32.675 12.345 ; 
            RECT 32.305 12.16 32.675 12.53 ; 
            RECT 33.41 2.6 33.78 2.97 ; 
            RECT 33.41 2.785 33.78 5.695 ; 
            RECT 33.41 5.51 33.78 5.88 ; 
            RECT 34.325 11.13 34.705 11.51 ; 
            RECT 34.33 6.5 34.7 6.87 ; 
            RECT 34.33 6.685 34.7 11.32 ; 
            RECT 35.95 16.73 36.33 17.11 ; 
            RECT 35.955 13.15 36.325 13.52 ; 
            RECT 35.955 13.335 36.325 16.92 ; 
            RECT 37.05 1.8 37.42 2.17 ; 
            RECT 37.05 1.985 37.42 6.175 ; 
            RECT 37.05 5.99 37.42 6.36 ; 
            RECT 37.765 4.2 38.135 4.57 ; 
            RECT 37.765 4.385 38.135 12.345 ; 
            RECT 37.765 12.16 38.135 12.53 ; 
            RECT 38.865 11.93 39.245 12.31 ; 
            RECT 38.87 6.5 39.24 6.87 ; 
            RECT 38.87 6.685 39.24 12.12 ; 
            RECT 41.41 17.53 41.79 17.91 ; 
            RECT 41.415 13.15 41.785 13.52 ; 
            RECT 41.415 13.335 41.785 17.72 ; 
            RECT 42.04 3.4 42.41 3.77 ; 
            RECT 42.04 3.585 42.41 5.695 ; 
            RECT 42.04 5.51 42.41 5.88 ; 
            RECT 42.725 5 43.095 5.37 ; 
            RECT 42.725 5.185 43.095 12.345 ; 
            RECT 42.725 12.16 43.095 12.53 ; 
            RECT 43.405 15.93 43.785 16.31 ; 
            RECT 43.41 6.5 43.78 6.87 ; 
            RECT 43.41 6.685 43.78 16.12 ; 
            RECT 47.025 7.93 47.405 8.31 ; 
            RECT 47.03 5.99 47.4 6.36 ; 
            RECT 47.03 6.175 47.4 8.12 ; 
            RECT 47.945 16.73 48.325 17.11 ; 
            RECT 47.95 6.5 48.32 6.87 ; 
            RECT 47.95 6.685 48.32 16.92 ; 
            RECT 51.57 4.2 51.94 4.57 ; 
            RECT 51.57 4.385 51.94 5.695 ; 
            RECT 51.57 5.51 51.94 5.88 ; 
            RECT 52.485 12.73 52.865 13.11 ; 
            RECT 52.49 6.5 52.86 6.87 ; 
            RECT 52.49 6.685 52.86 12.92 ; 
            RECT 56.11 1.8 56.48 2.17 ; 
            RECT 56.11 1.985 56.48 6.175 ; 
            RECT 56.11 5.99 56.48 6.36 ; 
            RECT 57.025 13.53 57.405 13.91 ; 
            RECT 57.03 6.5 57.4 6.87 ; 
            RECT 57.03 6.685 57.4 13.72 ; 
            RECT 60.65 5 61.02 5.37 ; 
            RECT 60.65 5.185 61.02 5.695 ; 
            RECT 60.65 5.51 61.02 5.88 ; 
            RECT 61.565 17.53 61.945 17.91 ; 
            RECT 61.57 6.5 61.94 6.87 ; 
            RECT 61.57 6.685 61.94 17.72 ; 
            RECT 62.915 7.93 63.295 8.31 ; 
            RECT 62.92 5.99 63.29 6.36 ; 
            RECT 62.92 6.175 63.29 8.12 ; 
            RECT 65.585 7.93 65.965 8.31 ; 
            RECT 65.59 1.2 65.96 1.57 ; 
            RECT 65.59 1.385 65.96 8.12 ; 
            RECT 66.855 8.73 67.235 9.11 ; 
            RECT 66.86 2.69 67.23 3.06 ; 
            RECT 66.86 2.875 67.23 8.92 ; 
            RECT 68.205 7.13 68.585 7.51 ; 
            RECT 68.21 2.18 68.58 2.55 ; 
            RECT 68.21 2.365 68.58 7.32 ; 
            RECT 68.895 7.13 69.275 7.51 ; 
            RECT 68.9 5.86 69.27 6.23 ; 
            RECT 68.9 6.045 69.27 7.32 ; 
            RECT 69.215 1.64 69.705 2.13 ; 
            RECT 71.455 7.93 71.835 8.31 ; 
            RECT 71.46 8.12 71.83 20.7 ; 
        LAYER met4 ;
            RECT 2.435 0 66.82 0.9 ; 
            RECT 9.415 19.12 9.795 19.5 ; 
            RECT 9.415 19.31 9.795 20 ; 
    END 
END kbank_half_switches 
END LIBRARY 

