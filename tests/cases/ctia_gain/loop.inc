* Reset level and the DC-only loop of the gain bench, around a known amplifier
vinp inp_src 0 dc 1.5 ac 1
rinp inp_src inp 1k
lhold out hold 1e12
vlevel hold inn dc 0
chold inn 0 1
