// ============================================================================
// cedrin_model.sv  Model runner: plant around the logic
// ============================================================================

`timescale 1ps/1ps

// Built by Verilator with --binary --timing (model/build.sh). CPU seconds
// come from a C++ DPI function in model/cpu_time.cpp.

module cedrin_model;

  import cedrin_pkg::*;

  import "DPI-C" function real cedrin_cpu_seconds();

  localparam real REF_PERIOD_S = 4.0e-9;
  localparam real TEMP_LOW_C   = -40.0;
  localparam real TEMP_HIGH_C  = 125.0;
  localparam int  WRITE_LIMIT  = 64;     // clk_ref cycles for a settings transfer
  localparam int  HIT_CYCLES   = 16;     // DIV cycles that a coarse step's hit is read over

  // --------------------------------------------------------------------------
  // Plant and logic
  // --------------------------------------------------------------------------

  logic        clk_ref, clk_fb, rst_n;
  logic [63:0] tdc_q;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic [4:0]  coarse;
  logic [6:0]  fine, tdc_code;
  logic [3:0]  div_p;
  logic        tdc_cal, tdc_late, lock, lol, cal_fail;

  cedrin_plant plant (
    .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .clk_ref, .clk_fb, .tdc_q);

  cedrin_ctrl ctrl (
    .clk_fb, .clk_ref, .rst_n, .tdc_q, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code);

  // --------------------------------------------------------------------------
  // Arguments
  // --------------------------------------------------------------------------
  // Values are read as text and converted by the plant's token checks, so a
  // garbled number stops the run instead of reading as zero.

  function automatic int int_argument(input string name, input int fallback, input int low, input int high);
    string text;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    plant.parse_failed = 1'b0;
    value = plant.int_token(text);
    if (plant.parse_failed || value < low || value > high)
      $fatal(1, "+%s=%s: expected an integer from %0d to %0d", name, text, low, high);
    return value;
  endfunction

  function automatic real real_argument(input string name, input real fallback, input real low, input real high);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    plant.parse_failed = 1'b0;
    value = plant.real_token(text);
    if (plant.parse_failed || value < low || value > high)
      $fatal(1, "+%s=%s: expected a number from %g to %g", name, text, low, high);
    return value;
  endfunction

  string case_name, csv_name;
  int    ratio, seed, preset_coarse, preset_fine, kp, ki, lock_count;
  int    cold, settle, after_cycles, max_cycles;
  real   step_ps, start_ps, factor_step, ramp_ms, temp_c, jitter_fs, hold_us;
  bit    settle_given, band_step_given;
  int    band_step;

  // --------------------------------------------------------------------------
  // Register access
  // --------------------------------------------------------------------------
  // Every write waits until the settings transfer has reached clk_fb (STATUS
  // bit 3 clear), so no write is lost behind a busy transfer.

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    int waited;
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = ADDR_STATUS;
    waited = 0;
    do begin
      @(negedge clk_ref);
      waited++;
    end while ((reg_rdata[3] !== 1'b0 || waited < 2) && waited < WRITE_LIMIT);
    if (waited >= WRITE_LIMIT)
      $fatal(1, "register %0d: the settings transfer did not finish in %0d cycles", address, WRITE_LIMIT);
  endtask

  real release_s = 0.0;

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    release_s = $realtime * 1.0e-12;
    repeat (4) @(negedge clk_ref);
  endtask

  // --------------------------------------------------------------------------
  // Coarse-step phase hits
  // --------------------------------------------------------------------------
  // A step of one code opens a window of HIT_CYCLES samples. Its hit is the
  // largest |phase error| in the window less |phase error| at the sample
  // taken on the edge that applies the step, in taps at that temperature.
  // A window counts only if lock reads high in it. The logic steps only in
  // its own lock, but the lock output lags it through the clk_ref
  // synchroniser, so a trial step made at lock shows a cycle or two early.

  real hit_base [HIT_CYCLES];
  real hit_peak [HIT_CYCLES];
  real hit_tap [HIT_CYCLES];
  real hit_time [HIT_CYCLES];
  real hit_temp [HIT_CYCLES];
  int  hit_left [HIT_CYCLES];
  int  hit_from [HIT_CYCLES];
  int  hit_to [HIT_CYCLES];
  bit  hit_locked [HIT_CYCLES];
  int  hit_steps = 0;
  real worst_hit = 0.0;
  real worst_hit_time_s = -1.0;
  real worst_hit_temp_c = 0.0;
  int  worst_hit_from = -1;
  int  worst_hit_to = -1;

  initial
    for (int slot = 0; slot < HIT_CYCLES; slot++)
      hit_left[slot] = 0;

  function automatic void close_hit(input int slot);
    real taps;
    hit_left[slot] = 0;
    if (!hit_locked[slot])
      return;
    hit_steps++;
    taps = (hit_peak[slot] - hit_base[slot]) / hit_tap[slot];
    if (taps > worst_hit || worst_hit_from < 0) begin
      worst_hit        = taps > 0.0 ? taps : 0.0;
      worst_hit_time_s = hit_time[slot];
      worst_hit_temp_c = hit_temp[slot];
      worst_hit_from   = hit_from[slot];
      worst_hit_to     = hit_to[slot];
    end
  endfunction

  function automatic void follow_hits(input real error_s, input bit locked, input int from, input int to);
    real size;
    size = error_s < 0.0 ? -error_s : error_s;
    for (int slot = 0; slot < HIT_CYCLES; slot++)
      if (hit_left[slot] > 0) begin
        if (size > hit_peak[slot])
          hit_peak[slot] = size;
        hit_locked[slot] |= locked;
        hit_left[slot]--;
        if (hit_left[slot] == 0)
          close_hit(slot);
      end
    if (to == from + 1 || to == from - 1)
      for (int slot = 0; slot < HIT_CYCLES; slot++)
        if (hit_left[slot] == 0) begin
          hit_base[slot]   = size;
          hit_peak[slot]   = 0.0;
          hit_tap[slot]    = plant.tdc_tap_s;
          hit_time[slot]   = plant.div_time_s;
          hit_temp[slot]   = plant.temperature_c;
          hit_from[slot]   = from;
          hit_to[slot]     = to;
          hit_locked[slot] = locked;
          hit_left[slot]   = HIT_CYCLES;
          break;
        end
  endfunction

  // Windows still open at the end are read over the samples they have
  task automatic report_hits();
    for (int slot = 0; slot < HIT_CYCLES; slot++)
      if (hit_left[slot] > 0 && hit_left[slot] < HIT_CYCLES)
        close_hit(slot);
    $display("coarse_hit_steps = %0d", hit_steps);
    $display("coarse_hit_taps = %.3f", worst_hit);
    if (worst_hit_from >= 0) begin
      $display("coarse_hit_us = %.3f", (worst_hit_time_s - release_s) * 1.0e6);
      $display("coarse_hit_temp_c = %.2f", worst_hit_temp_c);
      $display("coarse_hit_from = %0d", worst_hit_from);
      $display("coarse_hit_to = %0d", worst_hit_to);
    end
  endtask

  // --------------------------------------------------------------------------
  // Per-cycle record
  // --------------------------------------------------------------------------

  int  file = 0;
  bit  recording = 1'b0;
  int  run_cycle = 0;          // DIV cycles since tracking or start-up began
  bit  lock_seen = 1'b0;
  int  lock_cycle = -1;
  real lock_time_s = -1.0;
  int  coarse_steps = 0;
  int  lock_losses = 0;
  bit  ramping = 1'b0;
  real ramp_peak_s = 0.0;
  bit  last_lock = 1'b0;
  real loss_time_s = -1.0;
  real cal_fail_time_s = -1.0;
  logic [4:0] last_coarse;

  always @(posedge clk_fb) begin
    #1;
    if (recording) begin
      run_cycle++;
      if (lock === 1'b1 && !lock_seen) begin
        lock_seen = 1'b1;
        lock_cycle = run_cycle;
        lock_time_s = plant.div_time_s;
        plant.check_slips = 1'b1;
      end
      if (lock_seen && last_lock && lock !== 1'b1) begin
        lock_losses++;
        if (loss_time_s < 0.0)
          loss_time_s = plant.div_time_s;
      end
      if (cal_fail === 1'b1 && cal_fail_time_s < 0.0)
        cal_fail_time_s = plant.div_time_s;
      if (lock_seen && plant.coarse_now != last_coarse)
        coarse_steps++;
      follow_hits(plant.phase_error_s, lock === 1'b1, int'(last_coarse), int'(plant.coarse_now));
      if (ramping && plant.phase_error_s > ramp_peak_s)
        ramp_peak_s = plant.phase_error_s;
      if (ramping && -plant.phase_error_s > ramp_peak_s)
        ramp_peak_s = -plant.phase_error_s;
      if (file != 0)
        $fwrite(file, "%0d,%.6e,%.6e,%0d,%0d,%0d,%0d\n", run_cycle, plant.div_time_s,
                plant.phase_error_s, plant.tdc_code, plant.fine_now, plant.coarse_now, lock === 1'b1);
    end
    last_lock = lock === 1'b1;
    last_coarse = plant.coarse_now;
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_fb);
    #2;
  endtask

  // Waits for lock or the watchdog, counted in DIV cycles
  task automatic wait_lock(input int limit);
    int start;
    start = run_cycle;
    while (!lock_seen && cal_fail !== 1'b1 && run_cycle - start < limit)
      wait_cycles(1);
  endtask

  // Waits after lock until the coarse code has held and the phase error has
  // stayed within two taps for 32 cycles, so that a step lands on a settled
  // loop and not on the transient of a band-step trial made at lock.
  task automatic wait_quiet(input int limit);
    int start, quiet, coarse_seen;
    start = run_cycle;
    quiet = 0;
    coarse_seen = plant.coarse_now;
    while (quiet < 32 && run_cycle - start < limit) begin
      wait_cycles(1);
      if (plant.coarse_now != coarse_seen
          || plant.phase_error_s > 2.0 * plant.tdc_tap_s || -plant.phase_error_s > 2.0 * plant.tdc_tap_s)
        quiet = 0;
      else
        quiet++;
      coarse_seen = plant.coarse_now;
    end
    $display("quiet_cycle = %0d", run_cycle);
  endtask

  // --------------------------------------------------------------------------
  // Starts
  // --------------------------------------------------------------------------
  // A preset start writes the codes while the loop holds, places the next
  // REF edge so that the first sample shows start_ps, and then tracks. The
  // phase drifts by the preset's frequency error until the request reaches
  // clk_fb, a few cycles.

  task automatic preset_start();
    write_register(ADDR_STATE, {13'd0, STATE_HOLD});
    write_register(ADDR_RATIO, 16'(ratio));
    write_register(ADDR_KP, 16'(kp));
    write_register(ADDR_KI, 16'(ki));
    write_register(ADDR_LOCK_COUNT, 16'(lock_count));
    if (band_step_given)
      write_register(ADDR_BAND_STEP, 16'(band_step));
    write_register(ADDR_PRESET_COARSE, 16'(preset_coarse));
    write_register(ADDR_PRESET_FINE, 16'(preset_fine));
    write_register(ADDR_CONTROL, 16'(1 << CONTROL_RELOAD));
    wait_cycles(4);
    @(posedge clk_ref);
    plant.align_error_s = start_ps * 1.0e-12;
    plant.align_request = 1'b1;
    wait_cycles(2);
    recording = 1'b1;
    write_register(ADDR_STATE, {13'd0, STATE_TRACK});
  endtask

  task automatic cold_start();
    write_register(ADDR_STATE, {13'd0, STATE_HOLD});
    write_register(ADDR_RATIO, 16'(ratio));
    if ($test$plusargs("kp="))
      write_register(ADDR_KP, 16'(kp));
    if ($test$plusargs("ki="))
      write_register(ADDR_KI, 16'(ki));
    if ($test$plusargs("lock_count="))
      write_register(ADDR_LOCK_COUNT, 16'(lock_count));
    recording = 1'b1;
    write_register(ADDR_STATE, {13'd0, STATE_START});
  endtask

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  task automatic finish(input real cpu_start);
    $display("cycles = %0d", plant.cycle);
    $display("assertion_failures = %0d", plant.failures);
    $display("tdc_tap_now_ps = %.4f", plant.tdc_tap_s * 1.0e12);
    $display("cpu_s = %.3f", cedrin_cpu_seconds() - cpu_start);
    if (file != 0)
      $fclose(file);
    if (plant.failures > 0)
      $fatal(1, "%0d model assertions failed", plant.failures);
    $finish;
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  initial begin
    real cpu_start, sum, error_ps, band_ps, ramp_start_s, ramp_s;
    int  step_cycle, settled_at, count;
    real errors [$];

    cpu_start = cedrin_cpu_seconds();
    rst_n = 1'b1;
    reg_addr = ADDR_STATUS;
    reg_wdata = '0;
    reg_we = 1'b0;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no case: give +case=step, ramp or cold");
    ratio         = int_argument("ratio", 20, 16, 31);
    seed          = int_argument("seed", 1, 0, 2147483647);
    preset_coarse = int_argument("coarse", 22, 0, 31);
    preset_fine   = int_argument("fine", 71, 0, 127);
    kp            = int_argument("kp", 77, 0, 1023);
    ki            = int_argument("ki", 77, 0, 65535);
    lock_count    = int_argument("lock_count", 64, 0, 65535);
    cold          = int_argument("cold", case_name == "step" ? 0 : 1, 0, 1);
    settle        = int_argument("settle", 0, 1, 100000000);
    settle_given  = $test$plusargs("settle=");
    after_cycles  = int_argument("after", 400, 1, 100000000);
    max_cycles    = int_argument("max_cycles", 25000, 1, 100000000);
    band_step_given = $test$plusargs("band_step=");
    band_step     = int_argument("band_step", 64, 0, 127);
    step_ps       = real_argument("step_ps", 100.0, -1500.0, 1500.0);
    start_ps      = real_argument("start_ps", 0.0, -1500.0, 1500.0);
    factor_step   = real_argument("factor_step", 0.0, -0.5, 0.5);
    ramp_ms       = real_argument("ramp_ms", 10.0, 1.0e-3, 1000.0);
    jitter_fs     = real_argument("jitter_fs", 0.0, 0.0, 1.0e6);
    temp_c        = real_argument("temp_c", case_name == "ramp" ? TEMP_LOW_C : 1.0e30, -273.0, 1.0e30);
    hold_us       = real_argument("hold_us", 0.0, 0.0, 1.0e5);
    if (case_name != "step" && case_name != "ramp" && case_name != "cold")
      $fatal(1, "+case=%s: expected step, ramp or cold", case_name);
    if ($value$plusargs("csv=%s", csv_name)) begin
      file = $fopen(csv_name, "w");
      if (file == 0)
        $fatal(1, "+csv=%s cannot be written", csv_name);
      $fwrite(file, "cycle,time_s,phase_error_s,tdc_code,fine,coarse,lock\n");
    end

    // Controls at time zero; the plant keeps a temperature set here
    plant.seed = seed;
    plant.dco_jitter_s = jitter_fs * 1.0e-15;
    if (temp_c < 1.0e29)
      plant.temperature_c = temp_c;

    reset_logic();

    // Step: lock, phase step, response
    if (case_name == "step") begin
      if (cold != 0)
        cold_start();
      else
        preset_start();
      if (settle_given)
        wait_cycles(settle);
      else
        wait_lock(max_cycles);
      $display("lock_cycle = %0d", lock_cycle);
      if (!settle_given && !lock_seen) begin
        $display("cal_fail = %0d", cal_fail === 1'b1);
        finish(cpu_start);
      end
      if (!settle_given)
        wait_quiet(max_cycles);

      sum = 0.0;
      for (int n = 0; n < 8; n++) begin
        wait_cycles(1);
        sum += plant.phase_error_s;
      end
      $display("error_before_step_ps = %.2f", sum / 8.0 * 1.0e12);

      // Just after a DIV edge in lock the next REFB edge is not yet placed,
      // so the first sample after step_cycle carries the step.
      plant.ref_phase_s += step_ps * 1.0e-12;
      plant.dco_factor *= 1.0 + factor_step;
      step_cycle = run_cycle;

      band_ps = plant.tdc_tap_s * 1.0e12;
      if (0.02 * step_ps > band_ps || -0.02 * step_ps > band_ps)
        band_ps = (step_ps > 0.0 ? step_ps : -step_ps) * 0.02;
      settled_at = -1;
      errors.delete();
      for (int n = 0; n < after_cycles; n++) begin
        wait_cycles(1);
        error_ps = plant.phase_error_s * 1.0e12;
        errors.push_back(error_ps);
        if (error_ps > band_ps || error_ps < -band_ps)
          settled_at = -1;
        else if (settled_at < 0)
          settled_at = n + 1;
      end
      sum = 0.0;
      count = errors.size() < 16 ? errors.size() : 16;
      for (int n = errors.size() - count; n < errors.size(); n++)
        sum += errors[n];
      $display("step_cycle = %0d", step_cycle);
      $display("step_ps = %.2f", step_ps);
      $display("first_error_after_step_ps = %.2f", errors[0]);
      $display("settle_band_ps = %.2f", band_ps);
      $display("settle_cycles = %0d", settled_at);
      $display("final_error_ps = %.2f", sum / count);
      $display("lock_at_end = %0d", lock === 1'b1);
      $display("slips = %0d", plant.slips);
      finish(cpu_start);
    end

    // Cold: reset to lock or calibration failure, then the hold
    if (case_name == "cold") begin
      cold_start();
      wait_lock(max_cycles);
      if (lock_seen)
        $display("lock_us = %.3f", (lock_time_s - release_s) * 1.0e6);
      else if (cal_fail !== 1'b1)
        $display("watchdog_cycles = %0d", max_cycles);
      if (lock_seen && hold_us > 0.0) begin
        while ($realtime * 1.0e-12 - lock_time_s < hold_us * 1.0e-6)
          wait_cycles(1);
        $display("held_us = %.3f", ($realtime * 1.0e-12 - lock_time_s) * 1.0e6);
        $display("lock_losses = %0d", lock_losses);
        if (loss_time_s >= 0.0)
          $display("first_loss_us = %.3f", (loss_time_s - release_s) * 1.0e6);
        $display("lock_at_end = %0d", lock === 1'b1);
      end
      if (cal_fail === 1'b1 || cal_fail_time_s >= 0.0) begin
        $display("cal_fail = 1");
        if (cal_fail_time_s >= 0.0)
          $display("cal_fail_us = %.3f", (cal_fail_time_s - release_s) * 1.0e6);
      end
      $display("slips = %0d", plant.slips);
      $display("coarse_steps = %0d", coarse_steps);
      report_hits();
      finish(cpu_start);
    end

    // Ramp: cold start at the low end, then the temperature ramp
    if (case_name == "ramp") begin
      if (cold != 0)
        cold_start();
      else
        preset_start();
      wait_lock(max_cycles);
      if (!lock_seen) begin
        $display("lock_cycle = -1");
        $display("cal_fail = %0d", cal_fail === 1'b1);
        finish(cpu_start);
      end
      $display("lock_cycle = %0d", lock_cycle);
      ramp_s = ramp_ms * 1.0e-3;
      ramp_start_s = $realtime * 1.0e-12;
      coarse_steps = 0;
      lock_losses = 0;
      ramping = 1'b1;
      while ($realtime * 1.0e-12 - ramp_start_s < ramp_s) begin
        @(posedge clk_ref);
        plant.temperature_c = TEMP_LOW_C + (TEMP_HIGH_C - TEMP_LOW_C) * ($realtime * 1.0e-12 - ramp_start_s) / ramp_s;
      end
      plant.temperature_c = TEMP_HIGH_C;
      wait_cycles(100);
      $display("ramp_ms = %.4f", ramp_ms);
      $display("slips = %0d", plant.slips);
      $display("peak_error_ui = %.5f", plant.peak_error_s / REF_PERIOD_S);
      $display("ramp_peak_error_ui = %.5f", ramp_peak_s / REF_PERIOD_S);
      $display("coarse_steps = %0d", coarse_steps);
      $display("lock_losses = %0d", lock_losses);
      $display("lock_at_end = %0d", lock === 1'b1);
      report_hits();
      finish(cpu_start);
    end
  end

endmodule
