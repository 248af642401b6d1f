// ============================================================================
// logic_bench.sv  Logic closed around the real-number plant
// ============================================================================

`timescale 1ps/1ps

module logic_bench;

  import cedrin_pkg::*;

  localparam real TREF_US  = 0.004;
  localparam real TAP_S    = 6.92e-12;

  // --------------------------------------------------------------------------
  // Logic and plant
  // --------------------------------------------------------------------------

  logic        clk_ref, clk_fb, rst_n = 1'b0;
  logic [63:0] tdc_q, tdc_plant, tdc_forced = '0;
  bit          tdc_override = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        reg_we = 1'b0;
  logic [4:0]  coarse;
  logic [6:0]  fine, tdc_code;
  logic [3:0]  div_p;
  logic        tdc_cal, tdc_late, lock, lol, cal_fail;

  // The product's own reset values
  cedrin_ctrl dut (
    .clk_fb, .clk_ref, .rst_n, .tdc_q,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code
  );

  cedrin_plant plant (
    .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .clk_ref, .clk_fb, .tdc_q(tdc_plant)
  );

  // A case can replace the TDC word; it changes just after the plant's own
  assign tdc_q = tdc_override ? tdc_forced : tdc_plant;

  function automatic logic [63:0] tdc_word(input int code);
    return (code <= 0 ? 64'd0 : {64{1'b1}} >> (64 - code)) ^ {32{2'b10}};
  endfunction

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  string case_name;
  int    checks = 0, failed = 0;

  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition)
      failed++;
    $display("check %s: %s %s", case_name, condition ? "pass" : "FAIL", name);
  endtask

  function automatic real now_us();
    return $realtime * 1.0e-6;
  endfunction

  function automatic real abs_real(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // --------------------------------------------------------------------------
  // Monitors, sampled at every rising edge of clk_fb
  // --------------------------------------------------------------------------

  int  coarse_steps = 0, worst_error = 0, last_coarse = -1, loop_updates = 0;
  int  div_p_changes = 0, div_p_early = 0;
  bit  watch_error = 1'b0;
  bit  lol_seen = 1'b0;

  always @(posedge clk_fb) begin
    int e;
    e = int'(dut.loop.code) - 32;  // the code this edge's update reads; the port shows it a cycle later
    if (dut.loop.update && watch_error && (e > worst_error || -e > worst_error))
      worst_error = e < 0 ? -e : e;
    if (last_coarse >= 0 && int'(coarse) != last_coarse && watch_error) begin
      coarse_steps++;
      $display("coarse step %0d to %0d at %0.3f us, fine %0d, stored base step %0.2f", last_coarse, coarse,
               now_us(), fine, real'(dut.loop.step_base) / 16.0);
    end
    last_coarse = int'(coarse);
    if (lol)
      lol_seen = 1'b1;
    loop_updates++;
  end

  // Sequencer states in the order first entered, and register writes
  logic [3:0] states_entered [$];
  int         writes_seen = 0;

  always @(posedge clk_fb)
    if (rst_n && (states_entered.size() == 0 || states_entered[$] != dut.loop.state))
      states_entered.push_back(dut.loop.state);

  always @(posedge clk_ref)
    if (reg_we)
      writes_seen++;

  // R2: the coarse code must reach the lowest band before div_p changes
  logic [3:0] div_p_before;
  logic [4:0] coarse_before;
  initial div_p_before = '0;

  always @(posedge clk_fb) begin
    #2;
    if (rst_n && div_p != div_p_before) begin
      div_p_changes++;
      if (coarse_before != 5'd0)
        div_p_early++;
    end
    div_p_before  = div_p;
    coarse_before = coarse;
  end

  // --------------------------------------------------------------------------
  // Register port and waits
  // --------------------------------------------------------------------------

  task automatic reg_write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge clk_ref);
  endtask

  // Time to lock in us from now, or -1 after limit_us
  task automatic wait_lock(input real limit_us, output real lock_us);
    real start;
    start   = now_us();
    lock_us = -1.0;
    while (now_us() - start < limit_us && !cal_fail) begin
      @(posedge clk_ref);
      if (lock) begin
        lock_us = now_us() - start;
        break;
      end
    end
  endtask

  real reset_us = 0.0;

  // Writes wait for the reset synchronisers
  task automatic start_from_reset;
    rst_n = 1'b0;
    wait_ref(4);
    @(negedge clk_ref);
    rst_n    = 1'b1;
    reset_us = now_us();
    wait_ref(4);
  endtask

  // --------------------------------------------------------------------------
  // Plant figures
  // --------------------------------------------------------------------------

  // Alpha from the plant's own fine step at the locked codes and the
  // calibrated Kp
  function automatic real alpha_now();
    real fa, fb, f0, kdco, g;
    int  f;
    f    = int'(fine) < 1 ? 1 : int'(fine) > 126 ? 126 : int'(fine);
    fa   = plant.dco_factor * plant.dco_frequency(int'(coarse), f - 1, plant.temperature_c);
    fb   = plant.dco_factor * plant.dco_frequency(int'(coarse), f + 1, plant.temperature_c);
    f0   = plant.dco_factor * plant.dco_frequency(int'(coarse), f, plant.temperature_c);
    kdco = (fb - fa) / 2.0;
    g    = 4.0e-9 * kdco / (f0 * plant.tdc_tap_s);
    return real'(dut.loop.kp_calibrated) / 256.0 * g;
  endfunction

  // The fine code of band c + 1 that gives the frequency of (c, f)
  function automatic real true_band_step(input int c, input int f);
    real target, best;
    int  k;
    target = plant.dco_frequency(c, f, plant.temperature_c);
    best   = -1.0;
    for (k = 0; k < 127; k++) begin
      real low, high;
      low  = plant.dco_frequency(c + 1, k, plant.temperature_c);
      high = plant.dco_frequency(c + 1, k + 1, plant.temperature_c);
      if (low <= target && target <= high)
        best = real'(k) + (target - low) / (high - low);
    end
    return best < 0.0 ? -1.0 : real'(f) - best;
  endfunction

  // Moves the DCO factor in small steps, one a reference cycle
  task automatic ramp_factor(input real to, input int cycles);
    real from;
    from = plant.dco_factor;
    for (int n = 1; n <= cycles; n++) begin
      @(posedge clk_ref);
      plant.dco_factor = from + (to - from) * real'(n) / real'(cycles);
    end
  endtask

  // Holds the lock and samples the error over some cycles
  task automatic hold_check(input int cycles, input string label);
    int  lost = 0;
    real worst_ps = 0.0;
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk_ref);
      if (!lock)
        lost++;
    end
    check(lost == 0 && !lol, $sformatf("%s: lock held for %0d reference cycles (%0d cycles unlocked)",
                                       label, cycles, lost));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic cold_start(input int ratio);
    real lock_us, alpha, frequency, target;
    logic [15:0] data;

    start_from_reset;
    if (ratio != 20)
      reg_write(ADDR_RATIO, 16'(ratio));
    wait_lock(20.0, lock_us);
    if (lock_us > 0.0)
      lock_us = now_us() - reset_us;
    $display("cold_lock_us = %0.2f", lock_us);
    check(lock_us > 0.0 && !cal_fail, $sformatf("locks within 20 us at N = %0d (%0.2f us)", ratio, lock_us));
    if (lock_us < 0.0)
      return;

    target    = 250.0e6 * ratio;
    frequency = plant.dco_hz;
    alpha     = alpha_now();
    $display("ratio = %0d coarse = %0d fine = %0d kp_calibrated = %0d tdc_period_q4 = %0d alpha = %0.4f",
             ratio, coarse, fine, dut.loop.kp_calibrated, dut.loop.tdc_period, alpha);
    check(div_p == 4'(ratio - 16), "div_p = N - 16");
    check(alpha > 0.10 && alpha < 0.15, $sformatf("calibrated alpha %0.4f within 0.10 to 0.15", alpha));
    check(abs_real(real'(dut.loop.tdc_period) / 16.0 - 1.0 / (plant.dco_hz * plant.tdc_tap_s)) <= 1.0,
          $sformatf("TDC period %0.2f taps within a tap of the DCO period, %0.2f taps",
                    real'(dut.loop.tdc_period) / 16.0, 1.0 / (plant.dco_hz * plant.tdc_tap_s)));
    hold_check(500, "after cold start");
    check(abs_real(plant.dco_hz - target) < 1.0e-3 * target,
          $sformatf("DCO at %0.5f GHz, target %0.3f GHz", plant.dco_hz * 1.0e-9, target * 1.0e-9));
    check(abs_real(plant.phase_error_s) < 4.0 * TAP_S,
          $sformatf("phase error %0.1f ps within 4 taps", plant.phase_error_s * 1.0e12));
    reg_read(ADDR_STATUS, data);
    check(data[0] && !data[2] && data[7:4] == LOOP_TRACK, "STATUS reads lock and tracking");
  endtask

  // Reset released and nothing written: the product's reset must run the
  // whole start-up sequence and lock at its reset ratio
  task automatic reset_start;
    logic [3:0] wanted [7];
    int         next = 0;
    bit         in_order;
    string      text;

    wanted = '{LOOP_RESTART, LOOP_SEARCH, LOOP_FREQUENCY, LOOP_TDC_OFFSET, LOOP_TDC_PERIOD, LOOP_ACQUIRE,
               LOOP_GAIN};
    states_entered.delete();
    cold_start(20);
    foreach (states_entered[k])
      if (next < 7 && states_entered[k] == wanted[next])
        next++;
    in_order = next == 7 && states_entered[0] == LOOP_RESTART;
    text = "";
    foreach (states_entered[k])
      if (k < 12)
        text = {text, $sformatf(" %0d", states_entered[k])};
    $display("reset_states =%s", text);
    check(in_order, "search, frequency step, TDC calibration, acquisition and gain measurement from reset");
    check(writes_seen == 0, $sformatf("no register written (%0d writes)", writes_seen));
    check(dut.loop.calibrated && dut.loop.state == LOOP_TRACK, "tracking with the calibrated gain");
  endtask

  // DCO offset in eight steps across one band step (about 5.2% at 5 GHz),
  // a cold start at N = 20 for each
  task automatic offset_sweep;
    int  locked = 0;
    real worst_us = 0.0;
    for (int n = 0; n < 8; n++) begin
      real lock_us, factor;
      factor = 1.0 + 0.0065 * real'(n);
      plant.dco_factor = factor;
      start_from_reset;
      wait_lock(20.0, lock_us);
      if (lock_us > 0.0) begin
        lock_us = now_us() - reset_us;
        wait_ref(200);
      end
      $display("sweep factor %0.4f: lock %0.2f us, coarse %0d, fine %0d, alpha %0.4f, cal_fail %0d",
               factor, lock_us, coarse, fine, alpha_now(), cal_fail);
      if (lock_us > 0.0 && lock && abs_real(plant.dco_hz - 5.0e9) < 5.0e6 && alpha_now() > 0.10 &&
          alpha_now() < 0.15)
        locked++;
      if (lock_us > worst_us)
        worst_us = lock_us;
    end
    $display("sweep_worst_lock_us = %0.2f", worst_us);
    check(locked == 8, $sformatf("cold starts across a band step lock at 5 GHz with alpha 0.10 to 0.15 (%0d of 8)",
                                 locked));
  endtask

  task automatic cannot_calibrate(input int ratio, input real factor, input string label);
    real lock_us;
    plant.dco_factor = factor;
    start_from_reset;
    if (ratio != 20)
      reg_write(ADDR_RATIO, 16'(ratio));
    wait_lock(30.0, lock_us);
    wait_ref(4);
    $display("cal_fail = %0d", cal_fail);
    check(cal_fail && !lock, $sformatf("%s ends in cal_fail without lock", label));
    check(coarse == 5'd0, "the lowest band is held after cal_fail");
  endtask

  task automatic ratio_write;
    real lock_us;
    cold_start(20);
    div_p_changes = 0;
    div_p_early   = 0;
    reg_write(ADDR_RATIO, 16'd22);
    wait_ref(20);
    check(!lock, "lock drops at once after a ratio write");
    wait_lock(20.0, lock_us);
    $display("relock_us = %0.2f", lock_us);
    check(lock_us > 0.0, $sformatf("relocks at N = 22 within 20 us (%0.2f us)", lock_us));
    check(div_p == 4'd6, "div_p = 6 after the write");
    check(div_p_changes == 1 && div_p_early == 0,
          $sformatf("coarse at the lowest band before div_p changed (%0d changes, %0d early)",
                    div_p_changes, div_p_early));
    if (lock_us > 0.0)
      hold_check(300, "after the ratio write");
  endtask

  // Drives the fine code up and then down across its centre window by
  // ramping the DCO, and checks every drift step
  task automatic drift_step;
    int  steps_before;
    cold_start(20);
    wait_ref(2000);
    worst_error  = 0;
    watch_error  = 1'b1;
    lol_seen     = 1'b0;
    steps_before = coarse_steps;
    ramp_factor(0.955, 6000);
    ramp_factor(1.0, 6000);
    ramp_factor(1.10, 12000);
    wait_ref(500);
    watch_error = 1'b0;
    $display("drift_coarse_steps = %0d", coarse_steps - steps_before);
    $display("drift_worst_error = %0d", worst_error);
    check(coarse_steps - steps_before >= 2, $sformatf("drift steps taken (%0d)", coarse_steps - steps_before));
    check(!lol_seen && lock, "no loss of lock through the drift steps");
    check(worst_error <= 10, $sformatf("|e| at most 10 codes through the drift steps (%0d)", worst_error));
  endtask

  // RV23: from lock, e = +20 on 31 of every 32 samples and e = 0 on the
  // 32nd, for 2,000 samples. Lock must drop, with lol, before any coarse step.
  task automatic broken_run;
    int lol_sample = -1, steps = 0, coarse_seen;

    cold_start(20);
    coarse_seen = int'(coarse);
    for (int n = 0; n < 2000; n++) begin
      @(posedge clk_fb);
      #2;
      tdc_forced   = tdc_word(n % 32 == 31 ? 32 : 52);
      tdc_override = 1'b1;
      // the loop's own lol, since the restart moves the codes on the same edge
      if (lol_sample < 0 && dut.loop.lol)
        lol_sample = n;
      if (lol_sample < 0 && int'(coarse) != coarse_seen) begin
        steps++;
        $display("broken run: coarse %0d to %0d at sample %0d", coarse_seen, coarse, n);
      end
      coarse_seen = int'(coarse);
    end
    @(posedge clk_fb);
    #2 tdc_override = 1'b0;
    $display("broken_lol_sample = %0d", lol_sample);
    $display("broken_coarse_steps = %0d", steps);
    check(lol_sample >= 0 && lol_sample <= 40,
          $sformatf("lol within 40 samples of the broken run (sample %0d)", lol_sample));
    check(!lock && lol, "lock low and lol set after the broken run");
    check(steps == 0, $sformatf("no coarse step before lol (%0d)", steps));
  endtask

  // The drift of drift_step with one sample in 32 at e = +20: the lone wide
  // samples must not lose lock, and the drift steps still go ahead
  task automatic drift_sparse;
    int steps_before, unlocked = 0, n = 0;

    cold_start(20);
    wait_ref(2000);
    lol_seen     = 1'b0;
    watch_error  = 1'b1;
    steps_before = coarse_steps;
    fork
      begin
        ramp_factor(0.955, 6000);
        ramp_factor(1.0, 6000);
        ramp_factor(1.10, 12000);
      end
      forever begin
        @(posedge clk_fb);
        #2;
        tdc_forced   = tdc_word(52);
        tdc_override = n % 32 == 31;
        n++;
      end
      forever begin
        @(posedge clk_ref);
        if (!lock)
          unlocked++;
      end
    join_any
    disable fork;
    tdc_override = 1'b0;
    wait_ref(500);
    watch_error = 1'b0;
    $display("drift_sparse_coarse_steps = %0d", coarse_steps - steps_before);
    check(coarse_steps - steps_before >= 2, $sformatf("drift steps taken (%0d)", coarse_steps - steps_before));
    check(unlocked == 0 && !lol_seen && lock,
          $sformatf("lock held through the drift with sparse wide samples (%0d cycles unlocked)", unlocked));
  endtask

  // R1: locked mid-range the trial waits; the DCO is then moved until the
  // fine code reaches an overlap region. With a nominal band step far from
  // the true one (DR8) the trial must still hold lock and measure the step.
  task automatic trial_from_mid(input int nominal_step);
    int  coarse_start, fine_start, steps_before, unlocked;
    real expected, measured;
    bit  exact;

    exact = nominal_step == 64;
    cold_start(20);
    if (!exact)
      reg_write(ADDR_BAND_STEP, 16'(nominal_step));
    coarse_start = int'(coarse);
    fine_start   = int'(fine);
    steps_before = coarse_steps;
    wait_ref(2000);
    $display("trial_start_fine = %0d", fine_start);
    check(fine_start > 42 && fine_start < 85, $sformatf("lock lies mid-range (fine %0d)", fine_start));
    check(coarse_steps == steps_before && !dut.loop.trial_done,
          "no trial step while the fine code lies mid-range");

    expected    = true_band_step(coarse_start, 100);
    worst_error = 0;
    watch_error = 1'b1;
    unlocked    = 0;
    for (int n = 1; n <= 4000; n++) begin
      @(posedge clk_ref);
      plant.dco_factor = 1.0 - 0.028 * real'(n) / 4000.0;
      if (!lock)
        unlocked++;
    end
    wait_ref(300);
    watch_error = 1'b0;
    measured = real'(dut.loop.band_step_last) / 16.0;
    $display("trial_band_step = %0.2f expected = %0.2f nominal = %0d worst_error = %0d",
             measured, expected, nominal_step, worst_error);
    if (exact)
      check(dut.loop.trial_done && int'(coarse) == coarse_start + 1,
            $sformatf("the trial stepped up once the fine code reached the upper overlap (coarse %0d to %0d, fine %0d)",
                      coarse_start, coarse, fine));
    else
      check(dut.loop.trial_done, "the trial ran");
    check(abs_real(measured - expected) <= 2.0,
          $sformatf("trial band step %0.2f within 2 codes of %0.2f", measured, expected));
    check(unlocked == 0 && lock && !lol, $sformatf("lock held through the trial (%0d cycles unlocked)", unlocked));
    if (exact)
      check(worst_error <= 10, $sformatf("|e| at most 10 through the trial (%0d)", worst_error));
  endtask

  // RV3: writes while clk_fb runs about 10% slower, then 10% faster, than
  // clk_ref, at phases unrelated to it
  task automatic crossing;
    int          lost;
    logic [15:0] presets [2][2];

    presets = '{'{16'd20, 16'd88}, '{16'd24, 16'd82}};
    start_from_reset;
    reg_write(ADDR_STATE, 16'(STATE_HOLD));
    for (int side = 0; side < 2; side++) begin
      real period_ns;
      reg_write(ADDR_PRESET_COARSE, presets[side][0]);
      reg_write(ADDR_PRESET_FINE, presets[side][1]);
      reg_write(ADDR_CONTROL, 16'd1 << CONTROL_RELOAD);
      wait_ref(40);
      period_ns = 20.0e9 / plant.dco_hz;
      $display("crossing_div_period_ns = %0.3f", period_ns);
      check(side == 0 ? period_ns > 4.3 && period_ns < 4.5 : period_ns > 3.5 && period_ns < 3.7,
            $sformatf("clk_fb held at %0.3f ns, about 10%% %s than clk_ref", period_ns, side == 0 ? "slower" : "faster"));
      lost = 0;
      for (int trial = 0; trial < 16; trial++) begin
        logic [9:0]  kp_value;
        logic [15:0] ki_value, count_value;
        kp_value    = 10'(200 + 17 * trial + side);
        ki_value    = 16'(3000 + 101 * trial + side);
        count_value = 16'(500 + trial + side);
        #(271 * trial);
        @(negedge clk_ref);
        reg_addr = ADDR_KP; reg_wdata = 16'(kp_value); reg_we = 1'b1;
        @(negedge clk_ref);
        reg_addr = ADDR_KI; reg_wdata = ki_value;
        @(negedge clk_ref);
        reg_addr = ADDR_LOCK_COUNT; reg_wdata = count_value;
        repeat (2) @(negedge clk_ref);
        reg_we = 1'b0;
        wait_ref(30);
        if (dut.kp_fb != kp_value || dut.ki_fb != ki_value || dut.lock_count_fb != count_value)
          lost++;
      end
      check(lost == 0, $sformatf("back-to-back and held writes reach clk_fb (%0d of 16 lost)", lost));
    end
  endtask

  // RV8: a frequency step beyond the fine range
  task automatic frequency_step;
    real lock_us;
    int  cycles;
    cold_start(20);
    lol_seen = 1'b0;
    plant.dco_factor = 1.10;
    cycles = 0;
    while (!lol && cycles < 400) begin
      @(posedge clk_ref);
      cycles++;
    end
    $display("lol_cycles = %0d", cycles);
    check(lol && !lock, $sformatf("lol set and lock dropped after a 10%% frequency step (%0d cycles)", cycles));
    plant.dco_factor = 1.0;
    wait_lock(20.0, lock_us);
    check(lock_us > 0.0, $sformatf("the sequencer relocks after the loss (%0.2f us)", lock_us));
    check(lol, "lol stays set until cleared");
  endtask

  // RV29: with the fast corner's band step of about 35 codes the first step
  // in lock comes straight after lock, made with the estimate from the band
  // search's counts and the measured fine gain
  task automatic first_step;
    int  unlocked = 0;
    real estimate, measured;

    cold_start(20);
    estimate = real'(dut.loop.step_base) / 16.0;
    check(dut.loop.base_valid && coarse_steps == 0,
          $sformatf("a band step estimate (%0.2f codes) before any coarse step", estimate));
    worst_error = 0;
    watch_error = 1'b1;
    for (int n = 0; n < 2000; n++) begin
      @(posedge clk_ref);
      if (!lock)
        unlocked++;
    end
    watch_error = 1'b0;
    measured = real'(dut.loop.band_step_last) / 16.0;
    $display("first_step estimate = %0.2f measured = %0.2f worst_error = %0d", estimate, measured, worst_error);
    check(dut.loop.trial_done, "the first step in lock was taken and measured");
    check(abs_real(estimate - measured) <= 3.0,
          $sformatf("estimate %0.2f within 3 codes of the step measured across it, %0.2f", estimate, measured));
    check(worst_error <= 8, $sformatf("|e| at most 8 codes through the first step (%0d)", worst_error));
    check(unlocked == 0 && lock && !lol, $sformatf("lock held through the first step (%0d cycles unlocked)", unlocked));
  endtask

  // RV29: the stored base falls by 1/1024 of itself for each code the
  // integrator climbs after it was written, as the band step does when the
  // DCO warms, and comes back when the integrator falls again
  task automatic step_rescale;
    int steps_before, climb;
    int base, scaled, expected;

    cold_start(20);
    wait_ref(2000);
    steps_before = coarse_steps;
    for (int side = 0; side < 2; side++) begin
      for (int n = 1; n <= 2000; n++) begin
        @(posedge clk_ref);
        plant.dco_factor = side == 0 ? 1.0 - 0.008 * real'(n) / 2000.0 : 0.992 + 0.016 * real'(n) / 2000.0;
      end
      wait_ref(200);
      base     = int'(dut.loop.step_base);
      scaled   = int'(dut.loop.base_scaled);
      climb    = int'(dut.loop.integrator[19:13]) - int'(dut.loop.drift_ref);  // whole codes of Q7.13
      expected = climb >= 0 ? base - (base * climb) / 1024 : base + (base * -climb) / 1024;
      $display("step_rescale climb = %0d base = %0.2f scaled = %0.2f expected = %0.2f", climb,
               real'(base) / 16.0, real'(scaled) / 16.0, real'(expected) / 16.0);
      check(side == 0 ? climb >= 8 : climb <= -8,
            $sformatf("the integrator %s by %0d codes since the base was written", side == 0 ? "climbed" : "fell",
                      climb >= 0 ? climb : -climb));
      check(scaled >= expected - 1 && scaled <= expected + 1,
            $sformatf("scaled base %0.2f within 1/16 code of %0.2f", real'(scaled) / 16.0, real'(expected) / 16.0));
    end
    check(coarse_steps == steps_before && lock && !lol,
          $sformatf("lock held with no coarse step through the drift (%0d steps)", coarse_steps - steps_before));
  endtask

  // Saturated TDC words for some samples, which the loop takes as loss of lock
  task automatic force_saturated(input int samples);
    for (int n = 0; n < samples; n++) begin
      @(posedge clk_fb);
      #2;
      tdc_forced   = tdc_word(64);
      tdc_override = 1'b1;
    end
    @(posedge clk_fb);
    #2 tdc_override = 1'b0;
  endtask

  // A restart after loss of lock keeps the measured steps; a loss straight
  // after a coarse step discards that boundary's step; a ratio write clears
  // them all
  task automatic restart_kept;
    logic [4:0] valid_before;
    real        lock_us;
    int         kind, coarse_seen;

    cold_start(20);
    for (int n = 1; n <= 4000; n++) begin
      @(posedge clk_ref);
      plant.dco_factor = 1.0 - 0.028 * real'(n) / 4000.0;
    end
    wait_ref(300);
    valid_before = dut.loop.offset_valid;
    check(dut.loop.trial_done && valid_before != '0,
          $sformatf("a step measured in lock (offsets known %b)", valid_before));

    force_saturated(6);
    check(dut.loop.lol, "loss of lock after saturated samples");
    wait_lock(25.0, lock_us);
    $display("restart relock_us = %0.2f offsets known %b", lock_us, dut.loop.offset_valid);
    check(lock_us > 0.0, $sformatf("relocks after the loss (%0.2f us)", lock_us));
    check(dut.loop.offset_valid == valid_before, "the measured steps are kept through the restart");

    // drift across the boundary measured by the trial (22 to 23), then a
    // loss straight after the step
    coarse_seen = int'(coarse);
    for (int n = 1; n <= 20000 && int'(coarse) == coarse_seen; n++) begin
      @(posedge clk_ref);
      plant.dco_factor = 0.972 + (coarse_seen == 23 ? 0.06 : -0.06) * real'(n) / 20000.0;
    end
    kind = int'(dut.loop.refine_kind);
    check(int'(coarse) != coarse_seen && valid_before[kind],
          $sformatf("a drift step across a measured boundary (coarse %0d to %0d, kind %0d)", coarse_seen, coarse, kind));
    force_saturated(6);
    $display("restart discard kind = %0d offsets known %b", kind, dut.loop.offset_valid);
    check(!dut.loop.offset_valid[kind], $sformatf("the step of kind %0d is discarded after the loss", kind));
    wait_lock(25.0, lock_us);
    check(lock_us > 0.0, $sformatf("relocks after the second loss (%0.2f us)", lock_us));

    reg_write(ADDR_RATIO, 16'd22);
    wait_ref(20);
    check(dut.loop.offset_valid == '0 && !dut.loop.base_valid, "a ratio write clears every stored step");
  endtask

  // RV36: LOCK_COUNT saturates below the acquisition watchdog
  task automatic lock_count_bound;
    logic [15:0] data;
    real         lock_us;

    start_from_reset;
    reg_write(ADDR_LOCK_COUNT, 16'hffff);
    wait_ref(20);
    reg_read(ADDR_LOCK_COUNT, data);
    check(data == 16'd1023, $sformatf("LOCK_COUNT reads 1023 after a write of 65535 (%0d)", data));
    wait_lock(40.0, lock_us);
    if (lock_us > 0.0)
      lock_us = now_us() - reset_us;
    $display("lock_count_bound lock_us = %0.2f", lock_us);
    check(lock_us > 0.0 && !cal_fail, $sformatf("locks with the largest count, no cal_fail (%0.2f us)", lock_us));
  endtask

  // P4: clk_fb stops with the ring and starts again
  task automatic ring_stop;
    int  cycles = 0, early = 0;
    real lock_us;

    cold_start(20);
    plant.ring_stopped = 1'b1;
    while ((lock || !lol) && cycles < 40) begin
      @(posedge clk_ref);
      cycles++;
    end
    $display("ring_stop cycles = %0d", cycles);
    // eight cycles without a toggle, after the synchroniser and the edges
    // still in flight
    check(!lock && lol && cycles <= 14,
          $sformatf("lock clears and lol sets within 14 reference cycles of the stop (%0d)", cycles));
    wait_ref(50);
    check(!lock && lol, "lock stays clear while clk_fb is stopped");

    plant.ring_stopped = 1'b0;
    for (int n = 0; n < 20; n++) begin
      @(posedge clk_ref);
      if (lock)
        early++;
    end
    check(early == 0, $sformatf("no stale lock as clk_fb starts again (%0d cycles)", early));
    wait_lock(30.0, lock_us);
    check(lock_us > 0.0, $sformatf("relocks after clk_fb starts again (%0.2f us)", lock_us));
    check(lol, "lol stays set until cleared");
    reg_write(ADDR_CONTROL, 16'd1 << CONTROL_CLEAR_LOL);
    wait_ref(20);
    check(!lol && lock, "a clear command clears lol");
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no case: give +case=NAME");

    if      (case_name == "reset_start")     reset_start;
    else if (case_name == "cold_16")         cold_start(16);
    else if (case_name == "cold_20")         cold_start(20);
    else if (case_name == "cold_24")         cold_start(24);
    else if (case_name == "offset_sweep")    offset_sweep;
    else if (case_name == "cal_fail_low")    cannot_calibrate(16, 2.0, "a target below the lowest band");
    else if (case_name == "cal_fail_high")   cannot_calibrate(24, 0.5, "a target above the highest band");
    else if (case_name == "ratio_write")     ratio_write;
    else if (case_name == "drift_step")      drift_step;
    else if (case_name == "drift_sparse")    drift_sparse;
    else if (case_name == "broken_run")      broken_run;
    else if (case_name == "trial_mid")       trial_from_mid(64);
    else if (case_name == "trial_error")     trial_from_mid(52);
    else if (case_name == "crossing")        crossing;
    else if (case_name == "frequency_step")  frequency_step;
    else if (case_name == "first_step")      first_step;
    else if (case_name == "restart_kept")    restart_kept;
    else if (case_name == "lock_count")      lock_count_bound;
    else if (case_name == "ring_stop")       ring_stop;
    else if (case_name == "step_rescale")    step_rescale;
    else
      $fatal(1, "unknown case %s", case_name);

    check(plant.failures == 0, $sformatf("no model assertion (%0d)", plant.failures));
    $display("case %s checks = %0d failed = %0d", case_name, checks, failed);
    $finish;
  end

endmodule
