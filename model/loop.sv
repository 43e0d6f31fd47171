// Real-number model of the second-order Boser-Wooley loop, one step a clock cycle.
module sucdelta_loop (
    input  logic clk,                   // rising edge: decision, then one step of both integrators
    input  logic rst,                   // holds both integrators at zero
    input  real  u,                     // differential input, V
    output logic d,                     // decision, 1 reads +1
    output real  v1,                    // first integrator at the end of phase 2, V differential
    output real  v2
);

  localparam int POINTS = 128;

  // PARAMETERS
  // With no +model file the loop is ideal: exact halves, infinite gain, full settling, no noise.
  real vref = 0.5;                      // VREFP - VREFN
  real gain1 = 0.5, gain2 = 0.5;        // Cs / Ci
  real tau1 = 0.0, tau2 = 0.0;          // linear settling time constants, s
  real slew1 = 0.0, slew2 = 0.0;        // V/s differential, 0 for none
  real kick1 = 0.0, kick2 = 0.0;        // wrong-way jump at the start of phase 2, a fraction of the step
  real phase = 93e-9;                   // time to settle in phase 2, s
  real trip_up = 0.0, trip_down = 0.0;  // comparator trip points, rising and falling input
  real noise1 = 0.0, noise2 = 0.0;      // input-referred rms a sample
  real gain_db2 = 0.0;                  // OTA2 DC gain, 0 for infinite
  longint unsigned seed = 1;

  // OTA1 over its swing: differential input (sumn - sump, out / A) against output, in rising order
  int  points1 = 0;
  real curve_out [POINTS];
  real curve_x [POINTS];

  gauss::source source1, source2;

  // INPUT OF OTA1
  // Outside the measured walk the output is held at its end, where the transistors clip or nearly do.
  function automatic real input1(real out);
    if (points1 == 0) return 0.0;
    if (out <= curve_out[0]) return curve_x[0];
    for (int i = 1; i < points1; i++)
      if (out <= curve_out[i])
        return curve_x[i-1] + (curve_x[i] - curve_x[i-1]) * (out - curve_out[i-1]) / (curve_out[i] - curve_out[i-1]);
    return curve_x[points1-1];
  endfunction

  function automatic real clip(real out);
    if (points1 == 0) return out;
    if (out < curve_out[0]) return curve_out[0];
    if (out > curve_out[points1-1]) return curve_out[points1-1];
    return out;
  endfunction

  // CHARGE TRANSFER
  // Charge on the summing node is Ci (-x - v) - Cs u at the end of phase 1 and Ci (-x' - v') + Cs (-x' - dac)
  // at the end of phase 2, where x = out / A is the OTA's input. With x from the curve this is solved for v'
  // by a few fixed-point steps, which converge at a rate of about 1.5 / A.
  function automatic real transfer1(real v, real input_minus_dac);
    real next = v + gain1 * input_minus_dac;
    for (int i = 0; i < 6; i++)
      next = clip(v + gain1 * input_minus_dac + input1(v) - (1.0 + gain1) * input1(next));
    return next;
  endfunction

  function automatic real transfer2(real v, real input_minus_dac);
    real leak;
    if (gain_db2 <= 0.0) return clip(v + gain2 * input_minus_dac);
    leak = 1.0 / (10.0 ** (gain_db2 / 20.0));
    return clip((v * (1.0 + leak) + gain2 * input_minus_dac) / (1.0 + leak + gain2 * leak));
  endfunction

  // SETTLING IN PHASE 2
  // The charge moved onto Ci first kicks the output the wrong way, and it then slews until the step left is
  // slew * tau, then settles as a single pole.
  function automatic real settle(real held, real target, real tau, real slew, real kick);
    real start = held - kick * (target - held);
    real step = target - start;
    real size = (step < 0.0) ? -step : step;
    real sign = (step < 0.0) ? -1.0 : 1.0;
    real slewing;
    if (tau <= 0.0) return target;
    if (slew <= 0.0 || size <= slew * tau) return target - step * $exp(-phase / tau);
    slewing = size / slew - tau;
    if (slewing >= phase) return start + sign * slew * phase;
    return target - sign * slew * tau * $exp(-(phase - slewing) / tau);
  endfunction

  // PARAMETER FILE
  // Lines of "name value", "curve1 out x" for each level of the gain walk, and # comments.
  task automatic load(string path);
    int file, fields;
    string line, name;
    real a, b;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot read %s", path);
    while ($fgets(line, file) > 0) begin
      // Under Verilator $sscanf gives -1, not the count, when the line ends before the format does.
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %g %g", name, a, b);
      if (fields < 0) fields = $sscanf(line, "%s %g", name, a);
      if (fields < 2) $fatal(1, "model: no value in %s", line);
      case (name)
        "vref":      vref = a;
        "gain1":     gain1 = a;
        "gain2":     gain2 = a;
        "tau1":      tau1 = a;
        "tau2":      tau2 = a;
        "slew1":     slew1 = a;
        "slew2":     slew2 = a;
        "kick1":     kick1 = a;
        "kick2":     kick2 = a;
        "phase":     phase = a;
        "trip_up":   trip_up = a;
        "trip_down": trip_down = a;
        "noise1":    noise1 = a;
        "noise2":    noise2 = a;
        "gain_db2":  gain_db2 = a;
        "seed":      seed = longint'(a);
        "curve1": begin
          if (fields != 3) $fatal(1, "model: curve1 needs an output and a summing-node voltage: %s", line);
          if (points1 == POINTS) $fatal(1, "model: more than %0d curve1 points", POINTS);
          if (points1 > 0 && a <= curve_out[points1-1]) $fatal(1, "model: curve1 out of order at %g", a);
          curve_out[points1] = a;
          curve_x[points1] = b;
          points1++;
        end
        default: $fatal(1, "model: unknown parameter %s", name);
      endcase
    end
    $fclose(file);
    if (points1 == 1) $fatal(1, "model: one curve1 point gives no gain");
  endtask

  initial begin
    string path;
    if ($value$plusargs("model=%s", path)) load(path);
    source1 = new(seed);
    source2 = new(seed + 1);
    d = 1'b0;
    v1 = 0.0;
    v2 = 0.0;
  end

  // LOOP
  always @(posedge clk) begin
    logic decision;
    real dac, sampled1, sampled2;
    decision = d ? (v2 > trip_down) : (v2 > trip_up);
    dac = decision ? vref : -vref;
    sampled1 = u + noise1 * source1.normal();
    sampled2 = v1 + noise2 * source2.normal();
    d <= decision;
    if (rst) begin
      v1 <= 0.0;
      v2 <= 0.0;
    end else begin
      v1 <= settle(v1, transfer1(v1, sampled1 - dac), tau1, slew1, kick1);
      v2 <= settle(v2, transfer2(v2, sampled2 - dac), tau2, slew2, kick2);
    end
  end

endmodule
