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

Every table of figures below names its run and the view it was simulated on. The CTIA op-amp (ctia_amp), the S&H op-amp with its bus gate (sh_amp), the transmission gate (tgate) and the bias (bias_gm) are drawn in Magic, and every bench simulates their extracted netlists (capacitance only, parallel fingers merged). The group's mode driver (mode_drv) is a schematic with estimated wire loads, and so are the wires between the blocks. The figures of the real-number S&H model say so, and come from the model run on parameters that its bench fitted to the extracted S&H core at the same corner.

## Pins

### Channel

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| DET | analog input | detector node. The reference bolometer Rref connects it to the upper detector bias and the active bolometer Rdet to the lower one. Every figure of this datasheet holds for Rref and Rdet of 1 MOhm each (rppd, 0.5 um by 1946 um, the bolometer value of Jung, Bae and Sung, "Design of Current-Type Readout Integrated Circuit for 160×120 Pixel Array Applications", Table 1). The noise bench sets 1 V across each resistor (DET at VRST, 1.5 V, and the detector biases at 2.5 V and 0.5 V), and the whole-channel benches 0.96 V to 1.08 V across Rref and 1 V across Rdet. The pair sits on the CTIA's inverting input through INT alone, so the op-amp's input noise and offset drive a current through it, about 2 Vn/R for a noise voltage Vn and a pair of R each, which Cint integrates. A pair of lower resistance therefore raises the output noise and passes less of the detector current to Cint. The noise row was judged with this pair only. |
| VRST | reference | CTIA virtual ground and reset level, 1.5 V |
| VCM | reference | S&H common mode, 1.5 V |
| VCLAMP_LO | reference | CTIA low output limit, 0.35 V. Also the gate bias of the cascodes on the CTIA input pair's drains |
| VCLAMP_HI | reference | CTIA high output limit, 2.65 V. Also the n-well of the CTIA input pair and the Metal4 shield over it |
| RST, RST_B | switch clock | CTIA reset switch across Cint |
| INT, INT_B | switch clock | integration switch from DET |
| SMP, SMP_B | switch clock | sampling switch from the CTIA output to Ch |
| AZ, AZ_B | switch clock | auto-zero switch from the op-amp output to its inverting input |
| FLP, FLP_B | switch clock | flip-around switch from Ch to the op-amp output |
| SEL, SEL_B | switch clock | bus switch, closed in the channel's slot |
| MODE, MODE_B | digital input | high-current mode while MODE is high, from the group's mode_drv |
| BUS | analog output | shared output bus, 3 pF as the driving channel sees it |

A switch is closed while its clock is high and its complement low. Drive every clock pair from VDD, non-overlapping. The benches drive each clock through 200 Ohm with 1 ns edges at the corner's supply, and feed VRST, VCM, VCLAMP_LO and VCLAMP_HI through 1 kOhm.

Drive VRST, VCLAMP_LO and VCLAMP_HI from references that are tied to the array's ground at its edge and carry no supply current. The CTIA holds its charge on INN, which couples to VCLAMP_HI through the input pair's n-well and shield (about 126 fF in the extracted core), so a move of VCLAMP_HI while the CTIA holds reaches its output as about 6% of that move. The same references keep the held output off the channel's own rails, which can move by tens of millivolts in the array (row ctia_supply_hold).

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

### Cells inside the channel

| Cell | Ports |
|---|---|
| ctia | VDD VSS DET VRST VCLAMP_LO VCLAMP_HI VBP RST RST_B INT INT_B OUT |
| sample_hold | VDD VSS VIN VCM VBP SMP SMP_B AZ AZ_B FLP FLP_B SEL SEL_B MODE MODE_B OUT BUS |
| ctia_amp | VDD VSS INP INN OUT VBP VCLAMP_LO VCLAMP_HI |
| sh_amp | VDD VSS INP INN OUT BUS SEL SEL_B MODE MODE_B VBP |
| tgate | A B CK CK_B VDD VSS |
| bias_gm | VDD VSS VBP_CTIA VBP_SH |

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

## Blocks

