// lomrail model driver
`timescale 1ns/1ps

module lomrail_model_drive;
  parameter real STEP_NS = 0.05;
  localparam real PI = 3.14159265358979;

  real vin, vhold, vdd, vss, vddd, ibias;
  logic sample, pd;
  logic [5:0] trim_p, trim_n;

  lomrail_model #(.STEP_NS(STEP_NS)) dut (
    .vin(vin), .vhold(vhold), .vdd(vdd), .vss(vss), .vddd(vddd), .ibias(ibias),
    .sample(sample), .pd(pd), .trim_p(trim_p), .trim_n(trim_n)
  );

  // Sign and magnitude pins of a signed code
  function automatic logic [5:0] pins(input int code);
    return {code > 0, 5'(code < 0 ? -code : code)};
  endfunction

  string stimulus, out_path;
  integer out_file;
  int code_p, code_n;

  // Stimulus rows
  real row_time [$];
  real row_level [$];
  logic row_sample [$];
  logic row_pd [$];

  initial begin
    vss = 0.0;
    vddd = 1.2;
    ibias = 10e-6;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
    if (!$value$plusargs("code_p=%d", code_p)) code_p = 0;
    if (!$value$plusargs("code_n=%d", code_n)) code_n = 0;
    trim_p = pins(code_p);
    trim_n = pins(code_n);
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("lomrail_model_drive: no +out file");
      $fatal(1);
    end
    out_file = $fopen(out_path, "w");
    if ($value$plusargs("stimulus=%s", stimulus))
      play(stimulus);
    else
      sine_record();
    $fclose(out_file);
    $finish;
  end

  // Each step of the stimulus waits #0 after its delay, so that the model's
  // own step at the same time has run before the inputs change and vhold is
  // read, in Icarus and in Verilator alike. (The sine record below moves vin
  // before the model's step in both without it.)

  // Play a piecewise-linear stimulus of "row_time vin sample pd" rows and write vhold
  task automatic play(input string path);
    integer fd, count;
    string line;
    real t, v, dump_ns, next_dump;
    integer s, p, i;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("lomrail_model_drive: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count <= 1 || line.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%f %f %d %d", t, v, s, p) != 4) begin
        $display("lomrail_model_drive: unreadable stimulus line: %s", line);
        $fatal(1);
      end
      row_time.push_back(t);
      row_level.push_back(v);
      row_sample.push_back(1'(s));
      row_pd.push_back(1'(p));
    end
    $fclose(fd);
    if (row_time.size() < 2) begin
      $display("lomrail_model_drive: fewer than two stimulus rows in %s", path);
      $fatal(1);
    end
    if (!$value$plusargs("dump_ns=%f", dump_ns)) dump_ns = 0.1;

    // start from the first row's input, settled
    vin = row_level[0];
    sample = row_sample[0];
    pd = row_pd[0];
    i = 0;
    next_dump = 0.0;
    while ($realtime <= row_time[row_time.size() - 1]) begin
      while (i < row_time.size() - 2 && $realtime >= row_time[i + 1])
        i++;
      vin = row_level[i] + (row_level[i + 1] - row_level[i]) * ($realtime - row_time[i]) / (row_time[i + 1] - row_time[i]);
      if ($realtime >= row_time[i + 1]) begin
        vin = row_level[i + 1];
        sample = row_sample[i + 1];
        pd = row_pd[i + 1];
      end else begin
        sample = row_sample[i];
        pd = row_pd[i];
      end
      if ($realtime >= next_dump - 1e-6) begin
        $fdisplay(out_file, "%.4f %.9f %.9f", $realtime, vin, vhold);
        next_dump = next_dump + dump_ns;
      end
      #(STEP_NS);
      #0;
    end
  endtask

  // Sample a coherent sine: track half a period, hold half, read at the end of the hold
  task automatic sine_record();
    real amplitude, frequency, rate, centre, period_ns, t;
    integer samples, n;
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency) ||
        !$value$plusargs("rate=%f", rate) || !$value$plusargs("samples=%d", samples)) begin
      $display("lomrail_model_drive: a sine record needs +amplitude +frequency +rate +samples");
      $fatal(1);
    end
    centre = vdd / 2.0;
    period_ns = 1e9 / rate;
    pd = 0;
    sample = 1;
    vin = centre;
    #(1000.0);
    for (n = 0; n < samples; n++) begin
      sample = 1;
      t = 1000.0 + (n + 0.5) * period_ns;
      while ($realtime < t) begin
        vin = centre + amplitude * $sin(2.0 * PI * frequency * ($realtime - 1000.0) * 1e-9);
        #(STEP_NS);
      end

      // hold, the buffer still following the input
      sample = 0;
      t = 1000.0 + (n + 1) * period_ns - 1.0;
      while ($realtime < t) begin
        vin = centre + amplitude * $sin(2.0 * PI * frequency * ($realtime - 1000.0) * 1e-9);
        #(STEP_NS);
      end
      $fdisplay(out_file, "%0d %.9f", n, vhold);
      #(1.0);
    end
  endtask
endmodule
