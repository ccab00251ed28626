# kcap_half abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kcap_half
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 69.71 BY 69.05 ;
    PIN A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 68.71 36.045 69.71 36.545 ; 
        END 
    END A 
    PIN SUM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 68.05 2.035 69.05 ; 
        END 
    END SUM 
    PIN B 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 61.575 68.05 61.975 69.05 ; 
        END 
    END B 
    PIN T0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 62.375 68.05 62.775 69.05 ; 
        END 
    END T0 
    PIN T1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.175 68.05 63.575 69.05 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.975 68.05 64.375 69.05 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.775 68.05 65.175 69.05 ; 
        END 
    END T3 
    PIN VCM 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 65.575 68.05 65.975 69.05 ; 
        END 
    END VCM 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 66.375 68.05 66.775 69.05 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 68.285 0.535 ; 
            RECT 0.125 0.535 0.535 67.215 ; 
            RECT 0.125 67.215 68.285 67.625 ; 
            RECT 67.875 0.535 68.285 67.215 ; 
        LAYER met1 ;
            RECT 0.125 0.125 68.285 0.535 ; 
            RECT 0.125 0.535 0.535 67.215 ; 
            RECT 0.125 67.215 68.285 67.625 ; 
            RECT 3.175 3.785 66.875 4.085 ; 
            RECT 3.175 8.925 66.875 9.225 ; 
            RECT 3.175 14.565 66.875 14.865 ; 
            RECT 3.175 19.205 66.875 19.505 ; 
            RECT 3.175 24.345 66.875 24.645 ; 
            RECT 3.175 28.735 66.875 29.035 ; 
            RECT 3.175 34.475 66.875 34.775 ; 
            RECT 3.175 39.715 66.875 40.015 ; 
            RECT 3.175 45.105 66.875 45.405 ; 
            RECT 3.175 49.745 66.875 50.045 ; 
            RECT 3.175 54.885 66.875 55.185 ; 
            RECT 3.175 59.025 66.875 59.325 ; 
            RECT 3.175 63.665 66.875 63.965 ; 
            RECT 7.655 14.065 66.075 14.365 ; 
            RECT 7.655 18.705 66.075 19.005 ; 
            RECT 7.655 23.845 66.075 24.145 ; 
            RECT 7.655 28.235 66.075 28.535 ; 
            RECT 7.655 33.975 66.075 34.275 ; 
            RECT 7.655 39.215 66.075 39.515 ; 
            RECT 7.655 49.245 66.075 49.545 ; 
            RECT 7.655 54.385 66.075 54.685 ; 
            RECT 12.135 12.565 62.075 12.865 ; 
            RECT 12.135 27.735 62.075 28.035 ; 
            RECT 12.135 44.605 66.075 44.905 ; 
            RECT 16.615 22.345 63.675 22.645 ; 
            RECT 16.615 32.975 62.075 33.275 ; 
            RECT 16.615 38.715 62.075 39.015 ; 
            RECT 16.615 48.245 62.075 48.545 ; 
            RECT 16.615 53.885 65.275 54.185 ; 
            RECT 21.095 8.425 66.075 8.725 ; 
            RECT 21.095 13.065 64.475 13.365 ; 
            RECT 21.095 22.845 64.475 23.145 ; 
            RECT 21.095 58.525 66.075 58.825 ; 
            RECT 25.575 13.565 65.275 13.865 ; 
            RECT 25.575 48.745 65.275 49.045 ; 
            RECT 30.055 23.345 65.275 23.645 ; 
            RECT 30.055 33.475 62.875 33.775 ; 
            RECT 30.055 44.105 65.275 44.405 ; 
            RECT 30.055 52.885 62.075 53.185 ; 
            RECT 34.535 18.205 65.275 18.505 ; 
            RECT 39.015 43.605 64.475 43.905 ; 
            RECT 39.015 53.385 64.475 53.685 ; 
            RECT 43.495 17.705 62.075 18.005 ; 
            RECT 43.495 43.105 63.675 43.405 ; 
            RECT 67.875 0.535 68.285 67.215 ; 
        LAYER met2 ;
            RECT 3.39 3.635 3.76 5.87 ; 
            RECT 3.39 5.5 3.76 5.87 ; 
            RECT 3.39 8.775 3.76 10.76 ; 
            RECT 3.39 10.39 3.76 10.76 ; 
            RECT 3.39 14.415 3.76 15.65 ; 
            RECT 3.39 15.28 3.76 15.65 ; 
            RECT 3.39 19.055 3.76 20.54 ; 
            RECT 3.39 20.17 3.76 20.54 ; 
            RECT 3.39 24.195 3.76 25.43 ; 
            RECT 3.39 25.06 3.76 25.43 ; 
            RECT 3.39 28.585 3.76 30.32 ; 
            RECT 3.39 29.95 3.76 30.32 ; 
            RECT 3.39 31.94 3.76 32.31 ; 
            RECT 3.39 31.94 3.76 34.925 ; 
            RECT 3.39 37.43 3.76 37.8 ; 
            RECT 3.39 37.43 3.76 40.165 ; 
            RECT 3.39 42.32 3.76 42.69 ; 
            RECT 3.39 42.32 3.76 45.555 ; 
            RECT 3.39 47.21 3.76 47.58 ; 
            RECT 3.39 47.21 3.76 50.195 ; 
            RECT 3.39 52.1 3.76 52.47 ; 
            RECT 3.39 52.1 3.76 55.335 ; 
            RECT 3.39 56.99 3.76 57.36 ; 
            RECT 3.39 56.99 3.76 59.475 ; 
            RECT 3.39 61.88 3.76 62.25 ; 
            RECT 3.39 61.88 3.76 64.115 ; 
            RECT 7.87 3.635 8.24 5.87 ; 
            RECT 7.87 5.5 8.24 5.87 ; 
            RECT 7.87 13.915 8.24 15.65 ; 
            RECT 7.87 15.28 8.24 15.65 ; 
            RECT 7.87 18.555 8.24 20.54 ; 
            RECT 7.87 20.17 8.24 20.54 ; 
            RECT 7.87 23.695 8.24 25.43 ; 
            RECT 7.87 25.06 8.24 25.43 ; 
            RECT 7.87 28.085 8.24 30.32 ; 
            RECT 7.87 29.95 8.24 30.32 ; 
            RECT 7.87 31.94 8.24 32.31 ; 
            RECT 7.87 31.94 8.24 34.425 ; 
            RECT 7.87 37.43 8.24 37.8 ; 
            RECT 7.87 37.43 8.24 39.665 ; 
            RECT 7.87 42.32 8.24 42.69 ; 
            RECT 7.87 42.32 8.24 45.555 ; 
            RECT 7.87 47.21 8.24 47.58 ; 
            RECT 7.87 47.21 8.24 49.695 ; 
            RECT 7.87 52.1 8.24 52.47 ; 
            RECT 7.87 52.1 8.24 54.835 ; 
            RECT 7.87 61.88 8.24 62.25 ; 
            RECT 7.87 61.88 8.24 64.115 ; 
            RECT 12.35 3.635 12.72 5.87 ; 
            RECT 12.35 5.5 12.72 5.87 ; 
            RECT 12.35 8.775 12.72 10.76 ; 
            RECT 12.35 10.39 12.72 10.76 ; 
            RECT 12.35 12.415 12.72 15.65 ; 
            RECT 12.35 15.28 12.72 15.65 ; 
            RECT 12.35 18.555 12.72 20.54 ; 
            RECT 12.35 20.17 12.72 20.54 ; 
            RECT 12.35 23.695 12.72 25.43 ; 
            RECT 12.35 25.06 12.72 25.43 ; 
            RECT 12.35 27.585 12.72 30.32 ; 
            RECT 12.35 29.95 12.72 30.32 ; 
            RECT 12.35 31.94 12.72 32.31 ; 
            RECT 12.35 31.94 12.72 34.425 ; 
            RECT 12.35 37.43 12.72 37.8 ; 
            RECT 12.35 37.43 12.72 39.665 ; 
            RECT 12.35 42.32 12.72 42.69 ; 
            RECT 12.35 42.32 12.72 45.055 ; 
            RECT 12.35 47.21 12.72 47.58 ; 
            RECT 12.35 47.21 12.72 49.695 ; 
            RECT 12.35 52.1 12.72 52.47 ; 
            RECT 12.35 52.1 12.72 54.835 ; 
            RECT 12.35 56.99 12.72 57.36 ; 
            RECT 12.35 56.99 12.72 59.475 ; 
            RECT 12.35 61.88 12.72 62.25 ; 
            RECT 12.35 61.88 12.72 64.115 ; 
            RECT 16.83 3.635 17.2 5.87 ; 
            RECT 16.83 5.5 17.2 5.87 ; 
            RECT 16.83 8.775 17.2 10.76 ; 
            RECT 16.83 10.39 17.2 10.76 ; 
            RECT 16.83 12.415 17.2 15.65 ; 
            RECT 16.83 15.28 17.2 15.65 ; 
            RECT 16.83 18.555 17.2 20.54 ; 
            RECT 16.83 20.17 17.2 20.54 ; 
            RECT 16.83 22.195 17.2 25.43 ; 
            RECT 16.83 25.06 17.2 25.43 ; 
            RECT 16.83 28.085 17.2 30.32 ; 
            RECT 16.83 29.95 17.2 30.32 ; 
            RECT 16.83 31.94 17.2 32.31 ; 
            RECT 16.83 31.94 17.2 33.425 ; 
            RECT 16.83 37.43 17.2 37.8 ; 
            RECT 16.83 37.43 17.2 39.165 ; 
            RECT 16.83 42.32 17.2 42.69 ; 
            RECT 16.83 42.32 17.2 45.055 ; 
            RECT 16.83 47.21 17.2 47.58 ; 
            RECT 16.83 47.21 17.2 48.695 ; 
            RECT 16.83 52.1 17.2 52.47 ; 
            RECT 16.83 52.1 17.2 54.335 ; 
            RECT 16.83 56.99 17.2 57.36 ; 
            RECT 16.83 56.99 17.2 59.475 ; 
            RECT 16.83 61.88 17.2 62.25 ; 
            RECT 16.83 61.88 17.2 64.115 ; 
            RECT 21.31 3.635 21.68 5.87 ; 
            RECT 21.31 5.5 21.68 5.87 ; 
            RECT 21.31 8.275 21.68 10.76 ; 
            RECT 21.31 10.39 21.68 10.76 ; 
            RECT 21.31 12.915 21.68 15.65 ; 
            RECT 21.31 15.28 21.68 15.65 ; 
            RECT 21.31 18.555 21.68 20.54 ; 
            RECT 21.31 20.17 21.68 20.54 ; 
            RECT 21.31 22.695 21.68 25.43 ; 
            RECT 21.31 25.06 21.68 25.43 ; 
            RECT 21.31 28.085 21.68 30.32 ; 
            RECT 21.31 29.95 21.68 30.32 ; 
            RECT 21.31 31.94 21.68 32.31 ; 
            RECT 21.31 31.94 21.68 33.425 ; 
            RECT 21.31 37.43 21.68 37.8 ; 
            RECT 21.31 37.43 21.68 39.165 ; 
            RECT 21.31 42.32 21.68 42.69 ; 
            RECT 21.31 42.32 21.68 45.055 ; 
            RECT 21.31 47.21 21.68 47.58 ; 
            RECT 21.31 47.21 21.68 49.695 ; 
            RECT 21.31 52.1 21.68 52.47 ; 
            RECT 21.31 52.1 21.68 54.835 ; 
            RECT 21.31 56.99 21.68 57.36 ; 
            RECT 21.31 56.99 21.68 58.975 ; 
            RECT 21.31 61.88 21.68 62.25 ; 
            RECT 21.31 61.88 21.68 64.115 ; 
            RECT 25.79 3.635 26.16 5.87 ; 
            RECT 25.79 5.5 26.16 5.87 ; 
            RECT 25.79 8.275 26.16 10.76 ; 
            RECT 25.79 10.39 26.16 10.76 ; 
            RECT 25.79 13.415 26.16 15.65 ; 
            RECT 25.79 15.28 26.16 15.65 ; 
            RECT 25.79 18.555 26.16 20.54 ; 
            RECT 25.79 20.17 26.16 20.54 ; 
            RECT 25.79 23.695 26.16 25.43 ; 
            RECT 25.79 25.06 26.16 25.43 ; 
            RECT 25.79 28.085 26.16 30.32 ; 
            RECT 25.79 29.95 26.16 30.32 ; 
            RECT 25.79 31.94 26.16 32.31 ; 
            RECT 25.79 31.94 26.16 33.425 ; 
            RECT 25.79 37.43 26.16 37.8 ; 
            RECT 25.79 37.43 26.16 39.665 ; 
            RECT 25.79 42.32 26.16 42.69 ; 
            RECT 25.79 42.32 26.16 45.055 ; 
            RECT 25.79 47.21 26.16 47.58 ; 
            RECT 25.79 47.21 26.16 49.195 ; 
            RECT 25.79 52.1 26.16 52.47 ; 
            RECT 25.79 52.1 26.16 54.835 ; 
            RECT 25.79 56.99 26.16 57.36 ; 
            RECT 25.79 56.99 26.16 58.975 ; 
            RECT 25.79 61.88 26.16 62.25 ; 
            RECT 25.79 61.88 26.16 64.115 ; 
            RECT 30.27 3.635 30.64 5.87 ; 
            RECT 30.27 5.5 30.64 5.87 ; 
            RECT 30.27 8.775 30.64 10.76 ; 
            RECT 30.27 10.39 30.64 10.76 ; 
            RECT 30.27 12.415 30.64 15.65 ; 
            RECT 30.27 15.28 30.64 15.65 ; 
            RECT 30.27 18.555 30.64 20.54 ; 
            RECT 30.27 20.17 30.64 20.54 ; 
            RECT 30.27 23.195 30.64 25.43 ; 
            RECT 30.27 25.06 30.64 25.43 ; 
            RECT 30.27 28.085 30.64 30.32 ; 
            RECT 30.27 29.95 30.64 30.32 ; 
            RECT 30.27 31.94 30.64 32.31 ; 
            RECT 30.27 31.94 30.64 33.925 ; 
            RECT 30.27 37.43 30.64 37.8 ; 
            RECT 30.27 37.43 30.64 39.665 ; 
            RECT 30.27 42.32 30.64 42.69 ; 
            RECT 30.27 42.32 30.64 44.555 ; 
            RECT 30.27 47.21 30.64 47.58 ; 
            RECT 30.27 47.21 30.64 49.695 ; 
            RECT 30.27 52.1 30.64 52.47 ; 
            RECT 30.27 52.1 30.64 53.335 ; 
            RECT 30.27 56.99 30.64 57.36 ; 
            RECT 30.27 56.99 30.64 58.975 ; 
            RECT 30.27 61.88 30.64 62.25 ; 
            RECT 30.27 61.88 30.64 64.115 ; 
            RECT 34.75 3.635 35.12 5.87 ; 
            RECT 34.75 5.5 35.12 5.87 ; 
            RECT 34.75 8.275 35.12 10.76 ; 
            RECT 34.75 10.39 35.12 10.76 ; 
            RECT 34.75 13.915 35.12 15.65 ; 
            RECT 34.75 15.28 35.12 15.65 ; 
            RECT 34.75 18.055 35.12 20.54 ; 
            RECT 34.75 20.17 35.12 20.54 ; 
            RECT 34.75 23.695 35.12 25.43 ; 
            RECT 34.75 25.06 35.12 25.43 ; 
            RECT 34.75 28.085 35.12 30.32 ; 
            RECT 34.75 29.95 35.12 30.32 ; 
            RECT 34.75 31.94 35.12 32.31 ; 
            RECT 34.75 31.94 35.12 33.425 ; 
            RECT 34.75 37.43 35.12 37.8 ; 
            RECT 34.75 37.43 35.12 39.665 ; 
            RECT 34.75 42.32 35.12 42.69 ; 
            RECT 34.75 42.32 35.12 45.055 ; 
            RECT 34.75 47.21 35.12 47.58 ; 
            RECT 34.75 47.21 35.12 49.695 ; 
            RECT 34.75 52.1 35.12 52.47 ; 
            RECT 34.75 52.1 35.12 54.335 ; 
            RECT 34.75 56.99 35.12 57.36 ; 
            RECT 34.75 56.99 35.12 58.975 ; 
            RECT 34.75 61.88 35.12 62.25 ; 
            RECT 34.75 61.88 35.12 64.115 ; 
            RECT 39.23 3.635 39.6 5.87 ; 
            RECT 39.23 5.5 39.6 5.87 ; 
            RECT 39.23 8.275 39.6 10.76 ; 
            RECT 39.23 10.39 39.6 10.76 ; 
            RECT 39.23 13.915 39.6 15.65 ; 
            RECT 39.23 15.28 39.6 15.65 ; 
            RECT 39.23 18.555 39.6 20.54 ; 
            RECT 39.23 20.17 39.6 20.54 ; 
            RECT 39.23 23.695 39.6 25.43 ; 
            RECT 39.23 25.06 39.6 25.43 ; 
            RECT 39.23 27.585 39.6 30.32 ; 
            RECT 39.23 29.95 39.6 30.32 ; 
            RECT 39.23 31.94 39.6 32.31 ; 
            RECT 39.23 31.94 39.6 33.425 ; 
            RECT 39.23 37.43 39.6 37.8 ; 
            RECT 39.23 37.43 39.6 39.665 ; 
            RECT 39.23 42.32 39.6 42.69 ; 
            RECT 39.23 42.32 39.6 44.055 ; 
            RECT 39.23 47.21 39.6 47.58 ; 
            RECT 39.23 47.21 39.6 49.695 ; 
            RECT 39.23 52.1 39.6 52.47 ; 
            RECT 39.23 52.1 39.6 53.835 ; 
            RECT 39.23 56.99 39.6 57.36 ; 
            RECT 39.23 56.99 39.6 58.975 ; 
            RECT 39.23 61.88 39.6 62.25 ; 
            RECT 39.23 61.88 39.6 64.115 ; 
            RECT 43.71 3.635 44.08 5.87 ; 
            RECT 43.71 5.5 44.08 5.87 ; 
            RECT 43.71 8.775 44.08 10.76 ; 
            RECT 43.71 10.39 44.08 10.76 ; 
            RECT 43.71 13.415 44.08 15.65 ; 
            RECT 43.71 15.28 44.08 15.65 ; 
            RECT 43.71 17.555 44.08 20.54 ; 
            RECT 43.71 20.17 44.08 20.54 ; 
            RECT 43.71 23.695 44.08 25.43 ; 
            RECT 43.71 25.06 44.08 25.43 ; 
            RECT 43.71 27.585 44.08 30.32 ; 
            RECT 43.71 29.95 44.08 30.32 ; 
            RECT 43.71 31.94 44.08 32.31 ; 
            RECT 43.71 31.94 44.08 33.425 ; 
            RECT 43.71 37.43 44.08 37.8 ; 
            RECT 43.71 37.43 44.08 39.665 ; 
            RECT 43.71 42.32 44.08 42.69 ; 
            RECT 43.71 42.32 44.08 43.555 ; 
            RECT 43.71 47.21 44.08 47.58 ; 
            RECT 43.71 47.21 44.08 49.695 ; 
            RECT 43.71 52.1 44.08 52.47 ; 
            RECT 43.71 52.1 44.08 53.335 ; 
            RECT 43.71 56.99 44.08 57.36 ; 
            RECT 43.71 56.99 44.08 59.475 ; 
            RECT 43.71 61.88 44.08 62.25 ; 
            RECT 43.71 61.88 44.08 64.115 ; 
            RECT 48.19 3.635 48.56 5.87 ; 
            RECT 48.19 5.5 48.56 5.87 ; 
            RECT 48.19 8.775 48.56 10.76 ; 
            RECT 48.19 10.39 48.56 10.76 ; 
            RECT 48.19 13.915 48.56 15.65 ; 
            RECT 48.19 15.28 48.56 15.65 ; 
            RECT 48.19 18.555 48.56 20.54 ; 
            RECT 48.19 20.17 48.56 20.54 ; 
            RECT 48.19 23.695 48.56 25.43 ; 
            RECT 48.19 25.06 48.56 25.43 ; 
            RECT 48.19 28.085 48.56 30.32 ; 
            RECT 48.19 29.95 48.56 30.32 ; 
            RECT 48.19 31.94 48.56 32.31 ; 
            RECT 48.19 31.94 48.56 34.425 ; 
            RECT 48.19 37.43 48.56 37.8 ; 
            RECT 48.19 37.43 48.56 39.165 ; 
            RECT 48.19 42.32 48.56 42.69 ; 
            RECT 48.19 42.32 48.56 45.055 ; 
            RECT 48.19 47.21 48.56 47.58 ; 
            RECT 48.19 47.21 48.56 49.695 ; 
            RECT 48.19 52.1 48.56 52.47 ; 
            RECT 48.19 52.1 48.56 53.335 ; 
            RECT 48.19 56.99 48.56 57.36 ; 
            RECT 48.19 56.99 48.56 59.475 ; 
            RECT 48.19 61.88 48.56 62.25 ; 
            RECT 48.19 61.88 48.56 64.115 ; 
            RECT 52.67 3.635 53.04 5.87 ; 
            RECT 52.67 5.5 53.04 5.87 ; 
            RECT 52.67 13.915 53.04 15.65 ; 
            RECT 52.67 15.28 53.04 15.65 ; 
            RECT 52.67 18.555 53.04 20.54 ; 
            RECT 52.67 20.17 53.04 20.54 ; 
            RECT 52.67 23.695 53.04 25.43 ; 
            RECT 52.67 25.06 53.04 25.43 ; 
            RECT 52.67 28.085 53.04 30.32 ; 
            RECT 52.67 29.95 53.04 30.32 ; 
            RECT 52.67 31.94 53.04 32.31 ; 
            RECT 52.67 31.94 53.04 34.425 ; 
            RECT 52.67 37.43 53.04 37.8 ; 
            RECT 52.67 37.43 53.04 39.665 ; 
            RECT 52.67 42.32 53.04 42.69 ; 
            RECT 52.67 42.32 53.04 45.055 ; 
            RECT 52.67 47.21 53.04 47.58 ; 
            RECT 52.67 47.21 53.04 50.195 ; 
            RECT 52.67 52.1 53.04 52.47 ; 
            RECT 52.67 52.1 53.04 54.835 ; 
            RECT 52.67 61.88 53.04 62.25 ; 
            RECT 52.67 61.88 53.04 64.115 ; 
            RECT 57.15 3.635 57.52 5.87 ; 
            RECT 57.15 5.5 57.52 5.87 ; 
            RECT 57.15 8.775 57.52 10.76 ; 
            RECT 57.15 10.39 57.52 10.76 ; 
            RECT 57.15 14.415 57.52 15.65 ; 
            RECT 57.15 15.28 57.52 15.65 ; 
            RECT 57.15 19.055 57.52 20.54 ; 
            RECT 57.15 20.17 57.52 20.54 ; 
            RECT 57.15 24.195 57.52 25.43 ; 
            RECT 57.15 25.06 57.52 25.43 ; 
            RECT 57.15 28.585 57.52 30.32 ; 
            RECT 57.15 29.95 57.52 30.32 ; 
            RECT 57.15 31.94 57.52 32.31 ; 
            RECT 57.15 31.94 57.52 34.925 ; 
            RECT 57.15 37.43 57.52 37.8 ; 
            RECT 57.15 37.43 57.52 40.165 ; 
            RECT 57.15 42.32 57.52 42.69 ; 
            RECT 57.15 42.32 57.52 45.555 ; 
            RECT 57.15 47.21 57.52 47.58 ; 
            RECT 57.15 47.21 57.52 50.195 ; 
            RECT 57.15 52.1 57.52 52.47 ; 
            RECT 57.15 52.1 57.52 55.335 ; 
            RECT 57.15 56.99 57.52 57.36 ; 
            RECT 57.15 56.99 57.52 59.475 ; 
            RECT 57.15 61.88 57.52 62.25 ; 
            RECT 57.15 61.88 57.52 64.115 ; 
            RECT 61.575 12.415 61.975 69.05 ; 
            RECT 62.375 33.325 62.775 69.05 ; 
            RECT 63.175 22.195 63.575 69.05 ; 
            RECT 63.975 12.915 64.375 69.05 ; 
            RECT 64.775 13.415 65.175 69.05 ; 
            RECT 65.575 8.275 65.975 69.05 ; 
            RECT 66.375 3.635 66.775 69.05 ; 
        LAYER met3 ;
            RECT 3.035 2.295 6.315 5.985 ; 
            RECT 3.035 7.185 6.315 10.875 ; 
            RECT 3.035 12.075 6.315 15.765 ; 
            RECT 3.035 16.965 6.315 20.655 ; 
            RECT 3.035 21.855 6.315 25.545 ; 
            RECT 3.035 26.745 6.315 30.435 ; 
            RECT 3.035 31.825 6.315 35.515 ; 
            RECT 3.035 37.315 6.315 41.005 ; 
            RECT 3.035 42.205 6.315 45.895 ; 
            RECT 3.035 47.095 6.315 50.785 ; 
            RECT 3.035 51.985 6.315 55.675 ; 
            RECT 3.035 56.875 6.315 60.565 ; 
            RECT 3.035 61.765 6.315 65.455 ; 
            RECT 7.515 2.295 10.795 5.985 ; 
            RECT 7.515 7.185 10.795 10.875 ; 
            RECT 7.515 12.075 10.795 15.765 ; 
            RECT 7.515 16.965 10.795 20.655 ; 
            RECT 7.515 21.855 10.795 25.545 ; 
            RECT 7.515 26.745 10.795 30.435 ; 
            RECT 7.515 31.825 10.795 35.515 ; 
            RECT 7.515 37.315 10.795 41.005 ; 
            RECT 7.515 42.205 10.795 45.895 ; 
            RECT 7.515 47.095 10.795 50.785 ; 
            RECT 7.515 51.985 10.795 55.675 ; 
            RECT 7.515 56.875 10.795 60.565 ; 
            RECT 7.515 61.765 10.795 65.455 ; 
            RECT 11.995 2.295 15.275 5.985 ; 
            RECT 11.995 7.185 15.275 10.875 ; 
            RECT 11.995 12.075 15.275 15.765 ; 
            RECT 11.995 16.965 15.275 20.655 ; 
            RECT 11.995 21.855 15.275 25.545 ; 
            RECT 11.995 26.745 15.275 30.435 ; 
            RECT 11.995 31.825 15.275 35.515 ; 
            RECT 11.995 37.315 15.275 41.005 ; 
            RECT 11.995 42.205 15.275 45.895 ; 
            RECT 11.995 47.095 15.275 50.785 ; 
            RECT 11.995 51.985 15.275 55.675 ; 
            RECT 11.995 56.875 15.275 60.565 ; 
            RECT 11.995 61.765 15.275 65.455 ; 
            RECT 16.475 2.295 19.755 5.985 ; 
            RECT 16.475 7.185 19.755 10.875 ; 
            RECT 16.475 12.075 19.755 15.765 ; 
            RECT 16.475 16.965 19.755 20.655 ; 
            RECT 16.475 21.855 19.755 25.545 ; 
            RECT 16.475 26.745 19.755 30.435 ; 
            RECT 16.475 31.825 19.755 35.515 ; 
            RECT 16.475 37.315 19.755 41.005 ; 
            RECT 16.475 42.205 19.755 45.895 ; 
            RECT 16.475 47.095 19.755 50.785 ; 
            RECT 16.475 51.985 19.755 55.675 ; 
            RECT 16.475 56.875 19.755 60.565 ; 
            RECT 16.475 61.765 19.755 65.455 ; 
            RECT 20.955 2.295 24.235 5.985 ; 
            RECT 20.955 7.185 24.235 10.875 ; 
            RECT 20.955 12.075 24.235 15.765 ; 
            RECT 20.955 16.965 24.235 20.655 ; 
            RECT 20.955 21.855 24.235 25.545 ; 
            RECT 20.955 26.745 24.235 30.435 ; 
            RECT 20.955 31.825 24.235 35.515 ; 
            RECT 20.955 37.315 24.235 41.005 ; 
            RECT 20.955 42.205 24.235 45.895 ; 
            RECT 20.955 47.095 24.235 50.785 ; 
            RECT 20.955 51.985 24.235 55.675 ; 
            RECT 20.955 56.875 24.235 60.565 ; 
            RECT 20.955 61.765 24.235 65.455 ; 
            RECT 25.435 2.295 28.715 5.985 ; 
            RECT 25.435 7.185 28.715 10.875 ; 
            RECT 25.435 12.075 28.715 15.765 ; 
            RECT 25.435 16.965 28.715 20.655 ; 
            RECT 25.435 21.855 28.715 25.545 ; 
            RECT 25.435 26.745 28.715 30.435 ; 
            RECT 25.435 31.825 28.715 35.515 ; 
            RECT 25.435 37.315 28.715 41.005 ; 
            RECT 25.435 42.205 28.715 45.895 ; 
            RECT 25.435 47.095 28.715 50.785 ; 
            RECT 25.435 51.985 28.715 55.675 ; 
            RECT 25.435 56.875 28.715 60.565 ; 
            RECT 25.435 61.765 28.715 65.455 ; 
            RECT 29.915 2.295 33.195 5.985 ; 
            RECT 29.915 7.185 33.195 10.875 ; 
            RECT 29.915 12.075 33.195 15.765 ; 
            RECT 29.915 16.965 33.195 20.655 ; 
            RECT 29.915 21.855 33.195 25.545 ; 
            RECT 29.915 26.745 33.195 30.435 ; 
            RECT 29.915 31.825 33.195 35.515 ; 
            RECT 29.915 37.315 33.195 41.005 ; 
            RECT 29.915 42.205 33.195 45.895 ; 
            RECT 29.915 47.095 33.195 50.785 ; 
            RECT 29.915 51.985 33.195 55.675 ; 
            RECT 29.915 56.875 33.195 60.565 ; 
            RECT 29.915 61.765 33.195 65.455 ; 
            RECT 34.395 2.295 37.675 5.985 ; 
            RECT 34.395 7.185 37.675 10.875 ; 
            RECT 34.395 12.075 37.675 15.765 ; 
            RECT 34.395 16.965 37.675 20.655 ; 
            RECT 34.395 21.855 37.675 25.545 ; 
            RECT 34.395 26.745 37.675 30.435 ; 
            RECT 34.395 31.825 37.675 35.515 ; 
            RECT 34.395 37.315 37.675 41.005 ; 
            RECT 34.395 42.205 37.675 45.895 ; 
            RECT 34.395 47.095 37.675 50.785 ; 
            RECT 34.395 51.985 37.675 55.675 ; 
            RECT 34.395 56.875 37.675 60.565 ; 
            RECT 34.395 61.765 37.675 65.455 ; 
            RECT 38.875 2.295 42.155 5.985 ; 
            RECT 38.875 7.185 42.155 10.875 ; 
            RECT 38.875 12.075 42.155 15.765 ; 
            RECT 38.875 16.965 42.155 20.655 ; 
            RECT 38.875 21.855 42.155 25.545 ; 
            RECT 38.875 26.745 42.155 30.435 ; 
            RECT 38.875 31.825 42.155 35.515 ; 
            RECT 38.875 37.315 42.155 41.005 ; 
            RECT 38.875 42.205 42.155 45.895 ; 
            RECT 38.875 47.095 42.155 50.785 ; 
            RECT 38.875 51.985 42.155 55.675 ; 
            RECT 38.875 56.875 42.155 60.565 ; 
            RECT 38.875 61.765 42.155 65.455 ; 
            RECT 43.355 2.295 46.635 5.985 ; 
            RECT 43.355 7.185 46.635 10.875 ; 
            RECT 43.355 12.075 46.635 15.765 ; 
            RECT 43.355 16.965 46.635 20.655 ; 
            RECT 43.355 21.855 46.635 25.545 ; 
            RECT 43.355 26.745 46.635 30.435 ; 
            RECT 43.355 31.825 46.635 35.515 ; 
            RECT 43.355 37.315 46.635 41.005 ; 
            RECT 43.355 42.205 46.635 45.895 ; 
            RECT 43.355 47.095 46.635 50.785 ; 
            RECT 43.355 51.985 46.635 55.675 ; 
            RECT 43.355 56.875 46.635 60.565 ; 
            RECT 43.355 61.765 46.635 65.455 ; 
            RECT 47.835 2.295 51.115 5.985 ; 
            RECT 47.835 7.185 51.115 10.875 ; 
            RECT 47.835 12.075 51.115 15.765 ; 
            RECT 47.835 16.965 51.115 20.655 ; 
            RECT 47.835 21.855 51.115 25.545 ; 
            RECT 47.835 26.745 51.115 30.435 ; 
            RECT 47.835 31.825 51.115 35.515 ; 
            RECT 47.835 37.315 51.115 41.005 ; 
            RECT 47.835 42.205 51.115 45.895 ; 
            RECT 47.835 47.095 51.115 50.785 ; 
            RECT 47.835 51.985 51.115 55.675 ; 
            RECT 47.835 56.875 51.115 60.565 ; 
            RECT 47.835 61.765 51.115 65.455 ; 
            RECT 52.315 2.295 55.595 5.985 ; 
            RECT 52.315 7.185 55.595 10.875 ; 
            RECT 52.315 12.075 55.595 15.765 ; 
            RECT 52.315 16.965 55.595 20.655 ; 
            RECT 52.315 21.855 55.595 25.545 ; 
            RECT 52.315 26.745 55.595 30.435 ; 
            RECT 52.315 31.825 55.595 35.515 ; 
            RECT 52.315 37.315 55.595 41.005 ; 
            RECT 52.315 42.205 55.595 45.895 ; 
            RECT 52.315 47.095 55.595 50.785 ; 
            RECT 52.315 51.985 55.595 55.675 ; 
            RECT 52.315 56.875 55.595 60.565 ; 
            RECT 52.315 61.765 55.595 65.455 ; 
            RECT 56.795 2.295 60.075 5.985 ; 
            RECT 56.795 7.185 60.075 10.875 ; 
            RECT 56.795 12.075 60.075 15.765 ; 
            RECT 56.795 16.965 60.075 20.655 ; 
            RECT 56.795 21.855 60.075 25.545 ; 
            RECT 56.795 26.745 60.075 30.435 ; 
            RECT 56.795 31.825 60.075 35.515 ; 
            RECT 56.795 37.315 60.075 41.005 ; 
            RECT 56.795 42.205 60.075 45.895 ; 
            RECT 56.795 47.095 60.075 50.785 ; 
            RECT 56.795 51.985 60.075 55.675 ; 
            RECT 56.795 56.875 60.075 60.565 ; 
            RECT 56.795 61.765 60.075 65.455 ; 
        LAYER met4 ;
            RECT 1.535 1.535 2.035 66.215 ; 
            RECT 1.535 1.535 56.445 2.035 ; 
            RECT 1.535 65.715 2.035 69.05 ; 
            RECT 1.535 65.715 56.445 66.215 ; 
            RECT 3.31 2.57 6.04 5.3 ; 
            RECT 3.31 7.46 6.04 10.19 ; 
            RECT 3.31 12.35 6.04 15.08 ; 
            RECT 3.31 17.24 6.04 19.97 ; 
            RECT 3.31 22.13 6.04 24.86 ; 
            RECT 3.31 27.02 6.04 29.75 ; 
            RECT 3.31 32.51 6.04 35.24 ; 
            RECT 3.31 38 6.04 40.73 ; 
            RECT 3.31 42.89 6.04 45.62 ; 
            RECT 3.31 47.78 6.04 50.51 ; 
            RECT 3.31 52.67 6.04 55.4 ; 
            RECT 3.31 57.56 6.04 60.29 ; 
            RECT 3.31 62.45 6.04 65.18 ; 
            RECT 5.61 2.57 5.94 5.95 ; 
            RECT 5.61 5.62 5.94 5.95 ; 
            RECT 5.61 7.46 5.94 10.84 ; 
            RECT 5.61 10.51 5.94 10.84 ; 
            RECT 5.61 12.35 5.94 15.73 ; 
            RECT 5.61 15.4 5.94 15.73 ; 
            RECT 5.61 17.24 5.94 20.62 ; 
            RECT 5.61 20.29 5.94 20.62 ; 
            RECT 5.61 22.13 5.94 25.51 ; 
            RECT 5.61 25.18 5.94 25.51 ; 
            RECT 5.61 27.02 5.94 30.4 ; 
            RECT 5.61 30.07 5.94 30.4 ; 
            RECT 5.61 31.86 5.94 32.19 ; 
            RECT 5.61 31.86 5.94 35.24 ; 
            RECT 5.61 37.35 5.94 37.68 ; 
            RECT 5.61 37.35 5.94 40.73 ; 
            RECT 5.61 42.24 5.94 42.57 ; 
            RECT 5.61 42.24 5.94 45.62 ; 
            RECT 5.61 47.13 5.94 47.46 ; 
            RECT 5.61 47.13 5.94 50.51 ; 
            RECT 5.61 52.02 5.94 52.35 ; 
            RECT 5.61 52.02 5.94 55.4 ; 
            RECT 5.61 56.91 5.94 57.24 ; 
            RECT 5.61 56.91 5.94 60.29 ; 
            RECT 5.61 61.8 5.94 62.13 ; 
            RECT 5.61 61.8 5.94 65.18 ; 
            RECT 6.665 1.535 7.165 6.925 ; 
            RECT 6.665 6.425 9.405 6.925 ; 
            RECT 6.665 60.825 7.165 66.215 ; 
            RECT 6.665 60.825 9.405 61.325 ; 
            RECT 7.79 2.57 10.52 5.3 ; 
            RECT 7.79 7.46 10.52 10.19 ; 
            RECT 7.79 12.35 10.52 15.08 ; 
            RECT 7.79 17.24 10.52 19.97 ; 
            RECT 7.79 22.13 10.52 24.86 ; 
            RECT 7.79 27.02 10.52 29.75 ; 
            RECT 7.79 32.51 10.52 35.24 ; 
            RECT 7.79 38 10.52 40.73 ; 
            RECT 7.79 42.89 10.52 45.62 ; 
            RECT 7.79 47.78 10.52 50.51 ; 
            RECT 7.79 52.67 10.52 55.4 ; 
            RECT 7.79 57.56 10.52 60.29 ; 
            RECT 7.79 62.45 10.52 65.18 ; 
            RECT 8.655 15.08 9.655 17.24 ; 
            RECT 8.655 19.97 9.655 22.13 ; 
            RECT 8.655 24.86 9.655 27.02 ; 
            RECT 8.655 29.75 9.655 32.51 ; 
            RECT 8.655 35.24 9.655 38 ; 
            RECT 8.655 50.51 9.655 52.67 ; 
            RECT 8.905 6.425 9.405 7.47 ; 
            RECT 8.905 60.28 9.405 61.325 ; 
            RECT 10.09 2.57 10.42 5.95 ; 
            RECT 10.09 5.62 10.42 5.95 ; 
            RECT 10.09 10.51 10.42 10.84 ; 
            RECT 10.09 10.51 10.42 12.35 ; 
            RECT 10.09 42.24 10.42 42.57 ; 
            RECT 10.09 42.24 10.42 45.62 ; 
            RECT 10.09 55.4 10.42 57.24 ; 
            RECT 10.09 56.91 10.42 57.24 ; 
            RECT 10.09 61.8 10.42 62.13 ; 
            RECT 10.09 61.8 10.42 65.18 ; 
            RECT 10.52 13.215 12.27 14.215 ; 
            RECT 10.52 18.105 12.27 19.105 ; 
            RECT 10.52 22.995 12.27 23.995 ; 
            RECT 10.52 27.885 12.27 28.885 ; 
            RECT 10.52 33.375 12.27 34.375 ; 
            RECT 10.52 38.865 12.27 39.865 ; 
            RECT 10.52 48.645 12.27 49.645 ; 
            RECT 10.52 53.535 12.27 54.535 ; 
            RECT 12.27 2.57 15 5.3 ; 
            RECT 12.27 7.46 15 10.19 ; 
            RECT 12.27 12.35 15 15.08 ; 
            RECT 12.27 17.24 15 19.97 ; 
            RECT 12.27 22.13 15 24.86 ; 
            RECT 12.27 27.02 15 29.75 ; 
            RECT 12.27 32.51 15 35.24 ; 
            RECT 12.27 38 15 40.73 ; 
            RECT 12.27 42.89 15 45.62 ; 
            RECT 12.27 47.78 15 50.51 ; 
            RECT 12.27 52.67 15 55.4 ; 
            RECT 12.27 57.56 15 60.29 ; 
            RECT 12.27 62.45 15 65.18 ; 
            RECT 13.135 15.08 14.135 17.24 ; 
            RECT 13.135 19.97 14.135 22.13 ; 
            RECT 13.135 24.86 14.135 27.02 ; 
            RECT 13.135 29.75 14.135 32.51 ; 
            RECT 13.135 35.24 14.135 38 ; 
            RECT 13.135 40.73 14.135 42.89 ; 
            RECT 13.135 45.62 14.135 47.78 ; 
            RECT 13.135 50.51 14.135 52.67 ; 
            RECT 14.57 2.57 14.9 5.95 ; 
            RECT 14.57 5.62 14.9 5.95 ; 
            RECT 14.57 7.46 14.9 10.84 ; 
            RECT 14.57 10.51 14.9 10.84 ; 
            RECT 14.57 56.91 14.9 57.24 ; 
            RECT 14.57 56.91 14.9 60.29 ; 
            RECT 14.57 61.8 14.9 62.13 ; 
            RECT 14.57 61.8 14.9 65.18 ; 
            RECT 15 13.215 16.75 14.215 ; 
            RECT 15 18.105 16.75 19.105 ; 
            RECT 15 22.995 16.75 23.995 ; 
            RECT 15 27.885 16.75 28.885 ; 
            RECT 15 33.375 16.75 34.375 ; 
            RECT 15 38.865 16.75 39.865 ; 
            RECT 15 43.755 16.75 44.755 ; 
            RECT 15 48.645 16.75 49.645 ; 
            RECT 15 53.535 16.75 54.535 ; 
            RECT 16.75 2.57 19.48 5.3 ; 
            RECT 16.75 7.46 19.48 10.19 ; 
            RECT 16.75 12.35 19.48 15.08 ; 
            RECT 16.75 17.24 19.48 19.97 ; 
            RECT 16.75 22.13 19.48 24.86 ; 
            RECT 16.75 27.02 19.48 29.75 ; 
            RECT 16.75 32.51 19.48 35.24 ; 
            RECT 16.75 38 19.48 40.73 ; 
            RECT 16.75 42.89 19.48 45.62 ; 
            RECT 16.75 47.78 19.48 50.51 ; 
            RECT 16.75 52.67 19.48 55.4 ; 
            RECT 16.75 57.56 19.48 60.29 ; 
            RECT 16.75 62.45 19.48 65.18 ; 
            RECT 17.615 15.08 18.615 17.24 ; 
            RECT 17.615 19.97 18.615 22.13 ; 
            RECT 17.615 24.86 18.615 27.02 ; 
            RECT 17.615 29.75 18.615 32.51 ; 
            RECT 17.615 35.24 18.615 38 ; 
            RECT 17.615 40.73 18.615 42.89 ; 
            RECT 17.615 45.62 18.615 47.78 ; 
            RECT 17.615 50.51 18.615 52.67 ; 
            RECT 19.05 2.57 19.38 5.95 ; 
            RECT 19.05 5.62 19.38 5.95 ; 
            RECT 19.05 7.46 19.38 10.84 ; 
            RECT 19.05 10.51 19.38 10.84 ; 
            RECT 19.05 56.91 19.38 57.24 ; 
            RECT 19.05 56.91 19.38 60.29 ; 
            RECT 19.05 61.8 19.38 62.13 ; 
            RECT 19.05 61.8 19.38 65.18 ; 
            RECT 19.48 13.215 21.23 14.215 ; 
            RECT 19.48 18.105 21.23 19.105 ; 
            RECT 19.48 22.995 21.23 23.995 ; 
            RECT 19.48 27.885 21.23 28.885 ; 
            RECT 19.48 33.375 21.23 34.375 ; 
            RECT 19.48 38.865 21.23 39.865 ; 
            RECT 19.48 43.755 21.23 44.755 ; 
            RECT 19.48 48.645 21.23 49.645 ; 
            RECT 19.48 53.535 21.23 54.535 ; 
            RECT 21.23 2.57 23.96 5.3 ; 
            RECT 21.23 7.46 23.96 10.19 ; 
            RECT 21.23 12.35 23.96 15.08 ; 
            RECT 21.23 17.24 23.96 19.97 ; 
            RECT 21.23 22.13 23.96 24.86 ; 
            RECT 21.23 27.02 23.96 29.75 ; 
            RECT 21.23 32.51 23.96 35.24 ; 
            RECT 21.23 38 23.96 40.73 ; 
            RECT 21.23 42.89 23.96 45.62 ; 
            RECT 21.23 47.78 23.96 50.51 ; 
            RECT 21.23 52.67 23.96 55.4 ; 
            RECT 21.23 57.56 23.96 60.29 ; 
            RECT 21.23 62.45 23.96 65.18 ; 
            RECT 22.095 10.19 23.095 12.35 ; 
            RECT 22.095 15.08 23.095 17.24 ; 
            RECT 22.095 19.97 23.095 22.13 ; 
            RECT 22.095 24.86 23.095 27.02 ; 
            RECT 22.095 29.75 23.095 32.51 ; 
            RECT 22.095 35.24 23.095 38 ; 
            RECT 22.095 40.73 23.095 42.89 ; 
            RECT 22.095 45.62 23.095 47.78 ; 
            RECT 22.095 50.51 23.095 52.67 ; 
            RECT 22.095 55.4 23.095 57.56 ; 
            RECT 23.53 2.57 23.86 5.95 ; 
            RECT 23.53 5.62 23.86 5.95 ; 
            RECT 23.53 61.8 23.86 62.13 ; 
            RECT 23.53 61.8 23.86 65.18 ; 
            RECT 23.96 8.325 25.71 9.325 ; 
            RECT 23.96 13.215 25.71 14.215 ; 
            RECT 23.96 18.105 25.71 19.105 ; 
            RECT 23.96 22.995 25.71 23.995 ; 
            RECT 23.96 27.885 25.71 28.885 ; 
            RECT 23.96 33.375 25.71 34.375 ; 
            RECT 23.96 38.865 25.71 39.865 ; 
            RECT 23.96 43.755 25.71 44.755 ; 
            RECT 23.96 48.645 25.71 49.645 ; 
            RECT 23.96 53.535 25.71 54.535 ; 
            RECT 23.96 58.425 25.71 59.425 ; 
            RECT 25.71 2.57 28.44 5.3 ; 
            RECT 25.71 7.46 28.44 10.19 ; 
            RECT 25.71 12.35 28.44 15.08 ; 
            RECT 25.71 17.24 28.44 19.97 ; 
            RECT 25.71 22.13 28.44 24.86 ; 
            RECT 25.71 27.02 28.44 29.75 ; 
            RECT 25.71 32.51 28.44 35.24 ; 
            RECT 25.71 38 28.44 40.73 ; 
            RECT 25.71 42.89 28.44 45.62 ; 
            RECT 25.71 47.78 28.44 50.51 ; 
            RECT 25.71 52.67 28.44 55.4 ; 
            RECT 25.71 57.56 28.44 60.29 ; 
            RECT 25.71 62.45 28.44 65.18 ; 
            RECT 26.575 10.19 27.575 12.35 ; 
            RECT 26.575 15.08 27.575 17.24 ; 
            RECT 26.575 19.97 27.575 22.13 ; 
            RECT 26.575 24.86 27.575 27.02 ; 
            RECT 26.575 29.75 27.575 32.51 ; 
            RECT 26.575 35.24 27.575 38 ; 
            RECT 26.575 40.73 27.575 42.89 ; 
            RECT 26.575 45.62 27.575 47.78 ; 
            RECT 26.575 50.51 27.575 52.67 ; 
            RECT 26.575 55.4 27.575 57.56 ; 
            RECT 28.01 2.57 28.34 5.95 ; 
            RECT 28.01 5.62 28.34 5.95 ; 
            RECT 28.01 61.8 28.34 62.13 ; 
            RECT 28.01 61.8 28.34 65.18 ; 
            RECT 28.44 13.215 30.19 14.215 ; 
            RECT 28.44 18.105 30.19 19.105 ; 
            RECT 28.44 22.995 30.19 23.995 ; 
            RECT 28.44 27.885 30.19 28.885 ; 
            RECT 28.44 33.375 30.19 34.375 ; 
            RECT 28.44 38.865 30.19 39.865 ; 
            RECT 28.44 43.755 30.19 44.755 ; 
            RECT 28.44 48.645 30.19 49.645 ; 
            RECT 28.44 53.535 30.19 54.535 ; 
            RECT 28.44 58.425 30.19 59.425 ; 
            RECT 30.19 2.57 32.92 5.3 ; 
            RECT 30.19 7.46 32.92 10.19 ; 
            RECT 30.19 12.35 32.92 15.08 ; 
            RECT 30.19 17.24 32.92 19.97 ; 
            RECT 30.19 22.13 32.92 24.86 ; 
            RECT 30.19 27.02 32.92 29.75 ; 
            RECT 30.19 32.51 32.92 35.24 ; 
            RECT 30.19 38 32.92 40.73 ; 
            RECT 30.19 42.89 32.92 45.62 ; 
            RECT 30.19 47.78 32.92 50.51 ; 
            RECT 30.19 52.67 32.92 55.4 ; 
            RECT 30.19 57.56 32.92 60.29 ; 
            RECT 30.19 62.45 32.92 65.18 ; 
            RECT 31.055 15.08 32.055 17.24 ; 
            RECT 31.055 19.97 32.055 22.13 ; 
            RECT 31.055 24.86 32.055 27.02 ; 
            RECT 31.055 29.75 32.055 32.51 ; 
            RECT 31.055 35.24 32.055 38 ; 
            RECT 31.055 40.73 32.055 42.89 ; 
            RECT 31.055 45.62 32.055 47.78 ; 
            RECT 31.055 50.51 32.055 52.67 ; 
            RECT 31.055 55.4 32.055 57.56 ; 
            RECT 32.49 2.57 32.82 5.95 ; 
            RECT 32.49 5.62 32.82 5.95 ; 
            RECT 32.49 7.46 32.82 10.84 ; 
            RECT 32.49 10.51 32.82 10.84 ; 
            RECT 32.49 61.8 32.82 62.13 ; 
            RECT 32.49 61.8 32.82 65.18 ; 
            RECT 32.92 13.215 34.67 14.215 ; 
            RECT 32.92 18.105 34.67 19.105 ; 
            RECT 32.92 22.995 34.67 23.995 ; 
            RECT 32.92 27.885 34.67 28.885 ; 
            RECT 32.92 33.375 34.67 34.375 ; 
            RECT 32.92 38.865 34.67 39.865 ; 
            RECT 32.92 43.755 34.67 44.755 ; 
            RECT 32.92 48.645 34.67 49.645 ; 
            RECT 32.92 53.535 34.67 54.535 ; 
            RECT 32.92 58.425 34.67 59.425 ; 
            RECT 34.67 2.57 37.4 5.3 ; 
            RECT 34.67 7.46 37.4 10.19 ; 
            RECT 34.67 12.35 37.4 15.08 ; 
            RECT 34.67 17.24 37.4 19.97 ; 
            RECT 34.67 22.13 37.4 24.86 ; 
            RECT 34.67 27.02 37.4 29.75 ; 
            RECT 34.67 32.51 37.4 35.24 ; 
            RECT 34.67 38 37.4 40.73 ; 
            RECT 34.67 42.89 37.4 45.62 ; 
            RECT 34.67 47.78 37.4 50.51 ; 
            RECT 34.67 52.67 37.4 55.4 ; 
            RECT 34.67 57.56 37.4 60.29 ; 
            RECT 34.67 62.45 37.4 65.18 ; 
            RECT 35.535 10.19 36.535 12.35 ; 
            RECT 35.535 15.08 36.535 17.24 ; 
            RECT 35.535 19.97 36.535 22.13 ; 
            RECT 35.535 24.86 36.535 27.02 ; 
            RECT 35.535 29.75 36.535 32.51 ; 
            RECT 35.535 35.24 36.535 38 ; 
            RECT 35.535 40.73 36.535 42.89 ; 
            RECT 35.535 45.62 36.535 47.78 ; 
            RECT 35.535 50.51 36.535 52.67 ; 
            RECT 35.535 55.4 36.535 57.56 ; 
            RECT 36.97 2.57 37.3 5.95 ; 
            RECT 36.97 5.62 37.3 5.95 ; 
            RECT 36.97 61.8 37.3 62.13 ; 
            RECT 36.97 61.8 37.3 65.18 ; 
            RECT 37.4 8.325 39.15 9.325 ; 
            RECT 37.4 13.215 39.15 14.215 ; 
            RECT 37.4 18.105 39.15 19.105 ; 
            RECT 37.4 22.995 39.15 23.995 ; 
            RECT 37.4 27.885 39.15 28.885 ; 
            RECT 37.4 33.375 39.15 34.375 ; 
            RECT 37.4 38.865 39.15 39.865 ; 
            RECT 37.4 43.755 39.15 44.755 ; 
            RECT 37.4 48.645 39.15 49.645 ; 
            RECT 37.4 53.535 39.15 54.535 ; 
            RECT 37.4 58.425 39.15 59.425 ; 
            RECT 39.15 2.57 41.88 5.3 ; 
            RECT 39.15 7.46 41.88 10.19 ; 
            RECT 39.15 12.35 41.88 15.08 ; 
            RECT 39.15 17.24 41.88 19.97 ; 
            RECT 39.15 22.13 41.88 24.86 ; 
            RECT 39.15 27.02 41.88 29.75 ; 
            RECT 39.15 32.51 41.88 35.24 ; 
            RECT 39.15 38 41.88 40.73 ; 
            RECT 39.15 42.89 41.88 45.62 ; 
            RECT 39.15 47.78 41.88 50.51 ; 
            RECT 39.15 52.67 41.88 55.4 ; 
            RECT 39.15 57.56 41.88 60.29 ; 
            RECT 39.15 62.45 41.88 65.18 ; 
            RECT 40.015 10.19 41.015 12.35 ; 
            RECT 40.015 15.08 41.015 17.24 ; 
            RECT 40.015 19.97 41.015 22.13 ; 
            RECT 40.015 24.86 41.015 27.02 ; 
            RECT 40.015 29.75 41.015 32.51 ; 
            RECT 40.015 35.24 41.015 38 ; 
            RECT 40.015 40.73 41.015 42.89 ; 
            RECT 40.015 45.62 41.015 47.78 ; 
            RECT 40.015 50.51 41.015 52.67 ; 
            RECT 40.015 55.4 41.015 57.56 ; 
            RECT 41.45 2.57 41.78 5.95 ; 
            RECT 41.45 5.62 41.78 5.95 ; 
            RECT 41.45 61.8 41.78 62.13 ; 
            RECT 41.45 61.8 41.78 65.18 ; 
            RECT 41.88 13.215 43.63 14.215 ; 
            RECT 41.88 18.105 43.63 19.105 ; 
            RECT 41.88 22.995 43.63 23.995 ; 
            RECT 41.88 27.885 43.63 28.885 ; 
            RECT 41.88 33.375 43.63 34.375 ; 
            RECT 41.88 38.865 43.63 39.865 ; 
            RECT 41.88 43.755 43.63 44.755 ; 
            RECT 41.88 48.645 43.63 49.645 ; 
            RECT 41.88 53.535 43.63 54.535 ; 
            RECT 43.63 2.57 46.36 5.3 ; 
            RECT 43.63 7.46 46.36 10.19 ; 
            RECT 43.63 12.35 46.36 15.08 ; 
            RECT 43.63 17.24 46.36 19.97 ; 
            RECT 43.63 22.13 46.36 24.86 ; 
            RECT 43.63 27.02 46.36 29.75 ; 
            RECT 43.63 32.51 46.36 35.24 ; 
            RECT 43.63 38 46.36 40.73 ; 
            RECT 43.63 42.89 46.36 45.62 ; 
            RECT 43.63 47.78 46.36 50.51 ; 
            RECT 43.63 52.67 46.36 55.4 ; 
            RECT 43.63 57.56 46.36 60.29 ; 
            RECT 43.63 62.45 46.36 65.18 ; 
            RECT 44.495 15.08 45.495 17.24 ; 
            RECT 44.495 19.97 45.495 22.13 ; 
            RECT 44.495 24.86 45.495 27.02 ; 
            RECT 44.495 29.75 45.495 32.51 ; 
            RECT 44.495 35.24 45.495 38 ; 
            RECT 44.495 40.73 45.495 42.89 ; 
            RECT 44.495 45.62 45.495 47.78 ; 
            RECT 44.495 50.51 45.495 52.67 ; 
            RECT 45.93 2.57 46.26 5.95 ; 
            RECT 45.93 5.62 46.26 5.95 ; 
            RECT 45.93 7.46 46.26 10.84 ; 
            RECT 45.93 10.51 46.26 10.84 ; 
            RECT 45.93 56.91 46.26 57.24 ; 
            RECT 45.93 56.91 46.26 60.29 ; 
            RECT 45.93 61.8 46.26 62.13 ; 
            RECT 45.93 61.8 46.26 65.18 ; 
            RECT 46.36 13.215 48.11 14.215 ; 
            RECT 46.36 18.105 48.11 19.105 ; 
            RECT 46.36 22.995 48.11 23.995 ; 
            RECT 46.36 27.885 48.11 28.885 ; 
            RECT 46.36 33.375 48.11 34.375 ; 
            RECT 46.36 38.865 48.11 39.865 ; 
            RECT 46.36 43.755 48.11 44.755 ; 
            RECT 46.36 48.645 48.11 49.645 ; 
            RECT 46.36 53.535 48.11 54.535 ; 
            RECT 48.11 2.57 50.84 5.3 ; 
            RECT 48.11 7.46 50.84 10.19 ; 
            RECT 48.11 12.35 50.84 15.08 ; 
            RECT 48.11 17.24 50.84 19.97 ; 
            RECT 48.11 22.13 50.84 24.86 ; 
            RECT 48.11 27.02 50.84 29.75 ; 
            RECT 48.11 32.51 50.84 35.24 ; 
            RECT 48.11 38 50.84 40.73 ; 
            RECT 48.11 42.89 50.84 45.62 ; 
            RECT 48.11 47.78 50.84 50.51 ; 
            RECT 48.11 52.67 50.84 55.4 ; 
            RECT 48.11 57.56 50.84 60.29 ; 
            RECT 48.11 62.45 50.84 65.18 ; 
            RECT 48.975 15.08 49.975 17.24 ; 
            RECT 48.975 19.97 49.975 22.13 ; 
            RECT 48.975 24.86 49.975 27.02 ; 
            RECT 48.975 29.75 49.975 32.51 ; 
            RECT 48.975 35.24 49.975 38 ; 
            RECT 48.975 40.73 49.975 42.89 ; 
            RECT 48.975 45.62 49.975 47.78 ; 
            RECT 48.975 50.51 49.975 52.67 ; 
            RECT 50.41 2.57 50.74 5.95 ; 
            RECT 50.41 5.62 50.74 5.95 ; 
            RECT 50.41 7.46 50.74 10.84 ; 
            RECT 50.41 10.51 50.74 10.84 ; 
            RECT 50.41 56.91 50.74 57.24 ; 
            RECT 50.41 56.91 50.74 60.29 ; 
            RECT 50.41 61.8 50.74 62.13 ; 
            RECT 50.41 61.8 50.74 65.18 ; 
            RECT 50.84 13.215 52.59 14.215 ; 
            RECT 50.84 18.105 52.59 19.105 ; 
            RECT 50.84 22.995 52.59 23.995 ; 
            RECT 50.84 27.885 52.59 28.885 ; 
            RECT 50.84 33.375 52.59 34.375 ; 
            RECT 50.84 38.865 52.59 39.865 ; 
            RECT 50.84 43.755 52.59 44.755 ; 
            RECT 50.84 53.535 52.59 54.535 ; 
            RECT 52.59 2.57 55.32 5.3 ; 
            RECT 52.59 7.46 55.32 10.19 ; 
            RECT 52.59 12.35 55.32 15.08 ; 
            RECT 52.59 17.24 55.32 19.97 ; 
            RECT 52.59 22.13 55.32 24.86 ; 
            RECT 52.59 27.02 55.32 29.75 ; 
            RECT 52.59 32.51 55.32 35.24 ; 
            RECT 52.59 38 55.32 40.73 ; 
            RECT 52.59 42.89 55.32 45.62 ; 
            RECT 52.59 47.78 55.32 50.51 ; 
            RECT 52.59 52.67 55.32 55.4 ; 
            RECT 52.59 57.56 55.32 60.29 ; 
            RECT 52.59 62.45 55.32 65.18 ; 
            RECT 53.455 15.08 54.455 17.24 ; 
            RECT 53.455 19.97 54.455 22.13 ; 
            RECT 53.455 24.86 54.455 27.02 ; 
            RECT 53.455 29.75 54.455 32.51 ; 
            RECT 53.455 35.24 54.455 38 ; 
            RECT 53.455 40.73 54.455 42.89 ; 
            RECT 53.705 6.425 54.205 7.47 ; 
            RECT 53.705 6.425 56.445 6.925 ; 
            RECT 53.705 35.23 54.205 36.545 ; 
            RECT 53.705 36.045 69.71 36.545 ; 
            RECT 53.705 60.28 54.205 61.325 ; 
            RECT 53.705 60.825 56.445 61.325 ; 
            RECT 54.89 2.57 55.22 5.95 ; 
            RECT 54.89 5.62 55.22 5.95 ; 
            RECT 54.89 10.51 55.22 10.84 ; 
            RECT 54.89 10.51 55.22 12.35 ; 
            RECT 54.89 47.13 55.22 47.46 ; 
            RECT 54.89 47.13 55.22 50.51 ; 
            RECT 54.89 55.4 55.22 57.24 ; 
            RECT 54.89 56.91 55.22 57.24 ; 
            RECT 54.89 61.8 55.22 62.13 ; 
            RECT 54.89 61.8 55.22 65.18 ; 
            RECT 55.945 1.535 56.445 6.925 ; 
            RECT 55.945 60.825 56.445 66.215 ; 
            RECT 57.07 2.57 59.8 5.3 ; 
            RECT 57.07 7.46 59.8 10.19 ; 
            RECT 57.07 12.35 59.8 15.08 ; 
            RECT 57.07 17.24 59.8 19.97 ; 
            RECT 57.07 22.13 59.8 24.86 ; 
            RECT 57.07 27.02 59.8 29.75 ; 
            RECT 57.07 32.51 59.8 35.24 ; 
            RECT 57.07 38 59.8 40.73 ; 
            RECT 57.07 42.89 59.8 45.62 ; 
            RECT 57.07 47.78 59.8 50.51 ; 
            RECT 57.07 52.67 59.8 55.4 ; 
            RECT 57.07 57.56 59.8 60.29 ; 
            RECT 57.07 62.45 59.8 65.18 ; 
            RECT 59.37 2.57 59.7 5.95 ; 
            RECT 59.37 5.62 59.7 5.95 ; 
            RECT 59.37 7.46 59.7 10.84 ; 
            RECT 59.37 10.51 59.7 10.84 ; 
            RECT 59.37 12.35 59.7 15.73 ; 
            RECT 59.37 15.4 59.7 15.73 ; 
            RECT 59.37 17.24 59.7 20.62 ; 
            RECT 59.37 20.29 59.7 20.62 ; 
            RECT 59.37 22.13 59.7 25.51 ; 
            RECT 59.37 25.18 59.7 25.51 ; 
            RECT 59.37 27.02 59.7 30.4 ; 
            RECT 59.37 30.07 59.7 30.4 ; 
            RECT 59.37 31.86 59.7 32.19 ; 
            RECT 59.37 31.86 59.7 35.24 ; 
            RECT 59.37 37.35 59.7 37.68 ; 
            RECT 59.37 37.35 59.7 40.73 ; 
            RECT 59.37 42.24 59.7 42.57 ; 
            RECT 59.37 42.24 59.7 45.62 ; 
            RECT 59.37 47.13 59.7 47.46 ; 
            RECT 59.37 47.13 59.7 50.51 ; 
            RECT 59.37 52.02 59.7 52.35 ; 
            RECT 59.37 52.02 59.7 55.4 ; 
            RECT 59.37 56.91 59.7 57.24 ; 
            RECT 59.37 56.91 59.7 60.29 ; 
            RECT 59.37 61.8 59.7 62.13 ; 
            RECT 59.37 61.8 59.7 65.18 ; 
    END 
END kcap_half 
END LIBRARY 

