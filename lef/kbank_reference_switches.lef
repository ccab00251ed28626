# kbank_reference_switches abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kbank_reference_switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 59.25 BY 21.7 ;
    PIN XP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 38.955 20.7 39.325 21.7 ; 
        END 
    END XP 
    PIN XN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 44.62 20.7 44.99 21.7 ; 
        END 
    END XN 
    PIN CXP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 52.615 0 53.015 1.2 ; 
        END 
    END CXP 
    PIN CXN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 53.415 0 53.815 1.2 ; 
        END 
    END CXN 
    PIN SUMP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 6.665 20 59.25 20.5 ; 
                RECT 6.665 0 7.165 1.2 ; 
        END 
    END SUMP 
    PIN SUMN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 20 2.035 20.5 ; 
                RECT 1.535 0 2.035 1.2 ; 
        END 
    END SUMN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 54.215 0 54.615 1.2 ; 
            LAYER met4 ;
                RECT 0 7.12 59.25 7.52 ; 
        END 
    END VSS 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 7.92 59.25 8.32 ; 
        END 
    END VCM 
    PIN PH2E 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 8.72 59.25 9.12 ; 
        END 
    END PH2E 
    PIN PH2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 9.52 59.25 9.92 ; 
        END 
    END PH2 
    PIN PH1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.32 59.25 10.72 ; 
        END 
    END PH1 
    PIN TRIM0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 11.12 59.25 11.52 ; 
        END 
    END TRIM0 
    PIN TRIM1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 11.92 59.25 12.32 ; 
        END 
    END TRIM1 
    PIN TRIM2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 12.72 59.25 13.12 ; 
        END 
    END TRIM2 
    PIN TRIM3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 13.52 59.25 13.92 ; 
        END 
    END TRIM3 
    PIN PH1B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 14.32 59.25 14.72 ; 
        END 
    END PH1B 
    PIN TRIMB0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 15.12 59.25 15.52 ; 
        END 
    END TRIMB0 
    PIN TRIMB1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 15.92 59.25 16.32 ; 
        END 
    END TRIMB1 
    PIN TRIMB2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 16.72 59.25 17.12 ; 
        END 
    END TRIMB2 
    PIN TRIMB3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 17.52 59.25 17.92 ; 
        END 
    END TRIMB3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 18.32 59.25 18.72 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 29.105 4.27 36.405 4.68 ; 
            RECT 29.105 4.68 29.515 9.65 ; 
            RECT 29.105 9.65 36.405 10.06 ; 
            RECT 30.15 6.55 34.49 6.72 ; 
            RECT 30.58 5.18 31.06 5.35 ; 
            RECT 30.58 7.105 30.75 9.135 ; 
            RECT 31.04 7.105 31.21 9.135 ; 
            RECT 31.5 7.105 31.67 9.135 ; 
            RECT 31.96 7.105 32.13 9.135 ; 
            RECT 32.42 7.105 32.59 9.135 ; 
            RECT 32.88 7.105 33.05 9.135 ; 
            RECT 33.34 7.105 33.51 9.135 ; 
            RECT 33.8 7.105 33.97 9.135 ; 
            RECT 34.155 10.92 41.455 11.33 ; 
            RECT 34.155 11.33 34.565 16.3 ; 
            RECT 34.155 16.3 41.455 16.71 ; 
            RECT 34.26 7.105 34.43 9.135 ; 
            RECT 34.72 7.105 34.89 9.135 ; 
            RECT 34.87 5.18 35.35 5.35 ; 
            RECT 35.18 7.105 35.35 9.135 ; 
            RECT 35.2 13.2 39.54 13.37 ; 
            RECT 35.63 11.83 36.11 12 ; 
            RECT 35.63 13.755 35.8 15.785 ; 
            RECT 35.995 4.68 36.405 9.65 ; 
            RECT 36.09 13.755 36.26 15.785 ; 
            RECT 36.405 4.27 41.865 4.68 ; 
            RECT 36.405 4.68 36.815 9.65 ; 
            RECT 36.405 9.65 41.865 10.06 ; 
            RECT 36.55 13.755 36.72 15.785 ; 
            RECT 37.01 13.755 37.18 15.785 ; 
            RECT 37.45 6.55 40.02 6.72 ; 
            RECT 37.47 13.755 37.64 15.785 ; 
            RECT 37.88 5.18 38.36 5.35 ; 
            RECT 37.88 7.105 38.05 9.135 ; 
            RECT 37.93 13.755 38.1 15.785 ; 
            RECT 38.34 7.105 38.51 9.135 ; 
            RECT 38.39 13.755 38.56 15.785 ; 
            RECT 38.8 7.105 38.97 9.135 ; 
            RECT 38.85 13.755 39.02 15.785 ; 
            RECT 39.26 7.105 39.43 9.135 ; 
            RECT 39.31 13.755 39.48 15.785 ; 
            RECT 39.72 7.105 39.89 9.135 ; 
            RECT 39.77 13.755 39.94 15.785 ; 
            RECT 39.92 11.83 40.4 12 ; 
            RECT 40.18 7.105 40.35 9.135 ; 
            RECT 40.23 13.755 40.4 15.785 ; 
            RECT 40.33 5.18 40.81 5.35 ; 
            RECT 40.64 7.105 40.81 9.135 ; 
            RECT 41.045 11.33 41.455 16.3 ; 
            RECT 41.455 4.68 41.865 9.65 ; 
            RECT 41.455 10.92 48.755 11.33 ; 
            RECT 41.455 11.33 41.865 16.3 ; 
            RECT 41.455 16.3 48.755 16.71 ; 
            RECT 41.865 4.27 47.325 4.68 ; 
            RECT 41.865 4.68 42.275 9.65 ; 
            RECT 41.865 9.65 47.325 10.06 ; 
            RECT 42.5 13.2 46.84 13.37 ; 
            RECT 42.91 6.55 45.48 6.72 ; 
            RECT 42.93 11.83 43.41 12 ; 
            RECT 42.93 13.755 43.1 15.785 ; 
            RECT 43.34 5.18 43.82 5.35 ; 
            RECT 43.34 7.105 43.51 9.135 ; 
            RECT 43.39 13.755 43.56 15.785 ; 
            RECT 43.8 7.105 43.97 9.135 ; 
            RECT 43.85 13.755 44.02 15.785 ; 
            RECT 44.26 7.105 44.43 9.135 ; 
            RECT 44.31 13.755 44.48 15.785 ; 
            RECT 44.72 7.105 44.89 9.135 ; 
            RECT 44.77 13.755 44.94 15.785 ; 
            RECT 45.18 7.105 45.35 9.135 ; 
            RECT 45.23 13.755 45.4 15.785 ; 
            RECT 45.64 7.105 45.81 9.135 ; 
            RECT 45.69 13.755 45.86 15.785 ; 
            RECT 45.79 5.18 46.27 5.35 ; 
            RECT 46.1 7.105 46.27 9.135 ; 
            RECT 46.15 13.755 46.32 15.785 ; 
            RECT 46.61 13.755 46.78 15.785 ; 
            RECT 46.915 4.68 47.325 9.65 ; 
            RECT 47.07 13.755 47.24 15.785 ; 
            RECT 47.22 11.83 47.7 12 ; 
            RECT 47.325 4.27 54.625 4.68 ; 
            RECT 47.325 4.68 47.735 9.65 ; 
            RECT 47.325 9.65 54.625 10.06 ; 
            RECT 47.53 13.755 47.7 15.785 ; 
            RECT 48.345 11.33 48.755 16.3 ; 
            RECT 48.37 6.55 52.71 6.72 ; 
            RECT 48.8 5.18 49.28 5.35 ; 
            RECT 48.8 7.105 48.97 9.135 ; 
            RECT 49.26 7.105 49.43 9.135 ; 
            RECT 49.72 7.105 49.89 9.135 ; 
            RECT 50.18 7.105 50.35 9.135 ; 
            RECT 50.64 7.105 50.81 9.135 ; 
            RECT 51.1 7.105 51.27 9.135 ; 
            RECT 51.56 7.105 51.73 9.135 ; 
            RECT 52.02 7.105 52.19 9.135 ; 
            RECT 52.48 7.105 52.65 9.135 ; 
            RECT 52.94 7.105 53.11 9.135 ; 
            RECT 53.09 5.18 53.57 5.35 ; 
            RECT 53.4 7.105 53.57 9.135 ; 
            RECT 54.215 4.68 54.625 9.65 ; 
        LAYER met1 ;
            RECT 29.105 4.27 36.405 4.68 ; 
            RECT 29.105 4.68 29.515 9.65 ; 
            RECT 29.105 9.65 36.405 10.06 ; 
            RECT 30.09 6.49 30.38 6.78 ; 
            RECT 30.105 6.525 30.365 6.845 ; 
            RECT 30.535 6.015 30.795 6.335 ; 
            RECT 30.55 5.12 30.78 6.32 ; 
            RECT 30.55 6.175 30.78 9.165 ; 
            RECT 30.995 6.015 31.255 6.335 ; 
            RECT 31.01 6.175 31.24 9.165 ; 
            RECT 31.455 5.535 31.715 5.855 ; 
            RECT 31.47 5.695 31.7 9.165 ; 
            RECT 31.915 6.015 32.175 6.335 ; 
            RECT 31.93 6.175 32.16 9.165 ; 
            RECT 32.375 5.535 32.635 5.855 ; 
            RECT 32.39 5.695 32.62 9.165 ; 
            RECT 32.835 6.015 33.095 6.335 ; 
            RECT 32.85 6.175 33.08 9.165 ; 
            RECT 33.295 5.535 33.555 5.855 ; 
            RECT 33.31 5.695 33.54 9.165 ; 
            RECT 33.755 6.015 34.015 6.335 ; 
            RECT 33.77 6.175 34 9.165 ; 
            RECT 34.155 10.92 41.455 11.33 ; 
            RECT 34.155 11.33 34.565 16.3 ; 
            RECT 34.155 16.3 41.455 16.71 ; 
            RECT 34.215 5.535 34.475 5.855 ; 
            RECT 34.23 5.695 34.46 9.165 ; 
            RECT 34.675 6.015 34.935 6.335 ; 
            RECT 34.69 6.175 34.92 9.165 ; 
            RECT 35.135 6.015 35.395 6.335 ; 
            RECT 35.14 13.14 35.43 13.43 ; 
            RECT 35.15 5.12 35.38 6.32 ; 
            RECT 35.15 6.175 35.38 9.165 ; 
            RECT 35.155 13.175 35.415 13.495 ; 
            RECT 35.585 12.665 35.845 12.985 ; 
            RECT 35.6 11.77 35.83 12.97 ; 
            RECT 35.6 12.825 35.83 15.815 ; 
            RECT 35.995 4.68 36.405 9.65 ; 
            RECT 36.045 12.665 36.305 12.985 ; 
            RECT 36.06 12.825 36.29 15.815 ; 
            RECT 36.405 4.27 41.865 4.68 ; 
            RECT 36.405 4.68 36.815 9.65 ; 
            RECT 36.405 9.65 41.865 10.06 ; 
            RECT 36.505 12.185 36.765 12.505 ; 
            RECT 36.52 12.345 36.75 15.815 ; 
            RECT 36.965 12.665 37.225 12.985 ; 
            RECT 36.98 12.825 37.21 15.815 ; 
            RECT 37.39 6.49 37.68 6.78 ; 
            RECT 37.405 6.525 37.665 6.845 ; 
            RECT 37.425 12.185 37.685 12.505 ; 
            RECT 37.44 12.345 37.67 15.815 ; 
            RECT 37.835 6.015 38.095 6.335 ; 
            RECT 37.85 5.12 38.08 6.32 ; 
            RECT 37.85 6.175 38.08 9.165 ; 
            RECT 37.885 12.665 38.145 12.985 ; 
            RECT 37.9 12.825 38.13 15.815 ; 
            RECT 38.295 6.015 38.555 6.335 ; 
            RECT 38.31 6.175 38.54 9.165 ; 
            RECT 38.345 12.185 38.605 12.505 ; 
            RECT 38.36 12.345 38.59 15.815 ; 
            RECT 38.755 5.535 39.015 5.855 ; 
            RECT 38.77 5.695 39 9.165 ; 
            RECT 38.805 12.665 39.065 12.985 ; 
            RECT 38.82 12.825 39.05 15.815 ; 
            RECT 39.215 6.015 39.475 6.335 ; 
            RECT 39.23 6.175 39.46 9.165 ; 
            RECT 39.265 12.185 39.525 12.505 ; 
            RECT 39.28 12.345 39.51 15.815 ; 
            RECT 39.675 5.535 39.935 5.855 ; 
            RECT 39.69 5.695 39.92 9.165 ; 
            RECT 39.725 12.665 39.985 12.985 ; 
            RECT 39.74 12.825 39.97 15.815 ; 
            RECT 40.135 6.015 40.395 6.335 ; 
            RECT 40.15 6.175 40.38 9.165 ; 
            RECT 40.185 12.665 40.445 12.985 ; 
            RECT 40.2 11.77 40.43 12.97 ; 
            RECT 40.2 12.825 40.43 15.815 ; 
            RECT 40.595 6.015 40.855 6.335 ; 
            RECT 40.61 5.12 40.84 6.32 ; 
            RECT 40.61 6.175 40.84 9.165 ; 
            RECT 41.045 11.33 41.455 16.3 ; 
            RECT 41.455 4.68 41.865 9.65 ; 
            RECT 41.455 10.92 48.755 11.33 ; 
            RECT 41.455 11.33 41.865 16.3 ; 
            RECT 41.455 16.3 48.755 16.71 ; 
            RECT 41.865 4.27 47.325 4.68 ; 
            RECT 41.865 4.68 42.275 9.65 ; 
            RECT 41.865 9.65 47.325 10.06 ; 
            RECT 42.44 13.14 42.73 13.43 ; 
            RECT 42.455 13.175 42.715 13.495 ; 
            RECT 42.85 6.49 43.14 6.78 ; 
            RECT 42.865 6.525 43.125 6.845 ; 
            RECT 42.885 12.665 43.145 12.985 ; 
            RECT 42.9 11.77 43.13 12.97 ; 
            RECT 42.9 12.825 43.13 15.815 ; 
            RECT 43.295 6.015 43.555 6.335 ; 
            RECT 43.31 5.12 43.54 6.32 ; 
            RECT 43.31 6.175 43.54 9.165 ; 
            RECT 43.345 12.665 43.605 12.985 ; 
            RECT 43.36 12.825 43.59 15.815 ; 
            RECT 43.755 6.015 44.015 6.335 ; 
            RECT 43.77 6.175 44 9.165 ; 
            RECT 43.805 12.185 44.065 12.505 ; 
            RECT 43.82 12.345 44.05 15.815 ; 
            RECT 44.215 5.535 44.475 5.855 ; 
            RECT 44.23 5.695 44.46 9.165 ; 
            RECT 44.265 12.665 44.525 12.985 ; 
            RECT 44.28 12.825 44.51 15.815 ; 
            RECT 44.675 6.015 44.935 6.335 ; 
            RECT 44.69 6.175 44.92 9.165 ; 
            RECT 44.725 12.185 44.985 12.505 ; 
            RECT 44.74 12.345 44.97 15.815 ; 
            RECT 45.135 5.535 45.395 5.855 ; 
            RECT 45.15 5.695 45.38 9.165 ; 
            RECT 45.185 12.665 45.445 12.985 ; 
            RECT 45.2 12.825 45.43 15.815 ; 
            RECT 45.595 6.015 45.855 6.335 ; 
            RECT 45.61 6.175 45.84 9.165 ; 
            RECT 45.645 12.185 45.905 12.505 ; 
            RECT 45.66 12.345 45.89 15.815 ; 
            RECT 46.055 6.015 46.315 6.335 ; 
            RECT 46.07 5.12 46.3 6.32 ; 
            RECT 46.07 6.175 46.3 9.165 ; 
            RECT 46.105 12.665 46.365 12.985 ; 
            RECT 46.12 12.825 46.35 15.815 ; 
            RECT 46.565 12.185 46.825 12.505 ; 
            RECT 46.58 12.345 46.81 15.815 ; 
            RECT 46.915 4.68 47.325 9.65 ; 
            RECT 47.025 12.665 47.285 12.985 ; 
            RECT 47.04 12.825 47.27 15.815 ; 
            RECT 47.325 4.27 54.625 4.68 ; 
            RECT 47.325 4.68 47.735 9.65 ; 
            RECT 47.325 9.65 54.625 10.06 ; 
            RECT 47.485 12.665 47.745 12.985 ; 
            RECT 47.5 11.77 47.73 12.97 ; 
            RECT 47.5 12.825 47.73 15.815 ; 
            RECT 48.31 6.49 48.6 6.78 ; 
            RECT 48.325 6.525 48.585 6.845 ; 
            RECT 48.345 11.33 48.755 16.3 ; 
            RECT 48.755 6.015 49.015 6.335 ; 
            RECT 48.77 5.12 49 6.32 ; 
            RECT 48.77 6.175 49 9.165 ; 
            RECT 49.215 6.015 49.475 6.335 ; 
            RECT 49.23 6.175 49.46 9.165 ; 
            RECT 49.675 5.535 49.935 5.855 ; 
            RECT 49.69 5.695 49.92 9.165 ; 
            RECT 50.135 6.015 50.395 6.335 ; 
            RECT 50.15 6.175 50.38 9.165 ; 
            RECT 50.595 5.535 50.855 5.855 ; 
            RECT 50.61 5.695 50.84 9.165 ; 
            RECT 51.055 6.015 51.315 6.335 ; 
            RECT 51.07 6.175 51.3 9.165 ; 
            RECT 51.515 5.535 51.775 5.855 ; 
            RECT 51.53 5.695 51.76 9.165 ; 
            RECT 51.975 6.015 52.235 6.335 ; 
            RECT 51.99 6.175 52.22 9.165 ; 
            RECT 52.435 5.535 52.695 5.855 ; 
            RECT 52.45 5.695 52.68 9.165 ; 
            RECT 52.895 6.015 53.155 6.335 ; 
            RECT 52.91 6.175 53.14 9.165 ; 
            RECT 53.355 6.015 53.615 6.335 ; 
            RECT 53.37 5.12 53.6 6.32 ; 
            RECT 53.37 6.175 53.6 9.165 ; 
            RECT 54.215 4.68 54.625 9.65 ; 
        LAYER met2 ;
            RECT 29.125 7.135 29.495 7.505 ; 
            RECT 29.915 5.55 41.055 5.84 ; 
            RECT 29.915 6.03 35.595 6.32 ; 
            RECT 30.05 6.5 30.42 6.87 ; 
            RECT 32.78 5.99 33.15 6.36 ; 
            RECT 34.965 12.2 40.645 12.49 ; 
            RECT 34.965 12.68 40.645 12.97 ; 
            RECT 35.1 13.15 35.47 13.52 ; 
            RECT 35.51 1.8 35.88 2.17 ; 
            RECT 35.51 1.835 53.015 2.135 ; 
            RECT 35.51 5.51 35.88 5.88 ; 
            RECT 37.215 6.03 41.055 6.32 ; 
            RECT 37.35 6.5 37.72 6.87 ; 
            RECT 37.62 16.32 37.99 16.69 ; 
            RECT 38.03 5.51 38.4 5.88 ; 
            RECT 38.03 12.16 38.4 12.53 ; 
            RECT 38.955 5.99 39.325 6.36 ; 
            RECT 38.955 12.64 39.325 13.01 ; 
            RECT 38.955 16.705 39.325 17.075 ; 
            RECT 38.955 16.89 39.325 20.7 ; 
            RECT 42.265 12.2 47.945 12.49 ; 
            RECT 42.265 12.68 47.945 12.97 ; 
            RECT 42.4 13.15 42.77 13.52 ; 
            RECT 42.675 5.55 53.815 5.84 ; 
            RECT 42.675 6.03 46.515 6.32 ; 
            RECT 42.81 6.5 43.18 6.87 ; 
            RECT 44.62 5.99 44.99 6.36 ; 
            RECT 44.62 12.64 44.99 13.01 ; 
            RECT 44.62 16.705 44.99 17.075 ; 
            RECT 44.62 16.89 44.99 20.7 ; 
            RECT 45.335 5.51 45.705 5.88 ; 
            RECT 45.335 12.16 45.705 12.53 ; 
            RECT 48.135 6.03 53.815 6.32 ; 
            RECT 48.27 6.5 48.64 6.87 ; 
            RECT 51 5.99 51.37 6.36 ; 
            RECT 52.615 1.2 53.015 2.135 ; 
            RECT 53.415 1.2 53.815 5.84 ; 
            RECT 54.215 1.2 54.615 4.635 ; 
        LAYER met3 ;
            RECT 0 19.8 59.25 20.7 ; 
            RECT 1.595 0.41 1.975 0.79 ; 
            RECT 1.595 19.12 1.975 19.5 ; 
            RECT 1.6 0.6 1.97 19.31 ; 
            RECT 6.725 0.41 7.105 0.79 ; 
            RECT 6.725 19.12 7.105 19.5 ; 
            RECT 6.73 0.6 7.1 19.31 ; 
            RECT 29.065 7.075 29.555 7.565 ; 
            RECT 30.045 9.53 30.425 9.91 ; 
            RECT 30.05 6.5 30.42 6.87 ; 
            RECT 30.05 6.685 30.42 9.72 ; 
            RECT 32.775 7.93 33.155 8.31 ; 
            RECT 32.78 5.99 33.15 6.36 ; 
            RECT 32.78 6.175 33.15 8.12 ; 
            RECT 35.095 14.33 35.475 14.71 ; 
            RECT 35.1 13.15 35.47 13.52 ; 
            RECT 35.1 13.335 35.47 14.52 ; 
            RECT 35.51 1.8 35.88 2.17 ; 
            RECT 35.51 1.985 35.88 5.695 ; 
            RECT 35.51 5.51 35.88 5.88 ; 
            RECT 37.345 10.33 37.725 10.71 ; 
            RECT 37.35 6.5 37.72 6.87 ; 
            RECT 37.35 6.685 37.72 10.52 ; 
            RECT 37.615 18.33 37.995 18.71 ; 
            RECT 37.62 16.32 37.99 16.69 ; 
            RECT 37.62 16.505 37.99 18.52 ; 
            RECT 38.03 5.51 38.4 5.88 ; 
            RECT 38.03 5.695 38.4 12.345 ; 
            RECT 38.03 12.16 38.4 12.53 ; 
            RECT 38.955 5.99 39.325 6.36 ; 
            RECT 38.955 6.175 39.325 12.825 ; 
            RECT 38.955 12.64 39.325 13.01 ; 
            RECT 38.955 12.825 39.325 16.89 ; 
            RECT 38.955 16.705 39.325 17.075 ; 
            RECT 42.395 14.33 42.775 14.71 ; 
            RECT 42.4 13.15 42.77 13.52 ; 
            RECT 42.4 13.335 42.77 14.52 ; 
            RECT 42.805 10.33 43.185 10.71 ; 
            RECT 42.81 6.5 43.18 6.87 ; 
            RECT 42.81 6.685 43.18 10.52 ; 
            RECT 44.62 5.99 44.99 6.36 ; 
            RECT 44.62 6.175 44.99 12.825 ; 
            RECT 44.62 12.64 44.99 13.01 ; 
            RECT 44.62 12.825 44.99 16.89 ; 
            RECT 44.62 16.705 44.99 17.075 ; 
            RECT 45.335 5.51 45.705 5.88 ; 
            RECT 45.335 5.695 45.705 12.345 ; 
            RECT 45.335 12.16 45.705 12.53 ; 
            RECT 48.265 9.53 48.645 9.91 ; 
            RECT 48.27 6.5 48.64 6.87 ; 
            RECT 48.27 6.685 48.64 9.72 ; 
            RECT 50.995 7.93 51.375 8.31 ; 
            RECT 51 5.99 51.37 6.36 ; 
            RECT 51 6.175 51.37 8.12 ; 
            RECT 56.81 7.93 57.19 8.31 ; 
            RECT 56.815 8.12 57.185 20.7 ; 
        LAYER met4 ;
            RECT 1.595 19.12 1.975 19.5 ; 
            RECT 1.595 19.31 1.975 20 ; 
            RECT 6.725 19.12 7.105 19.5 ; 
            RECT 6.725 19.31 7.105 20 ; 
    END 
END kbank_reference_switches 
END LIBRARY 

