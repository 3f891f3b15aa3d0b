# the size of a cell for the characterisation tests
MACRO lifta_hv__inv_1
    SIZE 1.440 BY 4.070 ;
END lifta_hv__inv_1
