# Design failures

Each entry gives what failed, its cause and the fix. The figures come from the schematic runs named with them.

## Bias and mode driver

- **MODE rose at cycle 2 instead of 4 in co-simulation.** The adc_bridge band from 0.3 to 0.7 of vdd_lv passed the clock as 0, X, 1, which Icarus counts as two rising edges. The bridges now use a single threshold at half of vdd_lv.
- **Start-up bench errors ("RHS invalid").** The .op vectors were gone once `tran` switched plots. The operating-point values are now carried across in control variables.
- **Bias supply current printed negative.** The ammeter current was read with the wrong sign, and was corrected.
- **Two sequencers in one deck crashed ngspice.** A second d_cosim Icarus instance reports that the VVP simulation has already run, then segfaults. A bench with two groups now runs both sequencers in one Icarus image (benches/mode_seq_pair.sv).
- **hc unknown before the first clock edge.** With rst_n low from t = 0, hc stays unknown until the first edge and the bridge drives half of vdd_lv. Every bench holds reset for at least one clock.
- **Time step too small in the level shifter at ff_hot.** With 0.2 ns bridge edges into the shifter's source input, ngspice stopped 6 ns after hc fell (channel_short at ff_hot). The bridge edges are now 0.5 ns, which a 1.2 V cell gives into that input and its wire.

## S&H

- **Overshoot after the rising slew.** At ss_cold the bus overshot by 0.27 V and settled in 98.6 ns, because N1 collapsed below ground while OUT slewed up and took about 20 ns to return. The mirror and stage 2 went to L = 0.5 um and the input pair to 24 um, which gives 62 ns at ss_cold with the real bias.
- **VBP_SH dipped 95 mV at tt when MODE rose.** The drain-side switches keep the leg gates on VBP, but 340 legs still give up about a third of their channel charge between triode and saturation. A 92 fF cap_cmim from MODE to VBP (CK) cancels that charge at ss_cold. At tt and ff_hot a dip of 19 mV to 30 mV remains after 500 ns and decays with the bias master's time constant of about 0.8 us, so VBP_SH takes 1.9 us to 2.7 us to come within 1 mV. The dip raises the current, never lowers it.
- **Operating point failed on a floating bus.** gmin and source stepping failed, and ngspice fell back to a transient operating point. Every S&H bench now drives the bus at t = 0, and the channel benches load it with the next stage's input (1 GOhm).
- **The time step moved the 1 mV exit.** A 1 ns step moved the settling time by up to 7 ns. The settle bench uses 0.5 ns, within 0.2 ns of a 0.05 ns run.
- **m on a tgate instance.** ngspice 45 refuses `m` on an instance of a subcircuit that has no parameters ("Mismatch: 0 formal but 1 actual params"). Wider gates are parallel instances.

## Drawn S&H core

- **pSD.i and pSD.j on every PMOS and on MBN.** With gate contacts on one side only, the kit's generator left 0.22 um of pSD beyond the gate on the other side. Every device now has gate contacts at both ends.
- **M1.d on 42 unused gate contacts** in the input pair and the mirror. Their Metal1 fell under the area rule. Every gate contact is now 0.46 um by 0.20 um.
- **M2.d at the MODE switch gates.** The via landings on MST and MS2 were too small, and now have a larger Metal2 pad.
- **M1.b notches** between the dummy-gate tie bars and the widened contacts. The bars now match the contact height and the strip edges.
- **rppd without EXTBlock.** Magic writes Rz without layer 111/0, which the deck needs. The layout script adds the box to the GDS.
- **Bus gate bench without an operating point at ss_cold.** With the op-amp unbiased, OUT sat at 1.08 V and the .op failed. The bench now biases the core from a kit diode and an rppd and holds OUT at VCM as a follower.
- **Channel benches 20 times slower on the extracted core.** Magic lists the 408 fingers one by one, and settle took about 7 CPU minutes at tt. The channel configuration now simulates Magic's netlist with equal parallel fingers merged into 15 instances (scripts/merge_fingers.tcl), which gave 42.92 ns against 42.91 ns on the unmerged netlist at tt.

## CTIA

