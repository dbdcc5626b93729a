// lomrail_seq with the sampler model
`timescale 1ns/1ps

module lomrail_seq_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int TRACK = 2;
  localparam real HELD_LIMIT_V = 4.8e-3;
  localparam real READ_DELAY_NS = 20.0;
  localparam int TIMEOUT_CYCLES = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic done = 1'b0;
  logic duty = 1'b0;
  logic sample, pd, ready;

  real vin = 0.1;
  real vhold;
  real vdd;
  real vss = 0.0;
  real vddd = 1.2;
  real ibias = 10.0e-6;
  logic [5:0] trim_p = '0;
  logic [5:0] trim_n = '0;

  // Input levels, mostly 2.4 V steps in the bottom, middle and top windows
  real levels[12];
  int level_index = 0;

  int wake_cycles;
  int failures = 0;
  int taken = 0;
  int held = 0;
  int released = 0;
  int abandoned = 0;
  real worst_error = 0.0;

  lomrail_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .done(done),
      .duty(duty),
      .sample(sample),
      .pd(pd),
      .ready(ready)
  );

  lomrail_model sampler (
      .vin(vin),
      .vhold(vhold),
      .vdd(vdd),
      .vss(vss),
      .vddd(vddd),
      .ibias(ibias),
      .sample(sample),
      .pd(pd),
      .trim_p(trim_p),
      .trim_n(trim_n)
  );

  always #(PERIOD_NS / 2) clk = !clk;

  // Print the first failures only, but count them all
  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Find the one value of a key in the model's parameter file
  function automatic string read_value(input string path, input string key);
    int file;
    int found;
    string line;
    string name;
    string text;
    string value;
    found = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the model parameters %s", path);
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%s %s", name, text) == 2 && name == key) begin
        value = text;
        found++;
      end
    end
    $fclose(file);
    if (found != 1) $fatal(1, "%s appears %0d times in %s", key, found, path);
    return value;
  endfunction

  function automatic int read_code(input string path, input string key);
    string text;
    int code;
    text = read_value(path, key);
    if ($sscanf(text, "%d", code) != 1 || $sformatf("%0d", code) != text)
      $fatal(1, "%s in %s is not an integer: %s", key, path, text);
    if (code < -31 || code > 31) $fatal(1, "%s = %0d is out of the 6-bit range", key, code);
    return code;
  endfunction

  function automatic real read_real(input string path, input string key);
    string text;
    string rest;
    real value;
    text = read_value(path, key);
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "%s in %s is not a number: %s", key, path, text);
    return value;
  endfunction

  // Bit 5 is set for a positive code
  function automatic logic [5:0] sign_magnitude(input int code);
    logic [4:0] magnitude;
    magnitude = code < 0 ? -code : code;
    return {code > 0, magnitude};
  endfunction

  // Protocol state as the converter sees it
  bit idle = 1'b1;
  bit conversion_duty = 1'b0;
  bit overdue = 1'b0;
  int expected_cycles = 0;
  int cycle_count = 0;
  realtime last_pd_fall = -1.0e9;
  realtime last_sample_rise = -1.0e9;

  always @(negedge pd) if (rst_n === 1'b1) last_pd_fall = $realtime;
  always @(posedge sample) last_sample_rise = $realtime;

  // Check every hold edge and the held value
  always @(negedge sample) begin
    realtime now;
    real error;
    now = $realtime;
    if (rst_n === 1'b1 && last_sample_rise >= 0.0) begin
      if (pd !== 1'b0) fail("hold edge with pd asserted");
      if (now - last_pd_fall < wake_cycles * PERIOD_NS - 0.001)
        fail($sformatf("hold edge %0.1f ns after a pd release", now - last_pd_fall));
      if (now - last_sample_rise < TRACK * PERIOD_NS - 0.001)
        fail($sformatf("tracked for only %0.1f ns", now - last_sample_rise));
      #(READ_DELAY_NS);
      error = vhold - vin;
      if (error < 0.0) error = -error;
      if (error > worst_error) worst_error = error;
      if (error > HELD_LIMIT_V)
        fail($sformatf("held %0.4f V for an input of %0.4f V, %0.2f mV off", vhold, vin, error * 1.0e3));
    end
  end

  // Follow each clock edge: inputs and outputs before it, outputs after it
  always @(posedge clk) begin
    logic was_sample;
    logic was_pd;
    logic was_ready;
    bit took;
    was_sample = sample;
    was_pd = pd;
    was_ready = ready;
    took = 1'b0;

    if (rst_n === 1'b1 && idle && start) begin
      took = 1'b1;
      idle = 1'b0;
      overdue = 1'b0;
      conversion_duty = duty;
      expected_cycles = was_pd ? wake_cycles : TRACK;
      cycle_count = 0;
      taken++;
      vin = levels[level_index];
      level_index = (level_index + 1) % 12;
    end else if (!idle) begin
      cycle_count++;
    end

    #1;
    if ((^{sample, pd, ready}) === 1'bx) fail("an output is unknown");

    if (rst_n !== 1'b1) begin
      if (!idle) abandoned++;
      idle = 1'b1;
      if (sample !== 1'b0 || pd !== 1'b1 || ready !== 1'b0)
        fail($sformatf("reset gives sample %b, pd %b, ready %b", sample, pd, ready));
    end else if (took) begin
      if (sample !== 1'b1 || pd !== 1'b0 || ready !== 1'b0)
        fail($sformatf("start taken with sample %b, pd %b, ready %b", sample, pd, ready));
    end else if (idle) begin
      if (sample !== was_sample || pd !== was_pd || ready !== was_ready)
        fail("outputs moved while idle");
    end else if (!was_ready) begin
      if (ready === 1'b1) begin
        held++;
        if (cycle_count != expected_cycles)
          fail($sformatf("hold after %0d cycles of wake, %0d expected", cycle_count, expected_cycles));
      end else if (cycle_count > expected_cycles && !overdue) begin
        overdue = 1'b1;
        fail($sformatf("no hold after %0d cycles of wake", cycle_count));
      end
      if (pd !== 1'b0) fail("pd asserted during wake");
    end else if (done === 1'b1) begin
      released++;
      idle = 1'b1;
      if (ready !== 1'b0 || pd !== conversion_duty || sample !== !conversion_duty)
        fail($sformatf("after done in mode duty %b: sample %b, pd %b, ready %b", conversion_duty,
                       sample, pd, ready));
    end else begin
      if (ready !== 1'b1 || pd !== 1'b0 || sample !== 1'b0)
        fail($sformatf("conversion disturbed: sample %b, pd %b, ready %b", sample, pd, ready));
    end
  end

  // One conversion, with optional disturbances while it runs
  task automatic convert(input bit mode, input int hold_cycles, input bit flip_duty,
                         input bit restart, input bit early_done);
    int ended_before;
    int cycles;
    int held_for;
    ended_before = released;

    @(negedge clk);
    duty = mode;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (taken == 0 || idle) fail("start not taken");

    cycles = 0;
    held_for = 0;
    while (released == ended_before && cycles < TIMEOUT_CYCLES) begin
      if (flip_duty) duty = !duty;
      if (ready) begin
        start = 1'b0;
        done = held_for == hold_cycles;
        held_for++;
      end else begin
        start = restart && cycles % 2 == 0;
        done = early_done && cycles % 2 == 1;
      end
      @(negedge clk);
      cycles++;
    end
    start = 1'b0;
    done = 1'b0;
    duty = mode;
    if (released == ended_before) fail("conversion never ended");
  endtask

  // Back-to-back conversions with start held high
  task automatic run_continuous(input int count);
    int target;
    int cycles;
    int held_for;
    target = released + count;
    duty = 1'b0;
    start = 1'b1;
    cycles = 0;
    held_for = 0;
    while (released < target && cycles < count * TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (released >= target - 1 && ready) start = 1'b0;
      if (ready) begin
        done = held_for == released % 4;
        held_for++;
      end else begin
        done = 1'b0;
        held_for = 0;
      end
    end
    @(negedge clk);
    start = 1'b0;
    done = 1'b0;
    if (released < target) fail("continuous run stalled");
  endtask

  // Reset a conversion in its wake or in its hold
  task automatic abandon(input bit mode, input bit in_hold);
    int cycles;
    @(negedge clk);
    duty = mode;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (in_hold && !ready && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    reset_for(1);
  endtask

  task automatic idle_for(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic report(input string name);
    $display("logic: %-34s conversions %3d, held %3d, worst held error %0.3f mV, failures %0d",
             name, released, held, worst_error * 1.0e3, failures);
  endtask

  task automatic reset_for(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    rst_n = 1'b1;
  endtask

  initial begin
    string path;
    int code_p;
    int code_n;
    real bottom;
    real middle;
    real top;

    wake_cycles = dut.WAKE;
    if (!$value$plusargs("lomrail_params=%s", path)) path = "model/lomrail_typical.params";
    code_p = read_code(path, "trim_p_code");
    code_n = read_code(path, "trim_n_code");
    vdd = read_real(path, "vdd");
    trim_p = sign_magnitude(code_p);
    trim_n = sign_magnitude(code_n);
    $display("logic: parameters %s, vdd %0.2f V, trim codes P %0d (%b), N %0d (%b)", path, vdd,
             code_p, trim_p, code_n, trim_n);

    bottom = 0.1;
    middle = vdd / 2.0 - 1.2;
    top = vdd - 2.5;
    levels = '{bottom + 2.4, bottom, bottom + 2.4, middle, middle + 2.4, middle, middle + 2.4, top,
               top + 2.4, top, top + 2.4, top};
    $display("logic: WAKE %0d cycles (%0.0f ns), track %0d cycles (%0.0f ns), at %0.0f MHz",
             wake_cycles, wake_cycles * PERIOD_NS, TRACK, TRACK * PERIOD_NS, 1.0e3 / PERIOD_NS);

    reset_for(3);
    idle_for(4);

    convert(0, 2, 0, 0, 0);
    convert(0, 1, 0, 0, 0);
    report("start after reset, continuous");

    run_continuous(8);
    report("continuous, start held high");

    convert(1, 2, 0, 0, 0);
    idle_for(3);
    convert(1, 0, 0, 0, 0);
    convert(1, 3, 0, 0, 0);
    idle_for(5);
    convert(1, 1, 0, 0, 0);
    report("continuous to duty-cycled");

    convert(0, 2, 0, 0, 0);
    convert(0, 2, 0, 0, 0);
    idle_for(2);
    convert(0, 0, 0, 0, 0);
    report("duty-cycled to continuous");

    convert(1, 2, 0, 0, 0);
    convert(1, 2, 0, 0, 0);
    convert(0, 2, 0, 0, 0);
    report("and back to duty-cycled");

    convert(0, 2, 1, 0, 0);
    convert(1, 2, 1, 0, 0);
    convert(1, 2, 1, 0, 0);
    convert(0, 2, 1, 0, 0);
    convert(0, 2, 1, 0, 0);
    report("duty toggled during wake and hold");

    convert(1, 2, 0, 1, 0);
    convert(0, 2, 0, 1, 0);
    convert(0, 2, 0, 1, 0);
    report("start during wake");

    convert(1, 0, 0, 0, 1);
    convert(0, 1, 0, 0, 1);
    convert(0, 0, 0, 0, 1);
    report("done early");

    convert(1, 40, 0, 0, 0);
    convert(0, 40, 0, 0, 0);
    convert(0, 25, 0, 0, 0);
    report("done late");

    idle_for(3);
    reset_for(2);
    idle_for(2);
    convert(0, 2, 0, 0, 0);
    convert(1, 2, 0, 0, 0);
    reset_for(1);
    convert(1, 2, 0, 0, 0);
    report("reset while tracking, then start");

    abandon(0, 0);
    convert(0, 2, 0, 0, 0);
    abandon(1, 1);
    convert(0, 2, 0, 0, 0);
    report("reset during wake and hold");

    if (released != 39 || abandoned != 2 || taken != released + abandoned)
      fail($sformatf("%0d conversions taken, %0d ended, %0d reset, 39 and 2 expected", taken,
                     released, abandoned));

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
