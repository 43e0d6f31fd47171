`timescale 1ns / 1ps

module ctrl_bench_tb;

    localparam real HALF_PERIOD = 97.65625;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam real FULL_SCALE = 0.5;       // VREFP - VREFN, V
    localparam int RUN_LIMIT = 32;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real  u = 0.0;
    logic override = 1'b0;                  // the testbench drives cmp instead of the model
    logic forced = 1'b0;
    logic decision, cmp, dout, ovl, int_rst;
    real  v1, v2;

    assign cmp = override ? forced : decision;

    sucdelta_loop loop (
        .clk(clk),
        .rst(int_rst),
        .u(u),
        .d(decision),
        .v1(v1),
        .v2(v2)
    );

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .dout(dout),
        .ovl(ovl),
        .int_rst(int_rst)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %.1f ns", what, $realtime);
        end
    endtask

    // MONITORS
    // The decision is taken 10 ns after each rising edge, once the latch has settled, and
    // every falling edge out of reset must register it. A reference run counter gives the
    // expected ovl at each falling edge.
    bit   active = 1'b0;                    // out of reset, bits are registered
    bit   in_reset = 1'b0;
    logic taken = 1'b0;                     // cmp 10 ns after the last rising edge
    logic registered = 1'b0;                // dout after the last falling edge
    logic last_bit = 1'b0;
    int   run = 0;                          // equal bits so far, reference

    always @(posedge clk) begin
        #1;
        if (active)
            check(dout === registered, "dout changed on a rising edge");
        if (in_reset)
            check(dout === 1'b0 && ovl === 1'b0, $sformatf("dout %b and ovl %b not held low in reset", dout, ovl));
        if (!rst_n)
            check(int_rst === 1'b1, "int_rst low while rst_n is low");
        #9;
        taken = cmp;
    end

    always @(negedge clk) begin
        #1;
        if (in_reset)
            check(dout === 1'b0 && ovl === 1'b0, $sformatf("dout %b and ovl %b not held low in reset", dout, ovl));
        if (active) begin
            check(dout === taken, $sformatf("dout %b against decision %b half a cycle earlier", dout, taken));
            if (run == 0 || taken != last_bit)
                run = 1;
            else if (run < 1000)
                run++;
            last_bit = taken;
            check(ovl === (run >= RUN_LIMIT), $sformatf("ovl %b after %0d equal bits", ovl, run));
        end
        registered = dout;
    end

    // RESET SEQUENCE
    // rst_n falls in the middle of phase 1 and rises in the middle of phase 2, so that
    // neither edge of rst_n lines up with a clock edge.
    task automatic reset_sequence();
        @(posedge clk);
        #30;
        active = 1'b0;
        rst_n = 1'b0;
        #1;
        check(int_rst === 1'b1, "int_rst did not rise at once when rst_n fell");
        check(dout === 1'b0 && ovl === 1'b0, $sformatf("dout %b and ovl %b not cleared at once by rst_n", dout, ovl));
        in_reset = 1'b1;
        run = 0;
        repeat (3) @(posedge clk);

        @(negedge clk);
        #30;
        rst_n = 1'b1;
        #1;
        check(int_rst === 1'b1, "int_rst fell with rst_n, before any rising edge");
        @(posedge clk);
        #1;
        check(int_rst === 1'b1, "int_rst fell after one rising edge");
        @(posedge clk);
        #1;
        check(int_rst === 1'b0, "int_rst still high two rising edges after the release");
        in_reset = 1'b0;
        active = 1'b1;
    endtask

    // MODEL RUNS
    // The input is set in phase 2, ahead of the rising edge where the model samples it.
    // Returns the mean of the bitstream as +-1, leaving out the first 32 cycles.
    task automatic run_input(real level, real amplitude, real frequency, int cycles, output real mean);
        real total = 0.0;
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk);
            #2;
            if (n >= 32)
                total += dout ? 1.0 : -1.0;
            u = level + amplitude * $sin(6.283185307179586 * frequency * PERIOD * 1e-9 * n);
        end
        mean = total / (cycles - 32);
    endtask

    // DIRECTED RUNS
    // Each bit is driven 5 ns after the rising edge, as the comparator would.
    task automatic drive_bits(logic value, int count);
        repeat (count) begin
            @(posedge clk);
            #5;
            forced = value;
            override = 1'b1;
        end
    endtask

    task automatic directed_runs(logic value);
        int lengths[4] = '{31, 32, 33, 64};
        drive_bits(!value, 1);
        foreach (lengths[i]) begin
            drive_bits(value, lengths[i]);
            @(negedge clk);
            #2;
            check(ovl === (lengths[i] >= RUN_LIMIT),
                $sformatf("ovl %b after a run of %0d bits of %b", ovl, lengths[i], value));
            drive_bits(!value, 1);
            @(negedge clk);
            #2;
            check(ovl === 1'b0, $sformatf("ovl %b at the differing bit after %0d bits of %b", ovl, lengths[i], value));
        end
    endtask

    // SEQUENCE
    real mean;
    bit  overloaded;

    initial begin
        repeat (2) @(posedge clk);
        reset_sequence();

        run_input(0.25 * FULL_SCALE, 0.0, 0.0, 544, mean);
        $display("dc_mean = %.4f", mean);
        check(mean > 0.22 && mean < 0.28, $sformatf("bitstream mean %.4f at 0.25 of full scale", mean));

        run_input(0.0, 0.5 * FULL_SCALE, 10e3, 1024, mean);
        $display("sine_mean = %.4f", mean);

        directed_runs(1'b1);
        directed_runs(1'b0);
        @(posedge clk);
        #5;
        override = 1'b0;

        overloaded = 1'b0;
        for (int n = 0; n < 100; n++) begin
            @(negedge clk);
            u = FULL_SCALE;
            #2;
            if (ovl)
                overloaded = 1'b1;
        end
        check(overloaded, "ovl never rose at full scale");
        check(ovl === 1'b1, "ovl low at the end of the full-scale run");

        reset_sequence();
        u = 0.0;
        run_input(0.0, 0.0, 0.0, 64, mean);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
