// Sequencer reset test

`timescale 1ns / 1ps

module seq_reset;

    localparam int GROUPS = 8;
    localparam int LINE = 434;
    localparam real PERIOD = 160.0;
    localparam real BETWEEN_EDGES = 50.0;
    localparam real TIMEOUT_NS = 2.0 * LINE * LINE * PERIOD;

    logic              clk = 1'b0;
    logic              rst_n = 1'bx;
    logic              line_start = 1'b0;
    logic [GROUPS-1:0] hc;

    int checks = 0;
    int unknowns = 0;
    int resets = 0;
    bit watching = 1'b0;

    always #(PERIOD / 2.0) clk = ~clk;

    for (genvar g = 0; g < GROUPS; g++) begin : groups
        mode_seq sequencer (
            .clk(clk),
            .rst_n(rst_n),
            .line_start(line_start),
            .group(3'(g)),
            .hc(hc[g])
        );
    end

    task automatic check(string where);
        checks += GROUPS;
        if ($isunknown(hc))
            for (int g = 0; g < GROUPS; g++)
                if ($isunknown(hc[g])) begin
                    unknowns++;
                    $display("UNKNOWN group %0d hc = %b at %0.1f ns, %s", g, hc[g], $realtime, where);
                end
    endtask

    // check every change of an output, and each cycle after its edge and in its middle
    always @(hc) if (watching) check("on a change");
    always @(posedge clk) if (watching) begin
        #1;
        check("after the clock edge");
    end
    always @(negedge clk) if (watching) check("in the middle of the cycle");

    task automatic start_line();
        @(negedge clk);
        line_start = 1'b1;
        @(negedge clk);
        line_start = 1'b0;
    endtask

    // Assert reset in a cycle of a fresh line, at its rising edge or between
    // edges, and release it at the other point a cycle later.
    task automatic reset_at(int at_cycle, bit on_edge);
        @(negedge clk);
        line_start = 1'b1;
        @(posedge clk);
        fork
            begin
                #1;
                line_start = 1'b0;
            end
        join_none
        repeat (at_cycle) @(posedge clk);
        if (!on_edge) #(BETWEEN_EDGES);
        rst_n = 1'b0;
        resets++;
        @(posedge clk);
        if (on_edge) #(BETWEEN_EDGES);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    initial begin
        // Registers and the reset input start unknown. The power-on reset then
        // asserts between clock edges while the clock runs.
        $display("seq_reset: power-up");
        #(PERIOD / 2.0 + 30.0);
        rst_n = 1'b0;
        #0.001;
        watching = 1'b1;
        check("power-on reset asserted");
        #(3 * PERIOD);
        rst_n = 1'b1;
        repeat (LINE + 10) @(posedge clk);

        $display("seq_reset: reset at the rising edge of every cycle of a line");
        for (int c = 0; c < LINE; c++) reset_at(c, 1'b1);

        $display("seq_reset: reset between the edges of every cycle of a line");
        for (int c = 0; c < LINE; c++) reset_at(c, 1'b0);

        $display("seq_reset: one line after the last reset");
        start_line();
        repeat (LINE) @(posedge clk);

        $display("resets = %0d", resets);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // stop a run that hangs
    initial begin
        #(TIMEOUT_NS);
        $fatal(1, "seq_reset: no end after %0.0f ns", TIMEOUT_NS);
    end

endmodule
