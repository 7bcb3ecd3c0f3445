# site pa15t, written by pasize from the template
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE pa15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.100 ;
END pa15t

END LIBRARY