- **Input pair in triode at VRST = 0.5 V.** The long-L mirror's Vgs of about 1.1 V sat above the pair's source. The pair's bulk went to VDD, which lifts the tail node by about 0.6 V.
- **A0 of 75 dB to 78 dB at ff_hot.** With a 4u/20u mirror, M4 went into triode at node X, which sits at M6's low Vgs. A 6u/21u mirror and M6 at L = 2 um fixed it.
- **Output limiter too soft.** A weak-inversion pair feeding X leaked into it between 0.5 V and 2.5 V. Each limiter now has a current dead zone and a mirror of 14 into X.
- **Limiter overshoot to 0.16 V and 3.0 V.** The limiter mirror's gate charged from 0 V to threshold on a fraction of a uA. The tails went to 2 uA, with a gain of 14 and short mirror devices.
- **Low limiter oscillated at about 36 MHz** with a strong pair, through the flat region of the nulling resistor. A smaller pair (16u against 8.5u) fixed it.
- **Bias noise at the output (73 uV at sampling).** A 2 pF bypass cap from VBP to VDD inside ctia_amp removed it.
- **1/f noise of the integration at 154 uV** with 500 um² input devices. The pair went to 1000 um² each.
- **Noise decks failed at ff_hot.** The S&H hold node's operating point rested on switch leakage. The noise bench gives the sampling loop a 1e15 H DC path from OUT to INN.
- **The ramp spanned only 1.7 V at ss_cold** with the far ends of the detector pair at 0.45 V, because rppd and Cint both run about 10% high there. The far ends went to 0.435 V, and only the first 2 V of the ramp are fitted.

## Whole channel

- **The first slot of group 1 ran in hold mode.** channel_short wired the judged channel's group as 4 instead of 1, so its MODE never rose and the bus reached 1.03 V against 2.21 V. The group inputs were corrected. The run shows what a late MODE does to a slot.
- **Time step too small at a SEL edge.** With SEL closing exactly 10 ns into slot 47, ngspice stopped at that edge in the second line of channel at tt. SEL now closes 10.3 ns into the slot.
- **The S&H sampled while group 5 drove the bus.** Integration ended at 42.24 us, so AZ, FLP and SMP ran through slots 257 to 269, and a channel in slot 268 read 1.501 V against 0.795 V at tt. The line clocks now follow the plan's table, with sampling in the blanking after slot 383, and channel judges slot 268 (-4.2 mV at tt, schematic).
- **AZ opened 80 ns early.** The first edit of the line clocks put AZ opening at 407 cycles (65.12 us) instead of 65.20 us, 80 ns into cycle 407. It was corrected before any judged run.
- **Sequencer clock inside Icarus stopped ngspice.** Running the pixel clock inside the Icarus image cut a channel_short run to about 2 CPU minutes, but ngspice then stopped with a time step too small at random HC edges and corners. A dac_bridge or real_to_v output stage, d_cosim delays of 1 ns and 60 ns and a step guard bridge did not help. The benches keep the analog pixel clock, so a channel_short run takes 4.7 to 5.8 CPU minutes.
- **A channel run took 5 minutes.** With `.tran 2n`, ngspice kept its step at 2 ns through the whole line. A 50 ns maximum step brought channel_short to about 2 minutes, with the slot edges still at breakpoints.

## Real-number model

- **The model settled 11.8% early at tt** (37.8 ns against 42.8 ns on the extracted core). The transistors' rising step slews at full rate past its target and overshoots by about 92 mV, because the closure kick drives the Miller node to its rail, while the model left its slew 0.41 V short of the target and approached from below. The model now slews past the target by a fitted overshoot in high-current mode and settles from there with its two-pole loop.
- **mode_ns could not be fitted from the supply current.** The current jumps to 1.7 mA at the MODE edge and is still about 30% high 0.2 us later, so it never crossed a level after the edge. mode_ns is now the time until the held output stays within 1 mV of its high-current level.
- **The falling step settled 68% late on the model** (42.96 ns against 25.55 ns at tt). The model took the rising step's slew and overshoot for both directions, but the falling step is pulled down by the output device that the closure kick turns hard on. Each direction now has its own slew and overshoot, fitted from the same transient, and both agree within 3.1% at every corner.

## Sequencer

