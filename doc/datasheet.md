# indsh column readout channel datasheet

indsh reads one column of an uncooled microbolometer focal-plane array. It is built on IHP SG13G2 from sg13_hv devices and runs from a single supply of 3.0 V to 3.6 V (3.3 V nominal) between -40 C and 85 C. A CTIA integrates the difference between the active bolometer current and its blind reference on a 2 pF cap_cmim. A flip-around sample-and-hold stores the result and drives the shared 3 pF output bus in the channel's own slot of the next line.

The S&H op-amp (sh_amp) has two output-current settings. It idles in hold mode and is switched to high-current mode only while its group of 48 channels owns the bus (Toprak, "CMOS Readout Electronics for Microbolometer Type Infrared Detector Arrays", section 2.2.3). A constant-gm beta multiplier (bias_gm) biases both op-amps. One mode driver (mode_drv) and one sequencer (mode_seq) serve each group.

```
 detector pair       +-----------+         +--------------+         +-------------+
 Rref, Rdet -- DET --| ctia      |-- OUT --| sample_hold  |-- SEL --| BUS, 3 pF   |
                     | ctia_amp  |         | sh_amp, Ch   |         | to the next |
 VRST, clamps ------>| Cint      |   VCM ->| SMP AZ FLP   |         | stage       |
                     +-----^-----+         +---^-------^--+         +-------------+
                           | VBP_CTIA          | VBP_SH | MODE, MODE_B
                     +-----+-------------------+--+   +-+----------+
                     |          bias_gm           |   |  mode_drv  |<-- HC -- mode_seq
                     +----------------------------+   +------------+
```

Every figure below names its run and the view it was simulated on. The CTIA op-amp (ctia_amp), the S&H op-amp with its bus gate (sh_amp), the transmission gate (tgate) and the bias (bias_gm) are drawn in Magic, and every bench simulates their extracted netlists (capacitance only, parallel fingers merged). The group's mode driver (mode_drv) is a schematic with estimated wire loads, and so are the wires between the blocks. The figures of the real-number S&H model say so, and come from the model run on parameters that its bench fitted to the extracted S&H core at the same corner.

## Pins

### Channel

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| DET | analog input | detector node. The reference bolometer Rref connects it to the upper detector bias and the active bolometer Rdet to the lower one. |
| VRST | reference | CTIA virtual ground and reset level, 1.5 V |
| VCM | reference | S&H common mode, 1.5 V |
| VCLAMP_LO, VCLAMP_HI | reference | CTIA output limit levels, 0.35 V and 2.65 V |
| RST, RST_B | switch clock | CTIA reset switch across Cint |
| INT, INT_B | switch clock | integration switch from DET |
| SMP, SMP_B | switch clock | sampling switch from the CTIA output to Ch |
| AZ, AZ_B | switch clock | auto-zero switch from the op-amp output to its inverting input |
| FLP, FLP_B | switch clock | flip-around switch from Ch to the op-amp output |
| SEL, SEL_B | switch clock | bus switch, closed in the channel's slot |
| MODE, MODE_B | digital input | high-current mode while MODE is high, from the group's mode_drv |
| BUS | analog output | shared output bus, 3 pF as the driving channel sees it |

A switch is closed while its clock is high and its complement low. Drive every clock pair from VDD, non-overlapping. The benches drive each clock through 200 Ohm with 1 ns edges at the corner's supply, and feed VRST, VCM, VCLAMP_LO and VCLAMP_HI through 1 kOhm.

### Group mode driver and sequencer

