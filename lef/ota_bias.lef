# ota_bias abstract written by backstage/src/bin/cells.rs (make views)
VERSION 5.8 ; 
MACRO ota_bias
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 48.41 BY 17.745 ;
    PIN IBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 6.92 1 7.22 ; 
        END 
    END IBIAS 
    PIN ITAIL1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 47.41 15.585 48.41 15.875 ; 
        END 
    END ITAIL1 
    PIN ITAIL2 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 10.12 1 10.42 ; 
        END 
    END ITAIL2 
    PIN VBP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 7.72 1 8.02 ; 
        END 
    END VBP 
    PIN VCASN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 8.52 1 8.82 ; 
        END 
    END VCASN 
    PIN VCASP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 9.32 1 9.62 ; 
        END 
    END VCASP 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0 16.745 48.41 17.745 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 0 48.41 1 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.125 0.59 11.925 1 ; 
            RECT 1.125 1 1.535 5.75 ; 
            RECT 1.125 5.75 11.925 6.16 ; 
            RECT 1.18 11.715 8.74 12.125 ; 
            RECT 1.18 12.125 1.59 16.745 ; 
            RECT 1.18 16.745 8.74 17.155 ; 
            RECT 2.17 3.23 9.79 3.4 ; 
            RECT 2.225 14.705 6.525 14.875 ; 
            RECT 2.6 1.675 2.77 2.685 ; 
            RECT 2.6 5.08 3.255 5.25 ; 
            RECT 2.655 12.635 2.825 14.325 ; 
            RECT 2.655 16.075 3.31 16.245 ; 
            RECT 3.41 1.675 3.58 2.685 ; 
            RECT 3.465 12.635 3.635 14.325 ; 
            RECT 4.22 1.675 4.39 2.685 ; 
            RECT 4.275 12.635 4.445 14.325 ; 
            RECT 5.03 1.675 5.2 2.685 ; 
            RECT 5.085 12.635 5.255 14.325 ; 
            RECT 5.84 1.675 6.01 2.685 ; 
            RECT 5.895 12.635 6.065 14.325 ; 
            RECT 6.65 1.675 6.82 2.685 ; 
            RECT 6.705 12.635 6.875 14.325 ; 
            RECT 7.03 16.075 7.685 16.245 ; 
            RECT 7.46 1.675 7.63 2.685 ; 
            RECT 7.515 12.635 7.685 14.325 ; 
            RECT 8.27 1.675 8.44 2.685 ; 
            RECT 8.33 12.125 8.74 16.745 ; 
            RECT 9.08 1.675 9.25 2.685 ; 
            RECT 9.89 1.675 10.06 2.685 ; 
            RECT 10.215 5.08 10.87 5.25 ; 
            RECT 10.6 11.715 18.16 12.125 ; 
            RECT 10.6 12.125 11.01 16.745 ; 
            RECT 10.6 16.745 18.16 17.155 ; 
            RECT 10.7 1.675 10.87 2.685 ; 
            RECT 11.515 1 11.925 5.75 ; 
            RECT 11.645 14.705 15.945 14.875 ; 
            RECT 12.075 12.635 12.245 14.325 ; 
            RECT 12.075 16.075 12.73 16.245 ; 
            RECT 12.885 12.635 13.055 14.325 ; 
            RECT 13.675 0.59 21.235 1 ; 
            RECT 13.675 1 14.085 5.27 ; 
            RECT 13.675 5.27 21.235 5.68 ; 
            RECT 13.695 12.635 13.865 14.325 ; 
            RECT 14.505 12.635 14.675 14.325 ; 
            RECT 14.72 3.23 19.02 3.4 ; 
            RECT 15.15 1.675 15.32 2.685 ; 
            RECT 15.15 4.6 15.805 4.77 ; 
            RECT 15.315 12.635 15.485 14.325 ; 
            RECT 15.96 1.675 16.13 2.685 ; 
            RECT 16.125 12.635 16.295 14.325 ; 
            RECT 16.45 16.075 17.105 16.245 ; 
            RECT 16.77 1.675 16.94 2.685 ; 
            RECT 16.935 12.635 17.105 14.325 ; 
            RECT 17.58 1.675 17.75 2.685 ; 
            RECT 17.75 12.125 18.16 16.745 ; 
            RECT 18.39 1.675 18.56 2.685 ; 
            RECT 19.2 1.675 19.37 2.685 ; 
            RECT 19.525 4.6 20.18 4.77 ; 
            RECT 20.01 1.675 20.18 2.685 ; 
            RECT 20.02 11.715 27.58 12.125 ; 
            RECT 20.02 12.125 20.43 16.745 ; 
            RECT 20.02 16.745 27.58 17.155 ; 
            RECT 20.825 1 21.235 5.27 ; 
            RECT 21.065 14.705 25.365 14.875 ; 
            RECT 21.495 12.635 21.665 14.325 ; 
            RECT 21.495 16.075 22.15 16.245 ; 
            RECT 22.305 12.635 22.475 14.325 ; 
            RECT 22.985 0.59 28.925 1 ; 
            RECT 22.985 1 23.395 5.62 ; 
            RECT 22.985 5.62 28.925 6.03 ; 
            RECT 23.115 12.635 23.285 14.325 ; 
            RECT 23.925 12.635 24.095 14.325 ; 
            RECT 24.03 3.58 26.67 3.75 ; 
            RECT 24.46 1.51 24.63 3.2 ; 
            RECT 24.46 4.95 25.115 5.12 ; 
            RECT 24.735 12.635 24.905 14.325 ; 
            RECT 25.27 1.51 25.44 3.2 ; 
            RECT 25.545 12.635 25.715 14.325 ; 
            RECT 25.87 16.075 26.525 16.245 ; 
            RECT 26.08 1.51 26.25 3.2 ; 
            RECT 26.355 12.635 26.525 14.325 ; 
            RECT 26.89 1.51 27.06 3.2 ; 
            RECT 27.17 12.125 27.58 16.745 ; 
            RECT 27.215 4.95 27.87 5.12 ; 
            RECT 27.7 1.51 27.87 3.2 ; 
            RECT 28.515 1 28.925 5.62 ; 
            RECT 29.44 12.565 34.57 12.975 ; 
            RECT 29.44 12.975 29.85 16.745 ; 
            RECT 29.44 16.745 34.57 17.155 ; 
            RECT 30.485 14.705 32.38 14.875 ; 
            RECT 30.675 0.59 37.905 1 ; 
            RECT 30.675 1 31.085 4.39 ; 
            RECT 30.675 4.39 37.905 4.8 ; 
            RECT 30.915 13.57 31.085 14.24 ; 
            RECT 30.915 16.075 31.57 16.245 ; 
            RECT 31.72 2.35 35.005 2.52 ; 
            RECT 31.725 13.57 31.895 14.24 ; 
            RECT 32.15 1.575 32.32 1.905 ; 
            RECT 32.15 3.72 33.155 3.89 ; 
            RECT 32.535 13.57 32.705 14.24 ; 
            RECT 32.86 16.075 33.515 16.245 ; 
            RECT 33.345 13.57 33.515 14.24 ; 
            RECT 33.66 1.575 33.83 1.905 ; 
            RECT 34.16 12.975 34.57 16.745 ; 
            RECT 35.17 1.575 35.34 1.905 ; 
            RECT 35.845 3.72 36.85 3.89 ; 
            RECT 36.43 11.235 47.23 11.645 ; 
            RECT 36.43 11.645 36.84 16.745 ; 
            RECT 36.43 16.745 47.23 17.155 ; 
            RECT 36.68 1.575 36.85 1.905 ; 
            RECT 37.475 14.225 45.095 14.395 ; 
            RECT 37.495 1 37.905 4.39 ; 
            RECT 37.905 12.155 38.075 13.845 ; 
            RECT 37.905 16.075 38.56 16.245 ; 
            RECT 38.715 12.155 38.885 13.845 ; 
            RECT 39.525 12.155 39.695 13.845 ; 
            RECT 40.335 12.155 40.505 13.845 ; 
            RECT 41.145 12.155 41.315 13.845 ; 
            RECT 41.955 12.155 42.125 13.845 ; 
            RECT 42.765 12.155 42.935 13.845 ; 
            RECT 43.575 12.155 43.745 13.845 ; 
            RECT 44.385 12.155 44.555 13.845 ; 
            RECT 45.195 12.155 45.365 13.845 ; 
            RECT 45.52 16.075 46.175 16.245 ; 
            RECT 46.005 12.155 46.175 13.845 ; 
            RECT 46.82 11.645 47.23 16.745 ; 
        LAYER met1 ;
            RECT 1.125 0.59 11.925 1 ; 
            RECT 1.125 1 1.535 5.75 ; 
            RECT 1.125 5.75 11.925 6.16 ; 
            RECT 1.18 11.715 8.74 12.125 ; 
            RECT 1.18 12.125 1.59 16.745 ; 
            RECT 1.18 16.745 8.74 17.155 ; 
            RECT 2.11 3.17 2.4 4.255 ; 
            RECT 2.125 4.095 2.385 4.415 ; 
            RECT 2.165 14.645 2.455 14.935 ; 
            RECT 2.18 14.58 2.44 14.9 ; 
            RECT 2.555 3.615 2.815 3.935 ; 
            RECT 2.57 1.675 2.8 3.775 ; 
            RECT 2.57 3.63 2.8 5.31 ; 
            RECT 2.61 15.09 2.87 15.41 ; 
            RECT 2.625 12.615 2.855 15.25 ; 
            RECT 2.625 15.105 2.855 16.305 ; 
            RECT 3.365 3.615 3.625 3.935 ; 
            RECT 3.38 1.675 3.61 3.775 ; 
            RECT 3.42 15.09 3.68 15.41 ; 
            RECT 3.435 12.615 3.665 15.25 ; 
            RECT 4.175 4.095 4.435 4.415 ; 
            RECT 4.19 1.675 4.42 4.255 ; 
            RECT 4.23 15.57 4.49 15.89 ; 
            RECT 4.245 12.615 4.475 15.73 ; 
            RECT 4.985 3.615 5.245 3.935 ; 
            RECT 5 1.675 5.23 3.775 ; 
            RECT 5.04 15.09 5.3 15.41 ; 
            RECT 5.055 12.615 5.285 15.25 ; 
            RECT 5.795 4.575 6.055 4.895 ; 
            RECT 5.81 1.675 6.04 4.735 ; 
            RECT 5.85 15.57 6.11 15.89 ; 
            RECT 5.865 12.615 6.095 15.73 ; 
            RECT 6.605 3.615 6.865 3.935 ; 
            RECT 6.62 1.675 6.85 3.775 ; 
            RECT 6.66 15.09 6.92 15.41 ; 
            RECT 6.675 12.615 6.905 15.25 ; 
            RECT 7.415 4.575 7.675 4.895 ; 
            RECT 7.43 1.675 7.66 4.735 ; 
            RECT 7.47 15.09 7.73 15.41 ; 
            RECT 7.485 12.615 7.715 15.25 ; 
            RECT 7.485 15.105 7.715 16.305 ; 
            RECT 8.225 3.615 8.485 3.935 ; 
            RECT 8.24 1.675 8.47 3.775 ; 
            RECT 8.33 12.125 8.74 16.745 ; 
            RECT 9.035 4.095 9.295 4.415 ; 
            RECT 9.05 1.675 9.28 4.255 ; 
            RECT 9.845 3.615 10.105 3.935 ; 
            RECT 9.86 1.675 10.09 3.775 ; 
            RECT 10.6 11.715 18.16 12.125 ; 
            RECT 10.6 12.125 11.01 16.745 ; 
            RECT 10.6 16.745 18.16 17.155 ; 
            RECT 10.655 3.615 10.915 3.935 ; 
            RECT 10.67 1.675 10.9 3.775 ; 
            RECT 10.67 3.63 10.9 5.31 ; 
            RECT 11.515 1 11.925 5.75 ; 
            RECT 11.585 14.645 11.875 14.935 ; 
            RECT 11.6 14.58 11.86 14.9 ; 
            RECT 12.03 15.09 12.29 15.41 ; 
            RECT 12.045 12.615 12.275 15.25 ; 
            RECT 12.045 15.105 12.275 16.305 ; 
            RECT 12.84 15.09 13.1 15.41 ; 
            RECT 12.855 12.615 13.085 15.25 ; 
            RECT 13.65 15.57 13.91 15.89 ; 
            RECT 13.665 12.615 13.895 15.73 ; 
            RECT 13.675 0.59 21.235 1 ; 
            RECT 13.675 1 14.085 5.27 ; 
            RECT 13.675 5.27 21.235 5.68 ; 
            RECT 14.46 15.09 14.72 15.41 ; 
            RECT 14.475 12.615 14.705 15.25 ; 
            RECT 14.66 3.17 14.95 3.46 ; 
            RECT 14.675 3.105 14.935 3.425 ; 
            RECT 15.105 3.615 15.365 3.935 ; 
            RECT 15.12 1.675 15.35 3.775 ; 
            RECT 15.12 3.63 15.35 4.83 ; 
            RECT 15.27 15.57 15.53 15.89 ; 
            RECT 15.285 12.615 15.515 15.73 ; 
            RECT 15.915 3.615 16.175 3.935 ; 
            RECT 15.93 1.675 16.16 3.775 ; 
            RECT 16.08 15.09 16.34 15.41 ; 
            RECT 16.095 12.615 16.325 15.25 ; 
            RECT 16.725 4.095 16.985 4.415 ; 
            RECT 16.74 1.675 16.97 4.255 ; 
            RECT 16.89 15.09 17.15 15.41 ; 
            RECT 16.905 12.615 17.135 15.25 ; 
            RECT 16.905 15.105 17.135 16.305 ; 
            RECT 17.535 3.615 17.795 3.935 ; 
            RECT 17.55 1.675 17.78 3.775 ; 
            RECT 17.75 12.125 18.16 16.745 ; 
            RECT 18.345 4.095 18.605 4.415 ; 
            RECT 18.36 1.675 18.59 4.255 ; 
            RECT 19.155 3.615 19.415 3.935 ; 
            RECT 19.17 1.675 19.4 3.775 ; 
            RECT 19.965 3.615 20.225 3.935 ; 
            RECT 19.98 1.675 20.21 3.775 ; 
            RECT 19.98 3.63 20.21 4.83 ; 
            RECT 20.02 11.715 27.58 12.125 ; 
            RECT 20.02 12.125 20.43 16.745 ; 
            RECT 20.02 16.745 27.58 17.155 ; 
            RECT 20.825 1 21.235 5.27 ; 
            RECT 21.005 14.645 21.295 14.935 ; 
            RECT 21.02 14.58 21.28 14.9 ; 
            RECT 21.45 15.09 21.71 15.41 ; 
            RECT 21.465 12.615 21.695 15.25 ; 
            RECT 21.465 15.105 21.695 16.305 ; 
            RECT 22.26 15.09 22.52 15.41 ; 
            RECT 22.275 12.615 22.505 15.25 ; 
            RECT 22.985 0.59 28.925 1 ; 
            RECT 22.985 1 23.395 5.62 ; 
            RECT 22.985 5.62 28.925 6.03 ; 
            RECT 23.07 15.57 23.33 15.89 ; 
            RECT 23.085 12.615 23.315 15.73 ; 
            RECT 23.88 15.09 24.14 15.41 ; 
            RECT 23.895 12.615 24.125 15.25 ; 
            RECT 23.97 3.52 24.26 3.81 ; 
            RECT 23.985 3.455 24.245 3.775 ; 
            RECT 24.415 3.965 24.675 4.285 ; 
            RECT 24.43 1.49 24.66 4.125 ; 
            RECT 24.43 3.98 24.66 5.18 ; 
            RECT 24.69 15.57 24.95 15.89 ; 
            RECT 24.705 12.615 24.935 15.73 ; 
            RECT 25.225 3.965 25.485 4.285 ; 
            RECT 25.24 1.49 25.47 4.125 ; 
            RECT 25.5 15.09 25.76 15.41 ; 
            RECT 25.515 12.615 25.745 15.25 ; 
            RECT 26.035 4.445 26.295 4.765 ; 
            RECT 26.05 1.49 26.28 4.605 ; 
            RECT 26.31 15.09 26.57 15.41 ; 
            RECT 26.325 12.615 26.555 15.25 ; 
            RECT 26.325 15.105 26.555 16.305 ; 
            RECT 26.845 3.965 27.105 4.285 ; 
            RECT 26.86 1.49 27.09 4.125 ; 
            RECT 27.17 12.125 27.58 16.745 ; 
            RECT 27.655 3.965 27.915 4.285 ; 
            RECT 27.67 1.49 27.9 4.125 ; 
            RECT 27.67 3.98 27.9 5.18 ; 
            RECT 28.515 1 28.925 5.62 ; 
            RECT 29.44 12.565 34.57 12.975 ; 
            RECT 29.44 12.975 29.85 16.745 ; 
            RECT 29.44 16.745 34.57 17.155 ; 
            RECT 30.425 14.645 30.715 14.935 ; 
            RECT 30.44 14.58 30.7 14.9 ; 
            RECT 30.675 0.59 37.905 1 ; 
            RECT 30.675 1 31.085 4.39 ; 
            RECT 30.675 4.39 37.905 4.8 ; 
            RECT 30.87 15.09 31.13 15.41 ; 
            RECT 30.885 13.58 31.115 15.25 ; 
            RECT 30.885 15.105 31.115 16.305 ; 
            RECT 31.66 2.29 31.95 2.58 ; 
            RECT 31.675 2.225 31.935 2.545 ; 
            RECT 31.68 15.09 31.94 15.41 ; 
            RECT 31.695 13.58 31.925 15.25 ; 
            RECT 32.105 2.735 32.365 3.055 ; 
            RECT 32.12 1.595 32.35 2.895 ; 
            RECT 32.12 2.75 32.35 3.95 ; 
            RECT 32.49 15.57 32.75 15.89 ; 
            RECT 32.505 13.58 32.735 15.73 ; 
            RECT 33.3 15.57 33.56 15.89 ; 
            RECT 33.315 13.58 33.545 15.73 ; 
            RECT 33.315 15.585 33.545 16.305 ; 
            RECT 33.615 2.735 33.875 3.055 ; 
            RECT 33.63 1.595 33.86 2.895 ; 
            RECT 34.16 12.975 34.57 16.745 ; 
            RECT 35.125 3.215 35.385 3.535 ; 
            RECT 35.14 1.595 35.37 3.375 ; 
            RECT 36.43 11.235 47.23 11.645 ; 
            RECT 36.43 11.645 36.84 16.745 ; 
            RECT 36.43 16.745 47.23 17.155 ; 
            RECT 36.635 3.215 36.895 3.535 ; 
            RECT 36.65 1.595 36.88 3.375 ; 
            RECT 36.65 3.23 36.88 3.95 ; 
            RECT 37.415 14.165 37.705 15.25 ; 
            RECT 37.43 15.09 37.69 15.41 ; 
            RECT 37.495 1 37.905 4.39 ; 
            RECT 37.86 14.61 38.12 14.93 ; 
            RECT 37.875 12.135 38.105 14.77 ; 
            RECT 37.875 14.625 38.105 16.305 ; 
            RECT 38.67 14.61 38.93 14.93 ; 
            RECT 38.685 12.135 38.915 14.77 ; 
            RECT 39.48 15.09 39.74 15.41 ; 
            RECT 39.495 12.135 39.725 15.25 ; 
            RECT 40.29 14.61 40.55 14.93 ; 
            RECT 40.305 12.135 40.535 14.77 ; 
            RECT 41.1 15.57 41.36 15.89 ; 
            RECT 41.115 12.135 41.345 15.73 ; 
            RECT 41.91 14.61 42.17 14.93 ; 
            RECT 41.925 12.135 42.155 14.77 ; 
            RECT 42.72 15.57 42.98 15.89 ; 
            RECT 42.735 12.135 42.965 15.73 ; 
            RECT 43.53 14.61 43.79 14.93 ; 
            RECT 43.545 12.135 43.775 14.77 ; 
            RECT 44.34 15.09 44.6 15.41 ; 
            RECT 44.355 12.135 44.585 15.25 ; 
            RECT 45.15 14.61 45.41 14.93 ; 
            RECT 45.165 12.135 45.395 14.77 ; 
            RECT 45.96 14.61 46.22 14.93 ; 
            RECT 45.975 12.135 46.205 14.77 ; 
            RECT 45.975 14.625 46.205 16.305 ; 
            RECT 46.82 11.645 47.23 16.745 ; 
        LAYER met2 ;
            RECT 1 6.92 14.99 7.22 ; 
            RECT 1 7.72 42.225 8.02 ; 
            RECT 1 8.52 31.99 8.82 ; 
            RECT 1 9.32 30.755 9.62 ; 
            RECT 1 10.12 5.355 10.42 ; 
            RECT 1.775 16.765 2.145 17.135 ; 
            RECT 1.84 0.61 2.21 0.98 ; 
            RECT 1.935 3.63 11.115 3.92 ; 
            RECT 1.935 4.11 11.115 4.4 ; 
            RECT 1.935 4.59 11.115 4.88 ; 
            RECT 1.99 15.105 7.93 15.395 ; 
            RECT 1.99 15.585 7.93 15.875 ; 
            RECT 2.125 7.685 2.495 8.055 ; 
            RECT 2.125 14.555 2.495 14.925 ; 
            RECT 2.775 16.765 3.145 17.135 ; 
            RECT 2.84 0.61 3.21 0.98 ; 
            RECT 3.775 16.765 4.145 17.135 ; 
            RECT 3.84 0.61 4.21 0.98 ; 
            RECT 4.285 15.065 4.655 15.435 ; 
            RECT 4.775 16.765 5.145 17.135 ; 
            RECT 4.84 0.61 5.21 0.98 ; 
            RECT 4.985 10.085 5.355 10.455 ; 
            RECT 4.985 15.545 5.355 15.915 ; 
            RECT 5.775 16.765 6.145 17.135 ; 
            RECT 5.84 0.61 6.21 0.98 ; 
            RECT 5.85 3.59 6.22 3.96 ; 
            RECT 5.85 4.55 6.22 4.92 ; 
            RECT 5.85 7.685 6.22 8.055 ; 
            RECT 6.55 4.07 6.92 4.44 ; 
            RECT 6.55 6.885 6.92 7.255 ; 
            RECT 6.775 16.765 7.145 17.135 ; 
            RECT 6.84 0.61 7.21 0.98 ; 
            RECT 7.775 16.765 8.145 17.135 ; 
            RECT 7.84 0.61 8.21 0.98 ; 
            RECT 8.84 0.61 9.21 0.98 ; 
            RECT 9.84 0.61 10.21 0.98 ; 
            RECT 10.84 0.61 11.21 0.98 ; 
            RECT 11.195 16.765 11.565 17.135 ; 
            RECT 11.41 15.105 17.35 15.395 ; 
            RECT 11.41 15.585 17.35 15.875 ; 
            RECT 11.545 7.685 11.915 8.055 ; 
            RECT 11.545 14.555 11.915 14.925 ; 
            RECT 12.195 16.765 12.565 17.135 ; 
            RECT 13.195 16.765 13.565 17.135 ; 
            RECT 13.705 15.065 14.075 15.435 ; 
            RECT 14.195 16.765 14.565 17.135 ; 
            RECT 14.27 0.61 14.64 0.98 ; 
            RECT 14.405 8.485 14.775 8.855 ; 
            RECT 14.405 15.545 14.775 15.915 ; 
            RECT 14.485 3.63 20.425 3.92 ; 
            RECT 14.485 4.11 20.425 4.4 ; 
            RECT 14.62 3.08 14.99 3.45 ; 
            RECT 14.62 6.885 14.99 7.255 ; 
            RECT 15.195 16.765 15.565 17.135 ; 
            RECT 15.27 0.61 15.64 0.98 ; 
            RECT 16.195 16.765 16.565 17.135 ; 
            RECT 16.27 0.61 16.64 0.98 ; 
            RECT 16.78 3.59 17.15 3.96 ; 
            RECT 17.195 16.765 17.565 17.135 ; 
            RECT 17.27 0.61 17.64 0.98 ; 
            RECT 17.48 4.07 17.85 4.44 ; 
            RECT 17.48 9.285 17.85 9.655 ; 
            RECT 18.27 0.61 18.64 0.98 ; 
            RECT 19.27 0.61 19.64 0.98 ; 
            RECT 20.27 0.61 20.64 0.98 ; 
            RECT 20.615 16.765 20.985 17.135 ; 
            RECT 20.83 15.105 28.695 15.395 ; 
            RECT 20.83 15.585 26.77 15.875 ; 
            RECT 20.965 9.285 21.335 9.655 ; 
            RECT 20.965 14.555 21.335 14.925 ; 
            RECT 21.615 16.765 21.985 17.135 ; 
            RECT 22.615 16.765 22.985 17.135 ; 
            RECT 23.615 16.765 23.985 17.135 ; 
            RECT 23.77 0.61 24.14 0.98 ; 
            RECT 23.795 3.98 29.985 4.27 ; 
            RECT 23.795 4.46 28.115 4.75 ; 
            RECT 23.825 9.285 24.195 9.655 ; 
            RECT 23.825 15.545 24.195 15.915 ; 
            RECT 23.93 3.43 24.3 3.8 ; 
            RECT 23.93 8.485 24.3 8.855 ; 
            RECT 24.615 16.765 24.985 17.135 ; 
            RECT 24.77 0.61 25.14 0.98 ; 
            RECT 25.615 16.765 25.985 17.135 ; 
            RECT 25.77 0.61 26.14 0.98 ; 
            RECT 25.98 4.42 26.35 4.79 ; 
            RECT 25.98 8.485 26.35 8.855 ; 
            RECT 26.615 16.765 26.985 17.135 ; 
            RECT 26.77 0.61 27.14 0.98 ; 
            RECT 27.77 0.61 28.14 0.98 ; 
            RECT 28.325 15.065 28.695 15.435 ; 
            RECT 28.325 15.25 28.695 15.73 ; 
            RECT 28.325 15.545 28.695 15.915 ; 
            RECT 28.325 15.585 33.76 15.875 ; 
            RECT 29.615 3.19 29.985 3.56 ; 
            RECT 29.615 3.23 37.095 3.52 ; 
            RECT 29.615 3.94 29.985 4.31 ; 
            RECT 29.82 16.765 30.19 17.135 ; 
            RECT 30.25 15.105 33.76 15.395 ; 
            RECT 30.385 9.285 30.755 9.655 ; 
            RECT 30.385 14.555 30.755 14.925 ; 
            RECT 30.82 16.765 31.19 17.135 ; 
            RECT 31.105 0.61 31.475 0.98 ; 
            RECT 31.485 2.75 37.095 3.04 ; 
            RECT 31.62 2.2 31.99 2.57 ; 
            RECT 31.62 8.485 31.99 8.855 ; 
            RECT 31.82 16.765 32.19 17.135 ; 
            RECT 32.03 15.065 32.4 15.435 ; 
            RECT 32.105 0.61 32.475 0.98 ; 
            RECT 32.82 16.765 33.19 17.135 ; 
            RECT 33.105 0.61 33.475 0.98 ; 
            RECT 33.82 16.765 34.19 17.135 ; 
            RECT 34.105 0.61 34.475 0.98 ; 
            RECT 34.315 2.71 34.685 3.08 ; 
            RECT 35.105 0.61 35.475 0.98 ; 
            RECT 36.105 0.61 36.475 0.98 ; 
            RECT 37.105 0.61 37.475 0.98 ; 
            RECT 37.145 16.765 37.515 17.135 ; 
            RECT 37.24 14.625 46.42 14.915 ; 
            RECT 37.24 15.105 46.42 15.395 ; 
            RECT 37.24 15.585 47.41 15.875 ; 
            RECT 38.145 16.765 38.515 17.135 ; 
            RECT 39.145 16.765 39.515 17.135 ; 
            RECT 40.145 16.765 40.515 17.135 ; 
            RECT 41.145 16.765 41.515 17.135 ; 
            RECT 41.155 14.585 41.525 14.955 ; 
            RECT 41.855 7.685 42.225 8.055 ; 
            RECT 41.855 15.065 42.225 15.435 ; 
            RECT 42.145 16.765 42.515 17.135 ; 
            RECT 43.145 16.765 43.515 17.135 ; 
            RECT 44.145 16.765 44.515 17.135 ; 
            RECT 45.145 16.765 45.515 17.135 ; 
            RECT 46.145 16.765 46.515 17.135 ; 
        LAYER met3 ;
            RECT 2.125 7.685 2.495 8.055 ; 
            RECT 2.125 7.87 2.495 14.74 ; 
            RECT 2.125 14.555 2.495 14.925 ; 
            RECT 4.285 15.065 4.655 15.435 ; 
            RECT 4.285 15.25 4.655 16.745 ; 
            RECT 4.985 10.085 5.355 10.455 ; 
            RECT 4.985 10.27 5.355 15.73 ; 
            RECT 4.985 15.545 5.355 15.915 ; 
            RECT 5.85 1 6.22 3.775 ; 
            RECT 5.85 3.59 6.22 3.96 ; 
            RECT 5.85 4.55 6.22 4.92 ; 
            RECT 5.85 4.735 6.22 7.87 ; 
            RECT 5.85 7.685 6.22 8.055 ; 
            RECT 6.55 4.07 6.92 4.44 ; 
            RECT 6.55 4.255 6.92 7.07 ; 
            RECT 6.55 6.885 6.92 7.255 ; 
            RECT 11.545 7.685 11.915 8.055 ; 
            RECT 11.545 7.87 11.915 14.74 ; 
            RECT 11.545 14.555 11.915 14.925 ; 
            RECT 13.705 15.065 14.075 15.435 ; 
            RECT 13.705 15.25 14.075 16.745 ; 
            RECT 14.405 8.485 14.775 8.855 ; 
            RECT 14.405 8.67 14.775 15.73 ; 
            RECT 14.405 15.545 14.775 15.915 ; 
            RECT 14.62 3.08 14.99 3.45 ; 
            RECT 14.62 3.265 14.99 7.07 ; 
            RECT 14.62 6.885 14.99 7.255 ; 
            RECT 16.78 1 17.15 3.775 ; 
            RECT 16.78 3.59 17.15 3.96 ; 
            RECT 17.48 4.07 17.85 4.44 ; 
            RECT 17.48 4.255 17.85 9.47 ; 
            RECT 17.48 9.285 17.85 9.655 ; 
            RECT 20.965 9.285 21.335 9.655 ; 
            RECT 20.965 9.47 21.335 14.74 ; 
            RECT 20.965 14.555 21.335 14.925 ; 
            RECT 23.825 9.285 24.195 9.655 ; 
            RECT 23.825 9.47 24.195 15.73 ; 
            RECT 23.825 15.545 24.195 15.915 ; 
            RECT 23.93 3.43 24.3 3.8 ; 
            RECT 23.93 3.615 24.3 8.67 ; 
            RECT 23.93 8.485 24.3 8.855 ; 
            RECT 25.98 4.42 26.35 4.79 ; 
            RECT 25.98 4.605 26.35 8.67 ; 
            RECT 25.98 8.485 26.35 8.855 ; 
            RECT 28.325 15.065 28.695 15.435 ; 
            RECT 28.325 15.25 28.695 15.73 ; 
            RECT 28.325 15.545 28.695 15.915 ; 
            RECT 29.615 3.19 29.985 3.56 ; 
            RECT 29.615 3.375 29.985 4.125 ; 
            RECT 29.615 3.94 29.985 4.31 ; 
            RECT 30.385 9.285 30.755 9.655 ; 
            RECT 30.385 9.47 30.755 14.74 ; 
            RECT 30.385 14.555 30.755 14.925 ; 
            RECT 31.62 2.2 31.99 2.57 ; 
            RECT 31.62 2.385 31.99 8.67 ; 
            RECT 31.62 8.485 31.99 8.855 ; 
            RECT 32.03 15.065 32.4 15.435 ; 
            RECT 32.03 15.25 32.4 16.745 ; 
            RECT 34.315 1 34.685 2.895 ; 
            RECT 34.315 2.71 34.685 3.08 ; 
            RECT 41.155 14.585 41.525 14.955 ; 
            RECT 41.155 14.77 41.525 16.745 ; 
            RECT 41.855 7.685 42.225 8.055 ; 
            RECT 41.855 7.87 42.225 15.25 ; 
            RECT 41.855 15.065 42.225 15.435 ; 
    END 
END ota_bias 
END LIBRARY 