- **seq_tb ran lines of 435 cycles.** Its cycle wait read the reference count before the count's update at the clock edge, so every LINE_START landed one cycle late. It now reads the count 1 ns after the edge, and the bench's own count of slots read showed the fault.
- **The flow stopped at the power grid (PDN-0185).** The stock grid's top-metal stripes did not fit a 40 um by 40 um core. The core is now 80 um by 80 um in a 120 um by 120 um die.
- **A stopped simulation exited 0.** `vvp -n` treats a $stop or a signal as a normal finish. The logic benches run with `vvp -N`.

## Drawn leaves

- **Contact bars on shared guard rings.** Where two generator devices of bias_gm or tgate shared a side of their guard rings, both drew a contact row there at different heights, and DRC reported CntB.a1, CntB.b, CntB.b2 and CntB.h1. Only one device now contacts a shared side.
- **The bias schematic stopped at 10 ps without its wire loads.** With the 5 fF estimates gone from VBN and DEGEN, the start-up bench at the 0.1 us ramp stopped with a time step too small from the all-zero initial state (tt, schematic). The extracted bias carries 24 fF on VBN and starts in 5.73 us, and the benches simulate the extraction. A schematic run of startup still stops, so that view is not used for start-up.
- **The bias resistor had five bends.** Magic's rppd generator draws straight bodies only, so R1 became 14 straight segments of 0.5u/19.08u in series in the schematic and the layout. The resistance moves by +0.025% at tt and the bias current by -0.04%.
- **M2.e beside the S&H output track.** The m2 jog that takes stage 2's VSS down to its via stacks was 1.07 um tall and sat 0.21 um from the 0.2 um OUT track, where M2.e asks for 0.24 um along a run of more than 1 um. The jog went to 0.5 um.
- **Latch-up rule on the CTIA input pair.** Drawn as one double-height array, the pair left P+ diffusion more than 20 um from a well tie (LU.a). Each row now has its own ring, and the two wells merge into one n-well.
- **Dummies counted as transistors.** A dummy between a signal strip and a supply strip (NL and VSS) is not shorted, so LVS counted it. Every dummy now sits between strips of one net.
- **Metal2 area on lone via pads.** Single via2 landings on gate bars and resistor ends failed M2.d. They are 0.4 um square.
- **cap_cmim clamped to 30 um.** The kit's generator limits w and l to 30 um and only says so in a message, so Cc and CB came out smaller than drawn. The script raises the generator's wmax and lmax, which keeps each as one device, and DRC passes.
- **CTIA ramp refused after the first extraction.** The output fell 5.2 mV when the high limiter engaged at tt, against the 5 mV that the ramp check allows (2.8 mV on the schematic). NH carried 29 fF of wiring against its 2 fF estimate, because it ran from MRH to MAH across the cell. MRH, MDBH, MAH and MBH moved beside the pull-up row, and MOH became seven 2u fingers, which brought NH to 10.8 fF and the fall back to 2.8 mV at tt.
- **The noise bench lost the CTIA input pair.** Magic does not keep instance names, so the extracted core had no xamp.xm1 for the 1/f part. The finger merge now names a merged group after the one schematic transistor that it matches.
- **A gain error of 0.34% from the CTIA layout.** With every leaf extracted, channel_short read 10.6 mV at ff_hot against 6.8 mV in the first version, and the error moved with the sign of the output swing. The bottom plate of Cc (Metal5, on OUT) lay over the input pair's gates and coupled 6.7 fF from INN to OUT, in parallel with the 2 pF Cint. Cc was turned over, so its bottom plate is on CZ, which sits near X and hardly moves while the output ramps. INN now couples 1.7 fF to OUT.
- **M5.f between the CTIA's MIM bottom plates.** The Metal5 bottom plates of Cc and CB, both wider than 10 um, ran side by side for 52.8 um only 0.25 um apart, where Mn.f asks 0.6 um, in the core and in each copy of the row. The kit's KLayout deck (run_drc.py, deep and flat) reported no error. CB's plate now starts 0.65 um above Cc's, which leaves the lowest 0.18 um of row 1's gates, 3.6 um² of each half of the pair, outside the MIM.

## Pair wells and mirror matching

