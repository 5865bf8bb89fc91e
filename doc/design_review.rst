Design review
=============

The plan of the channel was reviewed before any design work by reviewers who had
no part in it, working from the requirements and the plan alone. Each fault
below was shown with a failing case. A second reading of the plan and the
specification added the cases S1 to S4. The status column gives what stands in
the project now and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Settling misses 120 ns at ss_cold, where the constant-gm current is
       0.57 of tt, Cc is 10% larger and about 1.7 V of the 2 V step is slewed.
     - high
     - sh_amp budgeted at ss_cold: Cc 1.1 pF to 1.5 pF, tail 70 uA and
       stage 2 270 uA to 280 uA in high-current mode, slew 28 V/us or more.
     - settle at every corner
     - Met on the extracted core in CI: 42.8 ns at tt, 58.1 ns at ss_cold, 31.4 ns at ff_hot.
   * - R2
     - Output noise exceeds 300 uV. With no correlated double sampling the
       CTIA op-amp's noise at DET reaches the output with a gain of 40 up to
       12.5 kHz, flicker included, and the S&H sampling noise is
       2kT gamma (1 + gm3/gm1)/Cc, not kT/Ch.
     - high
     - ctia_amp sized for 20 nV/rtHz white and 10 nV/rtHz at 10 kHz. The noise
       bench integrates from 1 Hz with a DC-only path around Cint and prints
       the 1/f part apart.
     - noise at tt
     - Met at tt in CI, 256 uV with a 1/f part of 103 uV (extracted S&H core). The input devices are 1000 um² each, because 500 um² gave 154 uV of 1/f noise alone.
   * - R3
     - Block benches without the real bias would need a bench source for VBP
       and would hide the current scaling at ss_cold.
     - medium
     - Every block bench instantiates bias_gm with its real mirror loads.
     - every block bench
     - Done in every block bench.
   * - R4
     - The INL bench cannot ramp with VRST = 0.5 V and VDET_LO = 0.5 V.
     - high
     - VRST = 0.5 V with both far ends at 0.45 V, so 100 nA leaves DET and
       the output rises 2 V in 40 us. The bench fails when the ramp falls or
       spans less than 2 V.
     - ctia_ramp
     - Done. The far ends sit at 0.435 V, because 0.45 V spanned only 1.7 V at ss_cold where rppd and Cint run high. INL 0.0049% at tt.
   * - R5
     - A model built from slew, bandwidth and offset alone misses the
       transistors' settling by 16% to 20%.
     - high
     - The model shares charge at SEL closure, has two poles and takes its
       slew from the bus-step run.
     - model at every corner, model tests
     - Met in the CI run at commit 380f8fe. settle_error_pct is 0.33% at tt, 1.96% at
       ss_cold and 1.49% at ff_hot (model against the extracted core). The
       model also slews past its target by a fitted overshoot, which the
       closure kick on the Miller node causes, and has a slew and an
       overshoot for each step direction. Without the overshoot it settled
       11.8% early at tt. make test-model checks it on known steps.
   * - R6
     - Full scale passes the output range at ff_hot.
     - medium
     - Full scale of 38 nA either way, CTIA sigma Vos of 0.5 mV or less.
     - channel and channel_short pixel values
     - Pixel values of 29 nA to 35 nA either way, from the charges that channel and channel_short measure.
   * - R7
     - A saturated neighbour leaves the bus 2.4 V from an in-range channel and
       kicks INN below ground.
     - medium
     - The CTIA output is limited to 0.35 V to 2.65 V by amplifiers that draw
       nothing between 0.5 V and 2.5 V.
     - channel_short with a saturated neighbour, mode_cycle at the worst
       clamped level
     - Limiters hold 0.38 V and 2.61 V at tt. channel_short's neighbour sits at the low limit and the first slot after it is within 5.0 mV at tt.
   * - R8
     - Switching leg gates dumps their charge onto VBP_SH, which takes about
       1 us to recover, longer than the 640 ns lead.
     - medium
     - Series switches at the drain side keep the leg gates on VBP_SH.
     - mode_cycle prints vbp_recovery_ns, channel_short judges a group's first
       slot
     - Drain-side switches and a 92 fF charge cancel from MODE to VBP. VBP_SH still takes 2.1 us to 2.8 us to come within 1 mV, so the budget became the read-out of a group's first slot within 0.5 mV of its later slots (L4), met in CI at 0.12 mV to 0.39 mV (mode_cycle, extracted core).
   * - R9
     - CI misses 30 minutes on 2 cores.
     - medium
     - channel_short of about a minute, the model bench of one .ac and one
       transient, planted faults aimed at short rows.
     - CI time printed by .ci/run
     - Printed by every CI run. The first whole run took 312 s on 8 cores. With slot 383, the 47-gate loads, the drawn core and two planted faults it took 912 s. With the model bench (about 50 s a corner), the three sequencer benches (the flow about 150 s) and four planted faults, the CI run at commit 380f8fe took 790 s on 8 cores, the planted faults 62 s of it.
   * - S1
     - A bias that never starts sits at leakage, which is also its final
       current, so the start-up time is near zero and passes.
     - high
     - startup also finds the conducting operating point and prints
       final_match_pct. When the ramped run does not reach it, start_us is
       printed as the run length.
     - startup, and the project row startup_match
     - Fixed. The project row startup_match holds the match within 3% (7e-7% at tt).
   * - S2
     - No reference can place a MOS clamp at 0.35 V and 2.65 V over corners
       without loading the output at 2.5 V.
     - high
     - Both limit levels come from the bench through ports VCLAMP_LO and
       VCLAMP_HI, and small amplifiers act on the second stage's gate.
     - ctia_ramp, ctia_loop, channel_short
     - Fixed. The limiters' current is inside ctia_amp's 26.6 uA at tt (project row ctia_current, 28 uA) and inside ctia_loop.
   * - S3
     - Cycle 0 is undefined, so the sequencer and the slot timing can read it
       one cycle apart and the last slot of each group runs in hold mode.
     - high
     - Cycle 0 is the period that starts at the rising clock edge that
       samples LINE_START high. The last slot of a group is judged.
     - the sequencer's own bench, channel (slot 47 of group 0)
     - Fixed. The sequencer's own Icarus bench checks the last slot of groups 0 and 7, and channel judges slot 47 of group 0 (4.9 mV at tt).
   * - S4
     - Bench clocks fixed at 3.3 V give the switches more drive than a 3.0 V
       supply allows and less injection than 3.6 V gives.
     - medium
     - Every bench clock and its complement swing to the corner's supply.
     - every switched bench
     - Fixed in every switched bench.

