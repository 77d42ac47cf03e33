// Stand-in for the closed-loop runner, with its plusargs and its printed lines. It reads the band's
// frequency table from the parameter file and gives a lock time and loop gain that follow the arguments.
module tb_lock;
  string params;
  real fref, vctrl0, lock_time, k_loop;
  int band_override, band, cycles, file, count, ring_lines;
  string key, line;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params");
    if (!$value$plusargs("fref=%f", fref) || fref <= 0) $fatal(1, "no +fref");
    if (!$value$plusargs("vctrl0=%f", vctrl0)) $fatal(1, "no +vctrl0");
    if (!$value$plusargs("band_override=%d", band_override)) band_override = -1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    file = $fopen(params, "r");
    if (file == 0) $fatal(1, "can't open %s", params);
    ring_lines = 0;
    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count > 0 && $sscanf(line, "%s", key) == 1 && key == "ring") ring_lines++;
    end
    $fclose(file);
    if (ring_lines != 56) $fatal(1, "%0d ring lines in %s", ring_lines, params);

    // The stand-in never locks from above 1.25 V, and a forced band moves K
    band = band_override >= 0 ? band_override : (fref > 200e6 ? 5 : 3);
    lock_time = vctrl0 > 1.25 ? -1 : 5e-6 + vctrl0 * 1e-6 + (fref > 200e6 ? 0.5e-6 : 0.0);
    k_loop = 0.135 + 0.005 * (band - (fref > 200e6 ? 5 : 3));
    $display("lock_time_s = %g", lock_time);
    $display("cal_fail = %0d", lock_time < 0 ? 1 : 0);
    $display("band = %0d", band);
    $display("preset_code = 12");
    $display("pump_code = 55");
    $display("vctrl_lock = %f", 0.55);
    $display("k_loop = %f", k_loop);
    $display("runt_count = 0");
    $finish;
  end
endmodule
