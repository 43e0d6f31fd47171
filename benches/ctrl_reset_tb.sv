`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real HALF_PERIOD = 97.65625;

    logic clk = 1'b0;
    logic rst_n;                    // unknown until driven, as at power-up
    logic cmp = 1'b0;
    logic dout, ovl, int_rst;

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .dout(dout),
        .ovl(ovl),
        .int_rst(int_rst)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // COMPARATOR
    // A 16-bit LFSR, changed a few ns after each rising edge as the latch would be.
    logic [15:0] lfsr = 16'hace1;

    always @(posedge clk) begin
        #5;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp  = lfsr[0];
    end

    // SAMPLING
    // Outputs are sampled 1 ns after every edge from within the first reset on, because a
    // register left out of reset can become known again once its inputs settle. The first
    // reset comes before any clock edge for the same reason.
    bit sampling = 1'b0;
    bit unknown_dout = 1'b0;
    bit unknown_ovl = 1'b0;
    bit unknown_int_rst = 1'b0;
    int samples = 0;

    always @(clk) begin
        #1;
        if (sampling) begin
            samples++;
            if ($isunknown(dout) && !unknown_dout) begin
                unknown_dout = 1'b1;
                $display("UNKNOWN dout = %b at %0t", dout, $time);
            end
            if ($isunknown(ovl) && !unknown_ovl) begin
                unknown_ovl = 1'b1;
                $display("UNKNOWN ovl = %b at %0t", ovl, $time);
            end
            if ($isunknown(int_rst) && !unknown_int_rst) begin
                unknown_int_rst = 1'b1;
                $display("UNKNOWN int_rst = %b at %0t", int_rst, $time);
            end
        end
    end

    // SEQUENCE
    int unknown_outputs;

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        sampling = 1'b1;
        repeat (4) @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (40) @(posedge clk);

        #40 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        sampling = 1'b0;

        $display("samples = %0d", samples);
        unknown_outputs = unknown_dout + unknown_ovl + unknown_int_rst;
        $display("unknown = %0d", unknown_outputs);
        $finish;
    end

endmodule
