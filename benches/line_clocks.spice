* Line clocks of the channel

* Timing as in "Column readout channel architecture", section "Operation in
* one line". Cycle 0 of a line is the period that starts at the rising clock
* edge that samples LINE_START high. A cycle is 160 ns and a line 434 cycles
* (69.44 us). Times below count from the start of cycle 0 of their line.
*
*   slot k, SEL closed          cycle 8 + k, 10.3 ns into the cycle to its end
*   RST and INT close           20.96 us (cycle 131)
*   RST opens                   23.04 us (cycle 144), integration starts
*   INT opens                   63.04 us (cycle 394), integration ends
*   AZ closes, FLP opens        63.20 us (cycle 395), 63.30 us
*   SMP closes                  63.40 us
*   AZ opens, SMP opens         65.20 us (cycle 407, 80 ns in), 65.23 us
*   FLP closes                  65.26 us, the S&H holds
*
* Slots end at cycle 391, so no SEL closes between AZ closing and FLP closing.
* A channel holds the value sampled at the end of a line through the next
* line, where its slot reads it out.
*
* Line 0 starts at t0. A run starts in line -1 at cycle 397 (63.52 us), where
* the S&H tracks with AZ and SMP closed, so the operating point has a DC path
* at every node of the S&H and line -1's own AZ, SMP and FLP edges leave it in
* a defined hold before line 0 starts, with no idle line simulated and no
* extra source. The one departure from the table: RST is closed from the start
* of the run, so the CTIA sits at its reset level for the S&H to sample, and
* opens at 23.04 us in line 0 as in every line. Line -1's held value is read
* out in line 0, which is never judged.
*
* The pixel clock rises at whole periods from t = 0, so t0 is a whole number
* of cycles.

.param tcyc=160n
.param tline={434*tcyc}
.param t0={(434-397)*tcyc}

* events within a line
.param t_rst_close={131*tcyc}
.param t_rst_open={144*tcyc}
.param t_int_open={394*tcyc}
.param t_az_close={395*tcyc}
.param t_flp_open={t_az_close+100n}
.param t_smp_close={t_az_close+200n}
.param t_az_open={t_az_close+2u}
.param t_smp_open={t_az_open+30n}
.param t_flp_close={t_az_open+60n}

* SEL closes 10.3 ns into the slot. At exactly 10 ns a line's edge clashed with
* a breakpoint in ngspice, which stopped with a time step too small.
.param tsel=10.3n

* start of slot k (cycle 8 + k) of a line, from the start of that line
.func tslot(k) {(8+k)*tcyc}

* A switch clock and its complement, 1 ns edges at the corner's supply through
* 200 Ohm. closed0=0: open at the start of the run, the switch first closes at
* tfirst and stays closed for twidth in each line. closed0=1: closed at the
* start of the run, it first opens at tfirst and stays open for twidth.
.subckt line_clock CK CK_B closed0=0 tfirst=0 twidth=0
vck ck_src 0 PULSE({closed0*vdd} {(1-closed0)*vdd} {tfirst} 1n 1n {twidth-1n} {tline})
rck ck_src CK 200
vckb ckb_src 0 PULSE({(1-closed0)*vdd} {closed0*vdd} {tfirst} 1n 1n {twidth-1n} {tline})
rckb ckb_src CK_B 200
.ends line_clock

* reset, closed from the start of the run, then 20.96 us to 23.04 us
xclk_rst rst rst_b line_clock closed0=1 tfirst={t0+t_rst_open} twidth={tline-(t_rst_open-t_rst_close)}

* integration, 20.96 us to 63.04 us
xclk_int int int_b line_clock closed0=0 tfirst={t0+t_rst_close} twidth={t_int_open-t_rst_close}

* auto-zero, 63.20 us to 65.20 us, closed at the start of the run
xclk_az az az_b line_clock closed0=1 tfirst={t0-tline+t_az_open} twidth={tline-(t_az_open-t_az_close)}

* sampling, 63.40 us to 65.23 us, closed at the start of the run
xclk_smp smp smp_b line_clock closed0=1 tfirst={t0-tline+t_smp_open} twidth={tline-(t_smp_open-t_smp_close)}

* flip-around, open 63.30 us to 65.26 us, open at the start of the run
xclk_flp flp flp_b line_clock closed0=0 tfirst={t0-tline+t_flp_close} twidth={tline-(t_flp_close-t_flp_open)}

* bus slot k of every line, for example xsel_a sel_a sel_a_b slot_clock k=268
.subckt slot_clock SEL SEL_B k=0
xclk SEL SEL_B line_clock closed0=0 tfirst={t0+tslot(k)+tsel} twidth={tcyc-tsel-1n}
.ends slot_clock

* pixel clock, sequencer reset and line start at the 1.2 V logic level
* LINE_START is high across the rising edge that starts each line.
* The clock's edges take most of a whole-channel run: ngspice cuts its step at
* each of them, so an idle microsecond costs about 170 time points against 20
* without the clock. A clock inside the Icarus image took channel_short from
* about 5 to about 2 CPU minutes, but ngspice then stopped with a time step too
* small at HC edges that came after its long idle steps, at random edges and
* corners, with a dac_bridge or a real_to_v output stage and with d_cosim
* delays of 1 ns and 60 ns. Behind this clock every HC edge comes amid small
* steps, and none of the runs made with it has stopped.
vclk clk 0 PULSE(0 {vdd_lv} 0 1n 1n 79n {tcyc})
vline line_start 0 PULSE(0 {vdd_lv} {t0-80n} 1n 1n 158n {tline})
vrstn rst_n 0 PWL(0 0 300n 0 301n {vdd_lv})