- **The CTIA pair's ring fed the high limiter's wells.** With the pair's n-well moved from VDD to VCLAMP_HI, MOH, MDH and MRH lost their only VDD path, which ran through the pair's ring. They now take VDD from the rail down a Metal3 riser at the right and along a Metal4 strap under the OUT line.
- **M1.b and M2.b at the new ties.** The first VCLAMP_HI tie landed a Metal2 pad 0.07 um from the INP gate line along the bottom of the pair's ring, and the MRH stack left a 0.05 um Metal1 notch under its ring. The VCLAMP_HI tie now lands at the ring's lower right corner, beyond the end of the gate line, and the MRH stack sits on the corner of its ring.

## CTIA cascodes

- **The held CTIA output followed VSS.** M2 (500u/2u) has about 94 fF of gate-drain overlap onto the mirror's diode node D3, which sits one NMOS gate-source voltage above VSS and follows it. The charge that this overlap moves can only leave INN through Cint, so a 50 mV rise of VSS moved the held output by -1.71 mV at tt and -1.88 mV at ff_hot (ctia_supply bench on the extracted core of commit c9a3035). PMOS cascodes MC1 and MC2 (40u/0.5u, gates on VCLAMP_LO) now hold the pair's drains at VCLAMP_LO plus one source-gate voltage.
- **Cascodes gated from INP left the pair in triode.** The first cascodes had their gates on INP (VRST) and their bulks on their own sources, so that the pair's drains would follow VRST. At VRST = 0.5 V they fitted only with a narrow device, but at VRST = 1.5 V the pair's own source-gate voltage falls to about 0.77 V (its source nears the 2.65 V well), below the cascode's, and the pair's drain-source voltage fell to 0.05 V (schematic copies at tt). The CTIA loop lost 4 dB of gain and its crossover fell from 3.0 MHz to 2.1 MHz, and narrower cascodes broke the loop. The cascodes now have their gates on VCLAMP_LO, a fixed 0.35 V, and their bulks in the pair's well, which leaves 0.12 V to 0.13 V across the pair at VRST = 0.5 V and more at higher VRST (operating points of schematic copies at tt, ss_cold and ff_hot).
- **The cascodes' rings were joined to the pair's ring only through the well.** LVS passed, but the LEF check found the VCLAMP_HI pin off its net's Metal1 on the cascodes' rings. Magic joins those rings to the pair's ring through the merged n-well, and the check does not. Two Metal1 links across each gap now join the rings.
- **The extracted INN still coupled to the rails through the MIM plates.** With the cascodes alone, the extracted core still moved -0.54 mV at tt and -0.60 mV at ff_hot for the VSS step (ctia_supply). The pair's gates lay under the bottom plates of Cc (CZ, which follows VSS through X) and CB (VBP, which follows VDD), and INN coupled 5.1 fF to CZ and 5.2 fF to VBP. A Metal4 plane on VCLAMP_HI between the gates and the plates brings these to 0.6 fF and 0.8 fF, and the VSS step to -0.42 mV at tt and -0.47 mV at ff_hot (ctia_supply on the extracted core). About 0.25 mV of what remains is the 10 fF wire estimate on INN in spice/ctia.spice.

## Build and documents

- **The build wrote into HOME.** The netlist rule made $HOME/.xschem, so `make all` stopped with an empty HOME for a user who is not root and wrote /.xschem as root. The Makefile now gives every tool a home and a temporary folder inside build/, and `make test-build` runs `make all` with HOME and TMPDIR on a locked empty folder.
- **A wrong PDK_ROOT was never named.** On a built tree with PDK_ROOT=/nokit, Magic stopped with an empty cifinput section. Every recipe that reads the kit now checks PDK_ROOT first and names it.
- **Figures typed twice drifted apart.** The README and the datasheet gave the line average as 50.9 uA and 50.8 uA, and the model table came from an older run than the text beside it. `make datasheet` now writes every table of run figures in both documents from one run, and the text refers to the tables.
- **KLayout's annotation font is not in pixels.** A default-font-size of 14 drew letters 28 pixels high, and every size above 6 draws the same. The layout pictures use size 2, about 11 pixels a letter, and place their labels by that width.

## Simulation time