Review of the first cut
-----------------------

The first cut was read as netlists, benches and waveforms, and each case below
was run as a copy of the project's own benches. A reviewer who had no part in
the plan then read the specification and the revised plan by hand calculation
and added L6 to L9. The figures in the status column come from the CI run at
commit 380f8fe unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The S&H sampled while group 5 drove the bus. A channel in slot 268
       read 1.501 V against 0.795 V at tt.
     - high
     - Sampling moved into the blanking after slot 383. No SEL closes between
       AZ closing and FLP closing.
     - channel judges slot 268 at tt, channel_short judges slot 383 at every
       corner
     - Fixed. Slot 268 is within 4.0 mV over three lines at tt, and slot
       383 within 5.2 mV at every corner (extracted core).
   * - L2
     - The longest hold (slot 383, 67 us) was never judged, and junction
       leakage acts over all of it at 85 C.
     - medium
     - Slot 383 is judged at every corner with its droop printed.
     - channel_short; crossing ss, 3.6 V, 85 C
     - Fixed. The hold-mode droop is under 0.06 mV at ff_hot, and the
       crossing gave 5.4 mV in all (make crossed).
   * - L3
     - The high-current read-out sits 3 mV to 6 mV below the held value
       (equation 2.7 offset), with a spread over mismatch.
     - medium
     - The datasheet lists the offset and its spread at each corner.
     - mode_cycle prints offset_high_mv and offset_first_mv
     - Printed. offset_high_mv is -3.46, -2.44 and -4.85 mV at tt, ss_cold
       and ff_hot, and -0.67 to -5.42 mV over 8 samples at tt. The datasheet
       lists them under the read-out offset of high-current mode.
   * - L4
     - Three plan budgets were missed: VBP_SH recovery, ctia_amp current with
       its limiters, and the S&H noise parts.
     - low
     - The VBP_SH budget became the first slot of a group within 0.5 mV of
       its later slots. ctia_amp takes 28 uA, and the noise target is
       270 uV in all.
     - project rows first_slot, ctia_current and noise_target
     - Met: first_slot 0.39 mV at worst (ff_hot), ctia_current 26.6 uA and
       noise 256 uV at tt. The three budgets left the pending list.
   * - L5
     - The capacitive start-up could leave the bias dead on a slow supply
       ramp.
     - low
     - None needed. A 10 ms ramp started the bias at tt, ss_cold and ff_hot
       in the review's own copy of startup.
     - startup at 0.1 us and 100 us in CI
     - Met in CI, 6.6 us at worst (ss_cold, 0.1 us ramp). The 10 ms ramp is
       not a run of the project.
   * - L6
     - Cc up to 1.5 pF and a loop UGF set at tt alone would let settling
       reach 113 ns to 122 ns at ss_cold.
     - medium
     - Cc 1.1 pF to 1.25 pF, loop UGF of 23 MHz or more at ss_cold.
     - settle and sh_loop at every corner
     - Met. Cc is 1.18 pF, the high-mode UGF is 29.2 MHz at ss_cold and
       settling 58.1 ns there (extracted core).
   * - L7
     - The other channels' bus gates were not on the bus. One open gate of
       the first cut added 85 fF to 123 fF.
     - high
     - The bus gate lost its dummies and shrank to NMOS 10u/0.45u and PMOS
       20u/0.4u. Every bench bus holds the open gates of the group's other 47
       channels as devices, with cap_cmim for the rest of 3 pF.
     - settle, mode_cycle, sh_loop, noise, ctia_loop and both channel
       benches; project row bus_gate_open
     - Fixed. The open gate adds 10.9 fF to 11.4 fF on the extracted core
       (limit 40 fF), and 47 gates are 0.586 pF at tt.
   * - L8
     - The INL ramp spans exactly 2 V only at tt.
     - medium
     - Already handled: the far ends sit at 0.435 V and only the first 2 V
       are fitted.
     - ctia_ramp
     - Met, 0.0093% at worst (ss_cold), and 0.0043% at worst over the four
       crossings of process and temperature at 3.0 V.
   * - L9
     - CI time with the mismatch runs would reach 37 minutes on 2 cores.
     - low
     - CI runs on 8 cores.
     - CI time printed by .ci/run
     - 790 s on 8 cores (CI run at commit 380f8fe). channel_short takes about 5 CPU minutes a run
       against the plan's 2, because a run covers 138 us with the analog
       pixel clock. A clock inside the Icarus image stopped ngspice (see the
       failure notes).

