VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SITE CoreSite ;
END pair_a

MACRO pair_b
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.40 BY 3.78 ;
  SITE CoreSite ;
END pair_b

MACRO bad_size
  CLASS CORE ;
  SIZE 2.40 3.78 ;
END bad_size

MACRO two_sizes
  CLASS CORE ;
  SIZE 2.40 BY 3.78 ;
  SIZE 4.80 BY 3.78 ;
END two_sizes

MACRO no_size
  CLASS CORE ;
END no_size

END LIBRARY
