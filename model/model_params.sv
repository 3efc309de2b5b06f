// Model parameter store
//
// The parameter file is read once, at time 0, from the path given as +params=PATH.
// Each line is "name value" or "name[index] value", in SI units, and a line that
// begins with # is a comment. A missing name, a garbled line or a value out of its
// table's bounds stops the simulation.
//
// Names the model reads, one a line:
//
//   ui                      s     unit interval, 625e-12 at 1.6 Gb/s
//   temperature             C     temperature at which the file's delays were measured
//   vdd                     V     core supply
//   vddq                    V     DRAM driver supply
//   channel_step            s     time step of the three pulse responses
//   channel_victim[i]       V     a DQ's pad voltage at i*channel_step after its own driver starts a one-UI high pulse, driver idle low
//   channel_lower[i]        V     the same pad's voltage for a one-UI high pulse on its lower neighbour
//   channel_upper[i]        V     the same pad's voltage for a one-UI high pulse on its upper neighbour
//   channel_dqs_delay       s     start of the driver's DQS edge to the differential zero crossing at the DQS pads, rising and falling edges averaged
//   preamp_gain             V/V   differential gain at low frequency
//   preamp_pole_hz          Hz    the preamp's one pole
//   preamp_offset           V     input-referred offset, added to the pad voltage
//   preamp_delay            s     the preamp's output delay beyond its pole, on the channel's pulse with the slicers clocked
//   vref_volts[0..63]       V     Vref ladder output per code
//   slicer_aperture         s     time after outp's 50 % crossing at which the rising slicer takes its input
//   slicer_aperture_fall    s     time after outn's 50 % crossing at which the falling slicer takes its input
//   slicer_resolve_delay    s     clock's 50 % crossing to a settled decision
//   slicer_trim_step        V     threshold change per trim code at the slicer input, code 32 is zero trim and a higher code raises the threshold
//   slicer_offset_rise      V     rising slicer's threshold at trim code 32, at its input
//   slicer_offset_fall      V     falling slicer's threshold at trim code 32, at its input
//   pd_aperture             s     the detector's aperture offset, negative when it samples ref before fb's crossing
//   pd_resolve_delay        s     fb's rising edge to the detector's settled decision
//   dac_settle_time         s     a DLL code step to the new line delay
//   master_delay[0..63]     s     master line delay from ref to out per DLL code, negative for a code that stalls the line
//   slave_ratio             1     one slave stage's delay over one master stage's
//   slave_mux_delay         s     slave selector and output buffer, added to every tap
//   slave_tap_offset[0..7]  s     slave tap's measured delay less the straight line of ratio and selector
//   slave_duty_change[0..7]  s    slave tap's delay from the input's falling edge less that from its rising edge
//   deskew_delay[0..31]     s     deskew line delay per code
//   deskew_bias_delay       s     master line delay on the bias at which the deskew tables were measured
//   deskew_scale            1     a deskew delay d moves by (deskew_scale x d + deskew_scale_offset) x (master delay / deskew_bias_delay - 1)
//   deskew_scale_offset     s     fitted with deskew_scale on the bias of the master codes beside the lock code
//   deskew_duty_change[0..31]  s  deskew line's delay from the input's falling edge less that from its rising edge
//   phase_rise_delay[0..7]  s     clock driver trim, added from its input's rising edge to outp rising, per code
//   phase_fall_delay[0..7]  s     clock driver trim, added from its input's falling edge to outn rising, per code
//   receiver_delay          s     DQS pads' zero crossing to the dqs_rx output, rising edge
//   receiver_duty_error     s     dqs_rx output's high time minus the input's
//   gate_delay              s     dqs_gate, in to out
//   gate_duty_change        s     dqs_gate output's high time minus the input's
//   gate_enable_delay       s     master-line tap to the gate enable at dqs_gate
//   spine_delay             s     slave line output to a deskew line input
//   spine_duty_change       s     the spine's output high time minus the input's
//   driver_delay            s     clock driver, input to outp at trim code 0
//   first_pulse_rise_delay  s     first rising strobe edge after static low, driver to outp, less the steady delay
//   first_pulse_fall_delay  s     first falling strobe edge after static low, driver to outn, less the steady delay
//   start_edge_rise_delay[0..7]  s  rising strobe edge k after static low, driver through the channel to outp, less the
//                                   steady delay; a file without it gives edge 0 first_pulse_rise_delay and the rest 0
//   start_edge_fall_delay[0..7]  s  the same for falling edge k and outn
//   drift_per_kelvin        s/K   change of the untracked delay (receiver, gate, spine, driver) per kelvin above temperature
//
// Times are returned in picoseconds, because the model runs on a 1 ps time unit.
// Every other value is returned as written.

`timescale 1ps/1fs

module model_params;

  localparam integer CAPACITY = 16384;

  string names [0:CAPACITY-1];
  real values [0:CAPACITY-1];
  integer count = 0;
  bit loaded = 0;
  string path;

  // Count the model's assertion failures, which every bench reads
  integer assertion_failures = 0;

  // Checks at time 0 are skipped, because every input is unknown until the logic's reset has acted.
  function automatic void fail(input string message);
    if ($realtime == 0.0)
      return;
    assertion_failures = assertion_failures + 1;
    $display("MODEL ASSERTION at %0.1f ps: %s", $realtime, message);
  endfunction

  // Read the file once
  function automatic void load();
    integer fd;
    integer fields;
    integer line_number;
    string line;
    string name;
    real value;
    if (loaded)
      return;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model_params: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_params: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number = line_number + 1;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
        continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2)
        $fatal(1, "model_params: %s line %0d is not 'name value': %s", path, line_number, line);
      if (count == CAPACITY)
        $fatal(1, "model_params: %s holds more than %0d values", path, CAPACITY);
      names[count] = name;
      values[count] = value;
      count = count + 1;
    end
    $fclose(fd);
    loaded = 1;
    $display("model_params: %0d values from %s", count, path);
  endfunction

  // Find a name, -1 when absent
  // The search starts after the last name found, because tables are read in file order.
  integer last_found = 0;

  function automatic integer find(input string name);
    integer i;
    integer n;
    load();
    find = -1;
    for (n = 0; n < count; n = n + 1) begin
      i = (last_found + 1 + n) % count;
      if (names[i] == name) begin
        find = i;
        last_found = i;
        break;
      end
    end
  endfunction

  // Return a scalar, stopping when it is missing
  function automatic real value(input string name);
    integer i;
    i = find(name);
    if (i < 0)
      $fatal(1, "model_params: %s has no value for %s", path, name);
    value = values[i];
  endfunction

  // Return a time in picoseconds
  function automatic real time_ps(input string name);
    time_ps = value(name) * 1.0e12;
  endfunction

  // Return one table entry
  function automatic real entry(input string name, input integer index);
    entry = value($sformatf("%s[%0d]", name, index));
  endfunction

  // Return one table entry as a time in picoseconds
  function automatic real entry_ps(input string name, input integer index);
    entry_ps = entry(name, index) * 1.0e12;
  endfunction

  // Count a table's entries from index 0
  function automatic integer length(input string name);
    integer n;
    n = 0;
    while (find($sformatf("%s[%0d]", name, n)) >= 0)
      n = n + 1;
    length = n;
  endfunction

endmodule
