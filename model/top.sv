// Runs the loop model on an input record and writes its bitstream and integrator outputs.
module model_top;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real  u = 0.0;
  logic d;
  real  v1, v2;

  sucdelta_loop loop (.clk, .rst, .u, .d, .v1, .v2);

  // INPUT AND RECORD
  // The input file holds one differential input in volts a line, one a cycle. The record's line n holds the
  // decision of the rising edge n and both integrators after that cycle's phase 2.
  initial begin
    string input_path, record_path, line, rest;
    int input_file, record_file, cycle, fields;
    real value;
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "model: no +input file");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model: no +record file");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "model: cannot read %s", input_path);
    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "model: cannot write %s", record_path);
    $fwrite(record_file, "# cycle bit v1 v2\n");

    // Reset falls ahead of the first rising edge, as the synchronised release does just after an edge.
    #1 rst = 1'b0;
    cycle = 0;
    while ($fgets(line, input_file) > 0) begin
      // A number alone reads 1, or -1 under Verilator, which counts the missing word after it as the end.
      fields = $sscanf(line, "%g%s", value, rest);
      if ($sscanf(line, "%s", rest) != 1 || (fields != 1 && fields != -1))
        $fatal(1, "model: garbled input line %0d: %s", cycle, line);
      u = value;
      #4 clk = 1'b1;
      #1 $fwrite(record_file, "%0d %0d %.9e %.9e\n", cycle, d, v1, v2);
      #4 clk = 1'b0;
      #1 cycle++;
    end
    if (cycle == 0) $fatal(1, "model: %s holds no input", input_path);
    $fclose(input_file);
    $fclose(record_file);
    $finish;
  end

endmodule
