* Middle level
.subckt mid A B VDD VSS
xcap A B cap_cmim w=10u l=10u m=1
xwire A VSS cparasitic c=1f
.ends mid
