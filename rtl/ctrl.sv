// Control logic between the pins of sucdelta and its analog loop.
module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic dout,
    output logic ovl,
    output logic int_rst
);

    localparam logic [5:0] RUN_LIMIT = 6'd32;

    // RESET SYNCHRONISER
    // Both stages are set at once by rst_n, and the release takes two rising edges of clk.
    logic reset_first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_first <= 1'b1;
            int_rst     <= 1'b1;
        end else begin
            reset_first <= 1'b0;
            int_rst     <= reset_first;
        end
    end

    // RUN LENGTH
    logic [5:0] run_length;         // equal registered bits so far, saturating
    logic [5:0] run_next;

    always_comb begin
        if (run_length == 6'd0 || cmp != dout)
            run_next = 6'd1;
        else if (run_length >= RUN_LIMIT)
            run_next = RUN_LIMIT;
        else
            run_next = run_length + 6'd1;
    end

    // FALLING-EDGE REGISTERS
    // Taken half a cycle after the comparator decides on the rising edge.
    always_ff @(negedge clk or posedge int_rst) begin
        if (int_rst) begin
            dout       <= 1'b0;
            ovl        <= 1'b0;
            run_length <= 6'd0;
        end else begin
            dout       <= cmp;
            ovl        <= (run_next == RUN_LIMIT);
            run_length <= run_next;
        end
    end

endmodule