Review of the first version as built
------------------------------------

The first version was read as netlists, layout script, benches and
waveforms, run as copies of its own benches and tried from a fresh clone as a
new user would. The drawn core was placed twice side by side in Magic and
extracted. The statuses below come from the CI run at commit be0218b, in
which every leaf but mode_drv is drawn and simulated extracted. The statuses
of the tables above give the CI run at commit 380f8fe, in which only the S&H
core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - The drawn S&H core could not be placed at its 70 um pitch. Its VDD and
       VSS rails ran down the left and right edges, and INP, INN, VBP, MODE
       and MODE_B ended on an edge, so two copies side by side joined VDD to
       VSS, and a mirrored pair joined the hold nodes of two channels.
     - high
     - Only lines common to every channel cross the left and right edges, each
       at one height on its own metal. Every other shape stays inside. Each
       leaf drawn at the full pitch is also judged as a row of four copies,
       the third mirrored.
     - DRC and LVS of sh_amp_row and ctia_amp_row in signoff/sh_amp.toml and
       signoff/ctia_amp.toml
     - Fixed. sh_amp carries only VSS, INP and VDD across its side edges, and ctia_amp only VSS, VCLAMP_HI, INP, VCLAMP_LO and VDD. Both rows of four pass DRC and LVS against four instances in the CI run at commit be0218b. The tile's own row comes with the tile.
   * - P2
     - A truncated schematic passed. xschem's messages went to /dev/null, a
       half-written tgate netlist stayed in build/netlist, and a second make
       took it as built.
     - high
     - xschem writes into a folder of its own, and the netlist moves into
       place only when xschem exits cleanly and the netlist carries the
       symbol's ports and one line for each device of the schematic. Make
       deletes the target of any recipe that fails.
     - make test-netlist (truncates a copy of tgate.sch at 1400 bytes, and
       runs make with PDK_ROOT=/nokit)
     - Fixed. make test-netlist passes its 22 checks in the CI run at commit be0218b. xschem with -q prints nothing of its own on a broken schematic, so the rule prints xschem's exit status and the netlist check's finding.
   * - P3
     - The main job printed nothing for 184 s of its 191 s.
     - medium
     - The sequencer image prints its progress every 50 pixel clocks, and
       make sim passes the run logs' progress lines through while signoff
       sim runs.
     - make sim BENCH=channel CORNER=tt
     - Fixed. scripts/watch_sim.tcl, which make sim runs, passed the channel bench's progress through every 10 s to 20 s at tt on a loaded machine.
   * - P4
     - The 0.2 um m2 wires and single vias that carry 280 uA to 350 uA in
       high-current mode were not checked against the kit's current density
       rule at 85 C.
     - medium
     - Wires and cuts on the high-mode paths follow SG13G2 Process
       Specification, section 2.15 Maximum Current Densities, cited in each
       layout script.
     - layout/sh_amp.tcl and layout/ctia_amp.tcl, the datasheet's layout
       section
     - Fixed in layout/sh_amp.tcl: two cuts at every joint of the high-mode paths, the MS2 legs 0.7 um wide and the OUT track fed from both ends. The CTIA output stage carries 14 uA at tt. The datasheet states the rule.
   * - P5
     - The line average of 50.9 uA leaves out the current surge at each MODE
       edge.
     - medium
     - The average is measured over a whole line from a transient, surges
       included.
     - line_average (project row)
     - Open. The datasheet's line average is still the static 50.8 uA and says that it leaves out the surges. The transient over a whole line comes with the groups of 8.
   * - P6
     - The extracted MODE and MODE_B loads are above the 92 fF a channel that
       the benches assume.
     - low
     - Group loads in the benches come from the extracted cells.
     - mode_drv with the group-of-8 load
     - Open. The benches still load MODE and MODE_B with 92 fF a channel. The group load from the extracted cells comes with the groups of 8 and the resized mode_drv.
   * - P7
     - The README put its two commands at lines 87 and 93, named no source or
       version for signoff and the other tools, and gave no FLOW_HOME
       default.
     - low
     - The README opens with what the IP is, its diagram and results, then
       the two commands and the setup.
     - the README
     - Fixed. The README opens with the IP, its diagram and its results, then the two commands and a setup table with each tool's version and source and the defaults of PDK_ROOT, FLOW_HOME and PYTHON_EXE.

