# indsh: column readout channel for uncooled microbolometer arrays

indsh is the column readout channel of an uncooled microbolometer focal-plane array on IHP SG13G2, built from sg13_hv devices on a single 3.3 V supply (3.0 V to 3.6 V, -40 C to 85 C). A CTIA integrates the difference between the active bolometer current and its blind reference on a 2 pF cap_cmim. A flip-around sample-and-hold stores the result and drives the shared 3 pF output bus in the channel's own slot.

The S&H op-amp has digitally programmable output current (Toprak, "CMOS Readout Electronics for Microbolometer Type Infrared Detector Arrays", section 2.2.3). It idles in a hold mode and enters a high-current mode only while its group of 48 channels owns the bus, which is 12% of a line. With the sh_current figures at tt (9.98 uA and 351.0 uA, CI run at commit be0218b, extracted leaves), the op-amp averages 0.88 x 9.98 + 0.12 x 351.0 = 50.9 uA over a line, against 351.0 uA for an op-amp that stays in high-current mode.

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

Every leaf that the channel is built from is drawn in Magic at the 70 um channel pitch or inside it, and every bench simulates the extracted layouts: the CTIA op-amp (ctia_amp, 70 um by 93 um), the S&H op-amp with its bus gate (sh_amp, 70 um by 118.5 um), the transmission gate (tgate, 7.94 um by 9.16 um) and the bias (bias_gm, 26.99 um by 23.72 um). Only the group's mode driver (mode_drv) and the wires between the blocks are still schematic estimates.

## Results

The figures below come from one CI run (.ci/run on a clean clone at commit be0218b, empty HOME, 1450 s on 8 cores), which ended with SIGNOFF PASS for every configuration. Every bench uses the kit's models and the real bias_gm, and every drawn leaf is simulated as Magic extracts it (capacitance only, equal parallel fingers merged). The view column names the drawn cells of a bench as extracted, and mode_drv, where a bench holds it, as a schematic. `signoff run` judges every row at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, worst-case passives) and ff_hot (ff, 3.6 V, 85 C, best-case passives), and over the fixed-seed mismatch samples that the rows ask for (8 for the mode-cycle shift, 6 for channel_short). The model rows come from the real-number S&H model with parameters that its bench fitted to the extracted core at the same corner, and the sequencer rows from its RTL in Icarus and its routed netlist.

| Row of the specification | Limit | tt | Worst in CI | View | Bench |
|---|---|---|---|---|---|
| Settling to 1 mV after a 2 V bus step | 120 ns, every corner | 42.8 ns | 58.1 ns, ss_cold | extracted leaves | settle |
| Settling, stretch | 80 ns | 42.8 ns | 58.1 ns, ss_cold | extracted leaves | settle |
| S&H op-amp current, hold mode | 12 uA, tt | 9.98 uA | tt only | extracted leaves | sh_current |
| S&H op-amp current, high-current mode | 400 uA, tt | 351.0 uA | tt only | extracted leaves | sh_current |
| Phase margin, high-current mode into the bus | 55 deg, every corner | 82.5 deg | 79.6 deg, ff_hot | extracted leaves | sh_loop |
| Phase margin, hold mode (sampling and holding loops) | 55 deg, every corner | 72.9 deg | 72.5 deg, ff_hot | extracted leaves | sh_loop |
| CTIA phase margin (reset and integrating loops) | 55 deg, every corner | 70.0 deg | 66.3 deg, ff_hot | extracted leaves | ctia_loop |
| Held-output shift over a mode cycle | 2 mV, every corner | 0.040 mV | 0.040 mV, tt | extracted leaves | mode_cycle |
| The same over 8 mismatch samples | 2 mV, tt | | 0.059 mV, sample 6 | extracted leaves | mode_cycle |
| CTIA integral nonlinearity over 2 V | 0.1%, every corner | 0.0028% | 0.0070%, ss_cold | extracted leaves | ctia_ramp |
| Channel output noise, estimated from .noise | 300 uV rms, tt | 254 uV | tt only | extracted leaves | noise |
| Bias start-up after a 0.1 us or 100 us supply ramp | 10 us, every corner | 5.7 us | 6.6 us, ss_cold | extracted bias | startup |
| Whole channel, three lines with the sequencer, slots 47 and 268 | 20 mV, tt | 5.2 mV | tt only | extracted leaves, mode_drv schematic | channel |
| Whole channel, first slot of group 1 after a saturated neighbour, and slot 383 | 20 mV, every corner | 5.5 mV | 8.2 mV, ff_hot | extracted leaves, mode_drv schematic | channel_short |
| The same over 6 mismatch samples | 20 mV, tt | | 7.6 mV, sample 3 | extracted leaves, mode_drv schematic | channel_short |
| Settling time of the model against the transistors, slower step | 10%, every corner | 0.13% | 2.46%, ss_cold | model against extracted leaves | model |
| Sequencer bench around the model, failed checks | 0, tt | 0 | tt only | RTL and model | seq_tb |
| Sequencer bench, checks made | at least 100, tt | 49396 | tt only | RTL and model | seq_tb |
| Unknown outputs after power-up and after a reset at any point of a line | 0, tt | 0 | tt only | RTL | seq_reset |
| Sequencer through the stock OpenROAD flow, routing violations | 0 | 0 | | routed block | seq_flow |
| Worst slack at the slow corner with a 5% derate | 0 ns or more | 0.531 ns | | routed block | seq_flow |
| Worst slack at the fast corner with a 5% derate | 0 ns or more | 0.221 ns | | routed block | seq_flow |