| Cell | Pin | Type | Function |
|---|---|---|---|
| mode_drv | VDD, VSS | supply | channel supply |
| mode_drv | VDD_LV | supply | 1.2 V logic supply (1.08 V to 1.32 V) |
| mode_drv | HC | digital input, 1.2 V | high-current request from mode_seq |
| mode_drv | MODE, MODE_B | digital output, VDD | to the MODE and MODE_B pins of the group's 48 channels (5.1 pF) |
| mode_seq | clk | digital input | 6.25 MHz pixel clock |
| mode_seq | rst_n | digital input | asynchronous reset, active low |
| mode_seq | line_start | digital input | high across the rising clock edge that starts cycle 0 of a line |
| mode_seq | group[2:0] | digital input | group number, 0 to 7 |
| mode_seq | hc | digital output | high-current window of the group |

## Operation

A line is 434 cycles of the 6.25 MHz pixel clock (160 ns a cycle, 69.44 us a line). Cycle 0 is the period that starts at the rising clock edge that samples line_start high, and the times below count from the start of cycle 0.

| Event | Cycle | Time |
|---|---|---|
| SEL of slot k closed, k = 0 to 383 | 8 + k, from 10.3 ns into the cycle to its end | 1.28 us + k x 0.16 us |
| MODE of group g rises | start of 48g + 4 | 0.64 us + g x 7.68 us |
| MODE of group g falls | end of 48g + 55 | 8.96 us + g x 7.68 us |
| RST and INT close, the CTIA is reset | 131 | 20.96 us |
| RST opens, integration starts | 144 | 23.04 us |
| Last slot ends, MODE of group 7 falls | end of 391 | 62.72 us |
| INT opens, integration ends (40 us) | 394 | 63.04 us |
| AZ closes, then FLP opens, then SMP closes (tracking) | 395 | 63.20, 63.30, 63.40 us |
| AZ opens, then SMP opens, then FLP closes (hold) | 407 | 65.20, 65.23, 65.26 us |

The CTIA integrates the detector current for 40 us. The S&H samples the CTIA output in the blanking after slot 383, in hold mode, and holds it on Ch around the op-amp. The held value of a line is read out in the next line, so the group windows and the bus kicks fall inside that line's reset and integration. The op-amp runs open-loop only from AZ opening to FLP closing (60 ns). No SEL may close between AZ closing and FLP closing, because the op-amp output does not carry the held value then. Slot 383 holds longest, 67 us from 65.26 us to its slot in the next line.

The sequencer of group g raises hc 4 cycles before the group's first slot and drops it at the end of the group's last slot. A reset, or a line_start inside a window, drops hc at once, so the group falls back to hold mode. In its slot a channel closes SEL and drives the bus. Settling is judged 120 ns after SEL closes, and the next stage must sample the bus in the last 30 ns of the slot.

## Electrical characteristics

Every row is judged at three corners, and over fixed-seed mismatch samples where a row asks for them:

| Corner | Process | Supply | Temperature | Passives | Logic supply |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss_cold | ss | 3.0 V | -40 C | worst case | 1.08 V |
| ff_hot | ff | 3.6 V | 85 C | best case | 1.32 V |

The table is generated from the values of a sign-off run by `make datasheet DATASHEET_RUN="..."`, which reads build/signoff/channel/spec/values.csv. Each corner column gives the nominal figure at that corner, and the worst point of a sweep where a row sweeps (the supply ramp of bias_startup and startup_match). The View column is the sign-off tool's own word for the run. It is "configured" where every cell of a bench is simulated from the extracted netlist that the configuration names, and "schematic" while any cell of a bench is a schematic. That is the case only in the whole-channel and mode driver benches, which hold mode_drv, and every drawn leaf in them is still extracted. The limits are the specification's, and the project's own rows (startup_match, the mode driver rows, first_slot, ctia_current and noise_target) hold budgets of the design plan.

<!-- electrical table: generated by scripts/datasheet_table.tcl, begin -->
Figures from the CI run at commit be0218b (.ci/run on a clean clone with an empty HOME, 1450 s on 8 cores).

