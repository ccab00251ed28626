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
                RECT 21.49 20.7 21.86 21.7 ; 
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
            RECT 0.125 0.46 4.205 0.87 ; 
            RECT 0.125 0.87 0.535 5.84 ; 
            RECT 0.125 5.84 4.205 6.25 ; 
            RECT 1.17 2.74 2.54 2.91 ; 
            RECT 1.6 1.37 2.08 1.54 ; 
            RECT 1.6 3.295 1.77 5.325 ; 
            RECT 2.06 3.295 2.23 5.325 ; 
            RECT 2.52 3.295 2.69 5.325 ; 
            RECT 2.67 1.37 3.15 1.54 ; 
            RECT 2.98 3.295 3.15 5.325 ; 
            RECT 3.795 0.87 4.205 5.84 ; 
            RECT 4.205 0.46 8.285 0.87 ; 
            RECT 4.205 0.87 4.615 5.84 ; 
            RECT 4.205 5.84 8.285 6.25 ; 
            RECT 5.25 2.74 6.62 2.91 ; 
            RECT 5.68 1.37 6.16 1.54 ; 
            RECT 5.68 3.295 5.85 5.325 ; 
            RECT 6.14 3.295 6.31 5.325 ; 
            RECT 6.6 3.295 6.77 5.325 ; 
            RECT 6.75 1.37 7.23 1.54 ; 
            RECT 7.06 3.295 7.23 5.325 ; 
            RECT 7.875 0.87 8.285 5.84 ; 
            RECT 9.09 0.46 13.63 0.87 ; 
            RECT 9.09 0.87 9.5 5.84 ; 
            RECT 9.09 5.84 13.63 6.25 ; 
            RECT 10.135 2.74 11.735 2.91 ; 
            RECT 10.565 1.37 11.045 1.54 ; 
            RECT 10.565 3.295 10.735 5.325 ; 
            RECT 11.025 3.295 11.195 5.325 ; 
            RECT 11.485 3.295 11.655 5.325 ; 
            RECT 11.945 3.295 12.115 5.325 ; 
            RECT 12.095 1.37 12.575 1.54 ; 
            RECT 12.405 3.295 12.575 5.325 ; 
            RECT 13.22 0.87 13.63 5.84 ; 
            RECT 18.385 4.27 23.845 4.68 ; 
            RECT 18.385 4.68 18.795 9.65 ; 
            RECT 18.385 9.65 23.845 10.06 ; 
            RECT 19.09 10.92 26.39 11.33 ; 
            RECT 19.09 11.33 19.5 16.3 ; 
            RECT 19.09 16.3 26.39 16.71 ; 
            RECT 19.43 6.55 22 6.72 ; 
            RECT 19.86 5.18 20.34 5.35 ; 
            RECT 19.86 7.105 20.03 9.135 ; 
            RECT 20.135 13.2 24.475 13.37 ; 
            RECT 20.32 7.105 20.49 9.135 ; 
            RECT 20.565 11.83 21.045 12 ; 
            RECT 20.565 13.755 20.735 15.785 ; 
            RECT 20.78 7.105 20.95 9.135 ; 
            RECT 21.025 13.755 21.195 15.785 ; 
            RECT 21.24 7.105 21.41 9.135 ; 
            RECT 21.485 13.755 21.655 15.785 ; 
            RECT 21.7 7.105 21.87 9.135 ; 
            RECT 21.945 13.755 22.115 15.785 ; 
            RECT 22.16 7.105 22.33 9.135 ; 
            RECT 22.31 5.18 22.79 5.35 ; 
            RECT 22.405 13.755 22.575 15.785 ; 
            RECT 22.62 7.105 22.79 9.135 ; 
            RECT 22.865 13.755 23.035 15.785 ; 
            RECT 23.325 13.755 23.495 15.785 ; 
            RECT 23.435 4.68 23.845 9.65 ; 
            RECT 23.785 13.755 23.955 15.785 ; 
            RECT 23.845 4.27 31.145 4.68 ; 
            RECT 23.845 4.68 24.255 9.65 ; 
            RECT 23.845 9.65 31.145 10.06 ; 
            RECT 24.245 13.755 24.415 15.785 ; 
            RECT 24.705 13.755 24.875 15.785 ; 
            RECT 24.855 11.83 25.335 12 ; 
            RECT 24.89 6.55 29.23 6.72 ; 
            RECT 25.165 13.755 25.335 15.785 ; 
            RECT 25.32 5.18 25.8 5.35 ; 
            RECT 25.32 7.105 25.49 9.135 ; 
            RECT 25.78 7.105 25.95 9.135 ; 
            RECT 25.98 11.33 26.39 16.3 ; 
            RECT 26.24 7.105 26.41 9.135 ; 
            RECT 26.39 10.92 31.85 11.33 ; 
            RECT 26.39 11.33 26.8 16.3 ; 
            RECT 26.39 16.3 31.85 16.71 ; 
            RECT 26.7 7.105 26.87 9.135 ; 
            RECT 27.16 7.105 27.33 9.135 ; 
            RECT 27.435 13.2 30.005 13.37 ; 
            RECT 27.62 7.105 27.79 9.135 ; 
            RECT 27.865 11.83 28.345 12 ; 
            RECT 27.865 13.755 28.035 15.785 ; 
            RECT 28.08 7.105 28.25 9.135 ; 
            RECT 28.325 13.755 28.495 15.785 ; 
            RECT 28.54 7.105 28.71 9.135 ; 
            RECT 28.785 13.755 28.955 15.785 ; 
            RECT 29 7.105 29.17 9.135 ; 
            RECT 29.245 13.755 29.415 15.785 ; 
            RECT 29.46 7.105 29.63 9.135 ; 
            RECT 29.61 5.18 30.09 5.35 ; 
            RECT 29.705 13.755 29.875 15.785 ; 
            RECT 29.92 7.105 30.09 9.135 ; 
            RECT 30.165 13.755 30.335 15.785 ; 
            RECT 30.315 11.83 30.795 12 ; 
            RECT 30.625 13.755 30.795 15.785 ; 
            RECT 30.735 4.68 31.145 9.65 ; 
            RECT 31.145 4.27 35.225 4.68 ; 
            RECT 31.145 4.68 31.555 9.65 ; 
            RECT 31.145 9.65 35.225 10.06 ; 
            RECT 31.44 11.33 31.85 16.3 ; 
            RECT 31.85 10.92 37.31 11.33 ; 
            RECT 31.85 11.33 32.26 16.3 ; 
            RECT 31.85 16.3 37.31 16.71 ; 
            RECT 32.19 6.55 33.56 6.72 ; 
            RECT 32.62 5.18 33.1 5.35 ; 
            RECT 32.62 7.105 32.79 9.135 ; 
            RECT 32.895 13.2 35.465 13.37 ; 
            RECT 33.08 7.105 33.25 9.135 ; 
            RECT 33.325 11.83 33.805 12 ; 
            RECT 33.325 13.755 33.495 15.785 ; 
            RECT 33.54 7.105 33.71 9.135 ; 
            RECT 33.69 5.18 34.17 5.35 ; 
            RECT 33.785 13.755 33.955 15.785 ; 
            RECT 34 7.105 34.17 9.135 ; 
            RECT 34.245 13.755 34.415 15.785 ; 
            RECT 34.705 13.755 34.875 15.785 ; 
            RECT 34.815 4.68 35.225 9.65 ; 
            RECT 35.165 13.755 35.335 15.785 ; 
            RECT 35.225 4.27 39.765 4.68 ; 
            RECT 35.225 4.68 35.635 9.65 ; 
            RECT 35.225 9.65 39.765 10.06 ; 
            RECT 35.625 13.755 35.795 15.785 ; 
            RECT 35.775 11.83 36.255 12 ; 
            RECT 36.085 13.755 36.255 15.785 ; 
            RECT 36.27 6.55 37.87 6.72 ; 
            RECT 36.7 5.18 37.18 5.35 ; 
            RECT 36.7 7.105 36.87 9.135 ; 
            RECT 36.9 11.33 37.31 16.3 ; 
            RECT 37.16 7.105 37.33 9.135 ; 
            RECT 37.31 10.92 42.77 11.33 ; 
            RECT 37.31 11.33 37.72 16.3 ; 
            RECT 37.31 16.3 42.77 16.71 ; 
            RECT 37.62 7.105 37.79 9.135 ; 
            RECT 38.08 7.105 38.25 9.135 ; 
            RECT 38.23 5.18 38.71 5.35 ; 
            RECT 38.355 13.2 40.925 13.37 ; 
            RECT 38.54 7.105 38.71 9.135 ; 
            RECT 38.785 11.83 39.265 12 ; 
            RECT 38.785 13.755 38.955 15.785 ; 
            RECT 39.245 13.755 39.415 15.785 ; 
            RECT 39.355 4.68 39.765 9.65 ; 
            RECT 39.705 13.755 39.875 15.785 ; 
            RECT 39.765 4.27 44.305 4.68 ; 
            RECT 39.765 4.68 40.175 9.65 ; 
            RECT 39.765 9.65 44.305 10.06 ; 
            RECT 40.165 13.755 40.335 15.785 ; 
            RECT 40.625 13.755 40.795 15.785 ; 
            RECT 40.81 6.55 42.41 6.72 ; 
            RECT 41.085 13.755 41.255 15.785 ; 
            RECT 41.235 11.83 41.715 12 ; 
            RECT 41.24 5.18 41.72 5.35 ; 
            RECT 41.24 7.105 41.41 9.135 ; 
            RECT 41.545 13.755 41.715 15.785 ; 
            RECT 41.7 7.105 41.87 9.135 ; 
            RECT 42.16 7.105 42.33 9.135 ; 
            RECT 42.36 11.33 42.77 16.3 ; 
            RECT 42.62 7.105 42.79 9.135 ; 
            RECT 42.77 5.18 43.25 5.35 ; 
            RECT 42.77 10.92 48.23 11.33 ; 
            RECT 42.77 11.33 43.18 16.3 ; 
            RECT 42.77 16.3 48.23 16.71 ; 
            RECT 43.08 7.105 43.25 9.135 ; 
            RECT 43.815 13.2 46.385 13.37 ; 
            RECT 43.895 4.68 44.305 9.65 ; 
            RECT 44.245 11.83 44.725 12 ; 
            RECT 44.245 13.755 44.415 15.785 ; 
            RECT 44.305 4.27 48.385 4.68 ; 
            RECT 44.305 4.68 44.715 9.65 ; 
            RECT 44.305 9.65 48.385 10.06 ; 
            RECT 44.705 13.755 44.875 15.785 ; 
            RECT 45.165 13.755 45.335 15.785 ; 
            RECT 45.35 6.55 46.72 6.72 ; 
            RECT 45.625 13.755 45.795 15.785 ; 
            RECT 45.78 5.18 46.26 5.35 ; 
            RECT 45.78 7.105 45.95 9.135 ; 
            RECT 46.085 13.755 46.255 15.785 ; 
            RECT 46.24 7.105 46.41 9.135 ; 
            RECT 46.545 13.755 46.715 15.785 ; 
            RECT 46.695 11.83 47.175 12 ; 
            RECT 46.7 7.105 46.87 9.135 ; 
            RECT 46.85 5.18 47.33 5.35 ; 
            RECT 47.005 13.755 47.175 15.785 ; 
            RECT 47.16 7.105 47.33 9.135 ; 
            RECT 47.82 11.33 48.23 16.3 ; 
            RECT 47.975 4.68 48.385 9.65 ; 
            RECT 48.385 4.27 52.465 4.68 ; 
            RECT 48.385 4.68 48.795 9.65 ; 
            RECT 48.385 9.65 52.465 10.06 ; 
            RECT 49.43 6.55 50.8 6.72 ; 
            RECT 49.86 5.18 50.34 5.35 ; 
            RECT 49.86 7.105 50.03 9.135 ; 
            RECT 50.32 7.105 50.49 9.135 ; 
            RECT 50.78 7.105 50.95 9.135 ; 
            RECT 50.93 5.18 51.41 5.35 ; 
            RECT 51.24 7.105 51.41 9.135 ; 
            RECT 52.055 4.68 52.465 9.65 ; 
            RECT 52.465 4.27 57.005 4.68 ; 
            RECT 52.465 4.68 52.875 9.65 ; 
            RECT 52.465 9.65 57.005 10.06 ; 
            RECT 53.51 6.55 55.11 6.72 ; 
            RECT 53.94 5.18 54.42 5.35 ; 
            RECT 53.94 7.105 54.11 9.135 ; 
            RECT 54.4 7.105 54.57 9.135 ; 
            RECT 54.86 7.105 55.03 9.135 ; 
            RECT 55.32 7.105 55.49 9.135 ; 
            RECT 55.47 5.18 55.95 5.35 ; 
            RECT 55.78 7.105 55.95 9.135 ; 
            RECT 56.595 4.68 57.005 9.65 ; 
            RECT 57.005 4.27 61.545 4.68 ; 
            RECT 57.005 4.68 57.415 9.65 ; 
            RECT 57.005 9.65 61.545 10.06 ; 
            RECT 58.05 6.55 59.65 6.72 ; 
            RECT 58.48 5.18 58.96 5.35 ; 
            RECT 58.48 7.105 58.65 9.135 ; 
            RECT 58.94 7.105 59.11 9.135 ; 
            RECT 59.4 7.105 59.57 9.135 ; 
            RECT 59.86 7.105 60.03 9.135 ; 
            RECT 60.01 5.18 60.49 5.35 ; 
            RECT 60.32 7.105 60.49 9.135 ; 
            RECT 61.135 4.68 61.545 9.65 ; 
            RECT 61.545 4.27 65.625 4.68 ; 
            RECT 61.545 4.68 61.955 9.65 ; 
            RECT 61.545 9.65 65.625 10.06 ; 
            RECT 62.59 6.55 63.96 6.72 ; 
            RECT 63.02 5.18 63.5 5.35 ; 
            RECT 63.02 7.105 63.19 9.135 ; 
            RECT 63.48 7.105 63.65 9.135 ; 
            RECT 63.94 7.105 64.11 9.135 ; 
            RECT 64.09 5.18 64.57 5.35 ; 
            RECT 64.4 7.105 64.57 9.135 ; 
            RECT 65.215 4.68 65.625 9.65 ; 
            RECT 66.375 0.46 70.455 0.87 ; 
            RECT 66.375 0.87 66.785 5.84 ; 
            RECT 66.375 5.84 70.455 6.25 ; 
            RECT 67.42 2.74 68.79 2.91 ; 
            RECT 67.85 1.37 68.33 1.54 ; 
            RECT 67.85 3.295 68.02 5.325 ; 
            RECT 68.31 3.295 68.48 5.325 ; 
            RECT 68.77 3.295 68.94 5.325 ; 
            RECT 68.92 1.37 69.4 1.54 ; 
            RECT 69.23 3.295 69.4 5.325 ; 
            RECT 70.045 0.87 70.455 5.84 ; 
        LAYER met1 ;
            RECT 0.125 0.46 4.205 0.87 ; 
            RECT 0.125 0.87 0.535 5.84 ; 
            RECT 0.125 5.84 4.205 6.25 ; 
            RECT 1.11 2.68 1.4 2.97 ; 
            RECT 1.125 2.715 1.385 3.035 ; 
            RECT 1.555 2.205 1.815 2.525 ; 
            RECT 1.57 1.31 1.8 2.51 ; 
            RECT 1.57 2.365 1.8 5.355 ; 
            RECT 2.015 2.205 2.275 2.525 ; 
            RECT 2.03 2.365 2.26 5.355 ; 
            RECT 2.475 1.725 2.735 2.045 ; 
            RECT 2.49 1.885 2.72 5.355 ; 
            RECT 2.935 1.725 3.195 2.045 ; 
            RECT 2.95 1.31 3.18 2.03 ; 
            RECT 2.95 1.885 3.18 5.355 ; 
            RECT 3.795 0.87 4.205 5.84 ; 
            RECT 4.205 0.46 8.285 0.87 ; 
            RECT 4.205 0.87 4.615 5.84 ; 
            RECT 4.205 5.84 8.285 6.25 ; 
            RECT 5.19 2.68 5.48 2.97 ; 
            RECT 5.205 2.715 5.465 3.035 ; 
            RECT 5.635 2.205 5.895 2.525 ; 
            RECT 5.65 1.31 5.88 2.51 ; 
            RECT 5.65 2.365 5.88 5.355 ; 
            RECT 6.095 2.205 6.355 2.525 ; 
            RECT 6.11 2.365 6.34 5.355 ; 
            RECT 6.555 1.725 6.815 2.045 ; 
            RECT 6.57 1.885 6.8 5.355 ; 
            RECT 7.015 1.725 7.275 2.045 ; 
            RECT 7.03 1.31 7.26 2.03 ; 
            RECT 7.03 1.885 7.26 5.355 ; 
            RECT 7.875 0.87 8.285 5.84 ; 
            RECT 9.09 0.46 13.63 0.87 ; 
            RECT 9.09 0.87 9.5 5.84 ; 
            RECT 9.09 5.84 13.63 6.25 ; 
            RECT 10.075 2.68 10.365 2.97 ; 
            RECT 10.09 2.715 10.35 3.035 ; 
            RECT 10.52 2.205 10.78 2.525 ; 
            RECT 10.535 1.31 10.765 2.51 ; 
            RECT 10.535 2.365 10.765 5.355 ; 
            RECT 10.98 2.205 11.24 2.525 ; 
            RECT 10.995 2.365 11.225 5.355 ; 
            RECT 11.44 1.725 11.7 2.045 ; 
            RECT 11.455 1.885 11.685 5.355 ; 
            RECT 11.9 2.205 12.16 2.525 ; 
            RECT 11.915 2.365 12.145 5.355 ; 
            RECT 12.36 2.205 12.62 2.525 ; 
            RECT 12.375 1.31 12.605 2.51 ; 
            RECT 12.375 2.365 12.605 5.355 ; 
            RECT 13.22 0.87 13.63 5.84 ; 
            RECT 18.385 4.27 23.845 4.68 ; 
            RECT 18.385 4.68 18.795 9.65 ; 
            RECT 18.385 9.65 23.845 10.06 ; 
            RECT 19.09 10.92 26.39 11.33 ; 
            RECT 19.09 11.33 19.5 16.3 ; 
            RECT 19.09 16.3 26.39 16.71 ; 
            RECT 19.37 6.49 19.66 6.78 ; 
            RECT 19.385 6.525 19.645 6.845 ; 
            RECT 19.815 6.015 20.075 6.335 ; 
            RECT 19.83 5.12 20.06 6.32 ; 
            RECT 19.83 6.175 20.06 9.165 ; 
            RECT 20.075 13.14 20.365 13.43 ; 
            RECT 20.09 13.175 20.35 13.495 ; 
            RECT 20.275 6.015 20.535 6.335 ; 
            RECT 20.29 6.175 20.52 9.165 ; 
            RECT 20.52 12.665 20.78 12.985 ; 
            RECT 20.535 11.77 20.765 12.97 ; 
            RECT 20.535 12.825 20.765 15.815 ; 
            RECT 20.735 5.535 20.995 5.855 ; 
            RECT 20.75 5.695 20.98 9.165 ; 
            RECT 20.98 12.665 21.24 12.985 ; 
            RECT 20.995 12.825 21.225 15.815 ; 
            RECT 21.195 6.015 21.455 6.335 ; 
            RECT 21.21 6.175 21.44 9.165 ; 
            RECT 21.44 12.185 21.7 12.505 ; 
            RECT 21.455 12.345 21.685 15.815 ; 
            RECT 21.655 5.535 21.915 5.855 ; 
            RECT 21.67 5.695 21.9 9.165 ; 
            RECT 21.9 12.665 22.16 12.985 ; 
            RECT 21.915 12.825 22.145 15.815 ; 
            RECT 22.115 6.015 22.375 6.335 ; 
            RECT 22.13 6.175 22.36 9.165 ; 
            RECT 22.36 12.185 22.62 12.505 ; 
            RECT 22.375 12.345 22.605 15.815 ; 
            RECT 22.575 6.015 22.835 6.335 ; 
            RECT 22.59 5.12 22.82 6.32 ; 
            RECT 22.59 6.175 22.82 9.165 ; 
            RECT 22.82 12.665 23.08 12.985 ; 
            RECT 22.835 12.825 23.065 15.815 ; 
            RECT 23.28 12.185 23.54 12.505 ; 
            RECT 23.295 12.345 23.525 15.815 ; 
            RECT 23.435 4.68 23.845 9.65 ; 
            RECT 23.74 12.665 24 12.985 ; 
            RECT 23.755 12.825 23.985 15.815 ; 
            RECT 23.845 4.27 31.145 4.68 ; 
            RECT 23.845 4.68 24.255 9.65 ; 
            RECT 23.845 9.65 31.145 10.06 ; 
            RECT 24.2 12.185 24.46 12.505 ; 
            RECT 24.215 12.345 24.445 15.815 ; 
            RECT 24.66 12.665 24.92 12.985 ; 
            RECT 24.675 12.825 24.905 15.815 ; 
            RECT 24.83 6.49 25.12 6.78 ; 
            RECT 24.845 6.525 25.105 6.845 ; 
            RECT 25.12 12.665 25.38 12.985 ; 
            RECT 25.135 11.77 25.365 12.97 ; 
            RECT 25.135 12.825 25.365 15.815 ; 
            RECT 25.275 6.015 25.535 6.335 ; 
            RECT 25.29 5.12 25.52 6.32 ; 
            RECT 25.29 6.175 25.52 9.165 ; 
            RECT 25.735 6.015 25.995 6.335 ; 
            RECT 25.75 6.175 25.98 9.165 ; 
            RECT 25.98 11.33 26.39 16.3 ; 
            RECT 26.195 5.535 26.455 5.855 ; 
            RECT 26.21 5.695 26.44 9.165 ; 
            RECT 26.39 10.92 31.85 11.33 ; 
            RECT 26.39 11.33 26.8 16.3 ; 
            RECT 26.39 16.3 31.85 16.71 ; 
            RECT 26.655 6.015 26.915 6.335 ; 
            RECT 26.67 6.175 26.9 9.165 ; 
            RECT 27.115 5.535 27.375 5.855 ; 
            RECT 27.13 5.695 27.36 9.165 ; 
            RECT 27.375 13.14 27.665 13.43 ; 
            RECT 27.39 13.175 27.65 13.495 ; 
            RECT 27.575 6.015 27.835 6.335 ; 
            RECT 27.59 6.175 27.82 9.165 ; 
            RECT 27.82 12.665 28.08 12.985 ; 
            RECT 27.835 11.77 28.065 12.97 ; 
            RECT 27.835 12.825 28.065 15.815 ; 
            RECT 28.035 5.535 28.295 5.855 ; 
            RECT 28.05 5.695 28.28 9.165 ; 
            RECT 28.28 12.665 28.54 12.985 ; 
            RECT 28.295 12.825 28.525 15.815 ; 
            RECT 28.495 6.015 28.755 6.335 ; 
            RECT 28.51 6.175 28.74 9.165 ; 
            RECT 28.74 12.185 29 12.505 ; 
            RECT 28.755 12.345 28.985 15.815 ; 
            RECT 28.955 5.535 29.215 5.855 ; 
            RECT 28.97 5.695 29.2 9.165 ; 
            RECT 29.2 12.665 29.46 12.985 ; 
            RECT 29.215 12.825 29.445 15.815 ; 
            RECT 29.415 6.015 29.675 6.335 ; 
            RECT 29.43 6.175 29.66 9.165 ; 
            RECT 29.66 12.185 29.92 12.505 ; 
            RECT 29.675 12.345 29.905 15.815 ; 
            RECT 29.875 6.015 30.135 6.335 ; 
            RECT 29.89 5.12 30.12 6.32 ; 
            RECT 29.89 6.175 30.12 9.165 ; 
            RECT 30.12 12.665 30.38 12.985 ; 
            RECT 30.135 12.825 30.365 15.815 ; 
            RECT 30.58 12.665 30.84 12.985 ; 
            RECT 30.595 11.77 30.825 12.97 ; 
            RECT 30.595 12.825 30.825 15.815 ; 
            RECT 30.735 4.68 31.145 9.65 ; 
            RECT 31.145 4.27 35.225 4.68 ; 
            RECT 31.145 4.68 31.555 9.65 ; 
            RECT 31.145 9.65 35.225 10.06 ; 
            RECT 31.44 11.33 31.85 16.3 ; 
            RECT 31.85 10.92 37.31 11.33 ; 
            RECT 31.85 11.33 32.26 16.3 ; 
            RECT 31.85 16.3 37.31 16.71 ; 
            RECT 32.13 6.49 32.42 6.78 ; 
            RECT 32.145 6.525 32.405 6.845 ; 
            RECT 32.575 6.015 32.835 6.335 ; 
            RECT 32.59 5.12 32.82 6.32 ; 
            RECT 32.59 6.175 32.82 9.165 ; 
            RECT 32.835 13.14 33.125 13.43 ; 
            RECT 32.85 13.175 33.11 13.495 ; 
            RECT 33.035 6.015 33.295 6.335 ; 
            RECT 33.05 6.175 33.28 9.165 ; 
            RECT 33.28 12.665 33.54 12.985 ; 
            RECT 33.295 11.77 33.525 12.97 ; 
            RECT 33.295 12.825 33.525 15.815 ; 
            RECT 33.495 5.535 33.755 5.855 ; 
            RECT 33.51 5.695 33.74 9.165 ; 
            RECT 33.74 12.665 34 12.985 ; 
            RECT 33.755 12.825 33.985 15.815 ; 
            RECT 33.955 5.535 34.215 5.855 ; 
            RECT 33.97 5.12 34.2 5.84 ; 
            RECT 33.97 5.695 34.2 9.165 ; 
            RECT 34.2 12.185 34.46 12.505 ; 
            RECT 34.215 12.345 34.445 15.815 ; 
            RECT 34.66 12.665 34.92 12.985 ; 
            RECT 34.675 12.825 34.905 15.815 ; 
            RECT 34.815 4.68 35.225 9.65 ; 
            RECT 35.12 12.185 35.38 12.505 ; 
            RECT 35.135 12.345 35.365 15.815 ; 
            RECT 35.225 4.27 39.765 4.68 ; 
            RECT 35.225 4.68 35.635 9.65 ; 
            RECT 35.225 9.65 39.765 10.06 ; 
            RECT 35.58 12.665 35.84 12.985 ; 
            RECT 35.595 12.825 35.825 15.815 ; 
            RECT 36.04 12.665 36.3 12.985 ; 
            RECT 36.055 11.77 36.285 12.97 ; 
            RECT 36.055 12.825 36.285 15.815 ; 
            RECT 36.21 6.49 36.5 6.78 ; 
            RECT 36.225 6.525 36.485 6.845 ; 
            RECT 36.655 6.015 36.915 6.335 ; 
            RECT 36.67 5.12 36.9 6.32 ; 
            RECT 36.67 6.175 36.9 9.165 ; 
            RECT 36.9 11.33 37.31 16.3 ; 
            RECT 37.115 6.015 37.375 6.335 ; 
            RECT 37.13 6.175 37.36 9.165 ; 
            RECT 37.31 10.92 42.77 11.33 ; 
            RECT 37.31 11.33 37.72 16.3 ; 
            RECT 37.31 16.3 42.77 16.71 ; 
            RECT 37.575 5.535 37.835 5.855 ; 
            RECT 37.59 5.695 37.82 9.165 ; 
            RECT 38.035 6.015 38.295 6.335 ; 
            RECT 38.05 6.175 38.28 9.165 ; 
            RECT 38.295 13.14 38.585 13.43 ; 
            RECT 38.31 13.175 38.57 13.495 ; 
            RECT 38.495 6.015 38.755 6.335 ; 
            RECT 38.51 5.12 38.74 6.32 ; 
            RECT 38.51 6.175 38.74 9.165 ; 
            RECT 38.74 12.665 39 12.985 ; 
            RECT 38.755 11.77 38.985 12.97 ; 
            RECT 38.755 12.825 38.985 15.815 ; 
            RECT 39.2 12.665 39.46 12.985 ; 
            RECT 39.215 12.825 39.445 15.815 ; 
            RECT 39.355 4.68 39.765 9.65 ; 
            RECT 39.66 12.185 39.92 12.505 ; 
            RECT 39.675 12.345 39.905 15.815 ; 
            RECT 39.765 4.27 44.305 4.68 ; 
            RECT 39.765 4.68 40.175 9.65 ; 
            RECT 39.765 9.65 44.305 10.06 ; 
            RECT 40.12 12.665 40.38 12.985 ; 
            RECT 40.135 12.825 40.365 15.815 ; 
            RECT 40.58 12.185 40.84 12.505 ; 
            RECT 40.595 12.345 40.825 15.815 ; 
            RECT 40.75 6.49 41.04 6.78 ; 
            RECT 40.765 6.525 41.025 6.845 ; 
            RECT 41.04 12.665 41.3 12.985 ; 
            RECT 41.055 12.825 41.285 15.815 ; 
            RECT 41.195 6.015 41.455 6.335 ; 
            RECT 41.21 5.12 41.44 6.32 ; 
            RECT 41.21 6.175 41.44 9.165 ; 
            RECT 41.5 12.665 41.76 12.985 ; 
            RECT 41.515 11.77 41.745 12.97 ; 
            RECT 41.515 12.825 41.745 15.815 ; 
            RECT 41.655 6.015 41.915 6.335 ; 
            RECT 41.67 6.175 41.9 9.165 ; 
            RECT 42.115 5.535 42.375 5.855 ; 
            RECT 42.13 5.695 42.36 9.165 ; 
            RECT 42.36 11.33 42.77 16.3 ; 
            RECT 42.575 6.015 42.835 6.335 ; 
            RECT 42.59 6.175 42.82 9.165 ; 
            RECT 42.77 10.92 48.23 11.33 ; 
            RECT 42.77 11.33 43.18 16.3 ; 
            RECT 42.77 16.3 48.23 16.71 ; 
            RECT 43.035 6.015 43.295 6.335 ; 
            RECT 43.05 5.12 43.28 6.32 ; 
            RECT 43.05 6.175 43.28 9.165 ; 
            RECT 43.755 13.14 44.045 13.43 ; 
            RECT 43.77 13.175 44.03 13.495 ; 
            RECT 43.895 4.68 44.305 9.65 ; 
            RECT 44.2 12.665 44.46 12.985 ; 
            RECT 44.215 11.77 44.445 12.97 ; 
            RECT 44.215 12.825 44.445 15.815 ; 
            RECT 44.305 4.27 48.385 4.68 ; 
            RECT 44.305 4.68 44.715 9.65 ; 
            RECT 44.305 9.65 48.385 10.06 ; 
            RECT 44.66 12.665 44.92 12.985 ; 
            RECT 44.675 12.825 44.905 15.815 ; 
            RECT 45.12 12.185 45.38 12.505 ; 
            RECT 45.135 12.345 45.365 15.815 ; 
            RECT 45.29 6.49 45.58 6.78 ; 
            RECT 45.305 6.525 45.565 6.845 ; 
            RECT 45.58 12.665 45.84 12.985 ; 
            RECT 45.595 12.825 45.825 15.815 ; 
            RECT 45.735 6.015 45.995 6.335 ; 
            RECT 45.75 5.12 45.98 6.32 ; 
            RECT 45.75 6.175 45.98 9.165 ; 
            RECT 46.04 12.185 46.3 12.505 ; 
            RECT 46.055 12.345 46.285 15.815 ; 
            RECT 46.195 6.015 46.455 6.335 ; 
            RECT 46.21 6.175 46.44 9.165 ; 
            RECT 46.5 12.665 46.76 12.985 ; 
            RECT 46.515 12.825 46.745 15.815 ; 
            RECT 46.655 5.535 46.915 5.855 ; 
            RECT 46.67 5.695 46.9 9.165 ; 
            RECT 46.96 12.665 47.22 12.985 ; 
            RECT 46.975 11.77 47.205 12.97 ; 
            RECT 46.975 12.825 47.205 15.815 ; 
            RECT 47.115 5.535 47.375 5.855 ; 
            RECT 47.13 5.12 47.36 5.84 ; 
            RECT 47.13 5.695 47.36 9.165 ; 
            RECT 47.82 11.33 48.23 16.3 ; 
            RECT 47.975 4.68 48.385 9.65 ; 
            RECT 48.385 4.27 52.465 4.68 ; 
            RECT 48.385 4.68 48.795 9.65 ; 
            RECT 48.385 9.65 52.465 10.06 ; 
            RECT 49.37 6.49 49.66 6.78 ; 
            RECT 49.385 6.525 49.645 6.845 ; 
            RECT 49.815 6.015 50.075 6.335 ; 
            RECT 49.83 5.12 50.06 6.32 ; 
            RECT 49.83 6.175 50.06 9.165 ; 
            RECT 50.275 6.015 50.535 6.335 ; 
            RECT 50.29 6.175 50.52 9.165 ; 
            RECT 50.735 5.535 50.995 5.855 ; 
            RECT 50.75 5.695 50.98 9.165 ; 
            RECT 51.195 5.535 51.455 5.855 ; 
            RECT 51.21 5.12 51.44 5.84 ; 
            RECT 51.21 5.695 51.44 9.165 ; 
            RECT 52.055 4.68 52.465 9.65 ; 
            RECT 52.465 4.27 57.005 4.68 ; 
            RECT 52.465 4.68 52.875 9.65 ; 
            RECT 52.465 9.65 57.005 10.06 ; 
            RECT 53.45 6.49 53.74 6.78 ; 
            RECT 53.465 6.525 53.725 6.845 ; 
            RECT 53.895 6.015 54.155 6.335 ; 
            RECT 53.91 5.12 54.14 6.32 ; 
            RECT 53.91 6.175 54.14 9.165 ; 
            RECT 54.355 6.015 54.615 6.335 ; 
            RECT 54.37 6.175 54.6 9.165 ; 
            RECT 54.815 5.535 55.075 5.855 ; 
            RECT 54.83 5.695 55.06 9.165 ; 
            RECT 55.275 6.015 55.535 6.335 ; 
            RECT 55.29 6.175 55.52 9.165 ; 
            RECT 55.735 6.015 55.995 6.335 ; 
            RECT 55.75 5.12 55.98 6.32 ; 
            RECT 55.75 6.175 55.98 9.165 ; 
            RECT 56.595 4.68 57.005 9.65 ; 
            RECT 57.005 4.27 61.545 4.68 ; 
            RECT 57.005 4.68 57.415 9.65 ; 
            RECT 57.005 9.65 61.545 10.06 ; 
            RECT 57.99 6.49 58.28 6.78 ; 
            RECT 58.005 6.525 58.265 6.845 ; 
            RECT 58.435 6.015 58.695 6.335 ; 
            RECT 58.45 5.12 58.68 6.32 ; 
            RECT 58.45 6.175 58.68 9.165 ; 
            RECT 58.895 6.015 59.155 6.335 ; 
            RECT 58.91 6.175 59.14 9.165 ; 
            RECT 59.355 5.535 59.615 5.855 ; 
            RECT 59.37 5.695 59.6 9.165 ; 
            RECT 59.815 6.015 60.075 6.335 ; 
            RECT 59.83 6.175 60.06 9.165 ; 
            RECT 60.275 6.015 60.535 6.335 ; 
            RECT 60.29 5.12 60.52 6.32 ; 
            RECT 60.29 6.175 60.52 9.165 ; 
            RECT 61.135 4.68 61.545 9.65 ; 
            RECT 61.545 4.27 65.625 4.68 ; 
            RECT 61.545 4.68 61.955 9.65 ; 
            RECT 61.545 9.65 65.625 10.06 ; 
            RECT 62.53 6.49 62.82 6.78 ; 
            RECT 62.545 6.525 62.805 6.845 ; 
            RECT 62.975 6.015 63.235 6.335 ; 
            RECT 62.99 5.12 63.22 6.32 ; 
            RECT 62.99 6.175 63.22 9.165 ; 
            RECT 63.435 6.015 63.695 6.335 ; 
            RECT 63.45 6.175 63.68 9.165 ; 
            RECT 63.895 5.535 64.155 5.855 ; 
            RECT 63.91 5.695 64.14 9.165 ; 
            RECT 64.355 5.535 64.615 5.855 ; 
            RECT 64.37 5.12 64.6 5.84 ; 
            RECT 64.37 5.695 64.6 9.165 ; 
            RECT 65.215 4.68 65.625 9.65 ; 
            RECT 66.375 0.46 70.455 0.87 ; 
            RECT 66.375 0.87 66.785 5.84 ; 
            RECT 66.375 5.84 70.455 6.25 ; 
            RECT 67.36 2.68 67.65 2.97 ; 
            RECT 67.375 2.715 67.635 3.035 ; 
            RECT 67.805 2.205 68.065 2.525 ; 
            RECT 67.82 1.31 68.05 2.51 ; 
            RECT 67.82 2.365 68.05 5.355 ; 
            RECT 68.265 2.205 68.525 2.525 ; 
            RECT 68.28 2.365 68.51 5.355 ; 
            RECT 68.725 1.725 68.985 2.045 ; 
            RECT 68.74 1.885 68.97 5.355 ; 
            RECT 69.185 1.725 69.445 2.045 ; 
            RECT 69.2 1.31 69.43 2.03 ; 
            RECT 69.2 1.885 69.43 5.355 ; 
            RECT 70.045 0.87 70.455 5.84 ; 
        LAYER met2 ;
            RECT 0.935 1.74 7.475 2.03 ; 
            RECT 0.935 2.22 3.395 2.51 ; 
            RECT 1.07 2.69 1.44 3.06 ; 
            RECT 1.6 1.7 1.97 2.07 ; 
            RECT 2.34 2.18 2.71 2.55 ; 
            RECT 2.435 0 61.435 0.9 ; 
            RECT 3.03 5.86 3.4 6.23 ; 
            RECT 5.015 1.74 12.82 2.03 ; 
            RECT 5.015 2.22 12.82 2.51 ; 
            RECT 5.15 2.69 5.52 3.06 ; 
            RECT 8.5 2.18 8.87 2.55 ; 
            RECT 10.035 2.69 10.405 3.06 ; 
            RECT 11.175 5.86 11.545 6.23 ; 
            RECT 18.405 7.135 18.775 7.505 ; 
            RECT 19.195 5.55 30.335 5.84 ; 
            RECT 19.195 6.03 23.035 6.32 ; 
            RECT 19.33 6.5 19.7 6.87 ; 
            RECT 19.9 12.2 25.58 12.49 ; 
            RECT 19.9 12.68 31.04 12.97 ; 
            RECT 20.035 13.15 20.405 13.52 ; 
            RECT 21.49 5.99 21.86 6.36 ; 
            RECT 21.49 12.16 21.86 12.53 ; 
            RECT 21.49 16.705 21.86 17.075 ; 
            RECT 21.49 16.89 21.86 20.7 ; 
            RECT 22.555 16.32 22.925 16.69 ; 
            RECT 24.655 6.03 34.415 6.32 ; 
            RECT 24.79 1.8 25.16 2.17 ; 
            RECT 24.79 1.835 61.975 2.135 ; 
            RECT 24.79 5.51 25.16 5.88 ; 
            RECT 24.79 6.5 25.16 6.87 ; 
            RECT 27.2 12.2 31.04 12.49 ; 
            RECT 27.2 12.68 36.5 12.97 ; 
            RECT 27.335 13.15 27.705 13.52 ; 
            RECT 29.145 2.6 29.515 2.97 ; 
            RECT 29.145 2.635 62.775 2.935 ; 
            RECT 29.145 12.16 29.515 12.53 ; 
            RECT 29.86 5.99 30.23 6.36 ; 
            RECT 31.955 5.55 38.955 5.84 ; 
            RECT 32.09 6.5 32.46 6.87 ; 
            RECT 32.66 12.2 36.5 12.49 ; 
            RECT 32.66 12.68 41.96 12.97 ; 
            RECT 32.795 13.15 33.165 13.52 ; 
            RECT 33.685 1.8 34.055 2.17 ; 
            RECT 33.685 12.64 34.055 13.01 ; 
            RECT 34.605 3.4 34.975 3.77 ; 
            RECT 34.605 3.435 63.575 3.735 ; 
            RECT 34.605 12.16 34.975 12.53 ; 
            RECT 35.48 2.6 35.85 2.97 ; 
            RECT 35.48 5.51 35.85 5.88 ; 
            RECT 36.035 6.03 43.495 6.32 ; 
            RECT 36.17 6.5 36.54 6.87 ; 
            RECT 38.12 12.2 41.96 12.49 ; 
            RECT 38.12 12.68 47.42 12.97 ; 
            RECT 38.255 13.15 38.625 13.52 ; 
            RECT 39.34 1.8 39.71 2.17 ; 
            RECT 39.34 5.99 39.71 6.36 ; 
            RECT 40.015 4.2 40.385 4.57 ; 
            RECT 40.015 4.235 64.375 4.535 ; 
            RECT 40.015 12.16 40.385 12.53 ; 
            RECT 40.575 5.55 47.575 5.84 ; 
            RECT 40.71 6.5 41.08 6.87 ; 
            RECT 43.58 12.2 47.42 12.49 ; 
            RECT 43.715 13.15 44.085 13.52 ; 
            RECT 44.1 3.4 44.47 3.77 ; 
            RECT 44.1 5.51 44.47 5.88 ; 
            RECT 45.115 6.03 51.655 6.32 ; 
            RECT 45.25 6.5 45.62 6.87 ; 
            RECT 45.925 5 46.295 5.37 ; 
            RECT 45.925 5.035 65.175 5.335 ; 
            RECT 45.925 12.16 46.295 12.53 ; 
            RECT 48.41 5.99 48.78 6.36 ; 
            RECT 49.195 5.55 56.195 5.84 ; 
            RECT 49.33 6.5 49.7 6.87 ; 
            RECT 52.72 4.2 53.09 4.57 ; 
            RECT 52.72 5.51 53.09 5.88 ; 
            RECT 53.275 6.03 60.735 6.32 ; 
            RECT 53.41 6.5 53.78 6.87 ; 
            RECT 57.03 1.8 57.4 2.17 ; 
            RECT 57.03 5.99 57.4 6.36 ; 
            RECT 57.815 5.55 64.815 5.84 ; 
            RECT 57.95 6.5 58.32 6.87 ; 
            RECT 61.34 5 61.71 5.37 ; 
            RECT 61.34 5.51 61.71 5.88 ; 
            RECT 61.575 1.2 61.975 2.135 ; 
            RECT 62.355 6.03 64.815 6.32 ; 
            RECT 62.375 1.2 62.775 2.935 ; 
            RECT 62.49 6.5 62.86 6.87 ; 
            RECT 63.175 1.2 63.575 3.735 ; 
            RECT 63.61 5.99 63.98 6.36 ; 
            RECT 63.975 1.2 64.375 4.535 ; 
            RECT 64.775 1.2 65.175 5.335 ; 
            RECT 65.575 1.2 65.975 1.57 ; 
            RECT 67.185 1.74 69.645 2.03 ; 
            RECT 67.185 2.22 69.645 2.51 ; 
            RECT 67.32 2.69 67.69 3.06 ; 
            RECT 68.44 2.18 68.81 2.55 ; 
            RECT 69.13 5.86 69.5 6.23 ; 
            RECT 69.275 1.7 69.645 2.07 ; 
        LAYER met3 ;
            RECT 0 19.8 72.71 20.7 ; 
            RECT 1.065 9.53 1.445 9.91 ; 
            RECT 1.07 2.69 1.44 3.06 ; 
            RECT 1.07 2.875 1.44 9.72 ; 
            RECT 1.54 1.64 2.03 2.13 ; 
            RECT 2.335 7.93 2.715 8.31 ; 
            RECT 2.34 2.18 2.71 2.55 ; 
            RECT 2.34 2.365 2.71 8.12 ; 
            RECT 2.435 0 66.82 0.9 ; 
            RECT 3.025 7.13 3.405 7.51 ; 
            RECT 3.03 5.86 3.4 6.23 ; 
            RECT 3.03 6.045 3.4 7.32 ; 
            RECT 5.145 10.33 5.525 10.71 ; 
            RECT 5.15 2.69 5.52 3.06 ; 
            RECT 5.15 2.875 5.52 10.52 ; 
            RECT 8.495 19.12 8.875 19.5 ; 
            RECT 8.5 2.18 8.87 2.55 ; 
            RECT 8.5 2.365 8.87 19.31 ; 
            RECT 10.03 14.33 10.41 14.71 ; 
            RECT 10.035 2.69 10.405 3.06 ; 
            RECT 10.035 2.875 10.405 14.52 ; 
            RECT 11.17 18.33 11.55 18.71 ; 
            RECT 11.175 5.86 11.545 6.23 ; 
            RECT 11.175 6.045 11.545 18.52 ; 
            RECT 18.345 7.075 18.835 7.565 ; 
            RECT 19.325 10.33 19.705 10.71 ; 
            RECT 19.33 6.5 19.7 6.87 ; 
            RECT 19.33 6.685 19.7 10.52 ; 
            RECT 20.03 14.33 20.41 14.71 ; 
            RECT 20.035 13.15 20.405 13.52 ; 
            RECT 20.035 13.335 20.405 14.52 ; 
            RECT 21.49 5.99 21.86 6.36 ; 
            RECT 21.49 6.175 21.86 12.345 ; 
            RECT 21.49 12.16 21.86 12.53 ; 
            RECT 21.49 12.345 21.86 16.89 ; 
            RECT 21.49 16.705 21.86 17.075 ; 
            RECT 22.55 18.33 22.93 18.71 ; 
            RECT 22.555 16.32 22.925 16.69 ; 
            RECT 22.555 16.505 22.925 18.52 ; 
            RECT 24.785 9.53 25.165 9.91 ; 
            RECT 24.79 1.8 25.16 2.17 ; 
            RECT 24.79 1.985 25.16 5.695 ; 
            RECT 24.79 5.51 25.16 5.88 ; 
            RECT 24.79 6.5 25.16 6.87 ; 
            RECT 24.79 6.685 25.16 9.72 ; 
            RECT 27.33 15.13 27.71 15.51 ; 
            RECT 27.335 13.15 27.705 13.52 ; 
            RECT 27.335 13.335 27.705 15.32 ; 
            RECT 29.145 2.6 29.515 2.97 ; 
            RECT 29.145 2.785 29.515 12.345 ; 
            RECT 29.145 12.16 29.515 12.53 ; 
            RECT 29.855 7.93 30.235 8.31 ; 
            RECT 29.86 5.99 30.23 6.36 ; 
            RECT 29.86 6.175 30.23 8.12 ; 
            RECT 32.085 15.13 32.465 15.51 ; 
            RECT 32.09 6.5 32.46 6.87 ; 
            RECT 32.09 6.685 32.46 15.32 ; 
            RECT 32.79 15.93 33.17 16.31 ; 
            RECT 32.795 13.15 33.165 13.52 ; 
            RECT 32.795 13.335 33.165 16.12 ; 
            RECT 33.685 1.8 34.055 2.17 ; 
            RECT 33.685 1.985 34.055 12.825 ; 
            RECT 33.685 12.64 34.055 13.01 ; 
            RECT 34.605 3.4 34.975 3.77 ; 
            RECT 34.605 3.585 34.975 12.345 ; 
            RECT 34.605 12.16 34.975 12.53 ; 
            RECT 35.48 2.6 35.85 2.97 ; 
            RECT 35.48 2.785 35.85 5.695 ; 
            RECT 35.48 5.51 35.85 5.88 ; 
            RECT 36.165 11.13 36.545 11.51 ; 
            RECT 36.17 6.5 36.54 6.87 ; 
            RECT 36.17 6.685 36.54 11.32 ; 
            RECT 38.25 16.73 38.63 17.11 ; 
            RECT 38.255 13.15 38.625 13.52 ; 
            RECT 38.255 13.335 38.625 16.92 ; 
            RECT 39.34 1.8 39.71 2.17 ; 
            RECT 39.34 1.985 39.71 6.175 ; 
            RECT 39.34 5.99 39.71 6.36 ; 
            RECT 40.015 4.2 40.385 4.57 ; 
            RECT 40.015 4.385 40.385 12.345 ; 
            RECT 40.015 12.16 40.385 12.53 ; 
            RECT 40.705 11.93 41.085 12.31 ; 
            RECT 40.71 6.5 41.08 6.87 ; 
            RECT 40.71 6.685 41.08 12.12 ; 
            RECT 43.71 17.53 44.09 17.91 ; 
            RECT 43.715 13.15 44.085 13.52 ; 
            RECT 43.715 13.335 44.085 17.72 ; 
            RECT 44.1 3.4 44.47 3.77 ; 
            RECT 44.1 3.585 44.47 5.695 ; 
            RECT 44.1 5.51 44.47 5.88 ; 
            RECT 45.245 15.93 45.625 16.31 ; 
            RECT 45.25 6.5 45.62 6.87 ; 
            RECT 45.25 6.685 45.62 16.12 ; 
            RECT 45.925 5 46.295 5.37 ; 
            RECT 45.925 5.185 46.295 12.345 ; 
            RECT 45.925 12.16 46.295 12.53 ; 
            RECT 48.405 7.93 48.785 8.31 ; 
            RECT 48.41 5.99 48.78 6.36 ; 
            RECT 48.41 6.175 48.78 8.12 ; 
            RECT 49.325 16.73 49.705 17.11 ; 
            RECT 49.33 6.5 49.7 6.87 ; 
            RECT 49.33 6.685 49.7 16.92 ; 
            RECT 52.72 4.2 53.09 4.57 ; 
            RECT 52.72 4.385 53.09 5.695 ; 
            RECT 52.72 5.51 53.09 5.88 ; 
            RECT 53.405 12.73 53.785 13.11 ; 
            RECT 53.41 6.5 53.78 6.87 ; 
            RECT 53.41 6.685 53.78 12.92 ; 
            RECT 57.03 1.8 57.4 2.17 ; 
            RECT 57.03 1.985 57.4 6.175 ; 
            RECT 57.03 5.99 57.4 6.36 ; 
            RECT 57.945 13.53 58.325 13.91 ; 
            RECT 57.95 6.5 58.32 6.87 ; 
            RECT 57.95 6.685 58.32 13.72 ; 
            RECT 61.34 5 61.71 5.37 ; 
            RECT 61.34 5.185 61.71 5.695 ; 
            RECT 61.34 5.51 61.71 5.88 ; 
            RECT 62.485 17.53 62.865 17.91 ; 
            RECT 62.49 6.5 62.86 6.87 ; 
            RECT 62.49 6.685 62.86 17.72 ; 
            RECT 63.605 7.93 63.985 8.31 ; 
            RECT 63.61 5.99 63.98 6.36 ; 
            RECT 63.61 6.175 63.98 8.12 ; 
            RECT 65.585 7.93 65.965 8.31 ; 
            RECT 65.59 1.2 65.96 1.57 ; 
            RECT 65.59 1.385 65.96 8.12 ; 
            RECT 67.315 8.73 67.695 9.11 ; 
            RECT 67.32 2.69 67.69 3.06 ; 
            RECT 67.32 2.875 67.69 8.92 ; 
            RECT 68.435 7.13 68.815 7.51 ; 
            RECT 68.44 2.18 68.81 2.55 ; 
            RECT 68.44 2.365 68.81 7.32 ; 
            RECT 69.125 7.13 69.505 7.51 ; 
            RECT 69.13 5.86 69.5 6.23 ; 
            RECT 69.13 6.045 69.5 7.32 ; 
            RECT 69.215 1.64 69.705 2.13 ; 
            RECT 71.455 7.93 71.835 8.31 ; 
            RECT 71.46 8.12 71.83 20.7 ; 
        LAYER met4 ;
            RECT 2.435 0 66.82 0.9 ; 
            RECT 8.495 19.12 8.875 19.5 ; 
            RECT 8.495 19.31 8.875 20 ; 
    END 
END kbank_half_switches 
END LIBRARY 

