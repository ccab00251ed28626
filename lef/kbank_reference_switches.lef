# kbank_reference_switches abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_reference_switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 59.25 BY 21.42 ;
    PIN XP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 38.955 20.42 39.325 21.42 ; 
        END 
    END XP 
    PIN XN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 44.62 20.42 44.99 21.42 ; 
        END 
    END XN 
    PIN CXP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 52.615 0 53.015 0.92 ; 
        END 
    END CXP 
    PIN CXN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 53.415 0 53.815 0.92 ; 
        END 
    END CXN 
    PIN SUMP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 6.665 19.72 59.25 20.22 ; 
                RECT 6.665 0 7.165 0.92 ; 
        END 
    END SUMP 
    PIN SUMN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 19.72 2.035 20.22 ; 
                RECT 1.535 0 2.035 0.92 ; 
        END 
    END SUMN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 54.215 0 54.615 0.92 ; 
            LAYER met4 ;
                RECT 0 6.84 59.25 7.24 ; 
        END 
    END VSS 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 7.64 59.25 8.04 ; 
        END 
    END VCM 
    PIN PH2E 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 8.44 59.25 8.84 ; 
        END 
    END PH2E 
    PIN PH2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 9.24 59.25 9.64 ; 
        END 
    END PH2 
    PIN PH1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.04 59.25 10.44 ; 
        END 
    END PH1 
    PIN TRIM0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.84 59.25 11.24 ; 
        END 
    END TRIM0 
    PIN TRIM1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 11.64 59.25 12.04 ; 
        END 
    END TRIM1 
    PIN TRIM2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 12.44 59.25 12.84 ; 
        END 
    END TRIM2 
    PIN TRIM3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 13.24 59.25 13.64 ; 
        END 
    END TRIM3 
    PIN PH1B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 14.04 59.25 14.44 ; 
        END 
    END PH1B 
    PIN TRIMB0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 14.84 59.25 15.24 ; 
        END 
    END TRIMB0 
    PIN TRIMB1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 15.64 59.25 16.04 ; 
        END 
    END TRIMB1 
    PIN TRIMB2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 16.44 59.25 16.84 ; 
        END 
    END TRIMB2 
    PIN TRIMB3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 17.24 59.25 17.64 ; 
        END 
    END TRIMB3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 18.04 59.25 18.44 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 29.105 3.99 36.405 4.4 ; 
            RECT 29.105 4.4 29.515 9.37 ; 
            RECT 29.105 9.37 36.405 9.78 ; 
            RECT 30.15 6.27 34.49 6.44 ; 
            RECT 30.58 4.9 31.06 5.07 ; 
            RECT 30.58 6.825 30.75 8.855 ; 
            RECT 31.04 6.825 31.21 8.855 ; 
            RECT 31.5 6.825 31.67 8.855 ; 
            RECT 31.96 6.825 32.13 8.855 ; 
            RECT 32.42 6.825 32.59 8.855 ; 
            RECT 32.88 6.825 33.05 8.855 ; 
            RECT 33.34 6.825 33.51 8.855 ; 
            RECT 33.8 6.825 33.97 8.855 ; 
            RECT 34.155 10.64 41.455 11.05 ; 
            RECT 34.155 11.05 34.565 16.02 ; 
            RECT 34.155 16.02 41.455 16.43 ; 
            RECT 34.26 6.825 34.43 8.855 ; 
            RECT 34.72 6.825 34.89 8.855 ; 
            RECT 34.87 4.9 35.35 5.07 ; 
            RECT 35.18 6.825 35.35 8.855 ; 
            RECT 35.2 12.92 39.54 13.09 ; 
            RECT 35.63 11.55 36.11 11.72 ; 
            RECT 35.63 13.475 35.8 15.505 ; 
            RECT 35.995 4.4 36.405 9.37 ; 
            RECT 36.09 13.475 36.26 15.505 ; 
            RECT 36.405 3.99 41.865 4.4 ; 
            RECT 36.405 4.4 36.815 9.37 ; 
            RECT 36.405 9.37 41.865 9.78 ; 
            RECT 36.55 13.475 36.72 15.505 ; 
            RECT 37.01 13.475 37.18 15.505 ; 
            RECT 37.45 6.27 40.02 6.44 ; 
            RECT 37.47 13.475 37.64 15.505 ; 
            RECT 37.88 4.9 38.36 5.07 ; 
            RECT 37.88 6.825 38.05 8.855 ; 
            RECT 37.93 13.475 38.1 15.505 ; 
            RECT 38.34 6.825 38.51 8.855 ; 
            RECT 38.39 13.475 38.56 15.505 ; 
            RECT 38.8 6.825 38.97 8.855 ; 
            RECT 38.85 13.475 39.02 15.505 ; 
            RECT 39.26 6.825 39.43 8.855 ; 
            RECT 39.31 13.475 39.48 15.505 ; 
            RECT 39.72 6.825 39.89 8.855 ; 
            RECT 39.77 13.475 39.94 15.505 ; 
            RECT 39.92 11.55 40.4 11.72 ; 
            RECT 40.18 6.825 40.35 8.855 ; 
            RECT 40.23 13.475 40.4 15.505 ; 
            RECT 40.33 4.9 40.81 5.07 ; 
            RECT 40.64 6.825 40.81 8.855 ; 
            RECT 41.045 11.05 41.455 16.02 ; 
            RECT 41.455 4.4 41.865 9.37 ; 
            RECT 41.455 10.64 48.755 11.05 ; 
            RECT 41.455 11.05 41.865 16.02 ; 
            RECT 41.455 16.02 48.755 16.43 ; 
            RECT 41.865 3.99 47.325 4.4 ; 
            RECT 41.865 4.4 42.275 9.37 ; 
            RECT 41.865 9.37 47.325 9.78 ; 
            RECT 42.5 12.92 46.84 13.09 ; 
            RECT 42.91 6.27 45.48 6.44 ; 
            RECT 42.93 11.55 43.41 11.72 ; 
            RECT 42.93 13.475 43.1 15.505 ; 
            RECT 43.34 4.9 43.82 5.07 ; 
            RECT 43.34 6.825 43.51 8.855 ; 
            RECT 43.39 13.475 43.56 15.505 ; 
            RECT 43.8 6.825 43.97 8.855 ; 
            RECT 43.85 13.475 44.02 15.505 ; 
            RECT 44.26 6.825 44.43 8.855 ; 
            RECT 44.31 13.475 44.48 15.505 ; 
            RECT 44.72 6.825 44.89 8.855 ; 
            RECT 44.77 13.475 44.94 15.505 ; 
            RECT 45.18 6.825 45.35 8.855 ; 
            RECT 45.23 13.475 45.4 15.505 ; 
            RECT 45.64 6.825 45.81 8.855 ; 
            RECT 45.69 13.475 45.86 15.505 ; 
            RECT 45.79 4.9 46.27 5.07 ; 
            RECT 46.1 6.825 46.27 8.855 ; 
            RECT 46.15 13.475 46.32 15.505 ; 
            RECT 46.61 13.475 46.78 15.505 ; 
            RECT 46.915 4.4 47.325 9.37 ; 
            RECT 47.07 13.475 47.24 15.505 ; 
            RECT 47.22 11.55 47.7 11.72 ; 
            RECT 47.325 3.99 54.625 4.4 ; 
            RECT 47.325 4.4 47.735 9.37 ; 
            RECT 47.325 9.37 54.625 9.78 ; 
            RECT 47.53 13.475 47.7 15.505 ; 
            RECT 48.345 11.05 48.755 16.02 ; 
            RECT 48.37 6.27 52.71 6.44 ; 
            RECT 48.8 4.9 49.28 5.07 ; 
            RECT 48.8 6.825 48.97 8.855 ; 
            RECT 49.26 6.825 49.43 8.855 ; 
            RECT 49.72 6.825 49.89 8.855 ; 
            RECT 50.18 6.825 50.35 8.855 ; 
            RECT 50.64 6.825 50.81 8.855 ; 
            RECT 51.1 6.825 51.27 8.855 ; 
            RECT 51.56 6.825 51.73 8.855 ; 
            RECT 52.02 6.825 52.19 8.855 ; 
            RECT 52.48 6.825 52.65 8.855 ; 
            RECT 52.94 6.825 53.11 8.855 ; 
            RECT 53.09 4.9 53.57 5.07 ; 
            RECT 53.4 6.825 53.57 8.855 ; 
            RECT 54.215 4.4 54.625 9.37 ; 
        LAYER met1 ;
            RECT 29.105 3.99 36.405 4.4 ; 
            RECT 29.105 4.4 29.515 9.37 ; 
            RECT 29.105 9.37 36.405 9.78 ; 
            RECT 30.09 6.21 30.38 6.5 ; 
            RECT 30.105 6.245 30.365 6.565 ; 
            RECT 30.535 5.735 30.795 6.055 ; 
            RECT 30.55 4.84 30.78 6.04 ; 
            RECT 30.55 5.895 30.78 8.885 ; 
            RECT 30.995 5.735 31.255 6.055 ; 
            RECT 31.01 5.895 31.24 8.885 ; 
            RECT 31.455 5.255 31.715 5.575 ; 
            RECT 31.47 5.415 31.7 8.885 ; 
            RECT 31.915 5.735 32.175 6.055 ; 
            RECT 31.93 5.895 32.16 8.885 ; 
            RECT 32.375 5.255 32.635 5.575 ; 
            RECT 32.39 5.415 32.62 8.885 ; 
            RECT 32.835 5.735 33.095 6.055 ; 
            RECT 32.85 5.895 33.08 8.885 ; 
            RECT 33.295 5.255 33.555 5.575 ; 
            RECT 33.31 5.415 33.54 8.885 ; 
            RECT 33.755 5.735 34.015 6.055 ; 
            RECT 33.77 5.895 34 8.885 ; 
            RECT 34.155 10.64 41.455 11.05 ; 
            RECT 34.155 11.05 34.565 16.02 ; 
            RECT 34.155 16.02 41.455 16.43 ; 
            RECT 34.215 5.255 34.475 5.575 ; 
            RECT 34.23 5.415 34.46 8.885 ; 
            RECT 34.675 5.735 34.935 6.055 ; 
            RECT 34.69 5.895 34.92 8.885 ; 
            RECT 35.135 5.735 35.395 6.055 ; 
            RECT 35.14 12.86 35.43 13.15 ; 
            RECT 35.15 4.84 35.38 6.04 ; 
            RECT 35.15 5.895 35.38 8.885 ; 
            RECT 35.155 12.895 35.415 13.215 ; 
            RECT 35.585 12.385 35.845 12.705 ; 
            RECT 35.6 11.49 35.83 12.69 ; 
            RECT 35.6 12.545 35.83 15.535 ; 
            RECT 35.995 4.4 36.405 9.37 ; 
            RECT 36.045 12.385 36.305 12.705 ; 
            RECT 36.06 12.545 36.29 15.535 ; 
            RECT 36.405 3.99 41.865 4.4 ; 
            RECT 36.405 4.4 36.815 9.37 ; 
            RECT 36.405 9.37 41.865 9.78 ; 
            RECT 36.505 11.905 36.765 12.225 ; 
            RECT 36.52 12.065 36.75 15.535 ; 
            RECT 36.965 12.385 37.225 12.705 ; 
            RECT 36.98 12.545 37.21 15.535 ; 
            RECT 37.39 6.21 37.68 6.5 ; 
            RECT 37.405 6.245 37.665 6.565 ; 
            RECT 37.425 11.905 37.685 12.225 ; 
            RECT 37.44 12.065 37.67 15.535 ; 
            RECT 37.835 5.735 38.095 6.055 ; 
            RECT 37.85 4.84 38.08 6.04 ; 
            RECT 37.85 5.895 38.08 8.885 ; 
            RECT 37.885 12.385 38.145 12.705 ; 
            RECT 37.9 12.545 38.13 15.535 ; 
            RECT 38.295 5.735 38.555 6.055 ; 
            RECT 38.31 5.895 38.54 8.885 ; 
            RECT 38.345 11.905 38.605 12.225 ; 
            RECT 38.36 12.065 38.59 15.535 ; 
            RECT 38.755 5.255 39.015 5.575 ; 
            RECT 38.77 5.415 39 8.885 ; 
            RECT 38.805 12.385 39.065 12.705 ; 
            RECT 38.82 12.545 39.05 15.535 ; 
            RECT 39.215 5.735 39.475 6.055 ; 
            RECT 39.23 5.895 39.46 8.885 ; 
            RECT 39.265 11.905 39.525 12.225 ; 
            RECT 39.28 12.065 39.51 15.535 ; 
            RECT 39.675 5.255 39.935 5.575 ; 
            RECT 39.69 5.415 39.92 8.885 ; 
            RECT 39.725 12.385 39.985 12.705 ; 
            RECT 39.74 12.545 39.97 15.535 ; 
            RECT 40.135 5.735 40.395 6.055 ; 
            RECT 40.15 5.895 40.38 8.885 ; 
            RECT 40.185 12.385 40.445 12.705 ; 
            RECT 40.2 11.49 40.43 12.69 ; 
            RECT 40.2 12.545 40.43 15.535 ; 
            RECT 40.595 5.735 40.855 6.055 ; 
            RECT 40.61 4.84 40.84 6.04 ; 
            RECT 40.61 5.895 40.84 8.885 ; 
            RECT 41.045 11.05 41.455 16.02 ; 
            RECT 41.455 4.4 41.865 9.37 ; 
            RECT 41.455 10.64 48.755 11.05 ; 
            RECT 41.455 11.05 41.865 16.02 ; 
            RECT 41.455 16.02 48.755 16.43 ; 
            RECT 41.865 3.99 47.325 4.4 ; 
            RECT 41.865 4.4 42.275 9.37 ; 
            RECT 41.865 9.37 47.325 9.78 ; 
            RECT 42.44 12.86 42.73 13.15 ; 
            RECT 42.455 12.895 42.715 13.215 ; 
            RECT 42.85 6.21 43.14 6.5 ; 
            RECT 42.865 6.245 43.125 6.565 ; 
            RECT 42.885 12.385 43.145 12.705 ; 
            RECT 42.9 11.49 43.13 12.69 ; 
            RECT 42.9 12.545 43.13 15.535 ; 
            RECT 43.295 5.735 43.555 6.055 ; 
            RECT 43.31 4.84 43.54 6.04 ; 
            RECT 43.31 5.895 43.54 8.885 ; 
            RECT 43.345 12.385 43.605 12.705 ; 
            RECT 43.36 12.545 43.59 15.535 ; 
            RECT 43.755 5.735 44.015 6.055 ; 
            RECT 43.77 5.895 44 8.885 ; 
            RECT 43.805 11.905 44.065 12.225 ; 
            RECT 43.82 12.065 44.05 15.535 ; 
            RECT 44.215 5.255 44.475 5.575 ; 
            RECT 44.23 5.415 44.46 8.885 ; 
            RECT 44.265 12.385 44.525 12.705 ; 
            RECT 44.28 12.545 44.51 15.535 ; 
            RECT 44.675 5.735 44.935 6.055 ; 
            RECT 44.69 5.895 44.92 8.885 ; 
            RECT 44.725 11.905 44.985 12.225 ; 
            RECT 44.74 12.065 44.97 15.535 ; 
            RECT 45.135 5.255 45.395 5.575 ; 
            RECT 45.15 5.415 45.38 8.885 ; 
            RECT 45.185 12.385 45.445 12.705 ; 
            RECT 45.2 12.545 45.43 15.535 ; 
            RECT 45.595 5.735 45.855 6.055 ; 
            RECT 45.61 5.895 45.84 8.885 ; 
            RECT 45.645 11.905 45.905 12.225 ; 
            RECT 45.66 12.065 45.89 15.535 ; 
            RECT 46.055 5.735 46.315 6.055 ; 
            RECT 46.07 4.84 46.3 6.04 ; 
            RECT 46.07 5.895 46.3 8.885 ; 
            RECT 46.105 12.385 46.365 12.705 ; 
            RECT 46.12 12.545 46.35 15.535 ; 
            RECT 46.565 11.905 46.825 12.225 ; 
            RECT 46.58 12.065 46.81 15.535 ; 
            RECT 46.915 4.4 47.325 9.37 ; 
            RECT 47.025 12.385 47.285 12.705 ; 
            RECT 47.04 12.545 47.27 15.535 ; 
            RECT 47.325 3.99 54.625 4.4 ; 
            RECT 47.325 4.4 47.735 9.37 ; 
            RECT 47.325 9.37 54.625 9.78 ; 
            RECT 47.485 12.385 47.745 12.705 ; 
            RECT 47.5 11.49 47.73 12.69 ; 
            RECT 47.5 12.545 47.73 15.535 ; 
            RECT 48.31 6.21 48.6 6.5 ; 
            RECT 48.325 6.245 48.585 6.565 ; 
            RECT 48.345 11.05 48.755 16.02 ; 
            RECT 48.755 5.735 49.015 6.055 ; 
            RECT 48.77 4.84 49 6.04 ; 
            RECT 48.77 5.895 49 8.885 ; 
            RECT 49.215 5.735 49.475 6.055 ; 
            RECT 49.23 5.895 49.46 8.885 ; 
            RECT 49.675 5.255 49.935 5.575 ; 
            RECT 49.69 5.415 49.92 8.885 ; 
            RECT 50.135 5.735 50.395 6.055 ; 
            RECT 50.15 5.895 50.38 8.885 ; 
            RECT 50.595 5.255 50.855 5.575 ; 
            RECT 50.61 5.415 50.84 8.885 ; 
            RECT 51.055 5.735 51.315 6.055 ; 
            RECT 51.07 5.895 51.3 8.885 ; 
            RECT 51.515 5.255 51.775 5.575 ; 
            RECT 51.53 5.415 51.76 8.885 ; 
            RECT 51.975 5.735 52.235 6.055 ; 
            RECT 51.99 5.895 52.22 8.885 ; 
            RECT 52.435 5.255 52.695 5.575 ; 
            RECT 52.45 5.415 52.68 8.885 ; 
            RECT 52.895 5.735 53.155 6.055 ; 
            RECT 52.91 5.895 53.14 8.885 ; 
            RECT 53.355 5.735 53.615 6.055 ; 
            RECT 53.37 4.84 53.6 6.04 ; 
            RECT 53.37 5.895 53.6 8.885 ; 
            RECT 54.215 4.4 54.625 9.37 ; 
        LAYER met2 ;
            RECT 29.125 6.855 29.495 7.225 ; 
            RECT 29.915 5.27 41.055 5.56 ; 
            RECT 29.915 5.75 35.595 6.04 ; 
            RECT 30.05 6.22 30.42 6.59 ; 
            RECT 32.78 5.71 33.15 6.08 ; 
            RECT 34.965 11.92 40.645 12.21 ; 
            RECT 34.965 12.4 40.645 12.69 ; 
            RECT 35.1 12.87 35.47 13.24 ; 
            RECT 35.51 1.52 35.88 1.89 ; 
            RECT 35.51 1.555 53.015 1.855 ; 
            RECT 35.51 5.23 35.88 5.6 ; 
            RECT 37.215 5.75 41.055 6.04 ; 
            RECT 37.35 6.22 37.72 6.59 ; 
            RECT 37.62 16.04 37.99 16.41 ; 
            RECT 38.03 5.23 38.4 5.6 ; 
            RECT 38.03 11.88 38.4 12.25 ; 
            RECT 38.955 5.71 39.325 6.08 ; 
            RECT 38.955 12.36 39.325 12.73 ; 
            RECT 38.955 18.845 39.325 19.215 ; 
            RECT 38.955 19.03 39.325 20.42 ; 
            RECT 42.265 11.92 47.945 12.21 ; 
            RECT 42.265 12.4 47.945 12.69 ; 
            RECT 42.4 12.87 42.77 13.24 ; 
            RECT 42.675 5.27 53.815 5.56 ; 
            RECT 42.675 5.75 46.515 6.04 ; 
            RECT 42.81 6.22 43.18 6.59 ; 
            RECT 44.62 5.71 44.99 6.08 ; 
            RECT 44.62 12.36 44.99 12.73 ; 
            RECT 44.62 18.845 44.99 19.215 ; 
            RECT 44.62 19.03 44.99 20.42 ; 
            RECT 45.335 5.23 45.705 5.6 ; 
            RECT 45.335 11.88 45.705 12.25 ; 
            RECT 48.135 5.75 53.815 6.04 ; 
            RECT 48.27 6.22 48.64 6.59 ; 
            RECT 51 5.71 51.37 6.08 ; 
            RECT 52.615 0.92 53.015 1.855 ; 
            RECT 53.415 0.92 53.815 5.56 ; 
            RECT 54.215 0.92 54.615 4.355 ; 
        LAYER met3 ;
            RECT 0 19.52 59.25 20.42 ; 
            RECT 1.595 0.27 1.975 0.65 ; 
            RECT 1.595 18.84 1.975 19.22 ; 
            RECT 1.6 0.46 1.97 19.03 ; 
            RECT 6.725 0.27 7.105 0.65 ; 
            RECT 6.725 18.84 7.105 19.22 ; 
            RECT 6.73 0.46 7.1 19.03 ; 
            RECT 29.065 6.795 29.555 7.285 ; 
            RECT 30.045 9.25 30.425 9.63 ; 
            RECT 30.05 6.22 30.42 6.59 ; 
            RECT 30.05 6.405 30.42 9.44 ; 
            RECT 32.775 7.65 33.155 8.03 ; 
            RECT 32.78 5.71 33.15 6.08 ; 
            RECT 32.78 5.895 33.15 7.84 ; 
            RECT 35.095 14.05 35.475 14.43 ; 
            RECT 35.1 12.87 35.47 13.24 ; 
            RECT 35.1 13.055 35.47 14.24 ; 
            RECT 35.51 1.52 35.88 1.89 ; 
            RECT 35.51 1.705 35.88 5.415 ; 
            RECT 35.51 5.23 35.88 5.6 ; 
            RECT 37.345 10.05 37.725 10.43 ; 
            RECT 37.35 6.22 37.72 6.59 ; 
            RECT 37.35 6.405 37.72 10.24 ; 
            RECT 37.615 18.05 37.995 18.43 ; 
            RECT 37.62 16.04 37.99 16.41 ; 
            RECT 37.62 16.225 37.99 18.24 ; 
            RECT 38.03 5.23 38.4 5.6 ; 
            RECT 38.03 5.415 38.4 12.065 ; 
            RECT 38.03 11.88 38.4 12.25 ; 
            RECT 38.955 5.71 39.325 6.08 ; 
            RECT 38.955 5.895 39.325 12.545 ; 
            RECT 38.955 12.36 39.325 12.73 ; 
            RECT 38.955 12.545 39.325 19.03 ; 
            RECT 38.955 18.845 39.325 19.215 ; 
            RECT 42.395 14.05 42.775 14.43 ; 
            RECT 42.4 12.87 42.77 13.24 ; 
            RECT 42.4 13.055 42.77 14.24 ; 
            RECT 42.805 10.05 43.185 10.43 ; 
            RECT 42.81 6.22 43.18 6.59 ; 
            RECT 42.81 6.405 43.18 10.24 ; 
            RECT 44.62 5.71 44.99 6.08 ; 
            RECT 44.62 5.895 44.99 12.545 ; 
            RECT 44.62 12.36 44.99 12.73 ; 
            RECT 44.62 12.545 44.99 19.03 ; 
            RECT 44.62 18.845 44.99 19.215 ; 
            RECT 45.335 5.23 45.705 5.6 ; 
            RECT 45.335 5.415 45.705 12.065 ; 
            RECT 45.335 11.88 45.705 12.25 ; 
            RECT 48.265 9.25 48.645 9.63 ; 
            RECT 48.27 6.22 48.64 6.59 ; 
            RECT 48.27 6.405 48.64 9.44 ; 
            RECT 50.995 7.65 51.375 8.03 ; 
            RECT 51 5.71 51.37 6.08 ; 
            RECT 51 5.895 51.37 7.84 ; 
            RECT 56.81 7.65 57.19 8.03 ; 
            RECT 56.815 7.84 57.185 20.42 ; 
        LAYER met4 ;
            RECT 1.595 18.84 1.975 19.22 ; 
            RECT 1.595 19.03 1.975 19.72 ; 
            RECT 6.725 18.84 7.105 19.22 ; 
            RECT 6.725 19.03 7.105 19.72 ; 
    END 
END kbank_reference_switches 
END LIBRARY 