| Row | Characteristic | Limit | tt | ss_cold | ff_hot | Worst sample | Worst | View |
|---|---|---|---|---|---|---|---|---|
| settling | Settling to 1 mV after a 2 V bus step into 3 pF, from bus-switch closure, high-current mode settled (extracted S&H core) | at most 120 ns | 42.81 | 58.07 | 31.4 | - | 58.07 at ss_cold | configured |
| settling_stretch | Stretch: the same settling within 80 ns | at most 80 ns (stretch) | 42.81 | 58.07 | 31.4 | - | 58.07 at ss_cold | configured |
| hold_current | S&H op-amp supply current in hold mode | at most 12 uA, tt only | 9.977 | not held | not held | - | 9.977 at tt | configured |
| high_current | S&H op-amp supply current in high-current mode | at most 400 uA, tt only | 351 | not held | not held | - | 351 at tt | configured |
| pm_high | S&H loop phase margin in high-current mode into the bus | at least 55 deg | 82.45 | 86.02 | 79.62 | - | 79.62 at ff_hot | configured |
| pm_hold | S&H loop phase margin in hold mode into its local node, worst of the sampling and holding loops | at least 55 deg | 72.88 | 73.41 | 72.45 | - | 72.45 at ff_hot | configured |
| ctia_pm | CTIA loop phase margin, worst of the reset and integrating loops | at least 55 deg | 70.04 | 72.63 | 66.25 | - | 66.25 at ff_hot | configured |
| mode_shift | Shift of the settled held output after a hold-to-high-to-hold mode cycle with a bus slot, kickback and offset change included (extracted S&H core) | at most 2 mV | 0.0404 | 0.0351 | 0.0336 | - | 0.0404 at tt | configured |
| mode_shift_mismatch | The same mode-cycle shift over 8 fixed-seed mismatch samples at the typical corner | at most 2 mV, 8 samples | - | - | - | 0.0592, sample 6 of 8 | 0.0592 at tt sample 6 | configured |
| ctia_inl | CTIA integral nonlinearity over a 2 V output ramp at constant input current, against a best-fit line | at most 0.1 % | 0.002819 | 0.007046 | 0.00521 | - | 0.007046 at ss_cold | configured |
| noise | Channel output noise, detector and reference resistor noise excluded, estimated from .noise | at most 300 uV, tt only | 253.8 | not held | not held | - | 253.8 at tt | configured |
| bias_startup | Beta-multiplier bias settled within 2% of its final current after the supply ramp ends, for fast and slow ramps | at most 10 us | 5.734 (ramp_us=0.1) | 6.63 (ramp_us=0.1) | 5.001 (ramp_us=0.1) | - | 6.63 at ss_cold ramp_us=0.1 | configured |
| main_typical | Whole channel, several lines and pixel values: worst bus error in a slot against the charge-to-voltage value of the measured input charge | at most 20 mV, tt only | 5.221 | not held | not held | - | 5.221 at tt | schematic |
| main_corners | Whole channel, short run: worst bus error in a slot against the charge-to-voltage value of the measured input charge | at most 20 mV | 5.502 | 3.808 | 8.224 | - | 8.224 at ff_hot | schematic |
| main_mismatch | The short whole-channel run over 6 fixed-seed mismatch samples at the typical corner | at most 20 mV, 6 samples | - | - | - | 7.616, sample 3 of 6 | 7.616 at tt sample 3 | schematic |
| model_settling | Settling time of the real-number S&H model against the transistors at the same corner | at most 10 % | 0.126 | 2.455 | 1.501 | - | 2.455 at ss_cold | configured |
| seq_failures | Self-checking bench of the sequencer around the S&H model: failed checks | at most 0, tt only | 0 | not held | not held | - | 0 at tt | configured |
| seq_checks | Self-checking bench of the sequencer: checks made | at least 100, tt only | 4.94e+04 | not held | not held | - | 4.94e+04 at tt | configured |
| seq_reset | Unknown outputs after reset in Icarus | at most 0, tt only | 0 | not held | not held | - | 0 at tt | configured |
| flow_violations | Sequencer through the kit's stock OpenROAD flow: routing violations | at most 0, tt only | 0 | not held | not held | - | 0 at tt | configured |
| flow_slack_slow | Worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns, tt only | 0.5307 | not held | not held | - | 0.5307 at tt | configured |
| flow_slack_fast | Worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns, tt only | 0.2212 | not held | not held | - | 0.2212 at tt | configured |
| startup_match | Bias current after the supply ramp against the conducting operating point, worst output branch (a bias stuck at leakage fails) | at most 3 % | 2.228e-05 (ramp_us=100) | 0.0006131 (ramp_us=0.1) | 0.0001828 (ramp_us=100) | - | 0.0006131 at ss_cold ramp_us=0.1 | configured |
| mode_rise | MODE rise into a group load of 5.1 pF | at most 10 ns | 2.411 | 3.21 | 1.843 | - | 3.21 at ss_cold | schematic |
| mode_fall | MODE fall into a group load of 5.1 pF | at most 10 ns | 1.968 | 2.253 | 1.719 | - | 2.253 at ss_cold | schematic |
| mode_b_rise | MODE_B rise into a group load of 5.1 pF | at most 10 ns | 2.416 | 3.207 | 1.844 | - | 3.207 at ss_cold | schematic |
| mode_b_fall | MODE_B fall into a group load of 5.1 pF | at most 10 ns | 1.969 | 2.255 | 1.719 | - | 2.255 at ss_cold | schematic |
| mode_window | MODE edges from the sequencer in co-simulation at cycle 4 and at the end of cycle 55 of group 0 | at most 0 | 0 | 0 | 0 | - | 0 at tt | schematic |
| first_slot | Read-out of a group's first slot against its later slots, with VBP_SH still recovering from the MODE rise | at most 0.5 mV | 0.2544 | 0.1225 | 0.3894 | - | 0.3894 at ff_hot | configured |
| ctia_current | CTIA op-amp supply current with its output limiters, from the ramp transient while neither limiter conducts | at most 28 uA, tt only | 26.58 | not held | not held | - | 26.58 at tt | configured |
| noise_target | Channel output noise against the design target, 10% inside the specification's limit, estimated from .noise | at most 270 uV, tt only | 253.8 | not held | not held | - | 253.8 at tt | configured |
<!-- electrical table: end -->

