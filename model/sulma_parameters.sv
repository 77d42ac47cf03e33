`timescale 1ns/1fs

// Block parameters of the model at one corner, read from the parameter file that the model bench
// writes. A missing key, a repeated key or a line that does not parse stops the run.
module sulma_parameters;
  localparam int BANDS = 8;
  localparam int GRID  = 7;
  localparam real GRID_LOW  = 0.3;
  localparam real GRID_STEP = 0.1;

  string corner;
  real ring_table [BANDS][GRID];
  bit  ring_seen  [BANDS][GRID];
  real pump_octave [4];
  bit  octave_seen [4];
  real pump_unit, pump_mismatch, pfd_gain, pfd_offset, pfd_reset, cap, vdd;
  real preset_low, preset_high, select_latency, divider_latency, gate_skew, mux_skew, bias_settle;
  real preset_settle, v2i_settle, carry, park_slip;
  bit  loaded;

  // a whole token that reads as a number, with no trailing text
  function automatic bit is_number(input string token);
    real   value;
    string rest;
    rest = "";
    if (token.len() == 0)
      return 0;
    if (!(token[0] == "-" || token[0] == "+" || token[0] == "." || (token[0] >= "0" && token[0] <= "9")))
      return 0;
    return $sscanf(token, "%f%s", value, rest) == 1;
  endfunction

  function automatic real number(input string token);
    real value;
    void'($sscanf(token, "%f", value));
    return value;
  endfunction

  function automatic bit is_whole(input string token);
    return is_number(token) && number(token) == $rtoi(number(token));
  endfunction

  localparam int SCALARS = 18;
  string scalar_names [SCALARS] = '{"pump_unit", "pump_mismatch", "pfd_gain", "pfd_offset", "pfd_reset", "cap",
                                    "vdd", "preset_low", "preset_high", "select_latency", "divider_latency",
                                    "gate_skew", "mux_skew", "bias_settle", "preset_settle", "v2i_settle",
                                    "carry", "park_slip"};
  real   scalar_values [SCALARS];
  bit    scalar_seen [SCALARS];

  task automatic load(input string file_name);
    int    handle, line_number, fields, band, octave, grid_index, slot;
    string line, key, field0, field1, field2, field3;
    real   volts, frequency;

    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "model parameters: cannot open %s", file_name);
    foreach (ring_seen[b, g]) ring_seen[b][g] = 0;
    foreach (octave_seen[k]) octave_seen[k] = 0;
    foreach (scalar_seen[k]) scalar_seen[k] = 0;
    corner = "";
    line_number = 0;

    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0)
        break;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      key = "";
      field0 = ""; field1 = ""; field2 = ""; field3 = "";
      fields = $sscanf(line, "%s %s %s %s %s", key, field0, field1, field2, field3);
      if (fields <= 0 || key == "")
        continue;

      if (key == "corner") begin
        if (fields != 2 || (field0 != "tt" && field0 != "ss" && field0 != "ff") || corner != "")
          $fatal(1, "model parameters: %s line %0d: bad corner line", file_name, line_number);
        corner = field0;
      end else if (key == "ring") begin
        if (fields != 4 || !is_whole(field0) || !is_number(field1) || !is_number(field2))
          $fatal(1, "model parameters: %s line %0d: bad ring line", file_name, line_number);
        band      = $rtoi(number(field0));
        volts     = number(field1);
        frequency = number(field2);
        grid_index = $rtoi((volts - GRID_LOW) / GRID_STEP + 0.5);
        if (band < 0 || band >= BANDS || frequency <= 0.0 || grid_index < 0 || grid_index >= GRID
            || (volts - GRID_LOW - grid_index * GRID_STEP) > 1e-6
            || (volts - GRID_LOW - grid_index * GRID_STEP) < -1e-6 || ring_seen[band][grid_index])
          $fatal(1, "model parameters: %s line %0d: ring band, vctrl or frequency out of range or repeated",
                 file_name, line_number);
        ring_table[band][grid_index] = frequency;
        ring_seen[band][grid_index]  = 1;
      end else if (key == "pump_octave") begin
        if (fields != 3 || !is_whole(field0) || !is_number(field1))
          $fatal(1, "model parameters: %s line %0d: bad pump_octave line", file_name, line_number);
        octave = $rtoi(number(field0));
        if (octave < 0 || octave > 3 || octave_seen[octave] || number(field1) <= 0.0)
          $fatal(1, "model parameters: %s line %0d: pump_octave out of range or repeated", file_name, line_number);
        pump_octave[octave] = number(field1);
        octave_seen[octave] = 1;
      end else begin
        slot = -1;
        foreach (scalar_names[k])
          if (scalar_names[k] == key)
            slot = k;
        if (slot < 0)
          $fatal(1, "model parameters: %s line %0d: unknown key %s", file_name, line_number, key);
        if (fields != 2 || !is_number(field0) || scalar_seen[slot])
          $fatal(1, "model parameters: %s line %0d: bad or repeated line for %s", file_name, line_number, key);
        scalar_values[slot] = number(field0);
        scalar_seen[slot]   = 1;
      end
    end
    $fclose(handle);

    // completeness
    if (corner == "")
      $fatal(1, "model parameters: %s: no corner line", file_name);
    foreach (ring_seen[b, g])
      if (!ring_seen[b][g])
        $fatal(1, "model parameters: %s: no ring line for band %0d at %.1f V", file_name, b, GRID_LOW + g * GRID_STEP);
    foreach (octave_seen[k])
      if (!octave_seen[k])
        $fatal(1, "model parameters: %s: no pump_octave line for octave %0d", file_name, k);
    foreach (scalar_seen[k])
      if (!scalar_seen[k])
        $fatal(1, "model parameters: %s: no %s line", file_name, scalar_names[k]);

    pump_unit       = scalar_values[0];
    pump_mismatch   = scalar_values[1];
    pfd_gain        = scalar_values[2];
    pfd_offset      = scalar_values[3];
    pfd_reset       = scalar_values[4];
    cap             = scalar_values[5];
    vdd             = scalar_values[6];
    preset_low      = scalar_values[7];
    preset_high     = scalar_values[8];
    select_latency  = scalar_values[9];
    divider_latency = scalar_values[10];
    gate_skew       = scalar_values[11];
    mux_skew        = scalar_values[12];
    bias_settle     = scalar_values[13];
    preset_settle   = scalar_values[14];
    v2i_settle      = scalar_values[15];
    carry           = scalar_values[16];
    park_slip       = scalar_values[17];
    if (cap <= 0.0 || vdd <= 0.0 || pump_unit <= 0.0 || pfd_gain <= 0.0 || bias_settle <= 0.0
        || preset_settle <= 0.0 || v2i_settle <= 0.0)
      $fatal(1, "model parameters: %s: cap, vdd, pump_unit, pfd_gain and the settling times must be positive",
             file_name);
    if (preset_high <= preset_low)
      $fatal(1, "model parameters: %s: preset_high is not above preset_low", file_name);
    if (carry <= -1.0 || carry >= 1.0)
      $fatal(1, "model parameters: %s: carry %f is outside -1 to 1", file_name, carry);
    if (park_slip <= -1e-9 || park_slip >= 1e-9)
      $fatal(1, "model parameters: %s: park_slip %g s is outside -1 to 1 ns", file_name, park_slip);
    loaded = 1;
  endtask

  // free-ring frequency, linear in vctrl between grid points and beyond the ends
  function automatic real ring_frequency(input int band, input real vctrl);
    real clamped, position;
    int  segment;
    clamped  = vctrl < 0.0 ? 0.0 : vctrl > vdd ? vdd : vctrl;
    position = (clamped - GRID_LOW) / GRID_STEP;
    segment  = position < 0.0 ? 0 : position >= GRID - 1 ? GRID - 2 : $rtoi(position);
    return ring_table[band][segment]
         + (position - segment) * (ring_table[band][segment + 1] - ring_table[band][segment]);
  endfunction

  function automatic real pump_current(input int code);
    return pump_unit * pump_octave[code >> 5] * (35 + (code & 31));
  endfunction

  function automatic real preset_voltage(input int code);
    return preset_low + (preset_high - preset_low) * code / 31.0;
  endfunction
endmodule