- **Extracted benches slowed by floating resistor bodies.** Magic leaves the body of each rppd as a net that only capacitors reach, tied to ground through Rfloat of 1e15 Ohm (14 in bias_gm, one each in ctia_amp and sh_amp). Its 1e-15 S lies below ngspice's absolute pivot tolerance, and the sparse solver then orders the matrix with about three times the fill-in: the first 3 us of channel_short at tt gave 4715 fill-in terms against 1517 with the bodies folded (`.option acct`, 650 and 646 time points). The finger merge now folds each body into its own resistor, with half of each of its capacitors at each end, and drops the tie. Every device is kept, and so is every capacitance total.

The table gives ngspice's CPU time (user time of the ngspice process) and the judged figure of `signoff sim signoff/channel.toml BENCH --corner tt` on the extracted leaves with mode_drv as a schematic, before the fold (commit 8a9aa27) and after it (commit c97332b), both at reltol 1e-4. The machine ran other simulations at the same time, and the same deck took from 32 s to 55 s (settle) as the load changed, so the two netlists were run at the same time (channel_short, channel) or in turns (settle, ctia_ramp), and the table gives every run.

| Bench | Figure | Before | After | CPU s before | CPU s after | Change |
|---|---|---|---|---|---|---|
| channel_short (`--samples 0`) | error_mv | 5.502 mV | 5.502 mV | 583 | 537 | -8% |
| channel | error_mv | 5.2211 mV | 5.2221 mV | 644 | 588 | -9% |
| settle | settle_ns | 42.811 ns | 42.820 ns | 54.6, 52.2 | 48.9, 48.6 | -9% |
| ctia_ramp | inl_pct | 0.002819% | 0.002826% | 57.3, 37.8 | 42.3, 28.1 | -26% |

The whole-channel benches gained less than the solver statistics suggest, because device evaluation takes about half of their time and the fill-in only bears on the factor and solve steps (2.3 s and 0.6 s against 1.0 s and 0.3 s in the 3 us runs).

- **reltol 1e-3 for the whole-channel benches.** signoff's `[spice] options` apply to every bench of a configuration (`signoff help settings` lists no options key for one bench), and signoff writes its `.option` line near the top of the generated deck. In ngspice 45 the last `.options` line that sets a value wins, so a `.options reltol=1e-3` line in a bench's deck overrides the configuration for that bench alone. channel and channel_short now carry that line. The other benches keep reltol 1e-4. settle at 1e-3 gave 42.800 ns against 42.820 ns at tt, but its falling step moved from 25.512 ns to 25.393 ns (0.5%), far more than any whole-channel figure, and the row reads a 1 mV band. The runs below used the folded netlists, `--samples 0` for channel_short, and the configuration's options set to reltol 1e-3 in a copy of signoff/channel.toml. A rerun of both benches at tt with the line in the decks gave the same figures to the last digit.

| Bench | Corner | error_mv at 1e-4 | error_mv at 1e-3 | Move, % of the 20 mV limit | CPU s at 1e-4 | CPU s at 1e-3 |
|---|---|---|---|---|---|---|
| channel_short | tt | 5.502 | 5.505 | 0.015 | 537 | 431 |
| channel_short | ss_cold | 3.8081 | 3.7931 | 0.075 | 529 | 430 |
| channel_short | ff_hot | 8.2241 | 8.2281 | 0.020 | 438 | 355 |
| channel | tt | 5.2221 | 5.2151 | 0.035 | 588 | 398 |
| channel | ss_cold | 3.6999 | 3.6949 | 0.025 | 528 | 459 |
| channel | ff_hot | 7.715 | 7.712 | 0.015 | 404 | 316 |

Every slot's own error moved by at most 0.015 mV (channel_short, slot 48 at ss_cold). Each CPU time is a single run under a changing load and shows the trend only. The reruns with the line in the decks took 256 s (channel_short) and 288 s (channel) at tt on a quieter machine.

- **KLU does not pay on the folded netlists.** With `klu` added to the options (and reltol 1e-3 from the decks), channel_short and channel gave the same error_mv as the default solver at tt, ss_cold and ff_hot, every slot within 0.0001 mV. Run side by side at tt, channel_short took 288 CPU s against 310 s, and channel 433 s against 411 s, so channel was slower. channel_short at ff_hot took 338 s against 378 s. The mismatch samples were not run with KLU. The benches keep the default solver, and the noise bench must in any case, because KLU breaks .noise.
