// ============================================================================
// ctrl_tb.sv  Self-checking testbench of cedrin_ctrl
// ============================================================================

`timescale 1ps/1ps

module ctrl_tb;

  import cedrin_pkg::*;

  localparam int          PERIOD      = 4000;   // 250 MHz
  localparam int          FB_HIGH     = 1333;   // DIV high time
  localparam int          TDC_SETTLE  = 50;     // TDC word valid after DIV rises
  localparam logic [63:0] ODD_TAPS    = {32{2'b10}};

  // Reset values of the main instance, away from the defaults, tracking
  // from its presets
  localparam logic [2:0]  DUT_STATE      = STATE_TRACK;
  localparam logic [4:0]  DUT_RATIO      = 5'd24;
  localparam logic [9:0]  DUT_KP         = 10'd100;
  localparam logic [15:0] DUT_KI         = 16'd100;
  localparam logic [15:0] DUT_LOCK_COUNT = 16'd8;
  localparam logic [4:0]  DUT_COARSE     = 5'd11;
  localparam logic [6:0]  DUT_FINE       = 7'd50;

  // --------------------------------------------------------------------------
  // Clocks and stimulus
  // --------------------------------------------------------------------------

  logic        clk_fb = 1'b0, clk_ref = 1'b0, rst_n = 1'b1;
  logic [63:0] tdc_q;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  // clk_ref leads clk_fb by 200 ps, as REFB leads DIV in lock
  initial begin
    #(PERIOD - 200);
    forever begin
      clk_ref = 1'b1; #(PERIOD / 2);
      clk_ref = 1'b0; #(PERIOD / 2);
    end
  end

  // The sequence test shortens clk_fb by 20 ps a band, so that the band
  // search's pair of counts differ; every other test keeps it at PERIOD.
  bit band_spread = 1'b0;
  int fb_shorten  = 0;

  initial begin
    #PERIOD;
    forever begin
      clk_fb = 1'b1; #FB_HIGH;
      clk_fb = 1'b0; #(PERIOD - FB_HIGH - fb_shorten);
    end
  end

  // --------------------------------------------------------------------------
  // Instances
  // --------------------------------------------------------------------------

  logic [15:0] reg_rdata, default_rdata;
  logic [4:0]  coarse, default_coarse;
  logic [6:0]  fine, default_fine, tdc_code, default_tdc_code;
  logic [3:0]  div_p, default_div_p;
  logic        tdc_cal, tdc_late, lock, lol, cal_fail;
  logic        default_tdc_cal, default_tdc_late, default_lock, default_lol, default_cal_fail;

  always @*
    fb_shorten = band_spread ? 20 * int'(coarse) : 0;

  cedrin_ctrl #(
    .RESET_STATE      (DUT_STATE),
    .RESET_RATIO      (DUT_RATIO),
    .RESET_KP         (DUT_KP),
    .RESET_KI         (DUT_KI),
    .RESET_LOCK_COUNT (DUT_LOCK_COUNT),
    .RESET_COARSE     (DUT_COARSE),
    .RESET_FINE       (DUT_FINE)
  ) dut (
    .clk_fb, .clk_ref, .rst_n, .tdc_q,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code
  );

  cedrin_ctrl dut_default (
    .clk_fb, .clk_ref, .rst_n, .tdc_q,
    .reg_addr, .reg_wdata, .reg_we(1'b0), .reg_rdata(default_rdata),
    .coarse(default_coarse), .fine(default_fine), .div_p(default_div_p),
    .tdc_cal(default_tdc_cal), .tdc_late(default_tdc_late), .lock(default_lock), .lol(default_lol),
    .cal_fail(default_cal_fail), .tdc_code(default_tdc_code)
  );

  // Crossing instances, with clk_fb 10% slower and 10% faster than clk_ref
  // and at phases unrelated to it
  logic        clk_fb_slow = 1'b0, clk_fb_fast = 1'b0, reg_we_cross = 1'b0;
  logic [15:0] slow_rdata, fast_rdata;
  logic [4:0]  slow_coarse, fast_coarse;
  logic [6:0]  slow_fine, fast_fine, slow_tdc_code, fast_tdc_code;
  logic [3:0]  slow_div_p, fast_div_p;
  logic [6:0]  slow_flags, fast_flags;

  initial begin
    #1370;
    forever begin
      clk_fb_slow = 1'b1; #1467;
      clk_fb_slow = 1'b0; #2933;
    end
  end

  initial begin
    #730;
    forever begin
      clk_fb_fast = 1'b1; #1200;
      clk_fb_fast = 1'b0; #2400;
    end
  end

  cedrin_ctrl dut_slow (
    .clk_fb(clk_fb_slow), .clk_ref, .rst_n, .tdc_q(64'hAAAAAAAA_55555555),
    .reg_addr, .reg_wdata, .reg_we(reg_we_cross), .reg_rdata(slow_rdata),
    .coarse(slow_coarse), .fine(slow_fine), .div_p(slow_div_p),
    .tdc_cal(slow_flags[0]), .tdc_late(slow_flags[1]), .lock(slow_flags[2]),
    .lol(slow_flags[3]), .cal_fail(slow_flags[4]), .tdc_code(slow_tdc_code)
  );

  cedrin_ctrl dut_fast (
    .clk_fb(clk_fb_fast), .clk_ref, .rst_n, .tdc_q(64'hAAAAAAAA_55555555),
    .reg_addr, .reg_wdata, .reg_we(reg_we_cross), .reg_rdata(fast_rdata),
    .coarse(fast_coarse), .fine(fast_fine), .div_p(fast_div_p),
    .tdc_cal(fast_flags[0]), .tdc_late(fast_flags[1]), .lock(fast_flags[2]),
    .lol(fast_flags[3]), .cal_fail(fast_flags[4]), .tdc_code(fast_tdc_code)
  );

  assign slow_flags[6:5] = 2'b00;
  assign fast_flags[6:5] = 2'b00;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int passed = 0, failed = 0, unknown_outputs = 0, untimed_changes = 0;
  bit watch = 1'b0;

  task automatic check(input bit condition, input string name);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps", name, $time);
    end
  endtask

  // Unknown outputs, from the first reset on. The reduction XOR is used
  // because $isunknown of this wide concatenation misreports in Icarus.
  logic [87:0] observed;

  assign observed = {reg_rdata, coarse, fine, div_p, tdc_cal, tdc_late, lock, lol, cal_fail,
                     tdc_code, default_rdata, default_coarse, default_fine,
                     default_div_p, default_tdc_cal, default_tdc_late, default_lock, default_lol,
                     default_cal_fail, default_tdc_code};

  always @(posedge clk_fb or posedge clk_ref)
    if (watch && (^observed) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 4)
        $display("unknown output at %0t ps: %b", $time, observed);
    end

  // The codes may change only at a rising edge of clk_fb, outside reset
  time fb_rise_time = 0;

  always @(posedge clk_fb)
    fb_rise_time = $time;

  always @(coarse or fine)
    if (watch && rst_n && $time != fb_rise_time) begin
      untimed_changes++;
      $display("code change off the clk_fb edge at %0t ps", $time);
    end

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------

  function automatic logic [63:0] thermometer(input int code);
    thermometer = (code <= 0) ? 64'd0 : ({64{1'b1}} >> (64 - code));
  endfunction

  function automatic logic [63:0] tdc_word(input logic [63:0] therm);
    tdc_word = therm ^ ODD_TAPS;
  endfunction

  function automatic int ones(input logic [63:0] word);
    ones = 0;
    for (int k = 0; k < 64; k++)
      ones += word[k];
  endfunction

  // TDC model: every rising edge of clk_fb samples a new word, which is the
  // idle code 32 unless a case has scheduled another.
  logic [63:0] scheduled_word = 64'hAAAAAAAA_55555555;

  initial tdc_q = 64'hAAAAAAAA_55555555;

  always @(posedge clk_fb) begin
    logic [63:0] word;
    word           = scheduled_word;
    scheduled_word = tdc_word(thermometer(32));
    #TDC_SETTLE tdc_q = word;
  end

  // One sample, taken by the coming rising edge
  task automatic present_word(input logic [63:0] word);
    scheduled_word = word;
    @(posedge clk_fb);
    #(TDC_SETTLE + 1);
  endtask

  task automatic present(input int code);
    present_word(tdc_word(thermometer(code)));
  endtask

  task automatic present_cycles(input int code, input int cycles);
    repeat (cycles) present(code);
  endtask

  // Just after the next rising edge, when the codes have moved
  task automatic after_edge;
    @(posedge clk_fb);
    #10;
  endtask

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

  // Settings reach clk_fb within four cycles, and a reload one cycle later
  task automatic settle;
    present_cycles(32, 8);
  endtask

  task automatic start_tracking;
    reg_write(ADDR_STATE, 16'(STATE_TRACK));
    while (!dut.loop.tracking)
      present(32);
  endtask

  // Loop opened, settings and presets loaded, lock and lol cleared, then
  // tracking from the preset codes
  task automatic configure(input int ratio, input int kp, input int ki, input int fine_preset);
    reg_write(ADDR_STATE, 16'(STATE_HOLD));
    settle;
    reg_write(ADDR_RATIO, 16'(ratio));
    reg_write(ADDR_KP, 16'(kp));
    reg_write(ADDR_KI, 16'(ki));
    reg_write(ADDR_PRESET_FINE, 16'(fine_preset));
    reg_write(ADDR_CONTROL, 16'b11);
    settle;
    start_tracking;
  endtask

  // Integrator in Q7.8 through the register port
  task automatic read_integrator(output int value);
    logic [15:0] data;
    present_cycles(32, 10);
    reg_read(ADDR_INTEGRATOR, data);
    value = data;
  endtask

  function automatic real abs_real(input real x);
    abs_real = (x < 0.0) ? -x : x;
  endfunction

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic test_reset_values;
    logic [15:0] data;

    check(coarse == DUT_COARSE && fine == DUT_FINE && div_p == DUT_RATIO - 16,
          "codes and divider word take the parameter reset values");
    check(default_coarse == 5'd0 && default_fine == 7'd114 && default_div_p == 4'd4,
          "default reset codes of the band search, coarse 0 and fine 114, at N = 20");
    check(dut_default.loop.state == LOOP_SEARCH, "default reset runs the band search");
    check(!tdc_cal && !tdc_late && !cal_fail && !lock && !lol, "status outputs clear after reset");

    reg_read(ADDR_RATIO, data);         check(data == DUT_RATIO, "RATIO reset value");
    reg_read(ADDR_KP, data);            check(data == DUT_KP, "KP reset value");
    reg_read(ADDR_KI, data);            check(data == DUT_KI, "KI reset value");
    reg_read(ADDR_LOCK_COUNT, data);    check(data == DUT_LOCK_COUNT, "LOCK_COUNT reset value");
    reg_read(ADDR_PRESET_COARSE, data); check(data == DUT_COARSE, "PRESET_COARSE reset value");
    reg_read(ADDR_PRESET_FINE, data);   check(data == DUT_FINE, "PRESET_FINE reset value");
    reg_read(ADDR_STATE, data);         check(data == STATE_TRACK, "STATE resets to tracking");
    reg_read(ADDR_CODES, data);
    check(data == {1'b0, DUT_FINE, 3'd0, DUT_COARSE}, "CODES read back the presets");
    reg_read(ADDR_INTEGRATOR, data);
    check(data == {1'b0, DUT_FINE, 8'd0}, "integrator starts at the preset fine code");

    reg_read(ADDR_RATIO, data);
    check(default_rdata == 16'd20, "default RATIO 20");
    reg_read(ADDR_KP, data);
    check(default_rdata == 16'd64, "default KP 64");
    reg_read(ADDR_KI, data);
    check(default_rdata == 16'd64, "default KI 64 (Kp/32)");
    reg_read(ADDR_LOCK_COUNT, data);
    check(default_rdata == 16'd64, "default LOCK_COUNT 64");
    reg_read(ADDR_STATE, data);
    check(default_rdata == 16'(STATE_START), "default STATE is the start-up sequence");
    reg_read(ADDR_PRESET_COARSE, data);
    check(default_rdata == 16'd0, "default PRESET_COARSE 0");
    reg_read(ADDR_PRESET_FINE, data);
    check(default_rdata == 16'd114, "default PRESET_FINE 114");
  endtask

  task automatic test_decoder;
    int          seed = 7;
    logic [63:0] therm;
    int          mismatches = 0;

    reg_write(ADDR_STATE, 16'(STATE_HOLD));
    settle;

    // every clean code, read from the port after the rising edge registers it
    for (int code = 0; code <= 64; code++) begin
      present(code);
      @(negedge clk_fb); after_edge;
      if (tdc_code != code)
        mismatches++;
    end
    check(mismatches == 0, "clean thermometer codes 0 to 64 with odd taps inverted");

    // bubbles at the transition and random words
    mismatches = 0;
    for (int trial = 0; trial < 200; trial++) begin
      int code = 2 + ($unsigned($random(seed)) % 61);
      therm = thermometer(code);
      therm[code - 2] = 1'b0;
      therm[code + 1] = 1'b1;
      if (trial % 4 == 3)
        therm = {$random(seed), $random(seed)};
      present_word(tdc_word(therm));
      @(negedge clk_fb); after_edge;
      if (tdc_code != ones(therm))
        mismatches++;
    end
    check(mismatches == 0, "bubbled and random words decode to their count of ones");

    check(tdc_word(thermometer(32)) == 64'hAAAAAAAA_55555555, "code 32 word as the TDC gives it");
    present(32);
    @(negedge clk_fb); after_edge;
    check(tdc_code == 32 && dut.loop.error == 0, "e = 0 at code 32");
  endtask

  task automatic test_zero_error_and_sign;
    int integrator;

    configure(20, 64, 64, 64);
    present_cycles(32, 10);
    after_edge;
    check(fine == 64, "code 32 leaves the fine code alone");
    read_integrator(integrator);
    check(integrator == 64 * 256, "code 32 leaves the integrator alone");

    present(40);
    after_edge;
    check(fine > 64, "late DIV (e > 0) raises the fine code");
    present_cycles(32, 1);
    configure(20, 64, 64, 64);
    present(24);
    after_edge;
    check(fine < 64, "early DIV (e < 0) lowers the fine code");
    present_cycles(32, 1);
  endtask

  task automatic test_latency;
    logic [6:0] fine_old;

    configure(20, 64, 64, 64);
    present(44);
    fine_old = fine;

    // not at the falling edge that reads the word
    @(negedge clk_fb); #10;
    check(fine == fine_old, "codes hold through the falling edge that reads the word");

    // just before and just after the next rising edge
    #(PERIOD - FB_HIGH - 40);
    check(fine == fine_old, "codes hold until the next rising edge");
    @(posedge clk_fb);
    #1;
    check(fine == 7'd67, "codes move at exactly the next rising edge (64 + 3.1)");
  endtask

  task automatic test_gains;
    int  ratios[3] = '{16, 20, 24};
    int  integrator;
    real ideal;

    foreach (ratios[i]) begin
      int ratio = ratios[i];

      // proportional: kp = 1 fine code per TDC code at N = 20, e = +24
      configure(ratio, 256, 0, 64);
      present(56);
      after_edge;
      ideal = 24.0 * 20.0 / ratio;
      check(abs_real(real'(fine) - 64.0 - ideal) <= 0.5,
            $sformatf("Kp scaled by 20/N at N = %0d (fine %0d, ideal %0.2f)", ratio, fine, 64.0 + ideal));
      present(32);
      after_edge;
      check(fine == 64, $sformatf("no integral term with ki = 0 at N = %0d", ratio));

      // integral: ki = 1 fine code per TDC code at N = 20, e = +4
      configure(ratio, 0, 8192, 64);
      present(36);
      after_edge;
      read_integrator(integrator);
      ideal = 4.0 * 20.0 / ratio * 256.0;
      check(abs_real(real'(integrator) - 64.0 * 256.0 - ideal) <= 0.01 * ideal,
            $sformatf("Ki scaled by 20/N at N = %0d (%0d, ideal %0.1f)", ratio, integrator - 64 * 256, ideal));

      // design gains kp = 64, ki = 64 for one cycle at e = +31: 0.24 code at N = 20
      configure(ratio, 64, 64, 64);
      present(63);
      after_edge;
      read_integrator(integrator);
      ideal = 31.0 * 64.0 / 8192.0 * 20.0 / ratio * 256.0;
      check(abs_real(real'(integrator) - 64.0 * 256.0 - ideal) <= 1.0,
            $sformatf("Ki = Kp/32 step at N = %0d (%0d, ideal %0.2f)", ratio, integrator - 64 * 256, ideal));
      check(div_p == ratio - 16, $sformatf("div_p = N - 16 at N = %0d", ratio));
    end
  endtask

  task automatic test_clamps;
    int integrator;

    // no lock, so drift tracking leaves the codes at the rails
    reg_write(ADDR_LOCK_COUNT, 16'd1000);
    configure(20, 256, 8192, 64);
    present_cycles(63, 12);
    after_edge;
    check(fine == 127, "fine code clamps at 127");
    read_integrator(integrator);
    check(integrator == 127 * 256, "integrator clamps at 127");
    present(31);
    after_edge;
    check(fine == 125, $sformatf("no windup at the top (127 - 1 - 1, fine %0d coarse %0d)", fine, coarse));

    configure(20, 256, 8192, 64);
    present_cycles(1, 12);
    after_edge;
    check(fine == 0, "fine code clamps at 0");
    read_integrator(integrator);
    check(integrator == 0, "integrator clamps at 0");
    present(33);
    after_edge;
    check(fine == 2, "no windup at the bottom (0 + 1 + 1)");
    reg_write(ADDR_LOCK_COUNT, 16'(DUT_LOCK_COUNT));
  endtask

  task automatic test_lock;
    logic [15:0] data;
    bit          early = 1'b0;

    reg_write(ADDR_LOCK_COUNT, 16'd8);
    configure(20, 64, 64, 64);
    check(!dut.loop.lock && !lock, "no lock when tracking starts");

    // Tracking starts with one idle sample at code 32, so six more good
    // ones, one at |e| = 4, then seven good leave the run one short.
    for (int k = 0; k < 6; k++) begin
      present((k % 2) ? 29 : 35);
      early |= dut.loop.lock;
    end
    present(36);
    early |= dut.loop.lock;
    for (int k = 0; k < 7; k++) begin
      present(33);
      early |= dut.loop.lock;
    end
    after_edge;
    early |= dut.loop.lock;
    check(!early, "lock waits for lock_count consecutive samples with |e| < 4");
    present(31);
    after_edge;
    check(dut.loop.lock, "lock after exactly lock_count samples");
    present_cycles(32, 3);
    check(lock, "lock output through the clk_ref synchroniser");

    // three saturated samples do not lose lock, four do
    present_cycles(64, 3);
    present(32);
    after_edge;
    check(dut.loop.lock && !dut.loop.lol, "three saturated samples keep lock");
    present_cycles(0, 3);
    present(64);
    check(dut.loop.lock, "lock held through three saturated samples");
    after_edge;
    check(!dut.loop.lock && dut.loop.lol, "fourth saturated sample drops lock and sets lol");
    present_cycles(32, 3);
    check(!lock && lol, "lock and lol outputs after loss");
    reg_read(ADDR_STATUS, data);
    check(data[1:0] == 2'b10, "STATUS shows lol without lock");
    present_cycles(32, 12);
    check(lol, "lol is sticky");
    check(lock, "lock returns after lock_count good samples");

    reg_write(ADDR_CONTROL, 16'd1 << CONTROL_CLEAR_LOL);
    present_cycles(32, 8);
    check(!lol, "lol cleared by a CONTROL write");

    // a frequency error that keeps the code inside the span
    check(dut.loop.lock, "locked before a run of |e| = 5");
    present_cycles(37, 16);
    present_cycles(27, 15);
    present(37);
    check(dut.loop.lock && !dut.loop.lol, "31 samples with |e| >= 4 keep lock");
    after_edge;
    check(!dut.loop.lock && dut.loop.lol, "the 32nd sample with |e| >= 4 drops lock and sets lol");
    present_cycles(32, 3);
    check(!lock && lol, "lock and lol outputs after a wide run");
    reg_write(ADDR_CONTROL, 16'd1 << CONTROL_CLEAR_LOL);
    present_cycles(32, 8);

    // wide samples broken by one good sample in 32: the count of wide
    // samples falls by one on the good sample and reaches 32 on the 34th
    check(dut.loop.lock && !dut.loop.lol, "locked again before the broken run");
    present_cycles(37, 31);
    present(32);
    present(37);
    check(dut.loop.lock && !dut.loop.lol, "31 wide, 1 good and 1 wide sample keep lock");
    present(37);
    after_edge;
    check(!dut.loop.lock && dut.loop.lol, "the next wide sample drops lock and sets lol");
    reg_write(ADDR_CONTROL, 16'd1 << CONTROL_CLEAR_LOL);
    present_cycles(32, 8);
  endtask

  // Sequencer entry: with clk_fb at the reference rate and the TDC model
  // held at code 32, the band search stops in the lowest band, the counted
  // step leaves the fine code alone, and the TDC period reads 0 taps, which
  // must end in cal_fail with the lowest band held.
  task automatic test_sequence;
    bit          visited [16];
    bit          offset_mode = 1'b0, period_mode = 1'b0, wrong_mode = 1'b0;
    int          cycles = 0;
    logic [15:0] data;

    foreach (visited[k])
      visited[k] = 1'b0;
    band_spread = 1'b1;
    reg_write(ADDR_STATE, 16'(STATE_START));
    while (dut.loop.state != LOOP_SEARCH && cycles < 20) begin
      present(32);
      cycles++;
    end
    check(coarse == 5'd0 && fine == 7'd114 && div_p == 4'd4,
          $sformatf("band search starts in the lowest band with the fine code at 114 (%0d, %0d, div_p %0d)",
                    coarse, fine, div_p));

    cycles = 0;
    while (dut.loop.state != LOOP_FAIL && cycles < 4000) begin
      visited[dut.loop.state] = 1'b1;
      if (dut.loop.state == LOOP_TDC_OFFSET && tdc_cal && !tdc_late)
        offset_mode = 1'b1;
      if (dut.loop.state == LOOP_TDC_PERIOD && tdc_cal && tdc_late)
        period_mode = 1'b1;
      if (dut.loop.state == LOOP_SEARCH && (tdc_cal || tdc_late))
        wrong_mode = 1'b1;
      present(32);
      cycles++;
    end
    $display("sequence: cal_fail after %0d cycles", cycles);
    check(visited[LOOP_SEARCH] && visited[LOOP_FREQUENCY] && visited[LOOP_TDC_OFFSET] &&
          visited[LOOP_TDC_PERIOD], "search, frequency step and both TDC calibrations in turn");
    check(offset_mode && period_mode && !wrong_mode,
          "tdc_cal with tdc_late low for the offset and high for the period");
    present_cycles(32, 4);
    check(cal_fail && !lock && coarse == 5'd0 && fine == 7'd0,
          "a zero TDC period ends in cal_fail with the lowest band held");
    band_spread = 1'b0;
    // the state field comes from the snapshot, one handshake round trip later
    settle;
    reg_read(ADDR_STATUS, data);
    check(data[2] && data[7:4] == LOOP_FAIL, "STATUS shows cal_fail and the fail state");

    reg_write(ADDR_CONTROL, 16'd1 << CONTROL_RESTART);
    cycles = 0;
    while (dut.loop.state != LOOP_SEARCH && cycles < 20) begin
      present(32);
      cycles++;
    end
    check(dut.loop.state == LOOP_SEARCH && coarse == 5'd0 && fine == 7'd114,
          "a restart command leaves cal_fail for the band search");

    reg_write(ADDR_STATE, 16'(STATE_TRACK));
    configure(20, 64, 64, 64);
    present_cycles(32, 4);
    check(!cal_fail && dut.loop.state == LOOP_TRACK, "tracking again after the sequencer");
  endtask

  // Register crossing: back-to-back writes, a write held for two and for
  // three cycles, and a register written twice in a row, each repeated at
  // drifting phases of the two crossing clocks.
  task automatic cross_wait;
    int waited = 0;
    @(negedge clk_ref);
    reg_addr = ADDR_STATUS;
    #1;
    while ((slow_rdata[3] || fast_rdata[3]) && waited < 64) begin
      @(negedge clk_ref);
      #1;
      waited++;
    end
    repeat (12) @(posedge clk_ref);
  endtask

  task automatic test_crossing;
    localparam int TRIALS = 24;
    int lost_pairs = 0, lost_held2 = 0, lost_held3 = 0, lost_repeat = 0, busy_seen = 0;

    for (int trial = 0; trial < TRIALS; trial++) begin
      logic [9:0]  kp_value, kp_last;
      logic [15:0] ki_value, count2, count3;

      kp_value = 10'(100 + 37 * trial);
      ki_value = 16'(1000 + 411 * trial);
      count2   = 16'(200 + trial);
      count3   = 16'(300 + trial);
      kp_last  = 10'(900 - 13 * trial);
      #(173 * trial);

      // KP then KI on consecutive cycles
      @(negedge clk_ref);
      reg_addr = ADDR_KP; reg_wdata = 16'(kp_value); reg_we_cross = 1'b1;
      @(negedge clk_ref);
      reg_addr = ADDR_KI; reg_wdata = ki_value;
      @(negedge clk_ref);
      reg_we_cross = 1'b0;
      reg_addr = ADDR_STATUS;
      #1;
      if (slow_rdata[3] && fast_rdata[3])
        busy_seen++;
      cross_wait;
      if (dut_slow.kp_fb != kp_value || dut_slow.ki_fb != ki_value ||
          dut_fast.kp_fb != kp_value || dut_fast.ki_fb != ki_value)
        lost_pairs++;

      // held for two cycles, then for three
      @(negedge clk_ref);
      reg_addr = ADDR_LOCK_COUNT; reg_wdata = count2; reg_we_cross = 1'b1;
      repeat (2) @(negedge clk_ref);
      reg_we_cross = 1'b0;
      cross_wait;
      if (dut_slow.lock_count_fb != count2 || dut_fast.lock_count_fb != count2)
        lost_held2++;

      @(negedge clk_ref);
      reg_addr = ADDR_LOCK_COUNT; reg_wdata = count3; reg_we_cross = 1'b1;
      repeat (3) @(negedge clk_ref);
      reg_we_cross = 1'b0;
      cross_wait;
      if (dut_slow.lock_count_fb != count3 || dut_fast.lock_count_fb != count3)
        lost_held3++;

      // the same register twice in a row
      @(negedge clk_ref);
      reg_addr = ADDR_KP; reg_wdata = 16'(kp_value ^ 10'h155); reg_we_cross = 1'b1;
      @(negedge clk_ref);
      reg_wdata = 16'(kp_last);
      @(negedge clk_ref);
      reg_we_cross = 1'b0;
      cross_wait;
      if (dut_slow.kp_fb != kp_last || dut_fast.kp_fb != kp_last)
        lost_repeat++;
    end

    check(lost_pairs == 0, $sformatf("back-to-back KP and KI writes cross (%0d of %0d lost)", lost_pairs, TRIALS));
    check(lost_held2 == 0, $sformatf("a write held two cycles crosses (%0d of %0d lost)", lost_held2, TRIALS));
    check(lost_held3 == 0, $sformatf("a write held three cycles crosses (%0d of %0d lost)", lost_held3, TRIALS));
    check(lost_repeat == 0, $sformatf("the last of two writes to one register wins (%0d of %0d lost)", lost_repeat, TRIALS));
    check(busy_seen == TRIALS, $sformatf("STATUS busy while a write crosses (%0d of %0d)", busy_seen, TRIALS));
  endtask

  task automatic test_hold;
    configure(20, 64, 64, 64);
    reg_write(ADDR_PRESET_COARSE, 16'd9);
    reg_write(ADDR_STATE, 16'(STATE_HOLD));
    reg_write(ADDR_CONTROL, 16'd1 << CONTROL_RELOAD);
    settle;
    check(coarse == 5'd9 && fine == 7'd64, "reload takes the preset codes");
    present_cycles(50, 4);
    after_edge;
    check(fine == 7'd64 && !dut.loop.lock, "hold state freezes the codes");
    reg_write(ADDR_STATE, 16'(STATE_TRACK));
    present_cycles(32, 6);
  endtask

  // Behavioural loop: the DCO is 0.53 TDC codes per fine code per cycle off
  // its lock frequency, the target lies 0.3 code above the preset, and DIV
  // starts 17 codes (about 100 ps) late.
  task automatic test_closed_loop;
    real phase = 17.0, target = 64.3;
    int  lock_cycle = -1, slips = 0;
    real worst_after_lock = 0.0;

    reg_write(ADDR_LOCK_COUNT, 16'd8);
    configure(20, 64, 64, 64);
    for (int n = 0; n < 80; n++) begin
      int code = 32 + $rtoi(phase + ((phase < 0.0) ? -0.5 : 0.5));
      if (code < 0)  code = 0;
      if (code > 64) code = 64;
      present(code);
      #10;
      phase = phase + 0.53 * (target - real'(fine));
      if (code == 0 || code == 64)
        slips++;
      if (lock_cycle < 0 && dut.loop.lock)
        lock_cycle = n;
      if (lock_cycle >= 0 && abs_real(phase) > worst_after_lock)
        worst_after_lock = abs_real(phase);
    end
    $display("closed loop: lock at cycle %0d, worst |e| after lock %0.2f codes",
             lock_cycle, worst_after_lock);
    check(lock_cycle > 0 && lock_cycle <= 30, "closed loop locks within 30 cycles");
    check(worst_after_lock < 4.0, "closed loop stays within 4 codes after lock");
    check(slips == 0 && !dut.loop.lol, "closed loop never saturates");
    present_cycles(32, 2);
  endtask

  task automatic test_reset_again;
    @(negedge clk_ref);
    rst_n = 1'b0;
    #(2 * PERIOD);
    check(coarse == DUT_COARSE && fine == DUT_FINE && !lol && !lock,
          "reset restores the parameter values and clears lol");
    rst_n = 1'b1;
    present_cycles(32, 4);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    #10  rst_n = 1'b0;
    #100 watch = 1'b1;
    #(3 * PERIOD) rst_n = 1'b1;
    present_cycles(32, 4);

    test_reset_values;
    test_decoder;
    test_zero_error_and_sign;
    test_latency;
    test_gains;
    test_clamps;
    test_lock;
    test_hold;
    test_closed_loop;
    test_sequence;
    test_crossing;
    test_reset_again;

    check(unknown_outputs == 0, "no unknown output after reset");
    check(untimed_changes == 0, "codes change only at clk_fb rising edges");
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failed != 0)
      $fatal(0);
    $finish(0);
  end

  final
    $display("%0d passed, %0d failed", passed, failed);

endmodule