### Supply current in each mode

The S&H op-amp draws 9.98 uA in hold mode and 351.0 uA in high-current mode at tt (sh_current in the CI run at commit be0218b, extracted leaves). The specification states both currents at tt only. The constant-gm bias moves every branch current with the corner by design.

MODE is high for 52 of the 434 cycles of a line, the 4-cycle lead and the group's 48 slots. Averaged over a line at tt, the op-amp therefore draws

(382 x 9.98 uA + 52 x 351.0 uA) / 434 = 50.8 uA,

against 351.0 uA for an op-amp that stays in high-current mode. Counting the group's share of the slots alone (48 of 384, 0.875 x 9.98 uA + 0.125 x 351.0 uA = 52.6 uA) overstates the average slightly. The line also holds 50 cycles outside the slots, all in hold mode, which outweigh the 4-cycle lead. This average is static. It leaves out the current surge at each MODE edge (1.7 mA at the edge, decaying over about 0.8 us), which a transient over a whole line has not yet measured. The CTIA op-amp draws 26.6 uA at tt with its output limiters (ctia_ramp, same CI run, extracted leaves).

### Read-out offset in high-current mode

In high-current mode the read-out sits below the held value by an offset that does not depend on the input (Toprak, equation 2.7), and the op-amp returns to the held value when it goes back to hold mode. Figures from mode_cycle in the CI run at commit be0218b, extracted leaves:

| Condition | offset_high_mv |
|---|---|
| tt | -3.46 mV |
| ss_cold | -2.44 mV |
| ff_hot | -4.85 mV |
| 8 mismatch samples at tt | -2.76 mV to -5.12 mV |

