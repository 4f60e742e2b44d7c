# Made-up LEF text for tests, not from the kit.
VERSION 5.7 ;
MACRO kavth_test_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END kavth_test_nosize
MACRO kavth_test_garbled
  CLASS CORE ;
  SIZE 1.3x8 BY 2.720 ;
END kavth_test_garbled
END LIBRARY