| Cell | Kind | Content |
|---|---|---|
| ctia_amp | xschem, drawn | two-stage Miller op-amp, PMOS input pair of 1000 um² each with PMOS cascodes on VCLAMP_LO at its drains, cap_cmim Cc with rppd nulling resistor, output limiters to VCLAMP_LO and VCLAMP_HI. Drawn by layout/ctia_amp.tcl |
| tgate | xschem, drawn | sg13_hv transmission gate, NMOS 1u/0.45u and PMOS 2u/0.4u, half-size dummies on both sides driven by the opposite phase. Drawn by layout/tgate.tcl |
| sh_amp | xschem, drawn | two-mode Miller op-amp, PMOS pair at VCM, drain-side MODE switches in the tail and output-stage legs, bus transmission gate (NMOS 10u/0.45u, PMOS 20u/0.4u) without dummies. Drawn by layout/sh_amp.tcl |
| bias_gm | xschem, drawn | constant-gm beta multiplier with start-up, one output branch for each op-amp at 1 uA. Its rppd resistor is 14 straight segments of 0.5u/19.08u in series, because Magic's generator draws no bends. Drawn by layout/bias_gm.tcl |
| mode_drv | xschem | level shifter from the 1.2 V logic and the MODE and MODE_B drivers of a group of 48 channels |
| ctia | SPICE | ctia_amp, Cint of 2 pF, reset and integration gates |
| sample_hold | SPICE | sh_amp, Ch of 2 pF, SMP, AZ and FLP gates |
| channel | SPICE | ctia, sample_hold and bias_gm |
| bus_load | SPICE | the open bus gates of the other channels of a group, for the benches |
| mode_seq | SystemVerilog | raises HC 4 cycles before the group's first slot and drops it at the end of its last slot |
| sh_model | SystemVerilog model | real-number model of the S&H on the bus: charge sharing at SEL closure, slew and overshoot of each step direction, two poles and the high-current offset, read from a parameter file |

The xschem symbols of the kit leave as, ad, ps and pd unset, so the kit's sg13_hv subcircuits compute the junction areas from w and ng. The drawn leaves carry no estimated wire loads, because every bench simulates them as Magic extracts them (capacitance only), with their equal parallel fingers merged by scripts/merge_fingers.tcl. The 408 single fingers of sh_amp alone slow a transient about 20 times. mode_drv is not drawn yet and keeps its cparasitic wire loads, and the SPICE levels keep their estimates of the wires between blocks.

## Electrical characteristics

Every row is judged at three corners, and over fixed-seed mismatch samples where a row asks for them:

| Corner | Process | Supply | Temperature | Passives | Logic supply |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss_cold | ss | 3.0 V | -40 C | worst case | 1.08 V |
| ff_hot | ff | 3.6 V | 85 C | best case | 1.32 V |

Every table of run figures in this datasheet and the results table of the README are written by `make datasheet DATASHEET_RUN="..."` from one whole sign-off run. It reads the values and run folders that `signoff run` leaves in build/signoff/ for the channel and for each leaf configuration. Each corner column gives the nominal figure at that corner, and the worst point of a sweep where a row sweeps (the supply ramp of bias_startup and startup_match). The View column is the sign-off tool's own word for the run. It is "configured" where every cell of a bench is simulated from the extracted netlist that the configuration names, and "schematic" while any cell of a bench is a schematic. That is the case only in the whole-channel and mode driver benches, which hold mode_drv, and every drawn leaf in them is still extracted. The limits are the specification's, and the project's own rows (startup_match, the mode driver rows, first_slot, ctia_current, ctia_supply_hold and noise_target) hold budgets of the design plan.

<!-- electrical table: generated by scripts/datasheet_table.tcl, begin -->
Figures from the CI run at commit d6a94be (.ci/run on a clean clone with an empty HOME, 552 s on 8 cores).

