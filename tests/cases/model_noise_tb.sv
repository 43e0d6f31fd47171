// Writes a seeded Gaussian sequence of the model's noise sources, one sample a line.
module model_noise_tb;
  initial begin
    gauss::source source;
    real sigma;
    int count, file;
    string path;
    if (!$value$plusargs("sigma=%g", sigma)) $fatal(1, "no +sigma");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    file = $fopen(path, "w");
    source = new(1);
    for (int i = 0; i < count; i++) $fwrite(file, "%0d 0 %.9e 0\n", i, sigma * source.normal());
    $fclose(file);
    $finish;
  end
endmodule
