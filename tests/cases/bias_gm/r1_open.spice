* R1 with a segment that ends on a stray net
XR1A DEGEN RS1 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1B RS1 RS2 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1C RS2 RS3 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1D RS3 RS4 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1E RS4 RS5 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1F RS5 RS6 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1G RS6 RSX VSS rppd w=0.5u l=19.08u m=1 b=0
XR1H RS7 RS8 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1I RS8 RS9 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1J RS9 RS10 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1K RS10 RS11 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1L RS11 RS12 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1M RS12 RS13 VSS rppd w=0.5u l=19.08u m=1 b=0
XR1N RS13 VSS VSS rppd w=0.5u l=19.08u m=1 b=0