| Row | Characteristic | Limit | tt | ss_cold | ff_hot | Worst sample | Worst | View |
|---|---|---|---|---|---|---|---|---|
| settling | Settling to 1 mV after a 2 V bus step into 3 pF, from bus-switch closure, high-current mode settled (extracted S&H core) | at most 120 ns | 42.81 | 58.08 | 31.39 | - | 58.08 at ss_cold | configured |
| settling_stretch | Stretch: the same settling within 80 ns | at most 80 ns (stretch) | 42.81 | 58.08 | 31.39 | - | 58.08 at ss_cold | configured |
| hold_current | S&H op-amp supply current in hold mode | at most 12 uA, tt only | 9.977 | not held | not held | - | 9.977 at tt | configured |
| high_current | S&H op-amp supply current in high-current mode | at most 400 uA, tt only | 351 | not held | not held | - | 351 at tt | configured |
| pm_high | S&H loop phase margin in high-current mode into the bus | at least 55 deg | 82.4 | 85.98 | 79.56 | - | 79.56 at ff_hot | configured |
| pm_hold | S&H loop phase margin in hold mode into its local node, worst of the sampling and holding loops | at least 55 deg | 72.85 | 73.38 | 72.42 | - | 72.42 at ff_hot | configured |
| ctia_pm | CTIA loop phase margin, worst of the reset and integrating loops | at least 55 deg | 68.67 | 71.63 | 64.28 | - | 64.28 at ff_hot | configured |
| mode_shift | Shift of the settled held output after a hold-to-high-to-hold mode cycle with a bus slot, kickback and offset change included (extracted S&H core) | at most 2 mV | 0.0405 | 0.0349 | 0.0338 | - | 0.0405 at tt | configured |
| mode_shift_mismatch | The same mode-cycle shift over 8 fixed-seed mismatch samples at the typical corner | at most 2 mV, 8 samples | - | - | - | 0.061, sample 6 of 8 | 0.061 at tt sample 6 | configured |
| ctia_inl | CTIA integral nonlinearity over a 2 V output ramp at constant input current, against a best-fit line | at most 0.1 % | 0.004358 | 0.008116 | 0.004657 | - | 0.008116 at ss_cold | configured |
| noise | Channel output noise, detector and reference resistor noise excluded, estimated from .noise | at most 300 uV, tt only | 253.8 | not held | not held | - | 253.8 at tt | configured |
| bias_startup | Beta-multiplier bias settled within 2% of its final current after the supply ramp ends, for fast and slow ramps | at most 10 us | 5.733 (ramp_us=0.1) | 6.628 (ramp_us=0.1) | 4.999 (ramp_us=0.1) | - | 6.628 at ss_cold ramp_us=0.1 | configured |
| main_typical | Whole channel, several lines and pixel values: worst bus error in a slot against the charge-to-voltage value of the measured input charge | at most 20 mV, tt only | 4.973 | not held | not held | - | 4.973 at tt | schematic |
| main_corners | Whole channel, short run: worst bus error in a slot against the charge-to-voltage value of the measured input charge | at most 20 mV | 5.251 | 3.618 | 7.895 | - | 7.895 at ff_hot | schematic |
| main_mismatch | The short whole-channel run over 6 fixed-seed mismatch samples at the typical corner | at most 20 mV, 6 samples | - | - | - | 6.85, sample 3 of 6 | 6.85 at tt sample 3 | schematic |
| model_settling | Settling time of the real-number S&H model against the transistors at the same corner | at most 10 % | 0.056 | 2.189 | 1.725 | - | 2.189 at ss_cold | configured |
| seq_failures | Self-checking bench of the sequencer around the S&H model: failed checks | at most 0, tt only | 0 | not held | not held | - | 0 at tt | configured |
| seq_checks | Self-checking bench of the sequencer: checks made | at least 100, tt only | 49396 | not held | not held | - | 49396 at tt | configured |
| seq_reset | Unknown outputs after reset in Icarus | at most 0, tt only | 0 | not held | not held | - | 0 at tt | configured |
| flow_violations | Sequencer through the kit's stock OpenROAD flow: routing violations | at most 0, tt only | 0 | not held | not held | - | 0 at tt | configured |
| flow_slack_slow | Worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns, tt only | 0.5307 | not held | not held | - | 0.5307 at tt | configured |
| flow_slack_fast | Worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns, tt only | 0.2212 | not held | not held | - | 0.2212 at tt | configured |
| startup_match | Bias current after the supply ramp against the conducting operating point, worst output branch (a bias stuck at leakage fails) | at most 3 % | 0.0000223 (ramp_us=0.1) | 0.0006131 (ramp_us=100) | 0.0001828 (ramp_us=0.1) | - | 0.0006131 at ss_cold ramp_us=100 | configured |
| mode_rise | MODE rise into a group load of 5.1 pF | at most 10 ns | 2.411 | 3.21 | 1.843 | - | 3.21 at ss_cold | schematic |
| mode_fall | MODE fall into a group load of 5.1 pF | at most 10 ns | 1.968 | 2.253 | 1.719 | - | 2.253 at ss_cold | schematic |
| mode_b_rise | MODE_B rise into a group load of 5.1 pF | at most 10 ns | 2.416 | 3.207 | 1.844 | - | 3.207 at ss_cold | schematic |
| mode_b_fall | MODE_B fall into a group load of 5.1 pF | at most 10 ns | 1.969 | 2.255 | 1.719 | - | 2.255 at ss_cold | schematic |
| mode_window | MODE edges from the sequencer in co-simulation at cycle 4 and at the end of cycle 55 of group 0 | at most 0 | 0 | 0 | 0 | - | 0 at tt | schematic |
| first_slot | Read-out of a group's first slot against its later slots, with VBP_SH still recovering from the MODE rise | at most 0.5 mV | 0.2544 | 0.1225 | 0.3893 | - | 0.3893 at ff_hot | configured |
| ctia_current | CTIA op-amp supply current with its output limiters, from the ramp transient while neither limiter conducts | at most 28 uA, tt only | 26.59 | not held | not held | - | 26.59 at tt | configured |
| ctia_supply_hold | Change of the held CTIA output 2.8 us after a 50 mV fall of VDD or rise of VSS, the worse of the two, with INT open and the channel's own bias on the stepped rails | at most 0.5 mV | 0.424 | 0.41 | 0.4654 | - | 0.4654 at ff_hot | configured |
| noise_target | Channel output noise against the design target, 10% inside the specification's limit, estimated from .noise | at most 270 uV, tt only | 253.8 | not held | not held | - | 253.8 at tt | configured |
<!-- electrical table: end -->

### Leaf cells

Each drawn leaf is also judged alone in its own configuration (signoff/ctia_amp.toml, signoff/sh_amp.toml, signoff/tgate.toml and signoff/bias_gm.toml) on its extracted netlist.

<!-- leaf table: generated by scripts/datasheet_table.tcl, begin -->
Figures from the CI run at commit d6a94be (.ci/run on a clean clone with an empty HOME, 552 s on 8 cores).