## Running it

Run the whole channel at typical, three lines with the sequencer in the loop, and print its error. The run took 564 s in the CI run at commit be0218b, and `make sim` prints the simulated time every 50 pixel clocks while it runs:

```
make sim BENCH=channel CORNER=tt
```

Run the tests of the measurement scripts, the build, the bench measurements and the sequencer:

```
make test
```

## Setup

You need the IHP SG13G2 PDK under `PDK_ROOT` and the tools below on the PATH. The versions are those that the results above were made with.

| Tool | Version | Where it comes from | Use |
|---|---|---|---|
| signoff | 1.6c | the sign-off command installed on the build machine (/opt/signoff, on the PATH as /usr/local/bin/signoff) | judges every configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending |
| IHP SG13G2 PDK | 0.3.0 | the open PDK, under `PDK_ROOT` (default /opt/pdk) | models, device generators, DRC and LVS decks, standard cells |
| ngspice | 45 | installed on the build machine (/usr/local/bin) | every bench, with d_cosim and Icarus for the sequencer |
| xschem | 3.4.7 | installed on the build machine (/usr/local/bin) | netlists of the leaf cells |
| Icarus Verilog | 13.0 | installed on the build machine (/opt/sim/bin) | the sequencer in co-simulation, its benches and the real-number model |
| Magic | 8.3.629 | installed on the build machine (/usr/local/bin) | the drawn leaves, their LEF abstracts and their extraction |
| Netgen | 1.5.321 | installed on the build machine (/usr/local/bin) | LVS inside signoff |
| KLayout | 0.30.8, with its Python module in `PYTHON_EXE` (default /opt/eda/bin/python3) | installed on the build machine (/usr/local/bin, /opt/eda) | DRC inside signoff, EXTBlock on the drawn resistors, the rows of four and the layout pictures |
| Yosys, OpenROAD and OpenROAD-flow-scripts | Yosys 0.69, OpenROAD 26Q2 | installed on the build machine (/usr/local/bin), the flow scripts under `FLOW_HOME` (default /opt/orfs/flow) | the sequencer through the kit's stock flow (seq_flow) |
| ImageMagick | 7.1.1 | installed on the build machine (/usr/local/bin), or Debian's imagemagick package, which .ci/run installs where convert is missing | the datasheet's curves (scripts/plot_curves.tcl) and their test |
| make, tclsh 8.6 with tcllib 2.0, rsync | Debian 13 | Debian's packages make, tcl, tcllib and rsync | the build, the measurement scripts and their tests |

.ci/run installs the Debian packages when they are missing, sets the three defaults above and checks that every other tool is on the PATH before it builds anything.

`make all` netlists the leaf cells, builds the sequencer images, draws every leaf with Magic into build/layout/ (with its LEF abstract in build/lef/, and the rows of four of the full-pitch cells) and extracts each into build/extracted/. `make channel-netlist` writes build/channel_extracted.spice, the whole channel in one file for a bench of your own: every drawn leaf as extracted, mode_drv as a schematic and the SPICE levels above them. Include it after the kit's models (for example `.lib cornerMOShv.lib mos_tt`, `.lib cornerRES.lib res_typ` and `.lib cornerCAP.lib cap_typ`), and run ngspice with the kit's .spiceinit (libs.tech/ngspice/.spiceinit) in the run folder and `PDK=ihp-sg13g2` set, or an rppd stops with "Unable to find definition of model". `make signoff` runs `signoff run` on every configuration in signoff/, which is what CI does after `make test` (.ci/run). `make crossed` runs the crossed corners and rewrites doc/crossed_corners.md.

