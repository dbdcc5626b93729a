// lomrail real-number model
`timescale 1ns/1ps

module lomrail_model (
  input  real        vin,
  output real        vhold,
  input  real        vdd,
  input  real        vss,
  input  real        vddd,
  input  real        ibias,
  input  logic       sample,
  input  logic       pd,
  input  logic [5:0] trim_p,
  input  logic [5:0] trim_n
);
  parameter real STEP_NS = 0.05;
  localparam int POINTS = 64;
  localparam real PI = 3.14159265358979;

  // Tables against the common mode, or against the output for the slew rates and the pedestal
  localparam int LEVEL = 0, GM_N = 1, GM_P = 2, OUT_SHARE = 3, MARGIN = 4, RATE_UP = 5, RATE_DOWN = 6, PEDESTAL = 7;
  real grid [0:7][0:POINTS-1];
  int  points = 0;

  // Scalars
  real ugf_mid_hz, gm_mid;
  real vos_p, vos_n, lsb_p, lsb_n;
  real tail_up, tail_down, tail_up_ns, tail_down_ns;
  real switch_ns;
  real wake_delay_ns, wake_ramp_ns;
  real rail_clip;
  real pole_scale;

  // Derived at start and on a code change
  real tail_decay, tail_up_decay, tail_down_decay, switch_decay;
  real offset_p, offset_n;

  // Step variables
  real dt, u, frac, inv_tau_1, p_share, error, rate, limit_up, limit_down;
  int at;
  int direction;
  logic slewing, was_slewing;

  // State
  real v_feedback;
  real v_out;
  real v_tail;
  real v_disturb;
  real v_buffer;
  real bias;
  real release_ns;
  logic tracking;
  logic started;
  wire  powered;

  // Read the parameter file
  task automatic read_params();
    string path, line, name;
    integer fd, count;
    real value;
    real column [8];
    if (!$value$plusargs("lomrail_params=%s", path))
      path = "model/lomrail_typical.params";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("lomrail_model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count <= 1 || line.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "point %f %f %f %f %f %f %f %f", column[0], column[1], column[2], column[3],
                  column[4], column[5], column[6], column[7]) == 8) begin
        if (points == POINTS) begin
          $display("lomrail_model: more than %0d table points in %s", POINTS, path);
          $fatal(1);
        end
        for (int c = 0; c < 8; c++)
          grid[c][points] = column[c];
        if (points > 0 && grid[LEVEL][points] <= grid[LEVEL][points - 1]) begin
          $display("lomrail_model: table levels do not rise in %s", path);
          $fatal(1);
        end
        points++;
      end else if ($sscanf(line, "%s %f", name, value) == 2) begin
        if (name == "ugf_mid_hz") ugf_mid_hz = value;
        else if (name == "gm_mid") gm_mid = value;
        else if (name == "vos_p") vos_p = value;
        else if (name == "vos_n") vos_n = value;
        else if (name == "lsb_p") lsb_p = value;
        else if (name == "lsb_n") lsb_n = value;
        else if (name == "tail_up") tail_up = value;
        else if (name == "tail_down") tail_down = value;
        else if (name == "tail_up_ns") tail_up_ns = value;
        else if (name == "tail_down_ns") tail_down_ns = value;
        else if (name == "switch_ns") switch_ns = value;
        else if (name == "wake_delay_ns") wake_delay_ns = value;
        else if (name == "wake_ramp_ns") wake_ramp_ns = value;
        else if (name == "rail_clip") rail_clip = value;
        else if (name == "pole_scale") pole_scale = value;
        else if (name != "trim_p_code" && name != "trim_n_code" && name != "vdd") begin
          $display("lomrail_model: unknown parameter %s in %s", name, path);
          $fatal(1);
        end
      end else begin
        $display("lomrail_model: unreadable line in %s: %s", path, line);
        $fatal(1);
      end
    end
    $fclose(fd);
    if (points < 2 || ugf_mid_hz <= 0 || gm_mid <= 0 || tail_up_ns <= 0 || tail_down_ns <= 0 || switch_ns <= 0 || pole_scale <= 0 || wake_ramp_ns <= 0) begin
      $display("lomrail_model: incomplete parameters in %s", path);
      $fatal(1);
    end
  endtask

  // Interpolate a column of the read table linearly, holding its end values
  function automatic real lookup(input int column, input real x);
    int i;
    if (x <= grid[LEVEL][0])
      return grid[column][0];
    for (i = 1; i < points; i++)
      if (x <= grid[LEVEL][i])
        return grid[column][i - 1] + (grid[column][i] - grid[column][i - 1]) * (x - grid[LEVEL][i - 1])
               / (grid[LEVEL][i] - grid[LEVEL][i - 1]);
    return grid[column][points - 1];
  endfunction

  // Signed trim code from sign and magnitude
  function automatic int code(input logic [5:0] pins);
    return pins[5] ? int'(pins[4:0]) : -int'(pins[4:0]);
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  // Loop and input stage on a fine even grid, so that each step reads them directly
  localparam int FINE = 512;
  localparam int P_SHARE = 0, INV_TAU_1 = 1, POLE_2 = 2, UP = 3, DOWN = 4;
  real fine [0:4][0:FINE-1];
  real fine_low, fine_step;

  task automatic build_fine();
    real x, n, p, ugf, tau_1, tau_2;
    fine_low = grid[LEVEL][0];
    fine_step = (grid[LEVEL][points - 1] - fine_low) / (FINE - 1);
    for (int i = 0; i < FINE; i++) begin
      x = fine_low + i * fine_step;
      n = lookup(GM_N, x);
      p = lookup(GM_P, x);

      // UGF from the summed gm and the output stage's share, second pole from the
      // margin, made faster by the class-AB stage's current after a large step
      ugf = ugf_mid_hz * (n + p) / gm_mid * lookup(OUT_SHARE, x);
      tau_1 = 1.0 / (2.0 * PI * ugf);
      tau_2 = pole_scale * tau_1 * $tan((90.0 - lookup(MARGIN, x)) * PI / 180.0);

      fine[P_SHARE][i] = p / (n + p);
      fine[INV_TAU_1][i] = 1.0 / tau_1;
      fine[POLE_2][i] = 1.0 - $exp(-STEP_NS * 1e-9 / tau_2);
      fine[UP][i] = lookup(RATE_UP, x);
      fine[DOWN][i] = lookup(RATE_DOWN, x);
    end
  endtask

  // Value of a fine-grid column at x
  function automatic real fine_value(input int column, input real x);
    real u;
    int i;
    u = clamp((x - fine_low) / fine_step, 0.0, FINE - 1.001);
    i = int'($floor(u));
    return fine[column][i] + (fine[column][i + 1] - fine[column][i]) * (u - i);
  endfunction

  // Input stage: each pair's offset, trim included, weighted by its share of the summed gm
  function automatic real offset(input real p_share);
    return p_share * (vos_p + code(trim_p) * lsb_p) + (1.0 - p_share) * (vos_n + code(trim_n) * lsb_n);
  endfunction

  // The buffer runs only with pd low, the control supply up and the bias current in
  assign powered = pd === 1'b0 && vddd > 0.5 && ibias > 1e-6;

  initial begin
    read_params();
    build_fine();
    tail_up_decay = 1.0 - $exp(-STEP_NS / tail_up_ns);
    tail_down_decay = 1.0 - $exp(-STEP_NS / tail_down_ns);
    tail_decay = tail_up_decay;
    was_slewing = 0;
    switch_decay = 1.0 - $exp(-STEP_NS / switch_ns);
    started = 0;
    release_ns = -1e9;
    tracking = 0;
  end

  // Power-down release starts the wake; the part starts settled at time zero
  always @(posedge powered)
    if ($realtime > 0)
      release_ns = $realtime;

  // Each pair's offset with its trim code
  always @(trim_p or trim_n or started) begin
    offset_p = vos_p + code(trim_p) * lsb_p;
    offset_n = vos_n + code(trim_n) * lsb_n;
  end

  // Opening the switch leaves the pedestal on the hold node
  always @(sample or powered) begin
    if (tracking && !(sample === 1'b1 && powered))
      vhold = vhold + lookup(PEDESTAL, vhold);
    tracking = sample === 1'b1 && powered;
  end

  // Integrate the buffer and the switch. Icarus calls functions slowly, so
  // the step below reads the fine grid inline.

  always #(STEP_NS) begin
    dt = STEP_NS * 1e-9;

    // settle on the first step's input
    if (!started) begin
      v_out = vin + offset(fine_value(P_SHARE, vin));
      v_feedback = v_out;
      v_tail = 0.0;
      v_disturb = 0.0;
      vhold = v_out;
      started = 1;
    end

    // wake: a delay, then the bias ramps up
    if (!powered)
      bias = 0.0;
    else if (bias < 1.0)
      bias = clamp(($realtime - release_ns - wake_delay_ns) / wake_ramp_ns, 0.0, 1.0);

    if (bias > 0.0) begin
      // small signal at the output's common mode
      u = (v_out - fine_low) / fine_step;
      if (u < 0.0) u = 0.0;
      if (u > FINE - 1.001) u = FINE - 1.001;
      at = int'($floor(u));
      frac = u - at;
      inv_tau_1 = fine[INV_TAU_1][at] + (fine[INV_TAU_1][at + 1] - fine[INV_TAU_1][at]) * frac;
      p_share = fine[P_SHARE][at] + (fine[P_SHARE][at + 1] - fine[P_SHARE][at]) * frac;

      // input stage current: each pair's offset weighted by its gm share, linear or slewing
      error = vin + p_share * offset_p + (1.0 - p_share) * offset_n - v_feedback;
      rate = error * inv_tau_1;
      limit_up = bias * (fine[UP][at] + (fine[UP][at + 1] - fine[UP][at]) * frac);
      limit_down = bias * (fine[DOWN][at] + (fine[DOWN][at + 1] - fine[DOWN][at]) * frac);
      slewing = 0;
      if (rate > limit_up) begin
        rate = limit_up;
        slewing = 1;
        direction = 1;
      end else if (rate < -limit_down) begin
        rate = -limit_down;
        slewing = 1;
        direction = -1;
      end

      // output integrates the stage current, within the rails
      v_out = v_out + rate * dt;
      if (v_out < vss + rail_clip) v_out = vss + rail_clip;
      if (v_out > vdd - rail_clip) v_out = vdd - rail_clip;

      // the output stage's pole, seen by the input pairs
      v_feedback = v_feedback + (v_out - v_feedback) * (fine[POLE_2][at] + (fine[POLE_2][at + 1] - fine[POLE_2][at]) * frac);

      // First-order tail: a disturbance left where slewing ends, which
      // decays on its own and reaches the output through the loop
      if (was_slewing && !slewing) begin
        v_disturb = direction > 0 ? tail_up : -tail_down;
        tail_decay = direction > 0 ? tail_up_decay : tail_down_decay;
      end
      v_disturb = v_disturb - v_disturb * tail_decay;
      v_tail = v_tail + (v_disturb - v_tail) * dt * inv_tau_1;

      // An output held at a rail loses the part of the tail beyond it
      if (v_out + v_tail < vss + rail_clip) begin
        v_tail = vss + rail_clip - v_out;
        if (v_disturb < v_tail) v_disturb = v_tail;
      end
      if (v_out + v_tail > vdd - rail_clip) begin
        v_tail = vdd - rail_clip - v_out;
        if (v_disturb > v_tail) v_disturb = v_tail;
      end
      was_slewing = slewing;
    end

    // switch RC onto the hold capacitor, from an output that stays within the rails
    v_buffer = v_out + v_tail;
    if (v_buffer < vss + rail_clip) v_buffer = vss + rail_clip;
    if (v_buffer > vdd - rail_clip) v_buffer = vdd - rail_clip;
    if (tracking)
      vhold = vhold + (v_buffer - vhold) * switch_decay;
  end
endmodule