| Row | Characteristic | Limit | tt | ss_cold | ff_hot | Worst sample | Worst | View |
|---|---|---|---|---|---|---|---|---|
| bias_gm_startup | Time for both output branches to settle within 2% after a supply ramp of 0.1 us or 100 us from a discharged circuit (extracted bias) | at most 10 us | 5.735 (ramp_us=0.1) | 6.63 (ramp_us=0.1) | 5.001 (ramp_us=0.1) | - | 6.63 at ss_cold ramp_us=0.1 | layout |
| bias_gm_match | Bias current after the ramp against the conducting operating point, worst output branch (extracted bias) | at most 3 % | 0.0000229 (ramp_us=0.1) | 0.0006123 (ramp_us=0.1) | 0.0001823 (ramp_us=0.1) | - | 0.0006123 at ss_cold ramp_us=0.1 | layout |
| ctia_a0 | Open-loop gain at DC, worst of outputs from 0.5 V to 2.5 V with VRST at 0.5 V and 1.5 V, legs biased from a 1 uA diode (extracted core) | at least 80 dB | 111.1 | 117.3 | 87.03 | - | 87.03 at ff_hot | layout |
| bus_gate_open | Capacitance that the open bus gate adds to BUS, worst of BUS at 0.5 V, 1.5 V and 2.5 V (extracted S&H core) | at most 40 fF | 11.11 | 11.44 | 10.89 | - | 11.44 at ss_cold | layout |
| tgate_injection | Charge that the gate injects into a virtual ground as it opens with real clock edges, far side at 1.5 V through 1 kOhm (extracted gate) | from -2 to 2 fC | 0.1906 | 0.2095 | 0.1626 | - | 0.2095 at ss_cold | layout |
<!-- leaf table: end -->

### Supply current in each mode

The S&H op-amp draws hold_current in hold mode and high_current in high-current mode (sh_current, table above). The specification states both currents at tt only. The constant-gm bias moves every branch current with the corner by design.

MODE is high for 52 of the 434 cycles of a line, the 4-cycle lead and the group's 48 slots. The table below weights the two currents by those cycles. Counting the group's share of the slots alone overstates the average slightly, because the line also holds 50 cycles outside the slots, all in hold mode, which outweigh the 4-cycle lead. The average is static. It leaves out the current surge at each MODE edge, which no transient over a whole line has measured yet. The CTIA op-amp's own current is the ctia_current row.

<!-- line average: generated by scripts/datasheet_table.tcl, begin -->
Figures of sh_current at tt in the CI run at commit d6a94be (.ci/run on a clean clone with an empty HOME, 552 s on 8 cores), averaged over a line.

| Figure | tt |
|---|---|
| S&H op-amp current in hold mode (hold_current) | 9.977 uA |
| S&H op-amp current in high-current mode (high_current) | 351 uA |
| Average over a line, MODE high for 52 of 434 cycles | 50.83 uA |
| The average against an op-amp that stays in high-current mode | 14.48 % |
<!-- line average: end -->

### Read-out offset in high-current mode

In high-current mode the read-out sits below the held value by an offset that does not depend on the input (Toprak, equation 2.7), and the op-amp returns to the held value when it goes back to hold mode. The table gives the offset with the bias settled and in the first slot of a group, which is read while VBP_SH still recovers from the MODE edge. The shift of the held output after a whole mode cycle is the mode_shift and mode_shift_mismatch rows, and the first slot against the later slots is the first_slot row. The slot-383 channel of channel_short loses nearly all of this offset from its held value to its read-out, which the main_corners row includes.

<!-- offset table: generated by scripts/datasheet_table.tcl, begin -->
Figures printed by the mode_cycle bench in the CI run at commit d6a94be (.ci/run on a clean clone with an empty HOME, 552 s on 8 cores).

| Figure | tt | ss_cold | ff_hot | 8 samples at tt |
|---|---|---|---|---|
| Read-out against the held value, bias settled (offset_high_mv) | -3.46 | -2.435 | -4.848 | -4.741 to -0.1462 |
| The same in the first slot, LEAD cycles after MODE rises (offset_first_mv) | -3.715 | -2.558 | -5.237 | -5.061 to -0.2377 |
<!-- offset table: end -->

### Noise

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise in each phase, weighted by the phase and combined by scripts/noise_combine.tcl. The own noise of the detector pair, 1 MOhm each, is excluded. Its impedance stays at DET, where the CTIA op-amp's noise drives a current through it (DET in the Pins table). The limit is 300 uV at tt, and the design target 270 uV.

<!-- noise table: generated by scripts/datasheet_table.tcl, begin -->
Figures printed by the noise bench in the CI run at commit d6a94be (.ci/run on a clean clone with an empty HOME, 552 s on 8 cores), estimated from .noise.

