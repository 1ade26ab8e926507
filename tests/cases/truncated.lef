# the first twenty lines of a cell LEF, cut inside a pin
VERSION 5.8 ;
MACRO inv_1_hv
    CLASS CORE  ;
    FOREIGN inv_1_hv 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.920 BY 5.040 ;
    SYMMETRY X Y ;
    SITE HvSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.815 1.785 1.105 1.995 ;
                RECT 0.855 1.785 1.065 2.415 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
