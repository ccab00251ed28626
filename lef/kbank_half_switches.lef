# kbank_half_switches abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_half_switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 72.71 BY 21.42 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 21.49 20.42 21.86 21.42 ; 
        END 
    END IN 
    PIN B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 61.575 0 61.975 0.92 ; 
        END 
    END B 
    PIN T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 62.375 0 62.775 0.92 ; 
        END 
    END T0 
    PIN T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.175 0 63.575 0.92 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.975 0 64.375 0.92 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.775 0 65.175 0.92 ; 
        END 
    END T3 
    PIN A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 69.21 0 69.71 1.795 ; 
        END 
    END A 
    PIN F 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 0 2.035 1.795 ; 
        END 
    END F 
    PIN SUM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 19.72 72.71 20.22 ; 
        END 
    END SUM 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 66.375 0 66.775 0.92 ; 
            LAYER met4 ;
                RECT 0 6.84 72.71 7.24 ; 
        END 
    END VSS 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 65.575 0 65.975 0.92 ; 
            LAYER met4 ;
                RECT 0 7.64 72.71 8.04 ; 
        END 
    END VCM 
    PIN PH2E 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 8.44 72.71 8.84 ; 
        END 
    END PH2E 
    PIN PH2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 9.24 72.71 9.64 ; 
        END 
    END PH2 
    PIN PH1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.04 72.71 10.44 ; 
        END 
    END PH1 
    PIN TRIM0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.84 72.71 11.24 ; 
        END 
    END TRIM0 
    PIN TRIM1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 11.64 72.71 12.04 ; 
        END 
    END TRIM1 
    PIN TRIM2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 12.44 72.71 12.84 ; 
        END 
    END TRIM2 
    PIN TRIM3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 13.24 72.71 13.64 ; 
        END 
    END TRIM3 
    PIN PH1B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 14.04 72.71 14.44 ; 
        END 
    END PH1B 
    PIN TRIMB0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 14.84 72.71 15.24 ; 
        END 
    END TRIMB0 
    PIN TRIMB1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 15.64 72.71 16.04 ; 
        END 
    END TRIMB1 
    PIN TRIMB2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 16.44 72.71 16.84 ; 
        END 
    END TRIMB2 
    PIN TRIMB3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 17.24 72.71 17.64 ; 
        END 
    END TRIMB3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 18.04 72.71 18.44 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.18 4.205 0.59 ; 
            RECT 0.125 0.59 0.535 5.56 ; 
            RECT 0.125 5.56 4.205 5.97 ; 
            RECT 1.17 2.46 2.54 2.63 ; 
            RECT 1.6 1.09 2.08 1.26 ; 
            RECT 1.6 3.015 1.77 5.045 ; 
            RECT 2.06 3.015 2.23 5.045 ; 
            RECT 2.52 3.015 2.69 5.045 ; 
            RECT 2.67 1.09 3.15 1.26 ; 
            RECT 2.98 3.015 3.15 5.045 ; 
            RECT 3.795 0.59 4.205 5.56 ; 
            RECT 4.205 0.18 8.285 0.59 ; 
            RECT 4.205 0.59 4.615 5.56 ; 
            RECT 4.205 5.56 8.285 5.97 ; 
            RECT 5.25 2.46 6.62 2.63 ; 
            RECT 5.68 1.09 6.16 1.26 ; 
            RECT 5.68 3.015 5.85 5.045 ; 
            RECT 6.14 3.015 6.31 5.045 ; 
            RECT 6.6 3.015 6.77 5.045 ; 
            RECT 6.75 1.09 7.23 1.26 ; 
            RECT 7.06 3.015 7.23 5.045 ; 
            RECT 7.875 0.59 8.285 5.56 ; 
            RECT 9.09 0.18 13.63 0.59 ; 
            RECT 9.09 0.59 9.5 5.56 ; 
            RECT 9.09 5.56 13.63 5.97 ; 
            RECT 10.135 2.46 11.735 2.63 ; 
            RECT 10.565 1.09 11.045 1.26 ; 
            RECT 10.565 3.015 10.735 5.045 ; 
            RECT 11.025 3.015 11.195 5.045 ; 
            RECT 11.485 3.015 11.655 5.045 ; 
            RECT 11.945 3.015 12.115 5.045 ; 
            RECT 12.095 1.09 12.575 1.26 ; 
            RECT 12.405 3.015 12.575 5.045 ; 
            RECT 13.22 0.59 13.63 5.56 ; 
            RECT 18.385 3.99 23.845 4.4 ; 
            RECT 18.385 4.4 18.795 9.37 ; 
            RECT 18.385 9.37 23.845 9.78 ; 
            RECT 19.09 10.64 26.39 11.05 ; 
            RECT 19.09 11.05 19.5 16.02 ; 
            RECT 19.09 16.02 26.39 16.43 ; 
            RECT 19.43 6.27 22 6.44 ; 
            RECT 19.86 4.9 20.34 5.07 ; 
            RECT 19.86 6.825 20.03 8.855 ; 
            RECT 20.135 12.92 24.475 13.09 ; 
            RECT 20.32 6.825 20.49 8.855 ; 
            RECT 20.565 11.55 21.045 11.72 ; 
            RECT 20.565 13.475 20.735 15.505 ; 
            RECT 20.78 6.825 20.95 8.855 ; 
            RECT 21.025 13.475 21.195 15.505 ; 
            RECT 21.24 6.825 21.41 8.855 ; 
            RECT 21.485 13.475 21.655 15.505 ; 
            RECT 21.7 6.825 21.87 8.855 ; 
            RECT 21.945 13.475 22.115 15.505 ; 
            RECT 22.16 6.825 22.33 8.855 ; 
            RECT 22.31 4.9 22.79 5.07 ; 
            RECT 22.405 13.475 22.575 15.505 ; 
            RECT 22.62 6.825 22.79 8.855 ; 
            RECT 22.865 13.475 23.035 15.505 ; 
            RECT 23.325 13.475 23.495 15.505 ; 
            RECT 23.435 4.4 23.845 9.37 ; 
            RECT 23.785 13.475 23.955 15.505 ; 
            RECT 23.845 3.99 31.145 4.4 ; 
            RECT 23.845 4.4 24.255 9.37 ; 
            RECT 23.845 9.37 31.145 9.78 ; 
            RECT 24.245 13.475 24.415 15.505 ; 
            RECT 24.705 13.475 24.875 15.505 ; 
            RECT 24.855 11.55 25.335 11.72 ; 
            RECT 24.89 6.27 29.23 6.44 ; 
            RECT 25.165 13.475 25.335 15.505 ; 
            RECT 25.32 4.9 25.8 5.07 ; 
            RECT 25.32 6.825 25.49 8.855 ; 
            RECT 25.78 6.825 25.95 8.855 ; 
            RECT 25.98 11.05 26.39 16.02 ; 
            RECT 26.24 6.825 26.41 8.855 ; 
            RECT 26.39 10.64 31.85 11.05 ; 
            RECT 26.39 11.05 26.8 16.02 ; 
            RECT 26.39 16.02 31.85 16.43 ; 
            RECT 26.7 6.825 26.87 8.855 ; 
            RECT 27.16 6.825 27.33 8.855 ; 
            RECT 27.435 12.92 30.005 13.09 ; 
            RECT 27.62 6.825 27.79 8.855 ; 
            RECT 27.865 11.55 28.345 11.72 ; 
            RECT 27.865 13.475 28.035 15.505 ; 
            RECT 28.08 6.825 28.25 8.855 ; 
            RECT 28.325 13.475 28.495 15.505 ; 
            RECT 28.54 6.825 28.71 8.855 ; 
            RECT 28.785 13.475 28.955 15.505 ; 
            RECT 29 6.825 29.17 8.855 ; 
            RECT 29.245 13.475 29.415 15.505 ; 
            RECT 29.46 6.825 29.63 8.855 ; 
            RECT 29.61 4.9 30.09 5.07 ; 
            RECT 29.705 13.475 29.875 15.505 ; 
            RECT 29.92 6.825 30.09 8.855 ; 
            RECT 30.165 13.475 30.335 15.505 ; 
            RECT 30.315 11.55 30.795 11.72 ; 
            RECT 30.625 13.475 30.795 15.505 ; 
            RECT 30.735 4.4 31.145 9.37 ; 
            RECT 31.145 3.99 35.225 4.4 ; 
            RECT 31.145 4.4 31.555 9.37 ; 
            RECT 31.145 9.37 35.225 9.78 ; 
            RECT 31.44 11.05 31.85 16.02 ; 
            RECT 31.85 10.64 37.31 11.05 ; 
            RECT 31.85 11.05 32.26 16.02 ; 
            RECT 31.85 16.02 37.31 16.43 ; 
            RECT 32.19 6.27 33.56 6.44 ; 
            RECT 32.62 4.9 33.1 5.07 ; 
            RECT 32.62 6.825 32.79 8.855 ; 
            RECT 32.895 12.92 35.465 13.09 ; 
            RECT 33.08 6.825 33.25 8.855 ; 
            RECT 33.325 11.55 33.805 11.72 ; 
            RECT 33.325 13.475 33.495 15.505 ; 
            RECT 33.54 6.825 33.71 8.855 ; 
            RECT 33.69 4.9 34.17 5.07 ; 
            RECT 33.785 13.475 33.955 15.505 ; 
            RECT 34 6.825 34.17 8.855 ; 
            RECT 34.245 13.475 34.415 15.505 ; 
            RECT 34.705 13.475 34.875 15.505 ; 
            RECT 34.815 4.4 35.225 9.37 ; 
            RECT 35.165 13.475 35.335 15.505 ; 
            RECT 35.225 3.99 39.765 4.4 ; 
            RECT 35.225 4.4 35.635 9.37 ; 
            RECT 35.225 9.37 39.765 9.78 ; 
            RECT 35.625 13.475 35.795 15.505 ; 
            RECT 35.775 11.55 36.255 11.72 ; 
            RECT 36.085 13.475 36.255 15.505 ; 
            RECT 36.27 6.27 37.87 6.44 ; 
            RECT 36.7 4.9 37.18 5.07 ; 
            RECT 36.7 6.825 36.87 8.855 ; 
            RECT 36.9 11.05 37.31 16.02 ; 
            RECT 37.16 6.825 37.33 8.855 ; 
            RECT 37.31 10.64 42.77 11.05 ; 
            RECT 37.31 11.05 37.72 16.02 ; 
            RECT 37.31 16.02 42.77 16.43 ; 
            RECT 37.62 6.825 37.79 8.855 ; 
            RECT 38.08 6.825 38.25 8.855 ; 
            RECT 38.23 4.9 38.71 5.07 ; 
            RECT 38.355 12.92 40.925 13.09 ; 
            RECT 38.54 6.825 38.71 8.855 ; 
            RECT 38.785 11.55 39.265 11.72 ; 
            RECT 38.785 13.475 38.955 15.505 ; 
            RECT 39.245 13.475 39.415 15.505 ; 
            RECT 39.355 4.4 39.765 9.37 ; 
            RECT 39.705 13.475 39.875 15.505 ; 
            RECT 39.765 3.99 44.305 4.4 ; 
            RECT 39.765 4.4 40.175 9.37 ; 
            RECT 39.765 9.37 44.305 9.78 ; 
            RECT 40.165 13.475 40.335 15.505 ; 
            RECT 40.625 13.475 40.795 15.505 ; 
            RECT 40.81 6.27 42.41 6.44 ; 
            RECT 41.085 13.475 41.255 15.505 ; 
            RECT 41.235 11.55 41.715 11.72 ; 
            RECT 41.24 4.9 41.72 5.07 ; 
            RECT 41.24 6.825 41.41 8.855 ; 
            RECT 41.545 13.475 41.715 15.505 ; 
            RECT 41.7 6.825 41.87 8.855 ; 
            RECT 42.16 6.825 42.33 8.855 ; 
            RECT 42.36 11.05 42.77 16.02 ; 
            RECT 42.62 6.825 42.79 8.855 ; 
            RECT 42.77 4.9 43.25 5.07 ; 
            RECT 42.77 10.64 48.23 11.05 ; 
            RECT 42.77 11.05 43.18 16.02 ; 
            RECT 42.77 16.02 48.23 16.43 ; 
            RECT 43.08 6.825 43.25 8.855 ; 
            RECT 43.815 12.92 46.385 13.09 ; 
            RECT 43.895 4.4 44.305 9.37 ; 
            RECT 44.245 11.55 44.725 11.72 ; 
            RECT 44.245 13.475 44.415 15.505 ; 
            RECT 44.305 3.99 48.385 4.4 ; 
            RECT 44.305 4.4 44.715 9.37 ; 
            RECT 44.305 9.37 48.385 9.78 ; 
            RECT 44.705 13.475 44.875 15.505 ; 
            RECT 45.165 13.475 45.335 15.505 ; 
            RECT 45.35 6.27 46.72 6.44 ; 
            RECT 45.625 13.475 45.795 15.505 ; 
            RECT 45.78 4.9 46.26 5.07 ; 
            RECT 45.78 6.825 45.95 8.855 ; 
            RECT 46.085 13.475 46.255 15.505 ; 
            RECT 46.24 6.825 46.41 8.855 ; 
            RECT 46.545 13.475 46.715 15.505 ; 
            RECT 46.695 11.55 47.175 11.72 ; 
            RECT 46.7 6.825 46.87 8.855 ; 
            RECT 46.85 4.9 47.33 5.07 ; 
            RECT 47.005 13.475 47.175 15.505 ; 
            RECT 47.16 6.825 47.33 8.855 ; 
            RECT 47.82 11.05 48.23 16.02 ; 
            RECT 47.975 4.4 48.385 9.37 ; 
            RECT 48.385 3.99 52.465 4.4 ; 
            RECT 48.385 4.4 48.795 9.37 ; 
            RECT 48.385 9.37 52.465 9.78 ; 
            RECT 49.43 6.27 50.8 6.44 ; 
            RECT 49.86 4.9 50.34 5.07 ; 
            RECT 49.86 6.825 50.03 8.855 ; 
            RECT 50.32 6.825 50.49 8.855 ; 
            RECT 50.78 6.825 50.95 8.855 ; 
            RECT 50.93 4.9 51.41 5.07 ; 
            RECT 51.24 6.825 51.41 8.855 ; 
            RECT 52.055 4.4 52.465 9.37 ; 
            RECT 52.465 3.99 57.005 4.4 ; 
            RECT 52.465 4.4 52.875 9.37 ; 
            RECT 52.465 9.37 57.005 9.78 ; 
            RECT 53.51 6.27 55.11 6.44 ; 
            RECT 53.94 4.9 54.42 5.07 ; 
            RECT 53.94 6.825 54.11 8.855 ; 
            RECT 54.4 6.825 54.57 8.855 ; 
            RECT 54.86 6.825 55.03 8.855 ; 
            RECT 55.32 6.825 55.49 8.855 ; 
            RECT 55.47 4.9 55.95 5.07 ; 
            RECT 55.78 6.825 55.95 8.855 ; 
            RECT 56.595 4.4 57.005 9.37 ; 
            RECT 57.005 3.99 61.545 4.4 ; 
            RECT 57.005 4.4 57.415 9.37 ; 
            RECT 57.005 9.37 61.545 9.78 ; 
            RECT 58.05 6.27 59.65 6.44 ; 
            RECT 58.48 4.9 58.96 5.07 ; 
            RECT 58.48 6.825 58.65 8.855 ; 
            RECT 58.94 6.825 59.11 8.855 ; 
            RECT 59.4 6.825 59.57 8.855 ; 
            RECT 59.86 6.825 60.03 8.855 ; 
            RECT 60.01 4.9 60.49 5.07 ; 
            RECT 60.32 6.825 60.49 8.855 ; 
            RECT 61.135 4.4 61.545 9.37 ; 
            RECT 61.545 3.99 65.625 4.4 ; 
            RECT 61.545 4.4 61.955 9.37 ; 
            RECT 61.545 9.37 65.625 9.78 ; 
            RECT 62.59 6.27 63.96 6.44 ; 
            RECT 63.02 4.9 63.5 5.07 ; 
            RECT 63.02 6.825 63.19 8.855 ; 
            RECT 63.48 6.825 63.65 8.855 ; 
            RECT 63.94 6.825 64.11 8.855 ; 
            RECT 64.09 4.9 64.57 5.07 ; 
            RECT 64.4 6.825 64.57 8.855 ; 
            RECT 65.215 4.4 65.625 9.37 ; 
            RECT 66.375 0.18 70.455 0.59 ; 
            RECT 66.375 0.59 66.785 5.56 ; 
            RECT 66.375 5.56 70.455 5.97 ; 
            RECT 67.42 2.46 68.79 2.63 ; 
            RECT 67.85 1.09 68.33 1.26 ; 
            RECT 67.85 3.015 68.02 5.045 ; 
            RECT 68.31 3.015 68.48 5.045 ; 
            RECT 68.77 3.015 68.94 5.045 ; 
            RECT 68.92 1.09 69.4 1.26 ; 
            RECT 69.23 3.015 69.4 5.045 ; 
            RECT 70.045 0.59 70.455 5.56 ; 
        LAYER met1 ;
            RECT 0.125 0.18 4.205 0.59 ; 
            RECT 0.125 0.59 0.535 5.56 ; 
            RECT 0.125 5.56 4.205 5.97 ; 
            RECT 1.11 2.4 1.4 2.69 ; 
            RECT 1.125 2.435 1.385 2.755 ; 
            RECT 1.555 1.925 1.815 2.245 ; 
            RECT 1.57 1.03 1.8 2.23 ; 
            RECT 1.57 2.085 1.8 5.075 ; 
            RECT 2.015 1.925 2.275 2.245 ; 
            RECT 2.03 2.085 2.26 5.075 ; 
            RECT 2.475 1.445 2.735 1.765 ; 
            RECT 2.49 1.605 2.72 5.075 ; 
            RECT 2.935 1.445 3.195 1.765 ; 
            RECT 2.95 1.03 3.18 1.75 ; 
            RECT 2.95 1.605 3.18 5.075 ; 
            RECT 3.795 0.59 4.205 5.56 ; 
            RECT 4.205 0.18 8.285 0.59 ; 
            RECT 4.205 0.59 4.615 5.56 ; 
            RECT 4.205 5.56 8.285 5.97 ; 
            RECT 5.19 2.4 5.48 2.69 ; 
            RECT 5.205 2.435 5.465 2.755 ; 
            RECT 5.635 1.925 5.895 2.245 ; 
            RECT 5.65 1.03 5.88 2.23 ; 
            RECT 5.65 2.085 5.88 5.075 ; 
            RECT 6.095 1.925 6.355 2.245 ; 
            RECT 6.11 2.085 6.34 5.075 ; 
            RECT 6.555 1.445 6.815 1.765 ; 
            RECT 6.57 1.605 6.8 5.075 ; 
            RECT 7.015 1.445 7.275 1.765 ; 
            RECT 7.03 1.03 7.26 1.75 ; 
            RECT 7.03 1.605 7.26 5.075 ; 
            RECT 7.875 0.59 8.285 5.56 ; 
            RECT 9.09 0.18 13.63 0.59 ; 
            RECT 9.09 0.59 9.5 5.56 ; 
            RECT 9.09 5.56 13.63 5.97 ; 
            RECT 10.075 2.4 10.365 2.69 ; 
            RECT 10.09 2.435 10.35 2.755 ; 
            RECT 10.52 1.925 10.78 2.245 ; 
            RECT 10.535 1.03 10.765 2.23 ; 
            RECT 10.535 2.085 10.765 5.075 ; 
            RECT 10.98 1.925 11.24 2.245 ; 
            RECT 10.995 2.085 11.225 5.075 ; 
            RECT 11.44 1.445 11.7 1.765 ; 
            RECT 11.455 1.605 11.685 5.075 ; 
            RECT 11.9 1.925 12.16 2.245 ; 
            RECT 11.915 2.085 12.145 5.075 ; 
            RECT 12.36 1.925 12.62 2.245 ; 
            RECT 12.375 1.03 12.605 2.23 ; 
            RECT 12.375 2.085 12.605 5.075 ; 
            RECT 13.22 0.59 13.63 5.56 ; 
            RECT 18.385 3.99 23.845 4.4 ; 
            RECT 18.385 4.4 18.795 9.37 ; 
            RECT 18.385 9.37 23.845 9.78 ; 
            RECT 19.09 10.64 26.39 11.05 ; 
            RECT 19.09 11.05 19.5 16.02 ; 
            RECT 19.09 16.02 26.39 16.43 ; 
            RECT 19.37 6.21 19.66 6.5 ; 
            RECT 19.385 6.245 19.645 6.565 ; 
            RECT 19.815 5.735 20.075 6.055 ; 
            RECT 19.83 4.84 20.06 6.04 ; 
            RECT 19.83 5.895 20.06 8.885 ; 
            RECT 20.075 12.86 20.365 13.15 ; 
            RECT 20.09 12.895 20.35 13.215 ; 
            RECT 20.275 5.735 20.535 6.055 ; 
            RECT 20.29 5.895 20.52 8.885 ; 
            RECT 20.52 12.385 20.78 12.705 ; 
            RECT 20.535 11.49 20.765 12.69 ; 
            RECT 20.535 12.545 20.765 15.535 ; 
            RECT 20.735 5.255 20.995 5.575 ; 
            RECT 20.75 5.415 20.98 8.885 ; 
            RECT 20.98 12.385 21.24 12.705 ; 
            RECT 20.995 12.545 21.225 15.535 ; 
            RECT 21.195 5.735 21.455 6.055 ; 
            RECT 21.21 5.895 21.44 8.885 ; 
            RECT 21.44 11.905 21.7 12.225 ; 
            RECT 21.455 12.065 21.685 15.535 ; 
            RECT 21.655 5.255 21.915 5.575 ; 
            RECT 21.67 5.415 21.9 8.885 ; 
            RECT 21.9 12.385 22.16 12.705 ; 
            RECT 21.915 12.545 22.145 15.535 ; 
            RECT 22.115 5.735 22.375 6.055 ; 
            RECT 22.13 5.895 22.36 8.885 ; 
            RECT 22.36 11.905 22.62 12.225 ; 
            RECT 22.375 12.065 22.605 15.535 ; 
            RECT 22.575 5.735 22.835 6.055 ; 
            RECT 22.59 4.84 22.82 6.04 ; 
            RECT 22.59 5.895 22.82 8.885 ; 
            RECT 22.82 12.385 23.08 12.705 ; 
            RECT 22.835 12.545 23.065 15.535 ; 
            RECT 23.28 11.905 23.54 12.225 ; 
            RECT 23.295 12.065 23.525 15.535 ; 
            RECT 23.435 4.4 23.845 9.37 ; 
            RECT 23.74 12.385 24 12.705 ; 
            RECT 23.755 12.545 23.985 15.535 ; 
            RECT 23.845 3.99 31.145 4.4 ; 
            RECT 23.845 4.4 24.255 9.37 ; 
            RECT 23.845 9.37 31.145 9.78 ; 
            RECT 24.2 11.905 24.46 12.225 ; 
            RECT 24.215 12.065 24.445 15.535 ; 
            RECT 24.66 12.385 24.92 12.705 ; 
            RECT 24.675 12.545 24.905 15.535 ; 
            RECT 24.83 6.21 25.12 6.5 ; 
            RECT 24.845 6.245 25.105 6.565 ; 
            RECT 25.12 12.385 25.38 12.705 ; 
            RECT 25.135 11.49 25.365 12.69 ; 
            RECT 25.135 12.545 25.365 15.535 ; 
            RECT 25.275 5.735 25.535 6.055 ; 
            RECT 25.29 4.84 25.52 6.04 ; 
            RECT 25.29 5.895 25.52 8.885 ; 
            RECT 25.735 5.735 25.995 6.055 ; 
            RECT 25.75 5.895 25.98 8.885 ; 
            RECT 25.98 11.05 26.39 16.02 ; 
            RECT 26.195 5.255 26.455 5.575 ; 
            RECT 26.21 5.415 26.44 8.885 ; 
            RECT 26.39 10.64 31.85 11.05 ; 
            RECT 26.39 11.05 26.8 16.02 ; 
            RECT 26.39 16.02 31.85 16.43 ; 
            RECT 26.655 5.735 26.915 6.055 ; 
            RECT 26.67 5.895 26.9 8.885 ; 
            RECT 27.115 5.255 27.375 5.575 ; 
            RECT 27.13 5.415 27.36 8.885 ; 
            RECT 27.375 12.86 27.665 13.15 ; 
            RECT 27.39 12.895 27.65 13.215 ; 
            RECT 27.575 5.735 27.835 6.055 ; 
            RECT 27.59 5.895 27.82 8.885 ; 
            RECT 27.82 12.385 28.08 12.705 ; 
            RECT 27.835 11.49 28.065 12.69 ; 
            RECT 27.835 12.545 28.065 15.535 ; 
            RECT 28.035 5.255 28.295 5.575 ; 
            RECT 28.05 5.415 28.28 8.885 ; 
            RECT 28.28 12.385 28.54 12.705 ; 
            RECT 28.295 12.545 28.525 15.535 ; 
            RECT 28.495 5.735 28.755 6.055 ; 
            RECT 28.51 5.895 28.74 8.885 ; 
            RECT 28.74 11.905 29 12.225 ; 
            RECT 28.755 12.065 28.985 15.535 ; 
            RECT 28.955 5.255 29.215 5.575 ; 
            RECT 28.97 5.415 29.2 8.885 ; 
            RECT 29.2 12.385 29.46 12.705 ; 
            RECT 29.215 12.545 29.445 15.535 ; 
            RECT 29.415 5.735 29.675 6.055 ; 
            RECT 29.43 5.895 29.66 8.885 ; 
            RECT 29.66 11.905 29.92 12.225 ; 
            RECT 29.675 12.065 29.905 15.535 ; 
            RECT 29.875 5.735 30.135 6.055 ; 
            RECT 29.89 4.84 30.12 6.04 ; 
            RECT 29.89 5.895 30.12 8.885 ; 
            RECT 30.12 12.385 30.38 12.705 ; 
            RECT 30.135 12.545 30.365 15.535 ; 
            RECT 30.58 12.385 30.84 12.705 ; 
            RECT 30.595 11.49 30.825 12.69 ; 
            RECT 30.595 12.545 30.825 15.535 ; 
            RECT 30.735 4.4 31.145 9.37 ; 
            RECT 31.145 3.99 35.225 4.4 ; 
            RECT 31.145 4.4 31.555 9.37 ; 
            RECT 31.145 9.37 35.225 9.78 ; 
            RECT 31.44 11.05 31.85 16.02 ; 
            RECT 31.85 10.64 37.31 11.05 ; 
            RECT 31.85 11.05 32.26 16.02 ; 
            RECT 31.85 16.02 37.31 16.43 ; 
            RECT 32.13 6.21 32.42 6.5 ; 
            RECT 32.145 6.245 32.405 6.565 ; 
            RECT 32.575 5.735 32.835 6.055 ; 
            RECT 32.59 4.84 32.82 6.04 ; 
            RECT 32.59 5.895 32.82 8.885 ; 
            RECT 32.835 12.86 33.125 13.15 ; 
            RECT 32.85 12.895 33.11 13.215 ; 
            RECT 33.035 5.735 33.295 6.055 ; 
            RECT 33.05 5.895 33.28 8.885 ; 
            RECT 33.28 12.385 33.54 12.705 ; 
            RECT 33.295 11.49 33.525 12.69 ; 
            RECT 33.295 12.545 33.525 15.535 ; 
            RECT 33.495 5.255 33.755 5.575 ; 
            RECT 33.51 5.415 33.74 8.885 ; 
            RECT 33.74 12.385 34 12.705 ; 
            RECT 33.755 12.545 33.985 15.535 ; 
            RECT 33.955 5.255 34.215 5.575 ; 
            RECT 33.97 4.84 34.2 5.56 ; 
            RECT 33.97 5.415 34.2 8.885 ; 
            RECT 34.2 11.905 34.46 12.225 ; 
            RECT 34.215 12.065 34.445 15.535 ; 
            RECT 34.66 12.385 34.92 12.705 ; 
            RECT 34.675 12.545 34.905 15.535 ; 
            RECT 34.815 4.4 35.225 9.37 ; 
            RECT 35.12 11.905 35.38 12.225 ; 
            RECT 35.135 12.065 35.365 15.535 ; 
            RECT 35.225 3.99 39.765 4.4 ; 
            RECT 35.225 4.4 35.635 9.37 ; 
            RECT 35.225 9.37 39.765 9.78 ; 
            RECT 35.58 12.385 35.84 12.705 ; 
            RECT 35.595 12.545 35.825 15.535 ; 
            RECT 36.04 12.385 36.3 12.705 ; 
            RECT 36.055 11.49 36.285 12.69 ; 
            RECT 36.055 12.545 36.285 15.535 ; 
            RECT 36.21 6.21 36.5 6.5 ; 
            RECT 36.225 6.245 36.485 6.565 ; 
            RECT 36.655 5.735 36.915 6.055 ; 
            RECT 36.67 4.84 36.9 6.04 ; 
            RECT 36.67 5.895 36.9 8.885 ; 
            RECT 36.9 11.05 37.31 16.02 ; 
            RECT 37.115 5.735 37.375 6.055 ; 
            RECT 37.13 5.895 37.36 8.885 ; 
            RECT 37.31 10.64 42.77 11.05 ; 
            RECT 37.31 11.05 37.72 16.02 ; 
            RECT 37.31 16.02 42.77 16.43 ; 
            RECT 37.575 5.255 37.835 5.575 ; 
            RECT 37.59 5.415 37.82 8.885 ; 
            RECT 38.035 5.735 38.295 6.055 ; 
            RECT 38.05 5.895 38.28 8.885 ; 
            RECT 38.295 12.86 38.585 13.15 ; 
            RECT 38.31 12.895 38.57 13.215 ; 
            RECT 38.495 5.735 38.755 6.055 ; 
            RECT 38.51 4.84 38.74 6.04 ; 
            RECT 38.51 5.895 38.74 8.885 ; 
            RECT 38.74 12.385 39 12.705 ; 
            RECT 38.755 11.49 38.985 12.69 ; 
            RECT 38.755 12.545 38.985 15.535 ; 
            RECT 39.2 12.385 39.46 12.705 ; 
            RECT 39.215 12.545 39.445 15.535 ; 
            RECT 39.355 4.4 39.765 9.37 ; 
            RECT 39.66 11.905 39.92 12.225 ; 
            RECT 39.675 12.065 39.905 15.535 ; 
            RECT 39.765 3.99 44.305 4.4 ; 
            RECT 39.765 4.4 40.175 9.37 ; 
            RECT 39.765 9.37 44.305 9.78 ; 
            RECT 40.12 12.385 40.38 12.705 ; 
            RECT 40.135 12.545 40.365 15.535 ; 
            RECT 40.58 11.905 40.84 12.225 ; 
            RECT 40.595 12.065 40.825 15.535 ; 
            RECT 40.75 6.21 41.04 6.5 ; 
            RECT 40.765 6.245 41.025 6.565 ; 
            RECT 41.04 12.385 41.3 12.705 ; 
            RECT 41.055 12.545 41.285 15.535 ; 
            RECT 41.195 5.735 41.455 6.055 ; 
            RECT 41.21 4.84 41.44 6.04 ; 
            RECT 41.21 5.895 41.44 8.885 ; 
            RECT 41.5 12.385 41.76 12.705 ; 
            RECT 41.515 11.49 41.745 12.69 ; 
            RECT 41.515 12.545 41.745 15.535 ; 
            RECT 41.655 5.735 41.915 6.055 ; 
            RECT 41.67 5.895 41.9 8.885 ; 
            RECT 42.115 5.255 42.375 5.575 ; 
            RECT 42.13 5.415 42.36 8.885 ; 
            RECT 42.36 11.05 42.77 16.02 ; 
            RECT 42.575 5.735 42.835 6.055 ; 
            RECT 42.59 5.895 42.82 8.885 ; 
            RECT 42.77 10.64 48.23 11.05 ; 
            RECT 42.77 11.05 43.18 16.02 ; 
            RECT 42.77 16.02 48.23 16.43 ; 
            RECT 43.035 5.735 43.295 6.055 ; 
            RECT 43.05 4.84 43.28 6.04 ; 
            RECT 43.05 5.895 43.28 8.885 ; 
            RECT 43.755 12.86 44.045 13.15 ; 
            RECT 43.77 12.895 44.03 13.215 ; 
            RECT 43.895 4.4 44.305 9.37 ; 
            RECT 44.2 12.385 44.46 12.705 ; 
            RECT 44.215 11.49 44.445 12.69 ; 
            RECT 44.215 12.545 44.445 15.535 ; 
            RECT 44.305 3.99 48.385 4.4 ; 
            RECT 44.305 4.4 44.715 9.37 ; 
            RECT 44.305 9.37 48.385 9.78 ; 
            RECT 44.66 12.385 44.92 12.705 ; 
            RECT 44.675 12.545 44.905 15.535 ; 
            RECT 45.12 11.905 45.38 12.225 ; 
            RECT 45.135 12.065 45.365 15.535 ; 
            RECT 45.29 6.21 45.58 6.5 ; 
            RECT 45.305 6.245 45.565 6.565 ; 
            RECT 45.58 12.385 45.84 12.705 ; 
            RECT 45.595 12.545 45.825 15.535 ; 
            RECT 45.735 5.735 45.995 6.055 ; 
            RECT 45.75 4.84 45.98 6.04 ; 
            RECT 45.75 5.895 45.98 8.885 ; 
            RECT 46.04 11.905 46.3 12.225 ; 
            RECT 46.055 12.065 46.285 15.535 ; 
            RECT 46.195 5.735 46.455 6.055 ; 
            RECT 46.21 5.895 46.44 8.885 ; 
            RECT 46.5 12.385 46.76 12.705 ; 
            RECT 46.515 12.545 46.745 15.535 ; 
            RECT 46.655 5.255 46.915 5.575 ; 
            RECT 46.67 5.415 46.9 8.885 ; 
            RECT 46.96 12.385 47.22 12.705 ; 
            RECT 46.975 11.49 47.205 12.69 ; 
            RECT 46.975 12.545 47.205 15.535 ; 
            RECT 47.115 5.255 47.375 5.575 ; 
            RECT 47.13 4.84 47.36 5.56 ; 
            RECT 47.13 5.415 47.36 8.885 ; 
            RECT 47.82 11.05 48.23 16.02 ; 
            RECT 47.975 4.4 48.385 9.37 ; 
            RECT 48.385 3.99 52.465 4.4 ; 
            RECT 48.385 4.4 48.795 9.37 ; 
            RECT 48.385 9.37 52.465 9.78 ; 
            RECT 49.37 6.21 49.66 6.5 ; 
            RECT 49.385 6.245 49.645 6.565 ; 
            RECT 49.815 5.735 50.075 6.055 ; 
            RECT 49.83 4.84 50.06 6.04 ; 
            RECT 49.83 5.895 50.06 8.885 ; 
            RECT 50.275 5.735 50.535 6.055 ; 
            RECT 50.29 5.895 50.52 8.885 ; 
            RECT 50.735 5.255 50.995 5.575 ; 
            RECT 50.75 5.415 50.98 8.885 ; 
            RECT 51.195 5.255 51.455 5.575 ; 
            RECT 51.21 4.84 51.44 5.56 ; 
            RECT 51.21 5.415 51.44 8.885 ; 
            RECT 52.055 4.4 52.465 9.37 ; 
            RECT 52.465 3.99 57.005 4.4 ; 
            RECT 52.465 4.4 52.875 9.37 ; 
            RECT 52.465 9.37 57.005 9.78 ; 
            RECT 53.45 6.21 53.74 6.5 ; 
            RECT 53.465 6.245 53.725 6.565 ; 
            RECT 53.895 5.735 54.155 6.055 ; 
            RECT 53.91 4.84 54.14 6.04 ; 
            RECT 53.91 5.895 54.14 8.885 ; 
            RECT 54.355 5.735 54.615 6.055 ; 
            RECT 54.37 5.895 54.6 8.885 ; 
            RECT 54.815 5.255 55.075 5.575 ; 
            RECT 54.83 5.415 55.06 8.885 ; 
            RECT 55.275 5.735 55.535 6.055 ; 
            RECT 55.29 5.895 55.52 8.885 ; 
            RECT 55.735 5.735 55.995 6.055 ; 
            RECT 55.75 4.84 55.98 6.04 ; 
            RECT 55.75 5.895 55.98 8.885 ; 
            RECT 56.595 4.4 57.005 9.37 ; 
            RECT 57.005 3.99 61.545 4.4 ; 
            RECT 57.005 4.4 57.415 9.37 ; 
            RECT 57.005 9.37 61.545 9.78 ; 
            RECT 57.99 6.21 58.28 6.5 ; 
            RECT 58.005 6.245 58.265 6.565 ; 
            RECT 58.435 5.735 58.695 6.055 ; 
            RECT 58.45 4.84 58.68 6.04 ; 
            RECT 58.45 5.895 58.68 8.885 ; 
            RECT 58.895 5.735 59.155 6.055 ; 
            RECT 58.91 5.895 59.14 8.885 ; 
            RECT 59.355 5.255 59.615 5.575 ; 
            RECT 59.37 5.415 59.6 8.885 ; 
            RECT 59.815 5.735 60.075 6.055 ; 
            RECT 59.83 5.895 60.06 8.885 ; 
            RECT 60.275 5.735 60.535 6.055 ; 
            RECT 60.29 4.84 60.52 6.04 ; 
            RECT 60.29 5.895 60.52 8.885 ; 
            RECT 61.135 4.4 61.545 9.37 ; 
            RECT 61.545 3.99 65.625 4.4 ; 
            RECT 61.545 4.4 61.955 9.37 ; 
            RECT 61.545 9.37 65.625 9.78 ; 
            RECT 62.53 6.21 62.82 6.5 ; 
            RECT 62.545 6.245 62.805 6.565 ; 
            RECT 62.975 5.735 63.235 6.055 ; 
            RECT 62.99 4.84 63.22 6.04 ; 
            RECT 62.99 5.895 63.22 8.885 ; 
            RECT 63.435 5.735 63.695 6.055 ; 
            RECT 63.45 5.895 63.68 8.885 ; 
            RECT 63.895 5.255 64.155 5.575 ; 
            RECT 63.91 5.415 64.14 8.885 ; 
            RECT 64.355 5.255 64.615 5.575 ; 
            RECT 64.37 4.84 64.6 5.56 ; 
            RECT 64.37 5.415 64.6 8.885 ; 
            RECT 65.215 4.4 65.625 9.37 ; 
            RECT 66.375 0.18 70.455 0.59 ; 
            RECT 66.375 0.59 66.785 5.56 ; 
            RECT 66.375 5.56 70.455 5.97 ; 
            RECT 67.36 2.4 67.65 2.69 ; 
            RECT 67.375 2.435 67.635 2.755 ; 
            RECT 67.805 1.925 68.065 2.245 ; 
            RECT 67.82 1.03 68.05 2.23 ; 
            RECT 67.82 2.085 68.05 5.075 ; 
            RECT 68.265 1.925 68.525 2.245 ; 
            RECT 68.28 2.085 68.51 5.075 ; 
            RECT 68.725 1.445 68.985 1.765 ; 
            RECT 68.74 1.605 68.97 5.075 ; 
            RECT 69.185 1.445 69.445 1.765 ; 
            RECT 69.2 1.03 69.43 1.75 ; 
            RECT 69.2 1.605 69.43 5.075 ; 
            RECT 70.045 0.59 70.455 5.56 ; 
        LAYER met2 ;
            RECT 0.935 1.46 7.475 1.75 ; 
            RECT 0.935 1.94 3.395 2.23 ; 
            RECT 1.07 2.41 1.44 2.78 ; 
            RECT 1.6 1.42 1.97 1.79 ; 
            RECT 2.34 1.9 2.71 2.27 ; 
            RECT 3.03 5.58 3.4 5.95 ; 
            RECT 5.015 1.46 12.82 1.75 ; 
            RECT 5.015 1.94 12.82 2.23 ; 
            RECT 5.15 2.41 5.52 2.78 ; 
            RECT 8.5 1.9 8.87 2.27 ; 
            RECT 10.035 2.41 10.405 2.78 ; 
            RECT 11.175 5.58 11.545 5.95 ; 
            RECT 18.405 6.855 18.775 7.225 ; 
            RECT 19.195 5.27 30.335 5.56 ; 
            RECT 19.195 5.75 23.035 6.04 ; 
            RECT 19.33 6.22 19.7 6.59 ; 
            RECT 19.9 11.92 25.58 12.21 ; 
            RECT 19.9 12.4 31.04 12.69 ; 
            RECT 20.035 12.87 20.405 13.24 ; 
            RECT 21.49 5.71 21.86 6.08 ; 
            RECT 21.49 11.88 21.86 12.25 ; 
            RECT 21.49 18.845 21.86 19.215 ; 
            RECT 21.49 19.03 21.86 20.42 ; 
            RECT 22.555 16.04 22.925 16.41 ; 
            RECT 24.655 5.75 34.415 6.04 ; 
            RECT 24.79 1.52 25.16 1.89 ; 
            RECT 24.79 1.555 61.975 1.855 ; 
            RECT 24.79 5.23 25.16 5.6 ; 
            RECT 24.79 6.22 25.16 6.59 ; 
            RECT 27.2 11.92 31.04 12.21 ; 
            RECT 27.2 12.4 36.5 12.69 ; 
            RECT 27.335 12.87 27.705 13.24 ; 
            RECT 29.145 2.32 29.515 2.69 ; 
            RECT 29.145 2.355 62.775 2.655 ; 
            RECT 29.145 11.88 29.515 12.25 ; 
            RECT 29.86 5.71 30.23 6.08 ; 
            RECT 31.955 5.27 38.955 5.56 ; 
            RECT 32.09 6.22 32.46 6.59 ; 
            RECT 32.66 11.92 36.5 12.21 ; 
            RECT 32.66 12.4 41.96 12.69 ; 
            RECT 32.795 12.87 33.165 13.24 ; 
            RECT 33.685 1.52 34.055 1.89 ; 
            RECT 33.685 12.36 34.055 12.73 ; 
            RECT 34.605 3.12 34.975 3.49 ; 
            RECT 34.605 3.155 63.575 3.455 ; 
            RECT 34.605 11.88 34.975 12.25 ; 
            RECT 35.48 2.32 35.85 2.69 ; 
            RECT 35.48 5.23 35.85 5.6 ; 
            RECT 36.035 5.75 43.495 6.04 ; 
            RECT 36.17 6.22 36.54 6.59 ; 
            RECT 38.12 11.92 41.96 12.21 ; 
            RECT 38.12 12.4 47.42 12.69 ; 
            RECT 38.255 12.87 38.625 13.24 ; 
            RECT 39.34 1.52 39.71 1.89 ; 
            RECT 39.34 5.71 39.71 6.08 ; 
            RECT 40.015 3.92 40.385 4.29 ; 
            RECT 40.015 3.955 64.375 4.255 ; 
            RECT 40.015 11.88 40.385 12.25 ; 
            RECT 40.575 5.27 47.575 5.56 ; 
            RECT 40.71 6.22 41.08 6.59 ; 
            RECT 43.58 11.92 47.42 12.21 ; 
            RECT 43.715 12.87 44.085 13.24 ; 
            RECT 44.1 3.12 44.47 3.49 ; 
            RECT 44.1 5.23 44.47 5.6 ; 
            RECT 45.115 5.75 51.655 6.04 ; 
            RECT 45.25 6.22 45.62 6.59 ; 
            RECT 45.925 4.72 46.295 5.09 ; 
            RECT 45.925 4.755 65.175 5.055 ; 
            RECT 45.925 11.88 46.295 12.25 ; 
            RECT 48.41 5.71 48.78 6.08 ; 
            RECT 49.195 5.27 56.195 5.56 ; 
            RECT 49.33 6.22 49.7 6.59 ; 
            RECT 52.72 3.92 53.09 4.29 ; 
            RECT 52.72 5.23 53.09 5.6 ; 
            RECT 53.275 5.75 60.735 6.04 ; 
            RECT 53.41 6.22 53.78 6.59 ; 
            RECT 57.03 1.52 57.4 1.89 ; 
            RECT 57.03 5.71 57.4 6.08 ; 
            RECT 57.815 5.27 64.815 5.56 ; 
            RECT 57.95 6.22 58.32 6.59 ; 
            RECT 61.34 4.72 61.71 5.09 ; 
            RECT 61.34 5.23 61.71 5.6 ; 
            RECT 61.575 0.92 61.975 1.855 ; 
            RECT 62.355 5.75 64.815 6.04 ; 
            RECT 62.375 0.92 62.775 2.655 ; 
            RECT 62.49 6.22 62.86 6.59 ; 
            RECT 63.175 0.92 63.575 3.455 ; 
            RECT 63.61 5.71 63.98 6.08 ; 
            RECT 63.975 0.92 64.375 4.255 ; 
            RECT 64.775 0.92 65.175 5.055 ; 
            RECT 67.185 1.46 69.645 1.75 ; 
            RECT 67.185 1.94 69.645 2.23 ; 
            RECT 67.32 2.41 67.69 2.78 ; 
            RECT 68.44 1.9 68.81 2.27 ; 
            RECT 69.23 5.58 69.6 5.95 ; 
            RECT 69.275 1.42 69.645 1.79 ; 
        LAYER met3 ;
            RECT 0 19.52 72.71 20.42 ; 
            RECT 1.065 9.25 1.445 9.63 ; 
            RECT 1.07 2.41 1.44 2.78 ; 
            RECT 1.07 2.595 1.44 9.44 ; 
            RECT 1.54 1.36 2.03 1.85 ; 
            RECT 2.335 7.65 2.715 8.03 ; 
            RECT 2.34 1.9 2.71 2.27 ; 
            RECT 2.34 2.085 2.71 7.84 ; 
            RECT 3.025 6.85 3.405 7.23 ; 
            RECT 3.03 5.58 3.4 5.95 ; 
            RECT 3.03 5.765 3.4 7.04 ; 
            RECT 5.145 10.05 5.525 10.43 ; 
            RECT 5.15 2.41 5.52 2.78 ; 
            RECT 5.15 2.595 5.52 10.24 ; 
            RECT 8.495 18.84 8.875 19.22 ; 
            RECT 8.5 1.9 8.87 2.27 ; 
            RECT 8.5 2.085 8.87 19.03 ; 
            RECT 10.03 14.05 10.41 14.43 ; 
            RECT 10.035 2.41 10.405 2.78 ; 
            RECT 10.035 2.595 10.405 14.24 ; 
            RECT 11.17 18.05 11.55 18.43 ; 
            RECT 11.175 5.58 11.545 5.95 ; 
            RECT 11.175 5.765 11.545 18.24 ; 
            RECT 18.345 6.795 18.835 7.285 ; 
            RECT 19.325 10.05 19.705 10.43 ; 
            RECT 19.33 6.22 19.7 6.59 ; 
            RECT 19.33 6.405 19.7 10.24 ; 
            RECT 20.03 14.05 20.41 14.43 ; 
            RECT 20.035 12.87 20.405 13.24 ; 
            RECT 20.035 13.055 20.405 14.24 ; 
            RECT 21.49 5.71 21.86 6.08 ; 
            RECT 21.49 5.895 21.86 12.065 ; 
            RECT 21.49 11.88 21.86 12.25 ; 
            RECT 21.49 12.065 21.86 19.03 ; 
            RECT 21.49 18.845 21.86 19.215 ; 
            RECT 22.55 18.05 22.93 18.43 ; 
            RECT 22.555 16.04 22.925 16.41 ; 
            RECT 22.555 16.225 22.925 18.24 ; 
            RECT 24.785 9.25 25.165 9.63 ; 
            RECT 24.79 1.52 25.16 1.89 ; 
            RECT 24.79 1.705 25.16 5.415 ; 
            RECT 24.79 5.23 25.16 5.6 ; 
            RECT 24.79 6.22 25.16 6.59 ; 
            RECT 24.79 6.405 25.16 9.44 ; 
            RECT 27.33 14.85 27.71 15.23 ; 
            RECT 27.335 12.87 27.705 13.24 ; 
            RECT 27.335 13.055 27.705 15.04 ; 
            RECT 29.145 2.32 29.515 2.69 ; 
            RECT 29.145 2.505 29.515 12.065 ; 
            RECT 29.145 11.88 29.515 12.25 ; 
            RECT 29.855 7.65 30.235 8.03 ; 
            RECT 29.86 5.71 30.23 6.08 ; 
            RECT 29.86 5.895 30.23 7.84 ; 
            RECT 32.085 14.85 32.465 15.23 ; 
            RECT 32.09 6.22 32.46 6.59 ; 
            RECT 32.09 6.405 32.46 15.04 ; 
            RECT 32.79 15.65 33.17 16.03 ; 
            RECT 32.795 12.87 33.165 13.24 ; 
            RECT 32.795 13.055 33.165 15.84 ; 
            RECT 33.685 1.52 34.055 1.89 ; 
            RECT 33.685 1.705 34.055 12.545 ; 
            RECT 33.685 12.36 34.055 12.73 ; 
            RECT 34.605 3.12 34.975 3.49 ; 
            RECT 34.605 3.305 34.975 12.065 ; 
            RECT 34.605 11.88 34.975 12.25 ; 
            RECT 35.48 2.32 35.85 2.69 ; 
            RECT 35.48 2.505 35.85 5.415 ; 
            RECT 35.48 5.23 35.85 5.6 ; 
            RECT 36.165 10.85 36.545 11.23 ; 
            RECT 36.17 6.22 36.54 6.59 ; 
            RECT 36.17 6.405 36.54 11.04 ; 
            RECT 38.25 16.45 38.63 16.83 ; 
            RECT 38.255 12.87 38.625 13.24 ; 
            RECT 38.255 13.055 38.625 16.64 ; 
            RECT 39.34 1.52 39.71 1.89 ; 
            RECT 39.34 1.705 39.71 5.895 ; 
            RECT 39.34 5.71 39.71 6.08 ; 
            RECT 40.015 3.92 40.385 4.29 ; 
            RECT 40.015 4.105 40.385 12.065 ; 
            RECT 40.015 11.88 40.385 12.25 ; 
            RECT 40.705 11.65 41.085 12.03 ; 
            RECT 40.71 6.22 41.08 6.59 ; 
            RECT 40.71 6.405 41.08 11.84 ; 
            RECT 43.71 17.25 44.09 17.63 ; 
            RECT 43.715 12.87 44.085 13.24 ; 
            RECT 43.715 13.055 44.085 17.44 ; 
            RECT 44.1 3.12 44.47 3.49 ; 
            RECT 44.1 3.305 44.47 5.415 ; 
            RECT 44.1 5.23 44.47 5.6 ; 
            RECT 45.245 15.65 45.625 16.03 ; 
            RECT 45.25 6.22 45.62 6.59 ; 
            RECT 45.25 6.405 45.62 15.84 ; 
            RECT 45.925 4.72 46.295 5.09 ; 
            RECT 45.925 4.905 46.295 12.065 ; 
            RECT 45.925 11.88 46.295 12.25 ; 
            RECT 48.405 7.65 48.785 8.03 ; 
            RECT 48.41 5.71 48.78 6.08 ; 
            RECT 48.41 5.895 48.78 7.84 ; 
            RECT 49.325 16.45 49.705 16.83 ; 
            RECT 49.33 6.22 49.7 6.59 ; 
            RECT 49.33 6.405 49.7 16.64 ; 
            RECT 52.72 3.92 53.09 4.29 ; 
            RECT 52.72 4.105 53.09 5.415 ; 
            RECT 52.72 5.23 53.09 5.6 ; 
            RECT 53.405 12.45 53.785 12.83 ; 
            RECT 53.41 6.22 53.78 6.59 ; 
            RECT 53.41 6.405 53.78 12.64 ; 
            RECT 57.03 1.52 57.4 1.89 ; 
            RECT 57.03 1.705 57.4 5.895 ; 
            RECT 57.03 5.71 57.4 6.08 ; 
            RECT 57.945 13.25 58.325 13.63 ; 
            RECT 57.95 6.22 58.32 6.59 ; 
            RECT 57.95 6.405 58.32 13.44 ; 
            RECT 61.34 4.72 61.71 5.09 ; 
            RECT 61.34 4.905 61.71 5.415 ; 
            RECT 61.34 5.23 61.71 5.6 ; 
            RECT 62.485 17.25 62.865 17.63 ; 
            RECT 62.49 6.22 62.86 6.59 ; 
            RECT 62.49 6.405 62.86 17.44 ; 
            RECT 63.605 7.65 63.985 8.03 ; 
            RECT 63.61 5.71 63.98 6.08 ; 
            RECT 63.61 5.895 63.98 7.84 ; 
            RECT 65.585 7.65 65.965 8.03 ; 
            RECT 65.59 0.275 65.96 0.645 ; 
            RECT 65.59 0.46 65.96 7.84 ; 
            RECT 67.315 8.45 67.695 8.83 ; 
            RECT 67.32 2.41 67.69 2.78 ; 
            RECT 67.32 2.595 67.69 8.64 ; 
            RECT 68.435 6.85 68.815 7.23 ; 
            RECT 68.44 1.9 68.81 2.27 ; 
            RECT 68.44 2.085 68.81 7.04 ; 
            RECT 69.215 1.36 69.705 1.85 ; 
            RECT 69.225 6.85 69.605 7.23 ; 
            RECT 69.23 5.58 69.6 5.95 ; 
            RECT 69.23 5.765 69.6 7.04 ; 
            RECT 71.455 7.65 71.835 8.03 ; 
            RECT 71.46 7.84 71.83 20.42 ; 
        LAYER met4 ;
            RECT 8.495 18.84 8.875 19.22 ; 
            RECT 8.495 19.03 8.875 19.72 ; 
    END 
END kbank_half_switches 
END LIBRARY 

