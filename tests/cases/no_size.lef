MACRO pad_a
    CLASS PAD INOUT ;
END pad_a
