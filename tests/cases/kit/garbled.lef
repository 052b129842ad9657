VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO good_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END good_cell
MACRO bad_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY abc ;
  SITE unithd ;
END bad_size
END LIBRARY
