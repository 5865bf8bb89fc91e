// Line read-out on the S&H model

`timescale 1ns / 1ps

module line_tb;

    localparam int SLOTS = 384;
    localparam int GROUP = 48;
    localparam int PRE = 8;
    localparam int LEAD = 4;
    localparam real CYCLE_NS = 160.0;
    localparam real SEL_NS = 10.3;
    localparam real READ_NS = 0.025;
    localparam bit [31:0] SEED = 32'd20240;

    real bus = 1.5;
    logic [SLOTS-1:0] sel = '0;
    logic [SLOTS/GROUP-1:0] mode = '0;
    string path;
    int csv;

    // Held level of a slot. Slots 8n, 8n+1 and 8n+2 hold 0.5 V, 2.5 V and
    // 0.5 V, so every eighth slot makes a full-scale step each way, and the
    // others take levels from 0.5 V to 2.5 V from a hash of the slot and SEED.
    function automatic real level(int slot);
        bit [31:0] x;
        case (slot % 8)
            0, 2: return 0.5;
            1: return 2.5;
            default: begin
                x = slot * 32'd2654435761 + SEED;
                x = (x ^ (x >> 16)) * 32'h045d9f3b;
                x = x ^ (x >> 16);
                return 0.5 + 2.0 * x / 4294967296.0;
            end
        endcase
    endfunction

    // one model a channel, all on one bus
    // The bus follows a channel only when its output moves, so each model
    // reads the bus level of before its own closure.
    genvar k;
    generate
        for (k = 0; k < SLOTS; k++) begin : channel
            real held = level(k);
            real out;
            sh_model model (.mode(mode[k / GROUP]), .sel(sel[k]), .held(held), .bus_in(bus), .bus_out(out));
            always @(out) if (sel[k]) bus = out;
        end
    endgenerate

    // run the line's slots, reading the bus at the end of each
    initial begin : line
        int cycle;
        int slot;
        real held;

        if (!$value$plusargs("csv=%s", path))
            $fatal(1, "line_tb: no output file, give +csv=FILE");
        csv = $fopen(path, "w");
        if (csv == 0)
            $fatal(1, "line_tb: cannot write %s", path);
        $fwrite(csv, "slot,held_v,read_v,error_mv\n");

        for (cycle = 0; cycle < PRE + SLOTS; cycle++) begin
            if (cycle >= PRE - LEAD && (cycle - PRE + LEAD) % GROUP == 0
                    && (cycle - PRE + LEAD) / GROUP < SLOTS / GROUP)
                mode[(cycle - PRE + LEAD) / GROUP] = 1'b1;
            if (cycle < PRE) begin
                #(CYCLE_NS);
            end else begin
                slot = cycle - PRE;
                held = level(slot);
                #(SEL_NS) sel[slot] = 1'b1;
                #(CYCLE_NS - SEL_NS - READ_NS);
                $fwrite(csv, "%0d,%.6f,%.6f,%.4f\n", slot, held, bus, 1e3 * (bus - held));
                #(READ_NS) sel[slot] = 1'b0;
                if (slot % GROUP == GROUP - 1)
                    mode[slot / GROUP] = 1'b0;
            end
        end
        $fclose(csv);
        $display("line_tb: %0d slots in %s", SLOTS, path);
        $finish;
    end

endmodule