| Target | What it does |
|---|---|
| `make line` | fits the model at tt, ss_cold and ff_hot, reads out a line of 384 slots on it, and rewrites doc/line_readout.md and doc/line_readout.png |
| `make model-params` | fits the model at tt and rewrites model/sh_tt.params, which the sequencer's bench reads |
| `make plots` | runs settle, mode_cycle and ctia_ramp for their curves and redraws the datasheet's plots and the layout picture |
| `make seq-flow`, `make seq-plot` | takes mode_seq through the stock flow into build/seq_flow, and draws doc/seq_flow.png from it |
| `make test-channel-netlist` | simulates build/channel_extracted.spice in a plain ngspice deck at tt and checks the hold-mode S&H op-amp current against sh_current's 9.98 uA within 1% |
| `make datasheet DATASHEET_RUN="..."` | rewrites the electrical table of doc/datasheet.md from a whole run's values (build/signoff/channel/spec/values.csv) |

The datasheet, doc/datasheet.md, is the user guide of the channel.

## More results

The project holds the plan's budgets and each drawn leaf to rows of its own, in signoff/channel.toml and in each leaf's configuration:

| Project row | Limit | tt | Worst in CI | Bench |
|---|---|---|---|---|
| First slot of a group against its later slots (VBP_SH recovery) | 0.5 mV, every corner | 0.25 mV | 0.39 mV, ff_hot | mode_cycle |
| ctia_amp supply current with its limiters | 28 uA, tt | 26.6 uA | tt only | ctia_ramp |
| Channel output noise target | 270 uV, tt | 254 uV | tt only | noise |
| Bias current after the ramp against the conducting point | 3%, every corner | 2e-5% | 6e-4%, ss_cold | startup |
| MODE and MODE_B edges into a group load of 5.1 pF | 10 ns, every corner | 2.4 ns | 3.2 ns, ss_cold | mode_drv (schematic) |
| MODE window from the sequencer in co-simulation | 0 errors | 0 | 0 | mode_drv (schematic) |
| ctia_amp open-loop gain, worst of outputs 0.5 V to 2.5 V | 80 dB or more, every corner | 105.6 dB | 87.1 dB, ff_hot | ctia_gain (ctia_amp alone, extracted) |
| Open bus gate at BUS, worst of 0.5, 1.5 and 2.5 V | 40 fF, every corner | 11.1 fF | 11.4 fF, ss_cold | bus_gate (sh_amp alone, extracted) |
| Charge that tgate injects into a virtual ground as it opens | 2 fC either way, every corner | +0.19 fC | +0.21 fC, ss_cold | tgate_charge (tgate alone, extracted) |
| bias_gm start-up after a 0.1 us or 100 us ramp | 10 us, every corner | 5.7 us | 6.6 us, ss_cold | startup (bias_gm alone, extracted) |
| bias_gm current after the ramp against the conducting point | 3%, every corner | 2e-5% | 6e-4%, ss_cold | startup (bias_gm alone, extracted) |

Each drawn leaf passes the kit's DRC with no violation and matches its schematic in LVS in its own configuration of kind analog (signoff/ctia_amp.toml, signoff/sh_amp.toml, signoff/tgate.toml, signoff/bias_gm.toml), which also checks its LEF abstract. The two full-pitch cores are also judged as a row of four copies, the third mirrored, so that a shape that reaches the wrong edge fails DRC or LVS. The pictures are doc/ctia_amp_layout.png and doc/sh_amp_layout.png, made by `make plots`.

In high-current mode the read-out sits below the held value by Toprak's equation 2.7 offset, which is independent of the input and is reversed when the op-amp returns to hold mode (mode_cycle in the CI run at commit be0218b, extracted leaves). offset_high_mv is -3.46 mV at tt, -2.44 mV at ss_cold and -4.85 mV at ff_hot, and spreads from -2.76 mV to -5.12 mV over the 8 mismatch samples at tt. The first slot of a group, read LEAD cycles after MODE rises, sits 0.12 mV to 0.39 mV further down. The slot-383 channel of channel_short loses 3.6 mV from its held value to its read-out at tt (5.0 mV at ff_hot), nearly all of it that offset, and less than 0.04 mV in hold mode.