The shift of the held output after a whole mode cycle is 0.040 mV at worst over the corners and 0.059 mV over the 8 samples (limit 2 mV). The first slot of a group is read while VBP_SH still recovers from the MODE edge, and sits a further 0.12 mV to 0.39 mV down (first_slot, limit 0.5 mV). The slot-383 channel of channel_short loses 3.6 mV from its held value to its read-out at tt and 5.0 mV at ff_hot, nearly all of it this offset.

### Noise

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise in each phase, weighted by the phase and combined by hand. The detector and reference resistors' own noise is excluded. Figures at tt from the noise bench in the CI run at commit be0218b, extracted leaves:

| Part | Output noise |
|---|---|
| CTIA over the integration window | 134 uV rms (1/f part 102 uV, white part 87 uV) |
| CTIA reset | 58 uV rms |
| CTIA wideband noise at sampling | 85 uV rms |
| S&H sampling | 125 uV rms |
| S&H op-amp on the bus | 143 uV rms |
| Total | 254 uV rms |

The limit is 300 uV at tt, and the design target 270 uV.

### Start-up

The bias starts from a discharged circuit with supply ramps of 0.1 us and 100 us at every corner (startup, extracted bias). The slowest start is 6.6 us after the end of the ramp, at ss_cold with the 0.1 us ramp (CI run at commit be0218b, limit 10 us). Both output branches then carry their conducting operating-point current within 6e-4%, so a bias stuck at leakage cannot pass.

### Crossed corners

Each block's shortest bench was also run once at the crossings of process, supply and temperature that the ranges allow, with `make crossed` outside CI. That run was made before the CTIA, the gates and the bias were drawn, so it holds their schematics with estimated wire loads and the extracted S&H core. Every row judged there was met. The closest figures were first_slot at 0.32 mV (sf, 3.0 V, 85 C) and the short whole-channel error at 5.4 mV (ss, 3.6 V, 85 C). ctia_amp draws up to 30.6 uA at the hot crossings, against a 28 uA budget that the project holds at tt only. The whole table is in the Crossed corners document.

## Curves

The curves are drawn by `make plots`, which runs the benches through `signoff sim` with no mismatch samples, one corner after another, and draws the data files that the benches write (scripts/plot_curves.tcl).

![Bus settling at each corner](settle.png)

Bus settling in the settle runs of `make plots` (extracted leaves). The upper panel shows the bus around the rising and the falling 2 V step from the moment SEL closes, and the lower panel the error against the final value on a log scale with the 1 mV band. The rising step is the slower one at every corner. It settles in 42.8 ns at tt, 58.1 ns at ss_cold and 31.4 ns at ff_hot, as in the CI run at commit be0218b.

![Held output over a mode cycle](mode_cycle.png)

Held output over a mode cycle in the mode_cycle run of `make plots` at tt (extracted leaves). The output steps down by the high-current offset when MODE rises, and back when MODE falls. The spikes are the neighbour's slot and the channel's own slot on the bus, with the neighbour at the CTIA's high limit.

![CTIA ramp residual against its best-fit line](ctia_inl.png)

CTIA ramp at about 130 nA against its best-fit line over the first 2 V, in the ctia_ramp runs of `make plots` (extracted leaves). The INL figure is the worst residual over 2 V, so 200 uV is 0.01%. It is set by the start of the ramp at tt and ss_cold and by a bow at ff_hot.

## Layout

Every leaf of the channel is drawn in Magic by its own script and passes the kit's DRC and LVS in its own sign-off configuration, which also checks its LEF abstract (build/lef/CELL.lef, written by Magic). The two op-amp cores take the full 70 um channel pitch.

