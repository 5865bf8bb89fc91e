* bias core without its resistor
XM2 VBP_CORE VBN DEGEN VSS sg13_hv_nmos w=1u l=4u ng=1 m=4