| Figure | tt |
|---|---|
| CTIA over the integration window (uV rms) | 134.9 |
| of which 1/f (uV rms) | 101.8 |
| of which white (uV rms) | 88.5 |
| CTIA reset (uV rms) | 56.78 |
| CTIA wideband noise at sampling (uV rms) | 84.01 |
| S&H sampling (uV rms) | 125 |
| S&H op-amp on the bus (uV rms) | 142.5 |
| Total (uV rms) | 253.8 |
<!-- noise table: end -->

### Start-up

The bias starts from a discharged circuit with supply ramps of 0.1 us and 100 us at every corner (startup, extracted bias). The bias_startup row gives the time from the end of the ramp until the bias settles within 2%. The startup_match row compares both output branches with their conducting operating-point current afterwards, so a bias stuck at leakage cannot pass.

### Crossed corners

Each block's shortest bench was also run once at the crossings of process, supply and temperature that the ranges allow, with `make crossed` outside CI. That run was made before the CTIA, the gates and the bias were drawn, so it holds their schematics with estimated wire loads and the extracted S&H core. Every row judged there was met. Its figures, the closest ones included, are in the Crossed corners document (doc/crossed_corners.md), which `make crossed` writes.

## Curves

The curves are drawn by `make plots`, which runs the benches through `signoff sim` with no mismatch samples, one corner after another, and draws the data files that the benches write (scripts/plot_curves.tcl).

![Bus settling at each corner](settle.png)

Bus settling in the settle runs of `make plots` (extracted leaves). The upper panel shows the bus around the rising and the falling 2 V step from the moment SEL closes, and the lower panel the error against the final value on a log scale with the 1 mV band. The rising step is the slower one at every corner. The settling times that sign-off judges are the settling row of the electrical table.

![Held output over a mode cycle](mode_cycle.png)

Held output over a mode cycle in the mode_cycle run of `make plots` at tt (extracted leaves). The output steps down by the high-current offset when MODE rises, and back when MODE falls. The spikes are the neighbour's slot and the channel's own slot on the bus, with the neighbour at the CTIA's high limit.

![CTIA ramp residual against its best-fit line](ctia_inl.png)

CTIA ramp at about 130 nA against its best-fit line over the first 2 V, in the ctia_ramp runs of `make plots` (extracted leaves). The INL figure (ctia_inl row) is the worst residual over 2 V, so 200 uV is 0.01%.

## Layout

Every leaf of the channel is drawn in Magic by its own Tcl script in layout/, which places the kit's device generators and draws every wire itself. The scripts share the drawing procedures of layout/draw.tcl, which also hold the strip, gate, contact and ring positions of the kit's MOS and rppd generators, so every leaf takes them from one place. Magic leaves EXTBlock off rppd, so layout/extblock.py adds it with KLayout after each script has run. Each leaf passes the kit's DRC and LVS in its own sign-off configuration, which also checks its LEF abstract (build/lef/CELL.lef, written by Magic). The two op-amp cores take the full 70 um channel pitch.

The halves of the CTIA and S&H input pairs and of both current mirrors lie under MIM alike. `make test` measures this from the GDS with scripts/mim_cover.py (the layer AND of MIM with gate poly over active, for each half) and fails on a difference of more than 1% of a half's gate area.

| Cell | Size | Lines that cross the left and right edges | Other pins |
|---|---|---|---|
| sh_amp | 70 um x 118.5 um | VSS (Metal4, y from 2.5 to 6.5 um), INP (Metal2, y from 14.27 to 14.47 um), VDD (Metal4, y from 115 to 118 um) | BUS, SEL, SEL_B, MODE and MODE_B at the bottom edge on Metal3, VBP at the top edge on Metal3, INN on Metal2 and OUT on Metal3 inside |
| ctia_amp | 70 um x 93 um | VSS (Metal4, y from 0.4 to 2.4 um), VCLAMP_HI (Metal4, y 15.5 um), INP (Metal4, y 40 um), VCLAMP_LO (Metal4, y 45 um), VDD (Metal4, y from 90.5 to 92.5 um) | INN and OUT on Metal3 and VBP on Metal4, inside |
| tgate | 7.94 um x 9.16 um | none | A, B and CK_B on Metal3, CK on Metal2, VDD and VSS on Metal1 |
| bias_gm | 26.99 um x 23.72 um | none | VBP_CTIA and VBP_SH on Metal3, VDD and VSS on Metal1 |

Only lines that every channel shares cross the left and right edges of a full-pitch cell, each at one height on its own metal, so a neighbour in either orientation joins these lines by abutment and nothing else. Every other shape keeps at least half the spacing rule of its layer inside those edges, and tgate and bias_gm keep every shape 0.5 um inside their outlines. The LEF abstract of each cell has its full outline as its size. Each full-pitch core is also judged as a row of four copies, the third mirrored, in DRC and LVS against four instances (layout/row.py, spice/sh_amp_row.spice and spice/ctia_amp_row.spice), so a shape that reaches the wrong edge fails.

