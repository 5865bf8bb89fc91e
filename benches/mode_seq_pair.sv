// Group sequencers for one co-simulation

`timescale 1ns / 1ps

// ngspice runs one Icarus image a deck, so a bench with several groups wraps
// their sequencers here: up to three, one for each group input.
module mode_seq_pair (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       line_start,
    input  logic [2:0] group_first,
    input  logic [2:0] group_second,
    input  logic [2:0] group_third,
    output logic       hc_first,
    output logic       hc_second,
    output logic       hc_third
);

    mode_seq first (
        .clk(clk),
        .rst_n(rst_n),
        .line_start(line_start),
        .group(group_first),
        .hc(hc_first)
    );

    mode_seq second (
        .clk(clk),
        .rst_n(rst_n),
        .line_start(line_start),
        .group(group_second),
        .hc(hc_second)
    );

    mode_seq third (
        .clk(clk),
        .rst_n(rst_n),
        .line_start(line_start),
        .group(group_third),
        .hc(hc_third)
    );

    // report progress every 50 pixel clocks
    // A whole-channel run takes minutes, and its log is the only sign of life.
    int unsigned cycles = 0;
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles % 50 == 49)
            $display("progress: %0d pixel clocks, %0.1f us simulated", cycles + 1, $realtime / 1000.0);
    end

endmodule