Review of the drawn leaves
--------------------------

The four drawn leaves were read as layout scripts, GDS and extracted
netlists, timed on copies of the benches at tt and tried from fresh clones
with an empty environment. A second reading of the revised plan added D11 to
D14, and a reading of the datasheet D15. The statuses come from the CI run at
commit c1d66af unless another run is named. D1, D10, D12, D13 and D14 stay
open until the modes, the tile and the array bench are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - A row of tiles cannot be powered through the leaves' Metal4 rails
       (1.44 Ohm of VDD and 1.20 Ohm of VSS a tile). The middle of a
       192-tile row fed from both ends would sit 282 mV low on VDD in hold
       mode.
     - high
     - The tile carries VDD and VSS straps on TopMetal2 and TopMetal1, joined
       to the leaves' rails by via stacks, and no strap lies over a MIM
       capacitor whose top plate is INN or the hold node.
     - the rail resistance a tile from the drawn tile, and array_shift
     - Open. The tile is not drawn yet.
   * - D2
     - The CTIA input pair's halves did not share their surroundings. Row 0
       lay under Cc and row 1 only partly under the VBP decoupling capacitor,
       so 888 um² of M1's gates and 791 um² of M2's lay under MIM.
     - medium
     - CB is 51.6 um by 25.75 um over row 1, so each half has the same MIM
       cover.
     - make test-mim-cover (scripts/mim_cover.py on the GDS)
     - Fixed. In make test-mim-cover of the CI run at commit d6a94be, 996.4 of the 1000 um² of each half of the CTIA pair lie under MIM, all of row 0 and all of row 1 but its lowest 0.18 um, which the 0.6 um Metal5 space (Mn.f) below CB's bottom plate leaves open. The CTIA mirror has 126 of 126 um² under MIM on each side. The test fails on a difference of more than 1% of a half's gate area, and fails on the GDS of the first drawing.
   * - D3
     - The S&H mirror M3 and M4 was mirror-symmetric but not interdigitated,
       with its centres 5.3 um apart.
     - low
     - M3 and M4 are placed ABBA in the middle of the stage-2 driver's row,
       with a dummy beside each M3 drain.
     - signoff/sh_amp.toml DRC and LVS, make test-mim-cover,
       mode_shift_mismatch
     - Fixed. sh_amp passes DRC and LVS, and mode_shift_mismatch is 0.061 mV (sample 6 of 8) in the CI run.
   * - D4
     - Every rppd body was a net that only capacitors reached, tied to ground
       through 1e15 Ohm, below ngspice's absolute pivot tolerance. The solver
       then ordered the matrix with 3 to 5 times the fill-in, and the cost of
       a deck grew faster than its channel count.
     - high
     - The finger merge folds each body into its own resistor, half of each
       of its capacitors to each end, and drops the tie.
     - make test-merge-fingers (two bodies with a known answer, a body with
       no resistor, a garbled line), the CPU times in doc/failures.md, and
       CI time printed by .ci/run
     - Fixed. The finger merge folds the 14 bodies of bias_gm and the one of each op-amp core, and make test-merge-fingers passes. Over the first 3 us of channel_short at tt the fill-in fell from 4715 to 1517 terms at the same time points. On copies at tt and reltol 1e-4, channel_short took 583 CPU s before and 537 s after, channel 644 s and 588 s, settle about 53 s and 49 s and ctia_ramp 38 s to 57 s and 28 s to 42 s under a changing load, with every figure within its fourth digit (doc/failures.md, Simulation time). The whole-channel decks now run at reltol 1e-3, which moved no error by more than 0.075% of its limit. In the CI run the channel configuration's rows took 1014 s, and each channel_short run 419 s to 555 s of wall time on the loaded machine.
   * - D5
     - An empty HOME stopped `make all` for a user who is not root, and as
       root it wrote /.xschem.
     - medium
     - Every tool gets a home and a temporary folder inside build/.
     - make test-build (make all with HOME on a locked empty folder)
     - Fixed. make test-build passes in the CI run.
   * - D6
     - `make seq-flow` failed with FLOW_HOME unset, and PDK_ROOT=/nokit
       stopped in Magic without naming PDK_ROOT.
     - low
     - The Makefile applies the defaults of PDK_ROOT, FLOW_HOME and
       PYTHON_EXE, and every recipe that reads the kit checks PDK_ROOT first.
     - make test-build (seq-flow with FLOW_HOME unset, make sim and make all
       with PDK_ROOT=/nokit)
     - Fixed. make test-build passes in the CI run.
   * - D7
     - Figures were copied by hand and had drifted apart, seq_checks printed
       as 4.94e+04, and make plots printed a row judged at tt alone as missed
       at ff_hot.
     - medium
     - make datasheet writes every table of run figures in the datasheet and
       the README's results table from one run and names it. Numbers print
       in plain notation. A row judged at one corner is printed as not
       judged at the others.
     - make test-datasheet, make test-plots
     - Fixed. The tables of the datasheet and the README were written by make datasheet from the CI run at commit d6a94be.
   * - D8
     - The layout pictures could not be read, and the leaf schematics have no
       wires, so a sheet reads as a list of devices.
     - low
     - Layout pictures drawn by KLayout with pin labels outside the cell and
       a scale bar. Leaf schematics drawn with wires.
     - the datasheet's pictures
     - Partly fixed. scripts/plot_layout.py draws every leaf's picture with labels outside the outline on leader lines and a scale bar. The schematics are still drawn with net labels, and their pictures come with the schematic views.
   * - D9
     - The device generator's geometry was written three times, in
       ctia_amp.tcl, tgate.tcl and sh_amp.tcl.
     - low
     - One set of device-geometry procedures in layout/draw.tcl for every
       leaf.
     - DRC, LVS and a KLayout XOR of each cell's GDS before and after
     - Fixed. The XOR of every layer of bias_gm, ctia_amp, ctia_amp_row, sh_amp, sh_amp_row and tgate before and after the change was empty, and the extracted netlists were byte-identical.
   * - D10
     - One channel at each GAIN setting inside channel_short would be
       simulated with its six mismatch samples too, and double CI's longest
       run.
     - medium
     - The gain rows get gain_short, one line with one channel at each of
       GAIN = 1, 2 and 3, at the three corners and with no mismatch samples.
     - CI time printed by .ci/run
     - Open. The gain settings are not built yet.
   * - D11
     - The held CTIA output followed its local supply. The input pair's
       n-wells sat on VDD and the extraction added 113.7 fF from INN to VDD,
       so the held output moved 32.3 mV for VDD 50 mV down. A 50 mV rise of
       VSS moved it by -2.36 mV through a path inside the op-amp.
     - high
     - The pair's n-well sits on VCLAMP_HI, a reference that carries no
       supply current. The VSS path is M2's gate-drain overlap onto the
       mirror's diode node D3, which follows VSS. PMOS cascodes with their
       gates on VCLAMP_LO hold the pair's drains away from D3 and X, and a
       Metal4 plane on VCLAMP_HI shields the pair's gates from the bottom
       plates of Cc and CB.
     - ctia_supply_hold (project row, every corner)
     - Fixed. ctia_supply_hold is met at every corner in the CI run at commit d6a94be, the VSS step the worse each time: 0.424 mV at tt (VDD step +0.168 mV, VSS step -0.424 mV), 0.410 mV at ss_cold (+0.159, -0.410) and 0.465 mV at ff_hot (+0.194, -0.465), on the extracted CTIA with its own bias. About 0.25 mV of the VSS figure is the 10 fF wire estimate on INN in spice/ctia.spice, which the drawn tile replaces. INN couples 0.12 fF to VDD and 1.55 fF to VSS in the extracted core (113.7 fF and 1.40 fF before).
   * - D12
     - The rail table did not add up at 0.025 Ohm a tile. A group of 8
       switching at mid-row would step the rails by 3.3 mV.
     - medium
     - Rails of at most 0.015 Ohm a tile.
     - the tile's rail figures, array_shift
     - Open. The tile is not drawn yet.
   * - D13
     - In nominal mode RST opens inside two MODE windows (groups 16 and 17),
       and the array bench judged a channel of group 24 with those groups
       lumped away.
     - medium
     - The array bench judges a channel of group 17 with group 16 as the
       previous group, over line 1's RST closing to after group 17's slots in
       line 2.
     - array_shift
     - Open. The array bench is not built yet.
   * - D14
     - Six array runs with gain_short would take CI past 30 minutes.
     - medium
     - The array window of D13, and the resistor bodies folded (D4).
     - CI time printed by .ci/run
     - Open. The array bench is not built yet. CI took 1386 s on 8 cores without it.
   * - D15
     - The datasheet named no detector pair, though a pair of lower
       resistance raises the output noise.
     - medium
     - DET and the Noise section name the 1 MOhm pair and why a lower one
       raises the noise.
     - the datasheet
     - Fixed.