The S&H core places the input pair in common centroid with end dummies in one n-well tied to TAIL, the mirror as ABBA in the middle of the stage-2 driver's row with a dummy beside each M3 drain, and the tail and output legs as one array of 2u/2u units on one VBP gate line with the hold units in the middle. The MODE switches sit beside the array at the drain side, Cc and CK lie over the output stage, and the bus gate sits at the bottom edge. The CTIA core places its input pair as two rows of 20 fingers of 25u/2u (ABBAABBAAB over BAABBAABBA) with a dummy at each end of both rows, in an n-well of its own on VCLAMP_HI, and its mirror as a common-centroid quad of 3u/21u fingers. The cascodes MC1 and MC2 (four 10u/0.5u fingers each, with a dummy at the outer end of each) sit side by side to the right of row 1, in rings of their own whose wells merge with the pair's well. Their gates are on VCLAMP_LO, so the pair's drains (PX and PD) stay at VCLAMP_LO plus one source-gate voltage and no longer follow the mirror's diode node D3, which sits one NMOS gate-source voltage above VSS and follows it. This keeps a step of VSS from reaching INN through the gate-drain overlap of M2. Cc lies over row 0 of the pair and the driver, and the VBP decoupling capacitor (51.6 um by 25.75 um) over row 1. A Metal4 plane on VCLAMP_HI lies between the pair's gates and the bottom plates of both capacitors, with gaps for the lines that cross the cell, because those plates follow the rails (CZ follows VSS through X, and VBP follows VDD). bias_gm places M2's four units about M1 with M5 and M7 beside it, and M3 and M4 side by side in its PMOS column.