The noise estimate at tt in the same run splits into the integration window 134 uV (1/f part 102 uV, white part 87 uV), CTIA reset 58 uV, CTIA wideband at sampling 85 uV, S&H sampling 125 uV and the S&H op-amp on the bus 143 uV. ngspice has no periodic noise analysis, so these are estimates from .noise with the phases weighted by hand.

Each block's shortest bench was also run once at the crossings of supply, temperature and process that the ranges allow (`make crossed`, configuration corners/crossed.toml, outside CI). That run was made before the CTIA, the gates and the bias were drawn, so it holds their schematics with estimated wire loads and the extracted S&H core. Every row judged there was met. The table is doc/crossed_corners.md. The closest figures were first_slot at 0.32 mV (sf, 3.0 V, 85 C) and main_corners at 5.4 mV (ss, 3.6 V, 85 C). ctia_amp draws up to 30.6 uA at the hot crossings, against a budget that the project holds at tt only.

## Blocks

| Cell | Kind | Content |
|---|---|---|
| ctia_amp | xschem, drawn | two-stage Miller op-amp, PMOS input pair of 1000 um² each, cap_cmim Cc with rppd nulling resistor, output limiters to VCLAMP_LO and VCLAMP_HI, 26.6 uA at tt. Drawn by layout/ctia_amp.tcl, 70 um by 93 um |
| tgate | xschem, drawn | sg13_hv transmission gate, NMOS 1u/0.45u and PMOS 2u/0.4u, half-size dummies on both sides driven by the opposite phase. Drawn by layout/tgate.tcl, 7.94 um by 9.16 um |
| sh_amp | xschem, drawn | two-mode Miller op-amp, PMOS pair at VCM, drain-side MODE switches in the tail and output-stage legs, bus transmission gate (NMOS 10u/0.45u, PMOS 20u/0.4u) without dummies. Drawn by layout/sh_amp.tcl, 70 um by 118.5 um |
| bias_gm | xschem, drawn | constant-gm beta multiplier with start-up, one output branch for each op-amp at 1 uA. Its rppd resistor is 14 straight segments of 0.5u/19.08u in series, because Magic's generator draws no bends. Drawn by layout/bias_gm.tcl, 26.99 um by 23.72 um |
| mode_drv | xschem | level shifter from the 1.2 V logic and the MODE and MODE_B drivers of a group of 48 channels |
| ctia | SPICE | ctia_amp, Cint of 2 pF, reset and integration gates |
| sample_hold | SPICE | sh_amp, Ch of 2 pF, SMP, AZ and FLP gates |
| channel | SPICE | ctia, sample_hold and bias_gm |
| bus_load | SPICE | the open bus gates of the other channels of a group, for the benches |
| mode_seq | SystemVerilog | raises HC 4 cycles before the group's first slot and drops it at the end of its last slot |
| sh_model | SystemVerilog model | real-number model of the S&H on the bus: charge sharing at SEL closure, slew and overshoot of each step direction, two poles and the high-current offset, read from a parameter file |

The xschem symbols of the kit leave as, ad, ps and pd unset, so the kit's sg13_hv subcircuits compute the junction areas from w and ng. The drawn leaves (ctia_amp, sh_amp, tgate, bias_gm) carry no estimated wire loads, because every bench simulates them as Magic extracts them (capacitance only), with their equal parallel fingers merged by scripts/merge_fingers.tcl. The 408 single fingers of sh_amp alone slow a transient about 20 times. The same script folds each rppd body, which Magic leaves as a net tied to ground through 1e15 Ohm, into its own resistor, half of each of its capacitors to each end, because that tie slows the sparse solver. mode_drv is not drawn yet and keeps its cparasitic wire loads, and the SPICE levels keep their estimates of the wires between blocks.

## Layout

Each drawn leaf comes from its own Tcl script in layout/, which places the kit's device generators and draws every wire itself. The scripts share the drawing procedures of layout/draw.tcl. Magic leaves EXTBlock off rppd, so layout/extblock.py adds it with KLayout after each script has run.