| Cell | Size | Lines that cross the left and right edges |
|---|---|---|
| ctia_amp | 70 um x 93 um | VSS, VCLAMP_HI, INP (VRST), VCLAMP_LO, VDD, all on Metal4 |
| sh_amp | 70 um x 118.5 um | VSS and VDD on Metal4, INP (VCM) on Metal2 |
| tgate | 7.94 um x 9.16 um | none |
| bias_gm | 26.99 um x 23.72 um | none |

Each line that crosses an edge of a full-pitch core does so at one height, the same on both edges, so neighbouring channels join these lines by abutment in either orientation and join nothing else. Every other shape stays inside the edges by at least half the spacing rule of its layer. Each core is also judged as a row of four copies, the third mirrored, in DRC and LVS against four instances. The heights of the lines and the places of the other pins are in the README's layout table.

The wires and cuts of the S&H core that carry the high-mode currents (up to 350 uA in the OUT leg, the OUT track into M5 and stage 2's VSS) follow SG13G2 Process Specification, section 2.15 Maximum Current Densities, which gives 0.4 mA a via and 0.6 mA for a Metal2 to Metal5 wire up to 0.3 um wide, for 11 years at 105 C. Each joint on those paths has two cuts, and each wire is 0.4 um wide or more, or fed from both ends. The CTIA output stage carries 14 uA at tt.

The bottom plate of the CTIA's Miller capacitor faces the input pair, so it is placed on CZ, which hardly moves while the output ramps. INN then couples 1.7 fF to OUT in the extraction, which adds 0.09% to the 2 pF of Cint.

![Drawn CTIA op-amp core](ctia_amp_layout.png)

The drawn CTIA op-amp core, 70 um by 93 um, with the input pair in two rows, row 0 under Cc and row 1 under the VBP decoupling capacitor, and the PMOS units above it.

![Drawn S&H op-amp core](sh_amp_layout.png)

The drawn S&H op-amp core, 70 um by 118.5 um, with VDD along the top edge and VSS along the bottom edge, where BUS, SEL, SEL_B, MODE and MODE_B leave the cell.

## Real-number model

model/sh_model.sv is a real-number SystemVerilog model of the S&H op-amp driving the bus, for records too long for the transistors. It has the ports mode, sel, held (the held output in hold mode), bus_in (the bus before its gate closes) and bus_out. When SEL closes, the output node (c_out) shares its charge with the bus (c_bus). In high-current mode a step that the loop would slew then ramps at the slew of its direction until it passes the target by the overshoot of that direction, because the closure kick drives the Miller node to a rail. From there a two-pole closed loop settles it, with w0² = ugf·p2, w0/Q = p2 and p2 = ugf·tan(pm), and its slew still limited. In high-current mode the target is the held value plus offset_high_mv. The op-amp counts as high-current only mode_ns after MODE rises, and until then the model settles with the hold-mode slew and loop, which cannot settle a slot.

You give the model its parameters in a file of `name value` lines named by the plusarg `+sh_params=FILE`. A missing, repeated, unknown or unreadable parameter stops the simulation. model/sh_tt.params holds the parameters fitted at tt, and `make model-params` writes it again.

### Parameters and agreement

The model bench (command bench `model`) fits the parameters at each corner from one transient and one .ac of the S&H with its extracted core, gates and bias. The transient repeats the settling bench's bus steps, so its settle_ns is the transistors' figure at that corner. The bench then runs the model on the same steps in Icarus and compares the settling times. In the CI run at commit be0218b, with every leaf extracted, settle_error_pct was 0.13% at tt, 2.46% at ss_cold and 1.50% at ff_hot (the slower, rising step), and the falling step agreed within 4.2%. The table below is from the model bench runs of `make line` at commit dead03a, which held the schematic bias and gates.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising step, transistors (extracted core) | 42.82 ns | 58.07 ns | 31.40 ns |
| Rising step, model | 42.96 ns | 56.93 ns | 31.87 ns |
| Falling step, transistors (extracted core) | 25.55 ns | 30.64 ns | 20.80 ns |
| Falling step, model | 25.27 ns | 29.70 ns | 20.79 ns |
| settle_error_pct, slower step (limit 10%) | 0.33% | 1.96% | 1.49% |
| Worse direction of the two | 1.13% | 3.07% | 1.49% |
| slew_high_rise_v_per_us | 69.4 | 51.4 | 94.4 |
| slew_high_fall_v_per_us | 234 | 212 | 265 |
| ugf_high_mhz, pm_high_deg | 33.9, 82.6 | 29.2, 86.1 | 40.9, 79.8 |
| ugf_hold_mhz, pm_hold_deg | 2.71, 68.2 | 2.37, 69.6 | 3.34, 67.0 |
| offset_high_mv | -3.47 | -2.44 | -4.87 |
| c_out_pf, c_bus_pf | 0.79, 3.00 | 0.86, 3.26 | 0.74, 2.74 |
| mode_ns | 23 | 30 | 131 |

The Line read-out on the model document lists every parameter and the limits of the model. The model draws the falling ramp straight, where the transistors fall fastest just after closure, and it takes each direction's overshoot from the 2 V step for smaller steps too, so it settles small steps late. It does not show the first-slot shift while VBP_SH recovers, which the mode_cycle bench holds under 0.5 mV on the transistors.

### Line read-out

`make line` fits the model at tt, ss_cold and ff_hot and reads out a whole line of 384 slots on it, with the line timing above and held levels across 0.5 V to 2.5 V that include full-scale steps between neighbouring slots. The bus is read at the end of each slot and compared with the held value. In the run at commit dead03a every slot was within 1 mV of its settled value at every corner, so the read-out error is the high-current offset alone: -3.47 mV at tt, -2.44 mV at ss_cold and -4.87 mV at ff_hot (model).

![Read-out error over a line on the model](line_readout.png)

Read-out error of every slot of a line against its held value, on the model with the parameters of each corner (`make line` at commit dead03a).

## Sequencer

mode_seq is synthesisable SystemVerilog clocked by the pixel clock. Its window count stops after the last group, so a missing line_start never opens a window again.

| Check | Result | Run |
|---|---|---|
| seq_tb, self-checking bench around mode_seq and the model | 49396 checks, 0 failures | CI run at commit be0218b, RTL and model with the parameters then in model/sh_tt.params, and the same again (signoff sim, seq_tb) after `make model-params` refitted them with every leaf extracted |
| seq_reset, unknown hc after power-up and after a reset at the rising edge and between the edges of every cycle | 0 unknowns in 3.14 million checks, 868 resets | same |
| seq_flow, routing violations | 0 (0 DRC, 0 antenna nets) | same |
| seq_flow, worst slack at the slow corner (1.08 V, 125 C) | 0.531 ns (hold; setup 126.3 ns) | same |
| seq_flow, worst slack at the fast corner (1.32 V, -40 C) | 0.221 ns (hold; setup 127.3 ns) | same |

seq_tb runs the eight groups' sequencers on one line clock and checks every group's MODE window cycle by cycle. Every slot of groups 0 and 7 is read through the model, and the bench checks that hc is high and has been high for mode_ns at each SEL closure and opening, and that the bus ends the slot within 1 mV of its held value plus the high-current offset. The runs include lines back to back, lines without line_start, a line_start and a reset inside the windows of groups 0 and 7, and one line after the resets.

seq_flow takes mode_seq through the kit's stock OpenROAD flow on the 1.2 V standard cells with a 160 ns clock, the slow and fast corners and a 5% derate on cells and nets. Each corner is timed with its own Liberty alone. The block has 155 standard cells (1965 um² after synthesis) in an 80 um by 80 um core, because the stock power grid does not fit a smaller one.

![Routed sequencer](seq_flow.png)

The routed sequencer from seq_flow (`make seq-plot`).
