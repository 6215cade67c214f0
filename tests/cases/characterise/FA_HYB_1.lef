# Size stand-in of FA_HYB_1 for the characteriser tests; not the cell's layout
MACRO FA_HYB_1
  CLASS CORE ;
  SIZE 7.68 BY 2.94 ;
END FA_HYB_1
