# kcap_ref abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO kcap_ref
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 56.25 BY 58.07 ;
    PIN SUMP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 6.665 57.07 7.165 58.07 ; 
        END 
    END SUMP 
    PIN SUMN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.535 57.07 2.035 58.07 ; 
        END 
    END SUMN 
    PIN XP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 52.615 57.07 53.015 58.07 ; 
        END 
    END XP 
    PIN XN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 53.415 57.07 53.815 58.07 ; 
        END 
    END XN 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 54.215 57.07 54.615 58.07 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 56.125 0.535 ; 
            RECT 0.125 0.535 0.535 56.235 ; 
            RECT 0.125 56.235 56.125 56.645 ; 
            RECT 55.715 0.535 56.125 56.235 ; 
        LAYER met1 ;
            RECT 0.125 0.125 56.125 0.535 ; 
            RECT 0.125 0.535 0.535 56.235 ; 
            RECT 0.125 56.235 56.125 56.645 ; 
            RECT 3.175 3.785 54.715 4.085 ; 
            RECT 3.175 9.175 54.715 9.475 ; 
            RECT 3.175 14.065 54.715 14.365 ; 
            RECT 3.175 18.955 54.715 19.255 ; 
            RECT 3.175 23.845 54.715 24.145 ; 
            RECT 3.175 28.735 54.715 29.035 ; 
            RECT 3.175 33.625 54.715 33.925 ; 
            RECT 3.175 38.515 54.715 38.815 ; 
            RECT 3.175 43.405 54.715 43.705 ; 
            RECT 3.175 48.295 54.715 48.595 ; 
            RECT 3.175 52.685 54.715 52.985 ; 
            RECT 7.655 13.565 53.915 13.865 ; 
            RECT 7.655 18.455 53.915 18.755 ; 
            RECT 7.655 23.345 53.915 23.645 ; 
            RECT 7.655 27.735 53.115 28.035 ; 
            RECT 7.655 32.625 53.115 32.925 ; 
            RECT 7.655 37.515 53.115 37.815 ; 
            RECT 12.135 8.675 53.915 8.975 ; 
            RECT 12.135 42.405 53.115 42.705 ; 
            RECT 12.135 47.295 53.115 47.595 ; 
            RECT 21.095 22.845 53.115 23.145 ; 
            RECT 21.095 28.235 53.915 28.535 ; 
            RECT 25.575 38.015 53.915 38.315 ; 
            RECT 25.575 42.905 53.915 43.205 ; 
            RECT 25.575 47.795 53.915 48.095 ; 
            RECT 30.055 8.175 53.115 8.475 ; 
            RECT 30.055 13.065 53.115 13.365 ; 
            RECT 30.055 17.955 53.115 18.255 ; 
            RECT 30.055 33.125 53.915 33.425 ; 
            RECT 55.715 0.535 56.125 56.235 ; 
        LAYER met2 ;
            RECT 3.39 3.635 3.76 5.87 ; 
            RECT 3.39 5.5 3.76 5.87 ; 
            RECT 3.39 9.025 3.76 10.76 ; 
            RECT 3.39 10.39 3.76 10.76 ; 
            RECT 3.39 13.915 3.76 15.65 ; 
            RECT 3.39 15.28 3.76 15.65 ; 
            RECT 3.39 18.805 3.76 20.54 ; 
            RECT 3.39 20.17 3.76 20.54 ; 
            RECT 3.39 23.695 3.76 25.43 ; 
            RECT 3.39 25.06 3.76 25.43 ; 
            RECT 3.39 26.45 3.76 26.82 ; 
            RECT 3.39 26.45 3.76 29.185 ; 
            RECT 3.39 31.34 3.76 31.71 ; 
            RECT 3.39 31.34 3.76 34.075 ; 
            RECT 3.39 36.23 3.76 36.6 ; 
            RECT 3.39 36.23 3.76 38.965 ; 
            RECT 3.39 41.12 3.76 41.49 ; 
            RECT 3.39 41.12 3.76 43.855 ; 
            RECT 3.39 46.01 3.76 46.38 ; 
            RECT 3.39 46.01 3.76 48.745 ; 
            RECT 3.39 50.9 3.76 51.27 ; 
            RECT 3.39 50.9 3.76 53.135 ; 
            RECT 7.87 3.635 8.24 5.87 ; 
            RECT 7.87 5.5 8.24 5.87 ; 
            RECT 7.87 9.025 8.24 10.76 ; 
            RECT 7.87 10.39 8.24 10.76 ; 
            RECT 7.87 13.415 8.24 15.65 ; 
            RECT 7.87 15.28 8.24 15.65 ; 
            RECT 7.87 18.305 8.24 20.54 ; 
            RECT 7.87 20.17 8.24 20.54 ; 
            RECT 7.87 23.195 8.24 25.43 ; 
            RECT 7.87 25.06 8.24 25.43 ; 
            RECT 7.87 26.45 8.24 26.82 ; 
            RECT 7.87 26.45 8.24 28.185 ; 
            RECT 7.87 31.34 8.24 31.71 ; 
            RECT 7.87 31.34 8.24 33.075 ; 
            RECT 7.87 36.23 8.24 36.6 ; 
            RECT 7.87 36.23 8.24 37.965 ; 
            RECT 7.87 41.12 8.24 41.49 ; 
            RECT 7.87 41.12 8.24 43.855 ; 
            RECT 7.87 46.01 8.24 46.38 ; 
            RECT 7.87 46.01 8.24 48.745 ; 
            RECT 7.87 50.9 8.24 51.27 ; 
            RECT 7.87 50.9 8.24 53.135 ; 
            RECT 12.35 3.635 12.72 5.87 ; 
            RECT 12.35 5.5 12.72 5.87 ; 
            RECT 12.35 8.525 12.72 10.76 ; 
            RECT 12.35 10.39 12.72 10.76 ; 
            RECT 12.35 13.415 12.72 15.65 ; 
            RECT 12.35 15.28 12.72 15.65 ; 
            RECT 12.35 18.305 12.72 20.54 ; 
            RECT 12.35 20.17 12.72 20.54 ; 
            RECT 12.35 23.195 12.72 25.43 ; 
            RECT 12.35 25.06 12.72 25.43 ; 
            RECT 12.35 26.45 12.72 26.82 ; 
            RECT 12.35 26.45 12.72 28.185 ; 
            RECT 12.35 31.34 12.72 31.71 ; 
            RECT 12.35 31.34 12.72 33.075 ; 
            RECT 12.35 36.23 12.72 36.6 ; 
            RECT 12.35 36.23 12.72 37.965 ; 
            RECT 12.35 41.12 12.72 41.49 ; 
            RECT 12.35 41.12 12.72 42.855 ; 
            RECT 12.35 46.01 12.72 46.38 ; 
            RECT 12.35 46.01 12.72 47.745 ; 
            RECT 12.35 50.9 12.72 51.27 ; 
            RECT 12.35 50.9 12.72 53.135 ; 
            RECT 16.83 3.635 17.2 5.87 ; 
            RECT 16.83 5.5 17.2 5.87 ; 
            RECT 16.83 8.525 17.2 10.76 ; 
            RECT 16.83 10.39 17.2 10.76 ; 
            RECT 16.83 13.415 17.2 15.65 ; 
            RECT 16.83 15.28 17.2 15.65 ; 
            RECT 16.83 18.305 17.2 20.54 ; 
            RECT 16.83 20.17 17.2 20.54 ; 
            RECT 16.83 23.195 17.2 25.43 ; 
            RECT 16.83 25.06 17.2 25.43 ; 
            RECT 16.83 26.45 17.2 26.82 ; 
            RECT 16.83 26.45 17.2 28.185 ; 
            RECT 16.83 31.34 17.2 31.71 ; 
            RECT 16.83 31.34 17.2 33.075 ; 
            RECT 16.83 36.23 17.2 36.6 ; 
            RECT 16.83 36.23 17.2 37.965 ; 
            RECT 16.83 41.12 17.2 41.49 ; 
            RECT 16.83 41.12 17.2 42.855 ; 
            RECT 16.83 46.01 17.2 46.38 ; 
            RECT 16.83 46.01 17.2 47.745 ; 
            RECT 16.83 50.9 17.2 51.27 ; 
            RECT 16.83 50.9 17.2 53.135 ; 
            RECT 21.31 3.635 21.68 5.87 ; 
            RECT 21.31 5.5 21.68 5.87 ; 
            RECT 21.31 8.525 21.68 10.76 ; 
            RECT 21.31 10.39 21.68 10.76 ; 
            RECT 21.31 13.415 21.68 15.65 ; 
            RECT 21.31 15.28 21.68 15.65 ; 
            RECT 21.31 18.305 21.68 20.54 ; 
            RECT 21.31 20.17 21.68 20.54 ; 
            RECT 21.31 22.695 21.68 25.43 ; 
            RECT 21.31 25.06 21.68 25.43 ; 
            RECT 21.31 26.45 21.68 26.82 ; 
            RECT 21.31 26.45 21.68 28.685 ; 
            RECT 21.31 31.34 21.68 31.71 ; 
            RECT 21.31 31.34 21.68 33.075 ; 
            RECT 21.31 36.23 21.68 36.6 ; 
            RECT 21.31 36.23 21.68 37.965 ; 
            RECT 21.31 41.12 21.68 41.49 ; 
            RECT 21.31 41.12 21.68 42.855 ; 
            RECT 21.31 46.01 21.68 46.38 ; 
            RECT 21.31 46.01 21.68 47.745 ; 
            RECT 21.31 50.9 21.68 51.27 ; 
            RECT 21.31 50.9 21.68 53.135 ; 
            RECT 25.79 3.635 26.16 5.87 ; 
            RECT 25.79 5.5 26.16 5.87 ; 
            RECT 25.79 8.525 26.16 10.76 ; 
            RECT 25.79 10.39 26.16 10.76 ; 
            RECT 25.79 13.415 26.16 15.65 ; 
            RECT 25.79 15.28 26.16 15.65 ; 
            RECT 25.79 18.305 26.16 20.54 ; 
            RECT 25.79 20.17 26.16 20.54 ; 
            RECT 25.79 23.195 26.16 25.43 ; 
            RECT 25.79 25.06 26.16 25.43 ; 
            RECT 25.79 26.45 26.16 26.82 ; 
            RECT 25.79 26.45 26.16 29.185 ; 
            RECT 25.79 31.34 26.16 31.71 ; 
            RECT 25.79 31.34 26.16 33.075 ; 
            RECT 25.79 36.23 26.16 36.6 ; 
            RECT 25.79 36.23 26.16 38.465 ; 
            RECT 25.79 41.12 26.16 41.49 ; 
            RECT 25.79 41.12 26.16 43.355 ; 
            RECT 25.79 46.01 26.16 46.38 ; 
            RECT 25.79 46.01 26.16 48.245 ; 
            RECT 25.79 50.9 26.16 51.27 ; 
            RECT 25.79 50.9 26.16 53.135 ; 
            RECT 30.27 3.635 30.64 5.87 ; 
            RECT 30.27 5.5 30.64 5.87 ; 
            RECT 30.27 8.025 30.64 10.76 ; 
            RECT 30.27 10.39 30.64 10.76 ; 
            RECT 30.27 12.915 30.64 15.65 ; 
            RECT 30.27 15.28 30.64 15.65 ; 
            RECT 30.27 17.805 30.64 20.54 ; 
            RECT 30.27 20.17 30.64 20.54 ; 
            RECT 30.27 22.695 30.64 25.43 ; 
            RECT 30.27 25.06 30.64 25.43 ; 
            RECT 30.27 26.45 30.64 26.82 ; 
            RECT 30.27 26.45 30.64 28.185 ; 
            RECT 30.27 31.34 30.64 31.71 ; 
            RECT 30.27 31.34 30.64 33.575 ; 
            RECT 30.27 36.23 30.64 36.6 ; 
            RECT 30.27 36.23 30.64 38.465 ; 
            RECT 30.27 41.12 30.64 41.49 ; 
            RECT 30.27 41.12 30.64 43.355 ; 
            RECT 30.27 46.01 30.64 46.38 ; 
            RECT 30.27 46.01 30.64 48.245 ; 
            RECT 30.27 50.9 30.64 51.27 ; 
            RECT 30.27 50.9 30.64 53.135 ; 
            RECT 34.75 3.635 35.12 5.87 ; 
            RECT 34.75 5.5 35.12 5.87 ; 
            RECT 34.75 8.025 35.12 10.76 ; 
            RECT 34.75 10.39 35.12 10.76 ; 
            RECT 34.75 12.915 35.12 15.65 ; 
            RECT 34.75 15.28 35.12 15.65 ; 
            RECT 34.75 17.805 35.12 20.54 ; 
            RECT 34.75 20.17 35.12 20.54 ; 
            RECT 34.75 22.695 35.12 25.43 ; 
            RECT 34.75 25.06 35.12 25.43 ; 
            RECT 34.75 26.45 35.12 26.82 ; 
            RECT 34.75 26.45 35.12 28.185 ; 
            RECT 34.75 31.34 35.12 31.71 ; 
            RECT 34.75 31.34 35.12 33.575 ; 
            RECT 34.75 36.23 35.12 36.6 ; 
            RECT 34.75 36.23 35.12 38.465 ; 
            RECT 34.75 41.12 35.12 41.49 ; 
            RECT 34.75 41.12 35.12 43.355 ; 
            RECT 34.75 46.01 35.12 46.38 ; 
            RECT 34.75 46.01 35.12 48.245 ; 
            RECT 34.75 50.9 35.12 51.27 ; 
            RECT 34.75 50.9 35.12 53.135 ; 
            RECT 39.23 3.635 39.6 5.87 ; 
            RECT 39.23 5.5 39.6 5.87 ; 
            RECT 39.23 8.025 39.6 10.76 ; 
            RECT 39.23 10.39 39.6 10.76 ; 
            RECT 39.23 12.915 39.6 15.65 ; 
            RECT 39.23 15.28 39.6 15.65 ; 
            RECT 39.23 17.805 39.6 20.54 ; 
            RECT 39.23 20.17 39.6 20.54 ; 
            RECT 39.23 22.695 39.6 25.43 ; 
            RECT 39.23 25.06 39.6 25.43 ; 
            RECT 39.23 26.45 39.6 26.82 ; 
            RECT 39.23 26.45 39.6 28.185 ; 
            RECT 39.23 31.34 39.6 31.71 ; 
            RECT 39.23 31.34 39.6 33.575 ; 
            RECT 39.23 36.23 39.6 36.6 ; 
            RECT 39.23 36.23 39.6 38.465 ; 
            RECT 39.23 41.12 39.6 41.49 ; 
            RECT 39.23 41.12 39.6 43.355 ; 
            RECT 39.23 46.01 39.6 46.38 ; 
            RECT 39.23 46.01 39.6 48.245 ; 
            RECT 39.23 50.9 39.6 51.27 ; 
            RECT 39.23 50.9 39.6 53.135 ; 
            RECT 43.71 3.635 44.08 5.87 ; 
            RECT 43.71 5.5 44.08 5.87 ; 
            RECT 43.71 9.025 44.08 10.76 ; 
            RECT 43.71 10.39 44.08 10.76 ; 
            RECT 43.71 13.915 44.08 15.65 ; 
            RECT 43.71 15.28 44.08 15.65 ; 
            RECT 43.71 17.805 44.08 20.54 ; 
            RECT 43.71 20.17 44.08 20.54 ; 
            RECT 43.71 22.695 44.08 25.43 ; 
            RECT 43.71 25.06 44.08 25.43 ; 
            RECT 43.71 26.45 44.08 26.82 ; 
            RECT 43.71 26.45 44.08 28.185 ; 
            RECT 43.71 31.34 44.08 31.71 ; 
            RECT 43.71 31.34 44.08 33.575 ; 
            RECT 43.71 36.23 44.08 36.6 ; 
            RECT 43.71 36.23 44.08 38.465 ; 
            RECT 43.71 41.12 44.08 41.49 ; 
            RECT 43.71 41.12 44.08 43.355 ; 
            RECT 43.71 46.01 44.08 46.38 ; 
            RECT 43.71 46.01 44.08 48.745 ; 
            RECT 43.71 50.9 44.08 51.27 ; 
            RECT 43.71 50.9 44.08 53.135 ; 
            RECT 48.19 3.635 48.56 5.87 ; 
            RECT 48.19 5.5 48.56 5.87 ; 
            RECT 48.19 9.025 48.56 10.76 ; 
            RECT 48.19 10.39 48.56 10.76 ; 
            RECT 48.19 13.915 48.56 15.65 ; 
            RECT 48.19 15.28 48.56 15.65 ; 
            RECT 48.19 18.805 48.56 20.54 ; 
            RECT 48.19 20.17 48.56 20.54 ; 
            RECT 48.19 23.695 48.56 25.43 ; 
            RECT 48.19 25.06 48.56 25.43 ; 
            RECT 48.19 26.45 48.56 26.82 ; 
            RECT 48.19 26.45 48.56 29.185 ; 
            RECT 48.19 31.34 48.56 31.71 ; 
            RECT 48.19 31.34 48.56 34.075 ; 
            RECT 48.19 36.23 48.56 36.6 ; 
            RECT 48.19 36.23 48.56 38.965 ; 
            RECT 48.19 41.12 48.56 41.49 ; 
            RECT 48.19 41.12 48.56 43.855 ; 
            RECT 48.19 46.01 48.56 46.38 ; 
            RECT 48.19 46.01 48.56 48.745 ; 
            RECT 48.19 50.9 48.56 51.27 ; 
            RECT 48.19 50.9 48.56 53.135 ; 
            RECT 52.615 8.025 53.015 58.07 ; 
            RECT 53.415 8.525 53.815 58.07 ; 
            RECT 54.215 3.635 54.615 58.07 ; 
        LAYER met3 ;
            RECT 3.035 2.295 6.315 5.985 ; 
            RECT 3.035 7.185 6.315 10.875 ; 
            RECT 3.035 12.075 6.315 15.765 ; 
            RECT 3.035 16.965 6.315 20.655 ; 
            RECT 3.035 21.855 6.315 25.545 ; 
            RECT 3.035 26.335 6.315 30.025 ; 
            RECT 3.035 31.225 6.315 34.915 ; 
            RECT 3.035 36.115 6.315 39.805 ; 
            RECT 3.035 41.005 6.315 44.695 ; 
            RECT 3.035 45.895 6.315 49.585 ; 
            RECT 3.035 50.785 6.315 54.475 ; 
            RECT 7.515 2.295 10.795 5.985 ; 
            RECT 7.515 7.185 10.795 10.875 ; 
            RECT 7.515 12.075 10.795 15.765 ; 
            RECT 7.515 16.965 10.795 20.655 ; 
            RECT 7.515 21.855 10.795 25.545 ; 
            RECT 7.515 26.335 10.795 30.025 ; 
            RECT 7.515 31.225 10.795 34.915 ; 
            RECT 7.515 36.115 10.795 39.805 ; 
            RECT 7.515 41.005 10.795 44.695 ; 
            RECT 7.515 45.895 10.795 49.585 ; 
            RECT 7.515 50.785 10.795 54.475 ; 
            RECT 11.995 2.295 15.275 5.985 ; 
            RECT 11.995 7.185 15.275 10.875 ; 
            RECT 11.995 12.075 15.275 15.765 ; 
            RECT 11.995 16.965 15.275 20.655 ; 
            RECT 11.995 21.855 15.275 25.545 ; 
            RECT 11.995 26.335 15.275 30.025 ; 
            RECT 11.995 31.225 15.275 34.915 ; 
            RECT 11.995 36.115 15.275 39.805 ; 
            RECT 11.995 41.005 15.275 44.695 ; 
            RECT 11.995 45.895 15.275 49.585 ; 
            RECT 11.995 50.785 15.275 54.475 ; 
            RECT 16.475 2.295 19.755 5.985 ; 
            RECT 16.475 7.185 19.755 10.875 ; 
            RECT 16.475 12.075 19.755 15.765 ; 
            RECT 16.475 16.965 19.755 20.655 ; 
            RECT 16.475 21.855 19.755 25.545 ; 
            RECT 16.475 26.335 19.755 30.025 ; 
            RECT 16.475 31.225 19.755 34.915 ; 
            RECT 16.475 36.115 19.755 39.805 ; 
            RECT 16.475 41.005 19.755 44.695 ; 
            RECT 16.475 45.895 19.755 49.585 ; 
            RECT 16.475 50.785 19.755 54.475 ; 
            RECT 20.955 2.295 24.235 5.985 ; 
            RECT 20.955 7.185 24.235 10.875 ; 
            RECT 20.955 12.075 24.235 15.765 ; 
            RECT 20.955 16.965 24.235 20.655 ; 
            RECT 20.955 21.855 24.235 25.545 ; 
            RECT 20.955 26.335 24.235 30.025 ; 
            RECT 20.955 31.225 24.235 34.915 ; 
            RECT 20.955 36.115 24.235 39.805 ; 
            RECT 20.955 41.005 24.235 44.695 ; 
            RECT 20.955 45.895 24.235 49.585 ; 
            RECT 20.955 50.785 24.235 54.475 ; 
            RECT 25.435 2.295 28.715 5.985 ; 
            RECT 25.435 7.185 28.715 10.875 ; 
            RECT 25.435 12.075 28.715 15.765 ; 
            RECT 25.435 16.965 28.715 20.655 ; 
            RECT 25.435 21.855 28.715 25.545 ; 
            RECT 25.435 26.335 28.715 30.025 ; 
            RECT 25.435 31.225 28.715 34.915 ; 
            RECT 25.435 36.115 28.715 39.805 ; 
            RECT 25.435 41.005 28.715 44.695 ; 
            RECT 25.435 45.895 28.715 49.585 ; 
            RECT 25.435 50.785 28.715 54.475 ; 
            RECT 29.915 2.295 33.195 5.985 ; 
            RECT 29.915 7.185 33.195 10.875 ; 
            RECT 29.915 12.075 33.195 15.765 ; 
            RECT 29.915 16.965 33.195 20.655 ; 
            RECT 29.915 21.855 33.195 25.545 ; 
            RECT 29.915 26.335 33.195 30.025 ; 
            RECT 29.915 31.225 33.195 34.915 ; 
            RECT 29.915 36.115 33.195 39.805 ; 
            RECT 29.915 41.005 33.195 44.695 ; 
            RECT 29.915 45.895 33.195 49.585 ; 
            RECT 29.915 50.785 33.195 54.475 ; 
            RECT 34.395 2.295 37.675 5.985 ; 
            RECT 34.395 7.185 37.675 10.875 ; 
            RECT 34.395 12.075 37.675 15.765 ; 
            RECT 34.395 16.965 37.675 20.655 ; 
            RECT 34.395 21.855 37.675 25.545 ; 
            RECT 34.395 26.335 37.675 30.025 ; 
            RECT 34.395 31.225 37.675 34.915 ; 
            RECT 34.395 36.115 37.675 39.805 ; 
            RECT 34.395 41.005 37.675 44.695 ; 
            RECT 34.395 45.895 37.675 49.585 ; 
            RECT 34.395 50.785 37.675 54.475 ; 
            RECT 38.875 2.295 42.155 5.985 ; 
            RECT 38.875 7.185 42.155 10.875 ; 
            RECT 38.875 12.075 42.155 15.765 ; 
            RECT 38.875 16.965 42.155 20.655 ; 
            RECT 38.875 21.855 42.155 25.545 ; 
            RECT 38.875 26.335 42.155 30.025 ; 
            RECT 38.875 31.225 42.155 34.915 ; 
            RECT 38.875 36.115 42.155 39.805 ; 
            RECT 38.875 41.005 42.155 44.695 ; 
            RECT 38.875 45.895 42.155 49.585 ; 
            RECT 38.875 50.785 42.155 54.475 ; 
            RECT 43.355 2.295 46.635 5.985 ; 
            RECT 43.355 7.185 46.635 10.875 ; 
            RECT 43.355 12.075 46.635 15.765 ; 
            RECT 43.355 16.965 46.635 20.655 ; 
            RECT 43.355 21.855 46.635 25.545 ; 
            RECT 43.355 26.335 46.635 30.025 ; 
            RECT 43.355 31.225 46.635 34.915 ; 
            RECT 43.355 36.115 46.635 39.805 ; 
            RECT 43.355 41.005 46.635 44.695 ; 
            RECT 43.355 45.895 46.635 49.585 ; 
            RECT 43.355 50.785 46.635 54.475 ; 
            RECT 47.835 2.295 51.115 5.985 ; 
            RECT 47.835 7.185 51.115 10.875 ; 
            RECT 47.835 12.075 51.115 15.765 ; 
            RECT 47.835 16.965 51.115 20.655 ; 
            RECT 47.835 21.855 51.115 25.545 ; 
            RECT 47.835 26.335 51.115 30.025 ; 
            RECT 47.835 31.225 51.115 34.915 ; 
            RECT 47.835 36.115 51.115 39.805 ; 
            RECT 47.835 41.005 51.115 44.695 ; 
            RECT 47.835 45.895 51.115 49.585 ; 
            RECT 47.835 50.785 51.115 54.475 ; 
        LAYER met4 ;
            RECT 1.535 1.535 2.035 58.07 ; 
            RECT 1.535 1.535 47.485 2.035 ; 
            RECT 3.31 2.57 6.04 5.3 ; 
            RECT 3.31 7.46 6.04 10.19 ; 
            RECT 3.31 12.35 6.04 15.08 ; 
            RECT 3.31 17.24 6.04 19.97 ; 
            RECT 3.31 22.13 6.04 24.86 ; 
            RECT 3.31 27.02 6.04 29.75 ; 
            RECT 3.31 31.91 6.04 34.64 ; 
            RECT 3.31 36.8 6.04 39.53 ; 
            RECT 3.31 41.69 6.04 44.42 ; 
            RECT 3.31 46.58 6.04 49.31 ; 
            RECT 3.31 51.47 6.04 54.2 ; 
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
            RECT 5.61 26.37 5.94 26.7 ; 
            RECT 5.61 26.37 5.94 29.75 ; 
            RECT 5.61 31.26 5.94 31.59 ; 
            RECT 5.61 31.26 5.94 34.64 ; 
            RECT 5.61 36.15 5.94 36.48 ; 
            RECT 5.61 36.15 5.94 39.53 ; 
            RECT 5.61 41.04 5.94 41.37 ; 
            RECT 5.61 41.04 5.94 44.42 ; 
            RECT 5.61 45.93 5.94 46.26 ; 
            RECT 5.61 45.93 5.94 49.31 ; 
            RECT 5.61 50.82 5.94 51.15 ; 
            RECT 5.61 50.82 5.94 54.2 ; 
            RECT 6.665 28.135 7.165 55.235 ; 
            RECT 6.665 28.135 10.51 28.635 ; 
            RECT 6.665 33.025 10.51 33.525 ; 
            RECT 6.665 37.915 10.51 38.415 ; 
            RECT 6.665 54.735 7.165 58.07 ; 
            RECT 6.665 54.735 43.005 55.235 ; 
            RECT 7.79 2.57 10.52 5.3 ; 
            RECT 7.79 7.46 10.52 10.19 ; 
            RECT 7.79 12.35 10.52 15.08 ; 
            RECT 7.79 17.24 10.52 19.97 ; 
            RECT 7.79 22.13 10.52 24.86 ; 
            RECT 7.79 27.02 10.52 29.75 ; 
            RECT 7.79 31.91 10.52 34.64 ; 
            RECT 7.79 36.8 10.52 39.53 ; 
            RECT 7.79 41.69 10.52 44.42 ; 
            RECT 7.79 46.58 10.52 49.31 ; 
            RECT 7.79 51.47 10.52 54.2 ; 
            RECT 7.8 13.465 11.645 13.965 ; 
            RECT 7.8 18.355 11.645 18.855 ; 
            RECT 7.8 23.245 11.645 23.745 ; 
            RECT 10.09 2.57 10.42 5.95 ; 
            RECT 10.09 5.62 10.42 5.95 ; 
            RECT 10.09 7.46 10.42 10.84 ; 
            RECT 10.09 10.51 10.42 10.84 ; 
            RECT 10.09 41.04 10.42 41.37 ; 
            RECT 10.09 41.04 10.42 44.42 ; 
            RECT 10.09 45.93 10.42 46.26 ; 
            RECT 10.09 45.93 10.42 49.31 ; 
            RECT 10.09 50.82 10.42 51.15 ; 
            RECT 10.09 50.82 10.42 54.2 ; 
            RECT 11.145 1.535 11.645 23.745 ; 
            RECT 11.145 8.575 14.99 9.075 ; 
            RECT 11.145 13.465 14.99 13.965 ; 
            RECT 11.145 18.355 14.99 18.855 ; 
            RECT 11.145 23.245 14.99 23.745 ; 
            RECT 12.27 2.57 15 5.3 ; 
            RECT 12.27 7.46 15 10.19 ; 
            RECT 12.27 12.35 15 15.08 ; 
            RECT 12.27 17.24 15 19.97 ; 
            RECT 12.27 22.13 15 24.86 ; 
            RECT 12.27 27.02 15 29.75 ; 
            RECT 12.27 31.91 15 34.64 ; 
            RECT 12.27 36.8 15 39.53 ; 
            RECT 12.27 41.69 15 44.42 ; 
            RECT 12.27 46.58 15 49.31 ; 
            RECT 12.27 51.47 15 54.2 ; 
            RECT 12.28 28.135 16.125 28.635 ; 
            RECT 12.28 33.025 16.125 33.525 ; 
            RECT 12.28 37.915 16.125 38.415 ; 
            RECT 12.28 42.805 16.125 43.305 ; 
            RECT 12.28 47.695 16.125 48.195 ; 
            RECT 14.57 2.57 14.9 5.95 ; 
            RECT 14.57 5.62 14.9 5.95 ; 
            RECT 14.57 50.82 14.9 51.15 ; 
            RECT 14.57 50.82 14.9 54.2 ; 
            RECT 15.625 28.135 16.125 55.235 ; 
            RECT 15.625 28.135 19.47 28.635 ; 
            RECT 15.625 33.025 19.47 33.525 ; 
            RECT 15.625 37.915 19.47 38.415 ; 
            RECT 15.625 42.805 19.47 43.305 ; 
            RECT 15.625 47.695 19.47 48.195 ; 
            RECT 16.75 2.57 19.48 5.3 ; 
            RECT 16.75 7.46 19.48 10.19 ; 
            RECT 16.75 12.35 19.48 15.08 ; 
            RECT 16.75 17.24 19.48 19.97 ; 
            RECT 16.75 22.13 19.48 24.86 ; 
            RECT 16.75 27.02 19.48 29.75 ; 
            RECT 16.75 31.91 19.48 34.64 ; 
            RECT 16.75 36.8 19.48 39.53 ; 
            RECT 16.75 41.69 19.48 44.42 ; 
            RECT 16.75 46.58 19.48 49.31 ; 
            RECT 16.75 51.47 19.48 54.2 ; 
            RECT 16.76 8.575 20.605 9.075 ; 
            RECT 16.76 13.465 20.605 13.965 ; 
            RECT 16.76 18.355 20.605 18.855 ; 
            RECT 16.76 23.245 20.605 23.745 ; 
            RECT 19.05 2.57 19.38 5.95 ; 
            RECT 19.05 5.62 19.38 5.95 ; 
            RECT 19.05 50.82 19.38 51.15 ; 
            RECT 19.05 50.82 19.38 54.2 ; 
            RECT 20.105 1.535 20.605 28.635 ; 
            RECT 20.105 8.575 23.95 9.075 ; 
            RECT 20.105 13.465 23.95 13.965 ; 
            RECT 20.105 18.355 23.95 18.855 ; 
            RECT 20.105 28.135 23.95 28.635 ; 
            RECT 21.23 2.57 23.96 5.3 ; 
            RECT 21.23 7.46 23.96 10.19 ; 
            RECT 21.23 12.35 23.96 15.08 ; 
            RECT 21.23 17.24 23.96 19.97 ; 
            RECT 21.23 22.13 23.96 24.86 ; 
            RECT 21.23 27.02 23.96 29.75 ; 
            RECT 21.23 31.91 23.96 34.64 ; 
            RECT 21.23 36.8 23.96 39.53 ; 
            RECT 21.23 41.69 23.96 44.42 ; 
            RECT 21.23 46.58 23.96 49.31 ; 
            RECT 21.23 51.47 23.96 54.2 ; 
            RECT 21.24 23.245 25.085 23.745 ; 
            RECT 21.24 33.025 25.085 33.525 ; 
            RECT 21.24 37.915 25.085 38.415 ; 
            RECT 21.24 42.805 25.085 43.305 ; 
            RECT 21.24 47.695 25.085 48.195 ; 
            RECT 23.53 2.57 23.86 5.95 ; 
            RECT 23.53 5.62 23.86 5.95 ; 
            RECT 23.53 50.82 23.86 51.15 ; 
            RECT 23.53 50.82 23.86 54.2 ; 
            RECT 24.585 23.245 25.085 55.235 ; 
            RECT 24.585 33.025 28.43 33.525 ; 
            RECT 25.71 2.57 28.44 5.3 ; 
            RECT 25.71 7.46 28.44 10.19 ; 
            RECT 25.71 12.35 28.44 15.08 ; 
            RECT 25.71 17.24 28.44 19.97 ; 
            RECT 25.71 22.13 28.44 24.86 ; 
            RECT 25.71 27.02 28.44 29.75 ; 
            RECT 25.71 31.91 28.44 34.64 ; 
            RECT 25.71 36.8 28.44 39.53 ; 
            RECT 25.71 41.69 28.44 44.42 ; 
            RECT 25.71 46.58 28.44 49.31 ; 
            RECT 25.71 51.47 28.44 54.2 ; 
            RECT 25.72 8.575 29.565 9.075 ; 
            RECT 25.72 13.465 29.565 13.965 ; 
            RECT 25.72 18.355 29.565 18.855 ; 
            RECT 25.72 23.245 29.565 23.745 ; 
            RECT 25.72 37.915 29.565 38.415 ; 
            RECT 25.72 42.805 29.565 43.305 ; 
            RECT 25.72 47.695 29.565 48.195 ; 
            RECT 28.01 2.57 28.34 5.95 ; 
            RECT 28.01 5.62 28.34 5.95 ; 
            RECT 28.01 26.37 28.34 26.7 ; 
            RECT 28.01 26.37 28.34 29.75 ; 
            RECT 28.01 50.82 28.34 51.15 ; 
            RECT 28.01 50.82 28.34 54.2 ; 
            RECT 29.065 1.535 29.565 48.195 ; 
            RECT 29.065 33.025 32.91 33.525 ; 
            RECT 29.065 37.915 32.91 38.415 ; 
            RECT 29.065 42.805 32.91 43.305 ; 
            RECT 29.065 47.695 32.91 48.195 ; 
            RECT 30.19 2.57 32.92 5.3 ; 
            RECT 30.19 7.46 32.92 10.19 ; 
            RECT 30.19 12.35 32.92 15.08 ; 
            RECT 30.19 17.24 32.92 19.97 ; 
            RECT 30.19 22.13 32.92 24.86 ; 
            RECT 30.19 27.02 32.92 29.75 ; 
            RECT 30.19 31.91 32.92 34.64 ; 
            RECT 30.19 36.8 32.92 39.53 ; 
            RECT 30.19 41.69 32.92 44.42 ; 
            RECT 30.19 46.58 32.92 49.31 ; 
            RECT 30.19 51.47 32.92 54.2 ; 
            RECT 30.2 8.575 34.045 9.075 ; 
            RECT 30.2 13.465 34.045 13.965 ; 
            RECT 30.2 18.355 34.045 18.855 ; 
            RECT 30.2 23.245 34.045 23.745 ; 
            RECT 30.2 28.135 34.045 28.635 ; 
            RECT 32.49 2.57 32.82 5.95 ; 
            RECT 32.49 5.62 32.82 5.95 ; 
            RECT 32.49 50.82 32.82 51.15 ; 
            RECT 32.49 50.82 32.82 54.2 ; 
            RECT 33.545 8.575 34.045 55.235 ; 
            RECT 33.545 8.575 37.39 9.075 ; 
            RECT 33.545 13.465 37.39 13.965 ; 
            RECT 33.545 18.355 37.39 18.855 ; 
            RECT 33.545 23.245 37.39 23.745 ; 
            RECT 33.545 28.135 37.39 28.635 ; 
            RECT 34.67 2.57 37.4 5.3 ; 
            RECT 34.67 7.46 37.4 10.19 ; 
            RECT 34.67 12.35 37.4 15.08 ; 
            RECT 34.67 17.24 37.4 19.97 ; 
            RECT 34.67 22.13 37.4 24.86 ; 
            RECT 34.67 27.02 37.4 29.75 ; 
            RECT 34.67 31.91 37.4 34.64 ; 
            RECT 34.67 36.8 37.4 39.53 ; 
            RECT 34.67 41.69 37.4 44.42 ; 
            RECT 34.67 46.58 37.4 49.31 ; 
            RECT 34.67 51.47 37.4 54.2 ; 
            RECT 34.68 33.025 38.525 33.525 ; 
            RECT 34.68 37.915 38.525 38.415 ; 
            RECT 34.68 42.805 38.525 43.305 ; 
            RECT 34.68 47.695 38.525 48.195 ; 
            RECT 36.97 2.57 37.3 5.95 ; 
            RECT 36.97 5.62 37.3 5.95 ; 
            RECT 36.97 50.82 37.3 51.15 ; 
            RECT 36.97 50.82 37.3 54.2 ; 
            RECT 38.025 1.535 38.525 48.195 ; 
            RECT 38.025 33.025 41.87 33.525 ; 
            RECT 38.025 37.915 41.87 38.415 ; 
            RECT 38.025 42.805 41.87 43.305 ; 
            RECT 38.025 47.695 41.87 48.195 ; 
            RECT 39.15 2.57 41.88 5.3 ; 
            RECT 39.15 7.46 41.88 10.19 ; 
            RECT 39.15 12.35 41.88 15.08 ; 
            RECT 39.15 17.24 41.88 19.97 ; 
            RECT 39.15 22.13 41.88 24.86 ; 
            RECT 39.15 27.02 41.88 29.75 ; 
            RECT 39.15 31.91 41.88 34.64 ; 
            RECT 39.15 36.8 41.88 39.53 ; 
            RECT 39.15 41.69 41.88 44.42 ; 
            RECT 39.15 46.58 41.88 49.31 ; 
            RECT 39.15 51.47 41.88 54.2 ; 
            RECT 39.16 8.575 43.005 9.075 ; 
            RECT 39.16 13.465 43.005 13.965 ; 
            RECT 39.16 18.355 43.005 18.855 ; 
            RECT 39.16 23.245 43.005 23.745 ; 
            RECT 39.16 28.135 43.005 28.635 ; 
            RECT 41.45 2.57 41.78 5.95 ; 
            RECT 41.45 5.62 41.78 5.95 ; 
            RECT 41.45 50.82 41.78 51.15 ; 
            RECT 41.45 50.82 41.78 54.2 ; 
            RECT 42.505 8.575 43.005 55.235 ; 
            RECT 42.505 18.355 46.35 18.855 ; 
            RECT 42.505 23.245 46.35 23.745 ; 
            RECT 42.505 28.135 46.35 28.635 ; 
            RECT 43.63 2.57 46.36 5.3 ; 
            RECT 43.63 7.46 46.36 10.19 ; 
            RECT 43.63 12.35 46.36 15.08 ; 
            RECT 43.63 17.24 46.36 19.97 ; 
            RECT 43.63 22.13 46.36 24.86 ; 
            RECT 43.63 27.02 46.36 29.75 ; 
            RECT 43.63 31.91 46.36 34.64 ; 
            RECT 43.63 36.8 46.36 39.53 ; 
            RECT 43.63 41.69 46.36 44.42 ; 
            RECT 43.63 46.58 46.36 49.31 ; 
            RECT 43.63 51.47 46.36 54.2 ; 
            RECT 43.64 33.025 47.485 33.525 ; 
            RECT 43.64 37.915 47.485 38.415 ; 
            RECT 43.64 42.805 47.485 43.305 ; 
            RECT 45.93 2.57 46.26 5.95 ; 
            RECT 45.93 5.62 46.26 5.95 ; 
            RECT 45.93 7.46 46.26 10.84 ; 
            RECT 45.93 10.51 46.26 10.84 ; 
            RECT 45.93 12.35 46.26 15.73 ; 
            RECT 45.93 15.4 46.26 15.73 ; 
            RECT 45.93 45.93 46.26 46.26 ; 
            RECT 45.93 45.93 46.26 49.31 ; 
            RECT 45.93 50.82 46.26 51.15 ; 
            RECT 45.93 50.82 46.26 54.2 ; 
            RECT 46.985 1.535 47.485 43.305 ; 
            RECT 48.11 2.57 50.84 5.3 ; 
            RECT 48.11 7.46 50.84 10.19 ; 
            RECT 48.11 12.35 50.84 15.08 ; 
            RECT 48.11 17.24 50.84 19.97 ; 
            RECT 48.11 22.13 50.84 24.86 ; 
            RECT 48.11 27.02 50.84 29.75 ; 
            RECT 48.11 31.91 50.84 34.64 ; 
            RECT 48.11 36.8 50.84 39.53 ; 
            RECT 48.11 41.69 50.84 44.42 ; 
            RECT 48.11 46.58 50.84 49.31 ; 
            RECT 48.11 51.47 50.84 54.2 ; 
            RECT 50.41 2.57 50.74 5.95 ; 
            RECT 50.41 5.62 50.74 5.95 ; 
            RECT 50.41 7.46 50.74 10.84 ; 
            RECT 50.41 10.51 50.74 10.84 ; 
            RECT 50.41 12.35 50.74 15.73 ; 
            RECT 50.41 15.4 50.74 15.73 ; 
            RECT 50.41 17.24 50.74 20.62 ; 
            RECT 50.41 20.29 50.74 20.62 ; 
            RECT 50.41 22.13 50.74 25.51 ; 
            RECT 50.41 25.18 50.74 25.51 ; 
            RECT 50.41 26.37 50.74 26.7 ; 
            RECT 50.41 26.37 50.74 29.75 ; 
            RECT 50.41 31.26 50.74 31.59 ; 
            RECT 50.41 31.26 50.74 34.64 ; 
            RECT 50.41 36.15 50.74 36.48 ; 
            RECT 50.41 36.15 50.74 39.53 ; 
            RECT 50.41 41.04 50.74 41.37 ; 
            RECT 50.41 41.04 50.74 44.42 ; 
            RECT 50.41 45.93 50.74 46.26 ; 
            RECT 50.41 45.93 50.74 49.31 ; 
            RECT 50.41 50.82 50.74 51.15 ; 
            RECT 50.41 50.82 50.74 54.2 ; 
    END 
END kcap_ref 
END LIBRARY 

