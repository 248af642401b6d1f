// ============================================================================
// cedrin_plant.sv  Real-number DCO, divider, TDC and reference
// ============================================================================

`timescale 1fs/1fs

// Controls, written through the hierarchy (plant.NAME):
//
// Name              Type  Default              Meaning
// temperature_c     real  the fit's temp_c     DCO temperature (C)
// ref_phase_s       real  0                    REF_IN phase offset (s), a step is a change
// dco_factor        real  1.0                  DCO frequency multiplier
// dco_jitter_s      real  0                    rms jitter added to every DIV period (s)
// seed              int   1                    jitter sequence
// check_slips       bit   0                    slip and peak-error checks on
// align_request     bit   0                    place the next REF edge, then clears
// align_error_s     real  0                    phase error that the placed edge gives (s)
// divider_max_hz    real  the fit's, or 7.0e9   highest DCO frequency the divider counts
// ring_stopped      bit   0                    no DIV edges, as with the ring's supply off
//
// The fit file comes from +fit=FILE. Results readable through the hierarchy:
// cycle, div_time_s, phase_error_s, tdc_code, dco_hz, coarse_now, fine_now,
// slips, peak_error_s, failures, set_point_s, and the TDC tap, offsets and
// delays at the present temperature. phase_error_s is DIV less REFB less
// set_point_s, the middle of TDC code 32.

module cedrin_plant (
  input  logic [4:0]  coarse,
  input  logic [6:0]  fine,
  input  logic [3:0]  div_p,
  input  logic        tdc_cal,
  input  logic        tdc_late,
  output logic        clk_ref,
  output logic        clk_fb,
  output logic [63:0] tdc_q
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------

  localparam real         REF_PERIOD_S     = 4.0e-9;
  localparam int          DIV_HIGH_PERIODS = 8;
  localparam int          TAPS             = 64;
  localparam int          SET_CODE         = 32;
  localparam logic [63:0] ODD_TAPS         = {32{2'b10}};
  localparam real         NO_VALUE         = -1.0e30;
  localparam real         FS               = 1.0e-15;
  localparam int          HISTORY          = 4;
  localparam int          REPORT_LIMIT     = 20;

  // --------------------------------------------------------------------------
  // Controls
  // --------------------------------------------------------------------------

  real temperature_c  = NO_VALUE;
  real ref_phase_s    = 0.0;
  real dco_factor     = 1.0;
  real dco_jitter_s   = 0.0;
  int  seed           = 1;
  bit  check_slips    = 1'b0;
  bit  align_request  = 1'b0;
  bit  ring_stopped   = 1'b0;
  real align_error_s  = 0.0;
  real divider_max_hz = 7.0e9;

  // --------------------------------------------------------------------------
  // Fit
  // --------------------------------------------------------------------------

  string corner_name;
  real   corner_temp_c, vdd_v;
  real   dco_temps [3];
  real   band_f0 [3][32];
  real   band_f127 [3][32];
  real   fine_fraction [128];
  real   tdc_tap_s, tdc_offset_s, tdc_cal_offset_s, refbuf_delay_s, div_delay_s;
  real   set_point_s;

  // TDC and delays by dco_temps slot; the scalars above follow the temperature
  localparam int TIMING_VALUES = 5;

  real timing [3][TIMING_VALUES];

  // --------------------------------------------------------------------------
  // Results
  // --------------------------------------------------------------------------

  longint    cycle = 0;
  real       div_time_s = 0.0;
  real       phase_error_s = 0.0;
  int        tdc_code = 0;
  real       dco_hz = 0.0;
  logic [4:0] coarse_now;
  logic [6:0] fine_now;
  int        slips = 0;
  real       peak_error_s = 0.0;
  int        failures = 0;

  // --------------------------------------------------------------------------
  // Assertion reports
  // --------------------------------------------------------------------------

  function automatic real now_s();
    return $realtime * FS;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("model assertion at %0.3f ns: %s", now_s() * 1.0e9, message);
    else if (failures == REPORT_LIMIT + 1)
      $display("model assertion: further reports suppressed");
  endtask

  // --------------------------------------------------------------------------
  // Fit file reader
  // --------------------------------------------------------------------------
  // Lines are split into tokens here, because the simulators disagree on what
  // $sscanf returns when a line runs out before its format. Band records are
  // kept until dco_temps is known, since the format does not fix their order.

  string tokens [$];

  function automatic void split_line(input string line);
    int  start;
    byte character;
    tokens.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      // Character codes, since not every simulator reads "\r" in a literal
      character = i < line.len() ? line[i] : 8'd32;
      if (character == 8'd35)
        character = 8'd32;
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (start >= 0)
          tokens.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
      if (i < line.len() && line[i] == 8'd35)
        break;
    end
  endfunction

  // A token is a number only if the conversion uses every character. A
  // token that is not sets parse_failed.
  bit parse_failed;

  function automatic real real_token(input string token);
    string rest;
    real   value, ignored;
    value = 0.0;
    if ($sscanf(token, "%f", value) != 1 || $sscanf(token, "%f%s", ignored, rest) == 2)
      parse_failed = 1'b1;
    return value;
  endfunction

  function automatic int int_token(input string token);
    string rest;
    int    value, ignored;
    value = 0;
    if ($sscanf(token, "%d", value) != 1 || $sscanf(token, "%d%s", ignored, rest) == 2)
      parse_failed = 1'b1;
    return value;
  endfunction

  localparam int BAND_RECORDS = 256;

  real band_t [BAND_RECORDS];
  int  band_c [BAND_RECORDS];
  real band_a [BAND_RECORDS];
  real band_b [BAND_RECORDS];
  int  band_records;

  localparam int TIMING_RECORDS = 2;

  real timing_t [TIMING_RECORDS];
  real timing_v [TIMING_RECORDS][TIMING_VALUES];
  int  timing_records;

  task automatic read_fit(input string file_name);
    int    file, code, line_number, index;
    string line, key;
    real   value, t, f0, f127;
    bit    good;
    bit    seen_fine [128];
    bit    seen_band [3][32];
    bit    seen_corner, seen_temp, seen_vdd, seen_temps;
    bit    seen_tap, seen_offset, seen_cal_offset, seen_refbuf, seen_div, seen_divider;
    bit    slot_filled;

    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "fit file %s cannot be opened", file_name);

    seen_corner = 0; seen_temp = 0; seen_vdd = 0; seen_temps = 0;
    seen_tap = 0; seen_offset = 0; seen_cal_offset = 0; seen_refbuf = 0; seen_div = 0; seen_divider = 0;
    timing_records = 0;
    for (int k = 0; k < 128; k++) seen_fine[k] = 0;
    for (int i = 0; i < 3; i++) for (int j = 0; j < 32; j++) seen_band[i][j] = 0;
    line_number = 0;
    band_records = 0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      line_number++;
      split_line(line);
      if (tokens.size() == 0)
        continue;
      key = tokens[0];

      // Records
      if (key == "corner") begin
        if (tokens.size() != 2 || seen_corner)
          $fatal(1, "%s:%0d: bad corner record", file_name, line_number);
        corner_name = tokens[1];
        seen_corner = 1;
      end else if (key == "temp_c" || key == "vdd" || key == "tdc_tap_s" || key == "tdc_offset_s" ||
                   key == "tdc_cal_offset_s" || key == "refbuf_delay_s" || key == "div_delay_s" ||
                   key == "divider_max_hz") begin
        parse_failed = 1'b0;
        if (tokens.size() == 2)
          value = real_token(tokens[1]);
        if (tokens.size() != 2 || parse_failed)
          $fatal(1, "%s:%0d: bad %s record", file_name, line_number, key);
        // if chains, because a case on strings misbehaves in some simulators
        if (key == "temp_c") begin
          good = !seen_temp;       seen_temp = 1;       corner_temp_c    = value;
        end else if (key == "vdd") begin
          good = !seen_vdd;        seen_vdd = 1;        vdd_v            = value;
        end else if (key == "tdc_tap_s") begin
          good = !seen_tap;        seen_tap = 1;        tdc_tap_s        = value;
        end else if (key == "tdc_offset_s") begin
          good = !seen_offset;     seen_offset = 1;     tdc_offset_s     = value;
        end else if (key == "tdc_cal_offset_s") begin
          good = !seen_cal_offset; seen_cal_offset = 1; tdc_cal_offset_s = value;
        end else if (key == "refbuf_delay_s") begin
          good = !seen_refbuf;     seen_refbuf = 1;     refbuf_delay_s   = value;
        end else if (key == "divider_max_hz") begin
          good = !seen_divider;    seen_divider = 1;    divider_max_hz   = value;
        end else begin
          good = !seen_div;        seen_div = 1;        div_delay_s      = value;
        end
        if (!good)
          $fatal(1, "%s:%0d: repeated %s record", file_name, line_number, key);
      end else if (key == "dco_temps") begin
        parse_failed = 1'b0;
        if (tokens.size() == 4)
          for (int i = 0; i < 3; i++)
            dco_temps[i] = real_token(tokens[i + 1]);
        if (tokens.size() != 4 || seen_temps || parse_failed)
          $fatal(1, "%s:%0d: bad dco_temps record", file_name, line_number);
        seen_temps = 1;
      end else if (key == "band") begin
        parse_failed = 1'b0;
        if (tokens.size() == 5) begin
          t = real_token(tokens[1]);
          code = int_token(tokens[2]);
          f0 = real_token(tokens[3]);
          f127 = real_token(tokens[4]);
        end
        if (tokens.size() != 5 || parse_failed || band_records == BAND_RECORDS)
          $fatal(1, "%s:%0d: bad band record", file_name, line_number);
        band_t[band_records] = t;
        band_c[band_records] = code;
        band_a[band_records] = f0;
        band_b[band_records] = f127;
        band_records++;
      end else if (key == "timing") begin
        parse_failed = 1'b0;
        if (tokens.size() == TIMING_VALUES + 2 && timing_records < TIMING_RECORDS) begin
          timing_t[timing_records] = real_token(tokens[1]);
          for (int i = 0; i < TIMING_VALUES; i++)
            timing_v[timing_records][i] = real_token(tokens[i + 2]);
        end
        if (tokens.size() != TIMING_VALUES + 2 || parse_failed || timing_records == TIMING_RECORDS)
          $fatal(1, "%s:%0d: bad timing record", file_name, line_number);
        timing_records++;
      end else if (key == "fine") begin
        parse_failed = 1'b0;
        if (tokens.size() == 3) begin
          code = int_token(tokens[1]);
          value = real_token(tokens[2]);
        end
        if (tokens.size() != 3 || parse_failed || code < 0 || code > 127)
          $fatal(1, "%s:%0d: bad fine record", file_name, line_number);
        if (seen_fine[code])
          $fatal(1, "%s:%0d: repeated fine record", file_name, line_number);
        fine_fraction[code] = value;
        seen_fine[code] = 1;
      end else begin
        $fatal(1, "%s:%0d: unknown record '%s'", file_name, line_number, key);
      end
    end
    $fclose(file);

    // Completeness
    if (!(seen_corner && seen_temp && seen_vdd && seen_temps && seen_tap && seen_offset &&
          seen_cal_offset && seen_refbuf && seen_div))
      $fatal(1, "%s: a scalar record is missing", file_name);
    for (int k = 0; k < 128; k++)
      if (!seen_fine[k])
        $fatal(1, "%s: fine record %0d is missing", file_name, k);
    if (!(dco_temps[0] < dco_temps[2] && dco_temps[0] <= dco_temps[1] && dco_temps[1] <= dco_temps[2]))
      $fatal(1, "%s: dco_temps must rise from the low end to the high end", file_name);
    if (corner_temp_c < dco_temps[0] || corner_temp_c > dco_temps[2])
      $fatal(1, "%s: temp_c lies outside dco_temps", file_name);

    // Bands by temperature. A corner temperature equal to an end fills both
    // slots from one record.
    for (int n = 0; n < band_records; n++) begin
      index = -1;
      for (int i = 0; i < 3; i++)
        if (band_t[n] == dco_temps[i])
          index = i;
      if (index < 0 || band_c[n] < 0 || band_c[n] > 31)
        $fatal(1, "%s: band record at %g C, coarse %0d matches no dco_temps entry or code",
               file_name, band_t[n], band_c[n]);
      if (!(band_a[n] > 0.0 && band_b[n] > band_a[n]))
        $fatal(1, "%s: band %g C coarse %0d must have 0 < F0 < F127", file_name, band_t[n], band_c[n]);
      if (seen_band[index][band_c[n]])
        $fatal(1, "%s: repeated band record at %g C, coarse %0d", file_name, band_t[n], band_c[n]);
      for (int i = 0; i < 3; i++)
        if (band_t[n] == dco_temps[i]) begin
          band_f0[i][band_c[n]] = band_a[n];
          band_f127[i][band_c[n]] = band_b[n];
          seen_band[i][band_c[n]] = 1;
        end
    end
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 32; j++)
        if (!seen_band[i][j])
          $fatal(1, "%s: band record at %g C, coarse %0d is missing", file_name, dco_temps[i], j);

    // Timing by temperature. The corner's slot takes the scalar records and
    // each other end its timing record; a file with none holds the corner's
    // values at every temperature.
    for (int n = 0; n < timing_records; n++) begin
      index = -1;
      for (int i = 0; i < 3; i++)
        if (timing_t[n] == dco_temps[i] && timing_t[n] != corner_temp_c)
          index = i;
      for (int m = 0; m < n; m++)
        if (timing_t[m] == timing_t[n])
          index = -1;
      if (index < 0)
        $fatal(1, "%s: timing record at %g C is repeated or matches no end of dco_temps", file_name, timing_t[n]);
    end
    for (int i = 0; i < 3; i++) begin
      slot_filled = dco_temps[i] == corner_temp_c || timing_records == 0;
      for (int k = 0; k < TIMING_VALUES; k++)
        timing[i][k] = k == 0 ? tdc_tap_s : k == 1 ? tdc_offset_s : k == 2 ? tdc_cal_offset_s :
                       k == 3 ? refbuf_delay_s : div_delay_s;
      for (int n = 0; n < timing_records; n++)
        if (timing_t[n] == dco_temps[i] && dco_temps[i] != corner_temp_c) begin
          for (int k = 0; k < TIMING_VALUES; k++)
            timing[i][k] = timing_v[n][k];
          slot_filled = 1;
        end
      if (!slot_filled)
        $fatal(1, "%s: timing record at %g C is missing", file_name, dco_temps[i]);
    end

    // Values
    if (fine_fraction[0] != 0.0 || fine_fraction[127] != 1.0)
      $fatal(1, "%s: the fine profile must run from 0 at code 0 to 1 at code 127", file_name);
    for (int k = 1; k < 128; k++)
      if (fine_fraction[k] < fine_fraction[k - 1])
        $fatal(1, "%s: the fine profile falls at code %0d", file_name, k);
    for (int i = 0; i < 3; i++) begin
      if (!(timing[i][0] > 0.0 && timing[i][0] < 50.0e-12))
        $fatal(1, "%s: tdc_tap_s %g at %g C is out of range", file_name, timing[i][0], dco_temps[i]);
      if (timing[i][1] < -200.0e-12 || timing[i][1] > 200.0e-12 || timing[i][2] < -200.0e-12 || timing[i][2] > 200.0e-12)
        $fatal(1, "%s: a TDC offset at %g C is out of range", file_name, dco_temps[i]);
      if (timing[i][3] < 0.0 || timing[i][3] > 1.0e-9 || timing[i][4] < 0.0 || timing[i][4] > 1.0e-9)
        $fatal(1, "%s: a delay at %g C is out of range", file_name, dco_temps[i]);
    end
    if (!(divider_max_hz > 1.0e9 && divider_max_hz < 20.0e9))
      $fatal(1, "%s: divider_max_hz %g is out of range", file_name, divider_max_hz);
    if (!(vdd_v > 0.0))
      $fatal(1, "%s: vdd %g is out of range", file_name, vdd_v);
  endtask

  // --------------------------------------------------------------------------
  // DCO
  // --------------------------------------------------------------------------
  // Frequency is linear in temperature between the fitted points. Outside
  // them the nearest segment is extended, and an assertion reports it.

  function automatic real band_frequency(input int slot, input int coarse_code, input int fine_code);
    return band_f0[slot][coarse_code] +
           fine_fraction[fine_code] * (band_f127[slot][coarse_code] - band_f0[slot][coarse_code]);
  endfunction

  function automatic real interpolate(input real at_low, input real at_corner, input real at_high, input real temp_c);
    int  low;
    real weight;
    low = (temp_c <= dco_temps[1] && dco_temps[1] > dco_temps[0]) ? 0 : 1;
    if (low == 1 && dco_temps[2] == dco_temps[1])
      low = 0;
    weight = (temp_c - dco_temps[low]) / (dco_temps[low + 1] - dco_temps[low]);
    return low == 0 ? (1.0 - weight) * at_low + weight * at_corner : (1.0 - weight) * at_corner + weight * at_high;
  endfunction

  function automatic real dco_frequency(input int coarse_code, input int fine_code, input real temp_c);
    return interpolate(band_frequency(0, coarse_code, fine_code), band_frequency(1, coarse_code, fine_code),
                       band_frequency(2, coarse_code, fine_code), temp_c);
  endfunction

  // --------------------------------------------------------------------------
  // TDC and delays
  // --------------------------------------------------------------------------
  // Interpolated as the DCO is. The set point moves with the offset and tap,
  // so phase_error_s stays the error that the loop sees.

  function automatic void set_timing(input real temp_c);
    tdc_tap_s        = interpolate(timing[0][0], timing[1][0], timing[2][0], temp_c);
    tdc_offset_s     = interpolate(timing[0][1], timing[1][1], timing[2][1], temp_c);
    tdc_cal_offset_s = interpolate(timing[0][2], timing[1][2], timing[2][2], temp_c);
    refbuf_delay_s   = interpolate(timing[0][3], timing[1][3], timing[2][3], temp_c);
    div_delay_s      = interpolate(timing[0][4], timing[1][4], timing[2][4], temp_c);
    set_point_s      = tdc_offset_s + (real'(SET_CODE) + 0.5) * tdc_tap_s;
  endfunction

  // --------------------------------------------------------------------------
  // Jitter source
  // --------------------------------------------------------------------------
  // xorshift64 and Box-Muller, so a seed gives the same sequence in every
  // simulator. The seed is taken at the first draw, after any write at time
  // zero.

  longint unsigned random_state = 64'h9e3779b97f4a7c15;
  bit              seeded = 1'b0;

  function automatic real uniform();
    if (!seeded) begin
      random_state ^= longint'(seed) * 64'h2545f4914f6cdd1d;
      seeded = 1'b1;
    end
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // --------------------------------------------------------------------------
  // REFB history
  // --------------------------------------------------------------------------
  // Each REFB pulse is entered when it is scheduled, so the TDC can see an
  // edge that lies a few picoseconds after DIV once the offset is applied.

  real history_rise [HISTORY];
  real history_fall [HISTORY];
  int  history_next = 0;

  function automatic void add_pulse(input real rise, input real fall);
    history_rise[history_next] = rise;
    history_fall[history_next] = fall;
    history_next = (history_next + 1) % HISTORY;
  endfunction

  function automatic bit refb_level(input real t);
    for (int i = 0; i < HISTORY; i++)
      if (t >= history_rise[i] && t < history_fall[i])
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic real nearest_rise(input real t);
    real best;
    best = history_rise[0];
    for (int i = 1; i < HISTORY; i++)
      if ((history_rise[i] - t) * (history_rise[i] - t) < (best - t) * (best - t))
        best = history_rise[i];
    return best;
  endfunction

  // --------------------------------------------------------------------------
  // TDC
  // --------------------------------------------------------------------------
  // Tap k reads high once the START edge has passed k + 1 taps, so a delay d
  // past the offset gives floor(d / tap) ones.

  function automatic logic [63:0] thermometer_word(input int ones);
    logic [63:0] word;
    for (int k = 0; k < TAPS; k++)
      word[k] = (k < ones);
    return word ^ ODD_TAPS;
  endfunction

  function automatic int clamp_code(input real delay);
    real taps;
    taps = $floor(delay / tdc_tap_s);
    return taps < 0.0 ? 0 : taps > real'(TAPS) ? TAPS : int'(taps);
  endfunction

  function automatic logic [63:0] normal_word(input real t_div);
    logic [63:0] word;
    for (int k = 0; k < TAPS; k++)
      word[k] = refb_level(t_div - tdc_offset_s - real'(k + 1) * tdc_tap_s);
    return word ^ ODD_TAPS;
  endfunction

  function automatic int count_ones(input logic [63:0] word);
    int ones;
    ones = 0;
    for (int k = 0; k < TAPS; k++)
      ones += int'(word[k]);
    return ones;
  endfunction

  // --------------------------------------------------------------------------
  // Phase error and slips
  // --------------------------------------------------------------------------

  real unwrapped_s = 0.0;
  real last_wrapped_s = 0.0;
  bit  checking = 1'b0;

  function automatic real wrap(input real x);
    return x - REF_PERIOD_S * $floor(x / REF_PERIOD_S + 0.5);
  endfunction

  task automatic update_phase(input real t_div);
    real wrapped, reference;
    reference = nearest_rise(t_div - set_point_s);
    wrapped = wrap(t_div - reference - set_point_s);

    if (check_slips && !checking) begin
      unwrapped_s = wrapped;
      peak_error_s = 0.0;
      checking = 1'b1;
    end else begin
      unwrapped_s += wrap(wrapped - last_wrapped_s);
    end
    if (!check_slips)
      checking = 1'b0;
    last_wrapped_s = wrapped;

    if (checking) begin
      if (unwrapped_s > REF_PERIOD_S / 2.0 || unwrapped_s < -REF_PERIOD_S / 2.0) begin
        slips++;
        fail($sformatf("cycle slip %0d, phase error %0.1f ps", slips, unwrapped_s * 1.0e12));
        unwrapped_s = wrapped;
      end
      if (unwrapped_s > peak_error_s)
        peak_error_s = unwrapped_s;
      else if (-unwrapped_s > peak_error_s)
        peak_error_s = -unwrapped_s;
      phase_error_s = unwrapped_s;
    end else begin
      phase_error_s = wrapped;
    end
  endtask

  // --------------------------------------------------------------------------
  // Event loop
  // --------------------------------------------------------------------------

  real    ref_rise_next, ref_fall_next, div_rise_next, div_fall_next;
  real    out_div_s, dco_period_s;
  longint ref_index;
  int     ratio;

  task automatic wait_until(input real t);
    real delay;
    delay = (t - now_s()) / FS;
    if (delay >= 1.0)
      #(delay);
  endtask

  // Codes, ratio, temperature and factor are sampled just after DIV rises,
  // when the logic registers its codes, and hold for the next DIV period.
  task automatic schedule_div(input real t_div);
    real temp_c;
    coarse_now = coarse;
    fine_now = fine;
    // One call a port, because Icarus reports a concatenation as unknown
    if ($isunknown(coarse) || $isunknown(fine) || $isunknown(div_p) ||
        $isunknown(tdc_cal) || $isunknown(tdc_late))
      fail("unknown code, ratio or TDC select from the logic");
    else
      ratio = 16 + int'(div_p);

    temp_c = temperature_c;
    if (temp_c < dco_temps[0] - 1.0e-9 || temp_c > dco_temps[2] + 1.0e-9)
      fail($sformatf("temperature %0.2f C lies outside the fit", temp_c));
    set_timing(temp_c);
    dco_hz = dco_factor * dco_frequency(int'(coarse_now), int'(fine_now), temp_c);
    if (!(dco_hz > 0.0))
      $fatal(1, "DCO frequency %g Hz at coarse %0d fine %0d", dco_hz, coarse_now, fine_now);
    if (dco_hz > divider_max_hz)
      fail($sformatf("DCO at %0.4f GHz, above the divider's %0.2f GHz", dco_hz * 1.0e-9, divider_max_hz * 1.0e-9));

    dco_period_s = 1.0 / dco_hz;
    out_div_s += real'(ratio) * dco_period_s;
    if (dco_jitter_s > 0.0)
      out_div_s += dco_jitter_s * gaussian();
    div_rise_next = out_div_s + div_delay_s;
    div_fall_next = t_div + real'(DIV_HIGH_PERIODS) * dco_period_s;
  endtask

  // The REF_IN edge after a falling REFB edge takes the phase control as it
  // stands then. An alignment request delays that edge so that a predicted
  // DIV edge shows align_error_s.
  task automatic schedule_ref_rise();
    real rise, div_edge, div_period;
    ref_index++;
    rise = real'(ref_index) * REF_PERIOD_S + ref_phase_s + refbuf_delay_s;
    if (align_request) begin
      div_period = real'(ratio) * dco_period_s;
      div_edge = div_rise_next;
      while (div_edge - set_point_s - align_error_s < rise)
        div_edge += div_period;
      ref_phase_s += div_edge - set_point_s - align_error_s - rise;
      rise = div_edge - set_point_s - align_error_s;
      align_request = 1'b0;
    end
    if (rise < now_s() + 0.1 * REF_PERIOD_S)
      fail($sformatf("reference phase moved by more than %0.1f ns in one period", 0.4 * REF_PERIOD_S * 1.0e9));
    if (rise <= now_s())
      rise = now_s() + FS;
    ref_rise_next = rise;
    ref_fall_next = rise + REF_PERIOD_S / 2.0;
    add_pulse(ref_rise_next, ref_fall_next);
  endtask

  initial begin
    string       file_name;
    real         t, t_div;
    logic [63:0] word;
    int          ones;

    clk_ref = 1'b0;
    clk_fb = 1'b0;
    tdc_q = thermometer_word(SET_CODE);
    coarse_now = '0;
    fine_now = '0;

    if (!$value$plusargs("fit=%s", file_name))
      $fatal(1, "no fit file: give +fit=FILE");
    read_fit(file_name);
    if (temperature_c == NO_VALUE)
      temperature_c = corner_temp_c;
    set_timing(temperature_c);
    for (int i = 0; i < HISTORY; i++) begin
      history_rise[i] = NO_VALUE;
      history_fall[i] = NO_VALUE;
    end

    // First edges: REFB at one reference period, DIV one period later
    ref_index = 0;
    schedule_ref_rise();
    ratio = 20;
    dco_period_s = REF_PERIOD_S / 20.0;
    out_div_s = 2.0 * REF_PERIOD_S;
    div_rise_next = out_div_s + div_delay_s;
    div_fall_next = NO_VALUE;

    forever begin
      t = clk_ref ? ref_fall_next : ref_rise_next;
      t_div = clk_fb ? div_fall_next : div_rise_next;
      if (t_div < t)
        t = t_div;
      wait_until(t);

      // Reference
      if (clk_ref && ref_fall_next <= now_s() + FS) begin
        clk_ref = 1'b0;
        schedule_ref_rise();
      end else if (!clk_ref && ref_rise_next <= now_s() + FS) begin
        clk_ref = 1'b1;
      end

      // Divider
      if (clk_fb && div_fall_next <= now_s() + FS) begin
        clk_fb = 1'b0;
      end else if (!clk_fb && div_rise_next <= now_s() + FS && ring_stopped) begin
        // looked at again a reference period later
        out_div_s     += REF_PERIOD_S;
        div_rise_next += REF_PERIOD_S;
      end else if (!clk_fb && div_rise_next <= now_s() + FS) begin
        t_div = div_rise_next;
        cycle++;
        div_time_s = t_div;
        if (tdc_cal === 1'b1) begin
          ones = clamp_code((tdc_late === 1'b1 ? dco_period_s : 0.0) - tdc_cal_offset_s);
          word = thermometer_word(ones);
        end else begin
          word = normal_word(t_div);
          ones = count_ones(word ^ ODD_TAPS);
        end
        tdc_code = ones;
        update_phase(t_div);
        clk_fb = 1'b1;
        // the word follows the edge, as the samplers switch after their clock tree
        #1;
        tdc_q = word;
        schedule_div(t_div);
      end
    end
  end

endmodule