The wires and cuts of the S&H core that carry the high-mode currents (up to 350 uA in the OUT leg, the OUT track into M5 and stage 2's VSS) follow SG13G2 Process Specification, section 2.15 Maximum Current Densities, which gives 0.4 mA a via and 0.6 mA for a Metal2 to Metal5 wire up to 0.3 um wide, for 11 years at 105 C. Each joint on those paths has two cuts, and each wire is 0.4 um wide or more, or fed from both ends. The CTIA output stage runs far below one cut's current.

The bottom plate of the CTIA's Miller capacitor faces the input pair, so it is placed on CZ, which hardly moves while the output ramps. This keeps the coupling from INN to OUT, which adds to Cint, to a few fF in the extraction.

The pictures below are drawn by `make plots` from the GDS of `make all` with KLayout (scripts/plot_layout.py). Pin labels stand outside the cell outline with a leader line to the pin, and each picture carries a scale bar.

![Drawn CTIA op-amp core](ctia_amp_layout.png)

The drawn CTIA op-amp core, with the input pair in two rows, row 0 under Cc and row 1 under the VBP decoupling capacitor, the cascodes to the right of row 1, the Metal4 shield over both rows, and the PMOS units above it.

![Drawn S&H op-amp core](sh_amp_layout.png)

The drawn S&H op-amp core, with VDD along the top edge and VSS along the bottom edge, where BUS, SEL, SEL_B, MODE and MODE_B leave the cell.

![Drawn transmission gate](tgate_layout.png)

The drawn transmission gate with its half-size dummies.

![Drawn bias](bias_gm_layout.png)

The drawn constant-gm bias, with the 14 segments of its rppd resistor.

## Real-number model

model/sh_model.sv is a real-number SystemVerilog model of the S&H op-amp driving the bus, for records too long for the transistors. It has the ports mode, sel, held (the held output in hold mode), bus_in (the bus before its gate closes) and bus_out. When SEL closes, the output node (c_out) shares its charge with the bus (c_bus). In high-current mode a step that the loop would slew then ramps at the slew of its direction until it passes the target by the overshoot of that direction, because the closure kick drives the Miller node to a rail. From there a two-pole closed loop settles it, with w0² = ugf·p2, w0/Q = p2 and p2 = ugf·tan(pm), and its slew still limited. In high-current mode the target is the held value plus offset_high_mv. The op-amp counts as high-current only mode_ns after MODE rises, and until then the model settles with the hold-mode slew and loop, which cannot settle a slot.

You give the model its parameters in a file of `name value` lines named by the plusarg `+sh_params=FILE`. A missing, repeated, unknown or unreadable parameter stops the simulation. model/sh_tt.params holds the parameters fitted at tt, and `make model-params` writes it again.

### Parameters and agreement

The model bench (command bench `model`) fits the parameters at each corner from one transient and one .ac of the S&H with its extracted core, gates and bias. The transient repeats the settling bench's bus steps, so its settle_ns is the transistors' figure at that corner. The bench then runs the model on the same steps in Icarus and compares the settling times. The slower step's error is the model_settling row, and the table gives both steps and the fitted parameters from the same run.

<!-- model table: generated by scripts/datasheet_table.tcl, begin -->
Figures printed by the model bench in the CI run at commit d6a94be (.ci/run on a clean clone with an empty HOME, 552 s on 8 cores).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising step, transistors (ns) | 42.81 | 58.08 | 31.39 |
| Rising step, model (ns) | 42.79 | 56.81 | 31.93 |
| Falling step, transistors (ns) | 25.5 | 30.6 | 20.75 |
| Falling step, model (ns) | 25.2 | 29.08 | 20.62 |
| settle_error_pct, slower step (%) | 0.056 | 2.189 | 1.725 |
| Worse direction of the two (%) | 1.215 | 4.963 | 1.725 |
| slew_high_rise_v_per_us | 69.67 | 51.55 | 94.18 |
| slew_high_fall_v_per_us | 235.8 | 218.3 | 261.7 |
| ugf_high_mhz, pm_high_deg | 33.83, 82.4 | 29.14, 85.98 | 40.8, 79.56 |
| ugf_hold_mhz, pm_hold_deg | 2.709, 68.15 | 2.368, 69.56 | 3.328, 66.87 |
| offset_high_mv | -3.473 | -2.442 | -4.862 |
| c_out_pf, c_bus_pf | 0.7963, 3 | 0.8621, 3.259 | 0.7458, 2.741 |
| mode_ns | 23.13 | 29.82 | 132.2 |
<!-- model table: end -->

The Line read-out on the model document lists every parameter and the limits of the model. The model draws the falling ramp straight, where the transistors fall fastest just after closure, and it takes each direction's overshoot from the 2 V step for smaller steps too, so it settles small steps late. It does not show the first-slot shift while VBP_SH recovers, which the mode_cycle bench holds under 0.5 mV on the transistors.

### Line read-out

`make line` fits the model at tt, ss_cold and ff_hot and reads out a whole line of 384 slots on it, with the line timing above and held levels across 0.5 V to 2.5 V that include full-scale steps between neighbouring slots. The bus is read at the end of each slot and compared with the held value. The figures of the last run are in the Line read-out on the model document (doc/line_readout.md), which `make line` writes together with this picture.

![Read-out error over a line on the model](line_readout.png)

Read-out error of every slot of a line against its held value, on the model with the parameters of each corner, from the same run of `make line` as the Line read-out on the model document.

## Sequencer

mode_seq is synthesisable SystemVerilog clocked by the pixel clock. Its window count stops after the last group, so a missing line_start never opens a window again. Its three checks are rows of the electrical table:

| Check | Rows |
|---|---|
| seq_tb, self-checking bench around mode_seq and the model | seq_failures, seq_checks |
| seq_reset, unknown hc after power-up and after a reset at the rising edge and between the edges of every cycle | seq_reset |
| seq_flow, routing violations and the worst slack at the slow corner (1.08 V, 125 C) and the fast corner (1.32 V, -40 C) | flow_violations, flow_slack_slow, flow_slack_fast |

seq_tb runs the eight groups' sequencers on one line clock and checks every group's MODE window cycle by cycle. Every slot of groups 0 and 7 is read through the model, and the bench checks that hc is high and has been high for mode_ns at each SEL closure and opening, and that the bus ends the slot within 1 mV of its held value plus the high-current offset. The runs include lines back to back, lines without line_start, a line_start and a reset inside the windows of groups 0 and 7, and one line after the resets. It reads the model's parameters from model/sh_tt.params, which `make model-params` refits.

seq_flow takes mode_seq through the kit's stock OpenROAD flow on the 1.2 V standard cells with a 160 ns clock, the slow and fast corners and a 5% derate on cells and nets. Each corner is timed with its own Liberty alone. The core is 80 um by 80 um (flow/config.mk), because the stock power grid does not fit a smaller one.

![Routed sequencer](seq_flow.png)

The routed sequencer from seq_flow (`make seq-plot`).

## Verification

Each locked row has a bench of the same name in signoff/channel.toml, which is of kind models and includes signoff/channel.limits.toml, a byte-equal copy of the locked limits. The benches are plain ngspice decks in benches/, except noise and model, which are Tcl command benches that write their own decks around the configured netlists, and the three sequencer benches, which are command benches with no corner. Each bench instantiates bias_gm with its real mirror loads. Every bus in a bench is the whole 3 pF that the driving channel sees: the open gates of the group's other 47 channels as real devices (bus_load, less the channels that the bench simulates), and a cap_cmim of 2.41 pF for the rest at 1.5 V.

Each drawn leaf has a configuration of kind analog, with the locked corners repeated, that judges it alone: DRC in the kit's deck, LVS, extraction, its LEF abstract and one row on the cell. signoff/channel.toml gives every drawn leaf its layout and its merged extraction, so every bench simulates the extracted leaves.

| Bench | What it runs |
|---|---|
| settle | two sample_hold cells on the 3 pF bus, one holding 0.5 V and one 2.5 V, both step directions |
| sh_current | sample_hold in each mode, supply current from a transient |
| sh_loop | the S&H loops broken for .ac, high-current into the bus, hold mode sampling and holding |
| mode_cycle | a held output through hold, high-current, own slot and hold, with a neighbour at the clamp level. It prints the shift, offset_high_mv (settled bias), offset_first_mv (LEAD cycles after MODE rises) and first_slot_mv |
| ctia_loop | the reset and integrating loops broken with Tian probes |
| ctia_ramp | a 2 V ramp at 100 nA to 130 nA from the detector pair, fitted by scripts/inl.tcl, with the op-amp's supply current |
| noise | .noise in each phase, combined by scripts/noise_combine.tcl |
| startup | bias_gm from a discharged circuit with supply ramps of 0.1 us and 100 us |
| mode_drv | mode_drv into 5.1 pF, driven by the bench and by mode_seq in co-simulation |
| channel | mode_seq in co-simulation, mode_drv, channels in slot 47 (group 0) and slot 268 (group 5), three lines with six pixel values |
| channel_short | three sequencers in one Icarus image, a neighbour past the clamp in slot 47, judged channels in slot 48 (first of group 1) and slot 383 (longest hold, group 7 MODE falling 0.48 us before the auto-zero), with the droop printed |
| bus_gate | sh_amp alone with SEL open, the capacitance at BUS from a 1 MHz .ac at 0.5, 1.5 and 2.5 V (signoff/sh_amp.toml) |
| ctia_gain | ctia_amp alone, fed from a kit PMOS diode at 1 uA, its open-loop gain at outputs from 0.5 V to 2.5 V (signoff/ctia_amp.toml) |
| tgate_charge | tgate alone, opened by real clock edges with its far side at 1.5 V through 1 kOhm, the charge left on a 2 pF virtual-ground node that the bench calibrates with a known charge (signoff/tgate.toml) |
| model | one transient with settle's bus steps and one .ac of the loops, fitted by scripts/model_fit.tcl, then the model on the same steps in Icarus (model/settle_tb.sv) |
| seq_tb | eight sequencers on one line clock, every group's window each cycle, every slot of groups 0 and 7 read through the model, line_start and reset inside windows |
| seq_reset | mode_seq from unknown registers, and a reset at the rising edge and between the edges of every cycle of a line |
| seq_flow | mode_seq through the stock flow at the slow and fast corners with a 5% derate (flow/seq_flow.tcl), each corner timed alone |

The whole-channel benches measure the input charge in the detector branches and compare the bus with VRST minus that charge over Cint, where Cint follows the kit's cap_carea at the corner (scripts/channel_error.tcl). A whole-channel run starts in the previous line at cycle 397, while the S&H tracks, so that it holds a defined value before line 0 without an idle line. channel_short covers 138 us, and the analog pixel clock keeps its time step short, so it is the longest run of CI.

Four planted faults show that the checks catch a designer's slip. Each is a patch that signoff applies to a copy.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/leg_switches_on_mode.patch | both leg switches driven from MODE instead of MODE_B, schematic and drawn core | hold_current (sh_current) |
| tests/faults/leg_counts_swapped.patch | the unit counts of the high-current tail leg and the output-stage leg swapped, schematic and drawn core, which lowers the high-mode slew | settling (settle) |
| tests/faults/mirror_drain_on_nd.patch | the drain of M4 joined to ND in the layout script | LVS of the drawn core |
| tests/faults/window_end_exclusive.patch | the end of the MODE window compared with < instead of <=, so every group's last slot is read in hold mode | seq_failures (seq_tb) |

The project's own review of the plan is in doc/design_review.rst, and the design failures met so far are in doc/failures.md. signoff/pending lists whatever is not met or not built, and CI prints it.

## Make targets

`make all` netlists the leaf cells, builds the sequencer images, draws every leaf with Magic into build/layout/ (with its LEF abstract in build/lef/, and the rows of four of the full-pitch cells) and extracts each into build/extracted/. Every target that reads the kit checks PDK_ROOT first. The tools keep their state and temporary files in build/home and build/tmp, so a build writes nothing outside the clone.

| Target | What it does |
|---|---|
| `make signoff` | runs `signoff run` on every configuration in signoff/, which is what CI does after `make test` |
| `make datasheet DATASHEET_RUN="..."` | rewrites every table of run figures in this datasheet and the README's results table from the whole run in build/signoff/, and names the run with the given words |
| `make plots` | runs settle, mode_cycle and ctia_ramp for their curves and redraws the plots and the layout pictures of this datasheet |
| `make line` | fits the model at tt, ss_cold and ff_hot, reads out a line of 384 slots on it, and rewrites doc/line_readout.md and doc/line_readout.png |
| `make model-params` | fits the model at tt and rewrites model/sh_tt.params, which the sequencer's bench reads |
| `make crossed` | runs the crossed corners and rewrites doc/crossed_corners.md |
| `make channel-netlist` | writes build/channel_extracted.spice, the whole channel with every drawn leaf as extracted, merged and folded, for a bench of your own |
| `make test-channel-netlist` | simulates that file in a plain ngspice deck at tt and checks the hold-mode S&H op-amp current against the sh_current figure of the results table within 1% |
| `make seq-flow`, `make seq-plot` | takes mode_seq through the stock flow into build/seq_flow, and draws doc/seq_flow.png from it |
