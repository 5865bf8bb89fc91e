// S&H model on the settling bench's bus steps

`timescale 1ns / 1ps

module settle_tb;

    real low = 0.5;
    real high = 2.5;
    real bus = 1.5;
    real out_a;
    real out_b;
    logic mode = 1'b0;
    logic sel_a = 1'b0;
    logic sel_b = 1'b0;
    string path;
    int wave;

    sh_model channel_a (.mode(mode), .sel(sel_a), .held(low), .bus_in(bus), .bus_out(out_a));
    sh_model channel_b (.mode(mode), .sel(sel_b), .held(high), .bus_in(bus), .bus_out(out_b));

    // Let the bus follow a channel only when its output moves, so the model
    // reads the bus level of before its closure.
    always @(out_a) if (sel_a) bus = out_a;
    always @(out_b) if (sel_b) bus = out_b;

    // follow the settling bench's gate times
    // The bus starts at the common mode, where channel A left it while both
    // channels tracked. Each edge is at the middle of the bench's 1 ns edge.
    initial begin
        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "settle_tb: no waveform file, give +wave=FILE");
        wave = $fopen(path, "w");
        if (wave == 0)
            $fatal(1, "settle_tb: cannot write %s", path);
        $fwrite(wave, "time v(bus) sel_a sel_b\n");

        #1500.5 mode = 1'b1;
        #2510 sel_a = 1'b1;
        #150 sel_a = 1'b0;
        #10 sel_b = 1'b1;
        #1000 sel_b = 1'b0;
        #10 sel_a = 1'b1;
        #1000 sel_a = 1'b0;
        #19.5;
        $fclose(wave);
        $display("settle_tb: wrote %s", path);
        $finish;
    end

    // sample the bus halfway between the model's steps
    initial begin
        #4000.025;
        forever begin
            $fwrite(wave, "%.6e %.9f %0d %0d\n", 1e-9 * $realtime, bus, sel_a, sel_b);
            #0.05;
        end
    end

endmodule