| Cell | Size | Lines that cross the left and right edges | Other pins |
|---|---|---|---|
| sh_amp | 70 um x 118.5 um | VSS (Metal4, y from 2.5 to 6.5 um), INP (Metal2, y from 14.27 to 14.47 um), VDD (Metal4, y from 115 to 118 um) | BUS, SEL, SEL_B, MODE and MODE_B at the bottom edge on Metal3, VBP at the top edge on Metal3, INN on Metal2 and OUT on Metal3 inside |
| ctia_amp | 70 um x 93 um | VSS (Metal4, y from 0.4 to 2.4 um), VCLAMP_HI (Metal4, y 15.5 um), INP (Metal4, y 40 um), VCLAMP_LO (Metal4, y 45 um), VDD (Metal4, y from 90.5 to 92.5 um) | INN and OUT on Metal3 and VBP on Metal4, inside |
| tgate | 7.94 um x 9.16 um | none | A, B and CK_B on Metal3, CK on Metal2, VDD and VSS on Metal1 |
| bias_gm | 26.99 um x 23.72 um | none | VBP_CTIA and VBP_SH on Metal3, VDD and VSS on Metal1 |

Only lines that every channel shares cross the left and right edges of a full-pitch cell, each at one height on its own metal, so a neighbour in either orientation joins these lines and nothing else. Every other shape keeps at least half the spacing rule of its layer inside those edges, and tgate and bias_gm keep every shape 0.5 um inside their outlines. The LEF abstract of each cell has its full outline as its size.

The S&H core places the input pair in common centroid with end dummies in one n-well tied to TAIL, the mirror and the stage-2 driver interdigitated, and the tail and output legs as one array of 2u/2u units on one VBP gate line with the hold units in the middle. The MODE switches sit beside the array at the drain side, Cc and CK lie over the output stage, and the bus gate sits at the bottom edge. The CTIA core places its input pair as two rows of 20 fingers of 25u/2u (ABBAABBAAB over BAABBAABBA) with a dummy at each end of both rows, and its mirror as a common-centroid quad of 3u/21u fingers. Cc lies over the pair and the driver, and the VBP decoupling capacitor over the PMOS units. bias_gm places M2's four units about M1 with M5 and M7 beside it, and M3 and M4 side by side in its PMOS column.

