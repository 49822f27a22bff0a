VERSION 5.8 ;
MACRO pad_a
    CLASS PAD INOUT ;
    SIZE eighty BY 180.000 ;
END pad_a
END LIBRARY
