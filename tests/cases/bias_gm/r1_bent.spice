* R1 of the first version, one bent resistor
XR1 DEGEN VSS VSS rppd w=0.5u l=44.5u m=1 b=5
