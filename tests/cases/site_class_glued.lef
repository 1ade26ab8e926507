# site LEF whose class is glued to its semicolon
VERSION 5.8 ;
SITE HvSite
    CLASS CORE;
    SYMMETRY Y ;
    SIZE 0.960 BY 5.040 ;
END HvSite
END LIBRARY