The wires and cuts that carry the high-mode currents of the S&H core (280 uA to 350 uA in the OUT leg from MS2, the OUT track into M5 and stage 2's VSS) follow the kit's current density rule (SG13G2 Process Specification, section 2.15 Maximum Current Densities, given for 11 years at 105 C). Each such joint has two cuts of 0.4 mA each, and each such wire is 0.4 um wide or more, or fed from both ends. The CTIA output stage carries 14 uA at tt, about 20 times less than one cut allows.

## Ports

| Cell | Ports |
|---|---|
| channel | VDD VSS DET VRST VCM VCLAMP_LO VCLAMP_HI RST RST_B INT INT_B SMP SMP_B AZ AZ_B FLP FLP_B SEL SEL_B MODE MODE_B BUS |
| ctia | VDD VSS DET VRST VCLAMP_LO VCLAMP_HI VBP RST RST_B INT INT_B OUT |
| sample_hold | VDD VSS VIN VCM VBP SMP SMP_B AZ AZ_B FLP FLP_B SEL SEL_B MODE MODE_B OUT BUS |
| ctia_amp | VDD VSS INP INN OUT VBP VCLAMP_LO VCLAMP_HI |
| sh_amp | VDD VSS INP INN OUT BUS SEL SEL_B MODE MODE_B VBP |
| tgate | A B CK CK_B VDD VSS |
| bias_gm | VDD VSS VBP_CTIA VBP_SH |
| mode_drv | VDD VDD_LV VSS HC MODE MODE_B |
| mode_seq | clk rst_n line_start group[2:0] hc |

VRST and VCM are 1.5 V, VCLAMP_LO and VCLAMP_HI are 0.35 V and 2.65 V. The benches feed all four through 1 kOhm. MODE high selects the high-current mode.

## Operation

A line is 434 cycles of the 6.25 MHz pixel clock (69.44 us). Cycle 0 is the period that starts at the rising clock edge that samples LINE_START high. Times below count from the start of cycle 0.

| Event | Cycle | Time |
|---|---|---|
| SEL closes in slot k of the previous line's samples, to the end of the cycle | 8 + k, k = 0 to 383 | 1.28 us + k x 0.16 us, 10.3 ns into the cycle |
| MODE rises for group g | start of 48g + 4 | |
| MODE falls for group g | end of 48g + 55 | |
| RST and INT close (reset) | 131 | 20.96 us |
| RST opens, integration starts | 144 | 23.04 us |
| Last slot ends, group 7 MODE falls | end of 391 | 62.72 us |
| INT opens, integration ends (Tint = 40 us) | 394 | 63.04 us |
| AZ closes, then FLP opens, then SMP closes (tracking) | 395 | 63.20, 63.30, 63.40 us |
| AZ opens, then SMP opens, then FLP closes (hold) | 407 | 65.20, 65.23, 65.26 us |

The S&H samples in the blanking after slot 383, so no SEL closes between AZ closing and FLP closing. The op-amp runs open-loop only between AZ opening and FLP closing (60 ns). The held value of a line is read out in the next line, so the group windows and the bus kicks fall inside the next line's reset and integration. The longest hold is that of slot 383, from 65.26 us to its slot 67 us later. Every clock swings to the supply of the corner with 1 ns edges through 200 Ohm.

Bus settling is judged 120 ns after SEL closes. The next stage samples in the last 30 ns of the slot.

## Verification

Each locked row has a bench of the same name in signoff/channel.toml, which is of kind models and includes signoff/channel.limits.toml, a byte-equal copy of the locked limits. The benches are plain ngspice decks in benches/, except noise and model, which are Tcl command benches that write their own decks around the configured netlists, and the three sequencer benches, which are command benches with no corner. Each bench instantiates bias_gm with its real mirror loads. The project adds the rows listed under Results: the bias current after start-up against the conducting operating point (a bias stuck at leakage would otherwise pass the start-up time), the MODE edges and window from the sequencer in co-simulation, the first slot of a group, the CTIA current and the noise target. Every bus in a bench is the whole 3 pF that the driving channel sees: the open gates of the group's other 47 channels as real devices (bus_load, less the channels that the bench simulates), and a cap_cmim of 2.41 pF for the rest at 1.5 V.

Each drawn leaf has a configuration of kind analog, with the locked corners repeated, that judges it alone: DRC in the kit's deck, LVS, extraction, its LEF abstract and one row on the cell. signoff/sh_amp.toml holds the open bus gate's capacitance (benches/bus_gate.sp), signoff/ctia_amp.toml the open-loop gain over the output range (benches/ctia_gain.sp), signoff/tgate.toml the charge that the gate injects into a virtual ground (benches/tgate_charge.sp), and signoff/bias_gm.toml the start-up (benches/startup.sp). signoff/sh_amp.toml and signoff/ctia_amp.toml also judge the row of four copies in DRC and LVS, built by layout/row.py from spice/sh_amp_row.spice and spice/ctia_amp_row.spice. signoff/channel.toml gives every drawn leaf its layout and its merged extraction, so every bench simulates the extracted leaves.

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

The whole-channel benches measure the input charge in the detector branches and compare the bus with VRST minus that charge over Cint, where Cint follows the kit's cap_carea at the corner (scripts/channel_error.tcl).

A whole-channel run starts in the previous line at cycle 397, while the S&H tracks, so that it holds a defined value before line 0 without an idle line. A channel_short run covers 138 us and took 7.7 to 10.9 minutes in the CI run at commit be0218b, on the extracted leaves, because the analog pixel clock keeps the time step short.

Four planted faults show that the checks catch a designer's slip. Each is a patch that signoff applies to a copy.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/leg_switches_on_mode.patch | both leg switches driven from MODE instead of MODE_B, schematic and drawn core | hold_current (sh_current) |
| tests/faults/leg_counts_swapped.patch | the unit counts of the high-current tail leg and the output-stage leg swapped, schematic and drawn core, which lowers the high-mode slew | settling (settle), 142.1 ns at ss_cold in that CI run (78.5 ns at ff_hot, where it moves least) |
| tests/faults/mirror_drain_on_nd.patch | the drain of M4 joined to ND in the layout script | LVS of the drawn core |
| tests/faults/window_end_exclusive.patch | the end of the MODE window compared with < instead of <=, so every group's last slot is read in hold mode | seq_failures (seq_tb) |

The project's own review of the plan is in doc/design_review.rst, and the design failures met so far are in doc/failures.md. signoff/pending lists whatever is not met or not built, and CI prints it. It holds nothing now.
