// Sequencer testbench around the S&H model

`timescale 1ns / 1ps

module seq_tb;

    localparam int GROUPS = 8;
    localparam int SLOTS = 48;
    localparam int PRE = 8;
    localparam int LEAD = 4;
    localparam int LINE = 434;
    localparam real PERIOD = 160.0;
    localparam real SEL_DELAY = 10.3;
    localparam real TOLERANCE_V = 1e-3;
    localparam real TIMEOUT_NS = 20.0 * LINE * PERIOD;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              line_start = 1'b0;
    logic [GROUPS-1:0] hc;

    // one bus, driven by the channel whose gate is closed
    real bus = 1.5;

    // The read groups' channels take turns in one model for each group,
    // because every bus step wakes every model that listens to the bus.
    localparam int READ_GROUPS = 2;
    logic [READ_GROUPS-1:0] sel = '0;
    real held [READ_GROUPS];

    int checks = 0;
    int failures = 0;
    int slots_read = 0;
    int slots_expected = 0;
    int slots_aborted = 0;
    real worst_error_v = 0.0;

    // reference line count, from the bench's own LINE_START
    int cycle = -1;
    bit counting = 1'b0;
    int line = 0;
    int reading = -1;
    real hc_rise_ns [GROUPS];

    always #(PERIOD / 2.0) clk = ~clk;

    // one sequencer for each group
    for (genvar g = 0; g < GROUPS; g++) begin : groups
        mode_seq sequencer (
            .clk(clk),
            .rst_n(rst_n),
            .line_start(line_start),
            .group(3'(g)),
            .hc(hc[g])
        );

        always @(posedge hc[g]) hc_rise_ns[g] = $realtime;
    end

    // one model for each read group
    for (genvar r = 0; r < READ_GROUPS; r++) begin : read_groups
        real out;

        sh_model sh (
            .mode(hc[r == 0 ? 0 : GROUPS - 1]),
            .sel(sel[r]),
            .held(held[r]),
            .bus_in(bus),
            .bus_out(out)
        );

        always @(out or sel[r]) if (sel[r]) bus = out;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            cycle <= -1;
        end else if (line_start) begin
            counting <= 1'b1;
            cycle <= 0;
            line <= line + 1;
        end else if (counting) begin
            cycle <= cycle + 1;
        end
    end

    function automatic bit expected(int at_cycle, int group);
        return counting && at_cycle >= SLOTS * group + PRE - LEAD && at_cycle <= SLOTS * group + PRE + SLOTS - 1;
    endfunction

    // channel read in a cycle, or -1
    function automatic int channel_of(int at_cycle);
        int slot;
        slot = at_cycle - PRE;
        if (slot >= 0 && slot < SLOTS) return slot;
        if (slot >= (GROUPS - 1) * SLOTS && slot < GROUPS * SLOTS) return slot - (GROUPS - 2) * SLOTS;
        return -1;
    endfunction

    function automatic int group_of(int channel);
        return channel < SLOTS ? 0 : GROUPS - 1;
    endfunction

    function automatic int slot_of(int channel);
        return channel < SLOTS ? channel : channel + (GROUPS - 2) * SLOTS;
    endfunction

    // Alternate low and high levels from slot to slot, and swap them from line
    // to line, so each read within a line moves the bus by more than 1 V.
    function automatic real level(int channel, int at_line);
        real spread;
        spread = 0.01 * (channel % SLOTS);
        return ((channel + at_line) % 2) ? 2.5 - spread : 0.5 + spread;
    endfunction

    // slots that the line timing reads before a cycle
    function automatic int reads_before(int at_cycle);
        int count;
        count = 0;
        for (int k = 0; k < at_cycle; k++)
            if (channel_of(k) >= 0) count++;
        return count;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL line %0d cycle %0d at %0.1f ns: %s", line, cycle, $realtime, message);
    endtask

    task automatic check(bit good, string message);
        checks++;
        if (!good) fail(message);
    endtask

    // check every group's window in the middle of each cycle
    always @(negedge clk) begin
        for (int g = 0; g < GROUPS; g++)
            check(hc[g] === expected(cycle, g),
                  $sformatf("group %0d hc = %b, expected %b", g, hc[g], expected(cycle, g)));
    end

    // The op-amp counts as high-current only mode_ns after MODE rises, so the
    // logic check asks the same of the window at every SEL closure. Both
    // models read one parameter file, so the first one's values serve.
    task automatic check_mode(int channel, string moment);
        int group;
        real mode_ns;
        group = group_of(channel);
        mode_ns = read_groups[0].sh.mode_ns;
        check(hc[group] === 1'b1,
              $sformatf("slot %0d %s in hold mode, group %0d hc = %b", slot_of(channel), moment, group, hc[group]));
        check(hc[group] !== 1'b1 || $realtime - hc_rise_ns[group] >= mode_ns,
              $sformatf("slot %0d %s %0.1f ns after MODE rose, before the op-amp's %0.1f ns",
                        slot_of(channel), moment, $realtime - hc_rise_ns[group], mode_ns));
    endtask

    // read slots of groups 0 and 7 with SEL closed from 10.3 ns into the cycle to its end
    always @(posedge clk or negedge rst_n) begin : line_timing
        real want;
        real error;

        // A reset aborts the line, so the slot that it cuts short is counted
        // apart and not judged.
        if (reading >= 0) begin
            if (rst_n) begin
                check_mode(reading, "opens");
                want = held[reading / SLOTS] + 1e-3 * read_groups[0].sh.offset_high_mv;
                error = bus > want ? bus - want : want - bus;
                if (error > worst_error_v) worst_error_v = error;
                check(error <= TOLERANCE_V,
                      $sformatf("slot %0d read %0.4f V, held %0.4f V plus offset gives %0.4f V",
                                slot_of(reading), bus, held[reading / SLOTS], want));
                slots_read++;
            end else begin
                slots_aborted++;
            end
            sel[reading / SLOTS] = 1'b0;
            reading = -1;
        end

        if (rst_n) begin
            #(SEL_DELAY);
            if (rst_n && counting && channel_of(cycle) >= 0) begin
                reading = channel_of(cycle);
                held[reading / SLOTS] = level(reading, line);
                sel[reading / SLOTS] = 1'b1;
                check_mode(reading, "closes");
            end
        end
    end

    // pulse LINE_START so the next cycle is cycle 0 of a line
    task automatic start_line();
        @(negedge clk);
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
    endtask

    // wait until a cycle of the line has begun
    task automatic wait_cycle(int target);
        while (cycle != target) begin
            @(posedge clk);
            #1;
        end
    endtask

    // run whole lines back to back
    task automatic run_lines(int count);
        repeat (count) begin
            start_line();
            wait_cycle(LINE - 1);
            slots_expected += 2 * SLOTS;
        end
    endtask

    // assert reset between the edges of a window cycle, then idle a line
    task automatic reset_in_window(int group, int at_cycle);
        $display("seq_tb: reset inside the group %0d window, cycle %0d", group, at_cycle);
        start_line();
        wait_cycle(at_cycle);
        #(PERIOD / 2.0 - 20.0);
        check(hc[group] === 1'b1, $sformatf("group %0d hc = %b before the reset, expected 1", group, hc[group]));
        rst_n = 1'b0;
        #1;
        for (int g = 0; g < GROUPS; g++)
            check(hc[g] === 1'b0, $sformatf("group %0d hc = %b just after reset, expected 0", g, hc[g]));
        #(PERIOD);
        rst_n = 1'b1;
        slots_expected += reads_before(at_cycle);
        repeat (LINE + 10) @(posedge clk);
    endtask

    // restart the line from inside a window, then run the new line
    task automatic line_start_in_window(int group, int at_cycle);
        $display("seq_tb: LINE_START inside the group %0d window, cycle %0d", group, at_cycle);
        start_line();
        wait_cycle(at_cycle - 1);
        check(hc[group] === 1'b1, $sformatf("group %0d hc = %b before LINE_START, expected 1", group, hc[group]));
        @(negedge clk);
        line_start = 1'b1;
        @(posedge clk);
        #1;
        for (int g = 0; g < GROUPS; g++)
            check(hc[g] === 1'b0, $sformatf("group %0d hc = %b at the LINE_START edge, expected 0", g, hc[g]));
        @(negedge clk);
        line_start = 1'b0;
        wait_cycle(LINE - 1);
        slots_expected += reads_before(at_cycle) + 2 * SLOTS;
    endtask

    initial begin
        for (int r = 0; r < READ_GROUPS; r++) held[r] = 1.5;

        $display("seq_tb: power-up in reset, then idle");
        #(3 * PERIOD);
        rst_n = 1'b1;
        repeat (LINE + 10) @(posedge clk);

        $display("seq_tb: three lines back to back");
        run_lines(3);

        $display("seq_tb: no LINE_START for two lines");
        repeat (2 * LINE + 100) @(posedge clk);

        line_start_in_window(0, 30);
        line_start_in_window(GROUPS - 1, 365);
        reset_in_window(0, 20);
        reset_in_window(GROUPS - 1, 360);

        $display("seq_tb: one line after the resets");
        run_lines(1);
        repeat (20) @(posedge clk);

        // counts of the whole run
        $display("seq_tb: %0d slots read, %0d cut short by a reset", slots_read, slots_aborted);
        check(slots_read == slots_expected, $sformatf("%0d slots read, expected %0d", slots_read, slots_expected));
        $display("worst_error_mv = %g", 1e3 * worst_error_v);
        $display("slots_read = %0d", slots_read);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that hangs
    initial begin
        #(TIMEOUT_NS);
        $fatal(1, "seq_tb: no end after %0.0f ns", TIMEOUT_NS);
    end

endmodule
