# ============================================================================
# cedrin_ctrl.sdc  Clocks, ports and exceptions of the Cedrin logic
# ============================================================================
# Times in ps and loads in fF, as in the kit's Liberty.

current_design cedrin_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# DIV is high for its short state, so clk_fb's low time is the long one, and
# the PI update runs from the falling edge to the next rising edge. The
# divider bench at the slow corner (signoff sim signoff/cedrin.toml divider
# --corner ss, schematic) drives the chain at 6.3 GHz and measures DIV high
# for 8 input periods at every ratio and low for N - 8, so the shortest low
# time over ratios 16 to 24 is 8 periods, 1270 ps there (1333 ps at 6.0 GHz).
# Both half cycles are held to the 6.3 GHz figure.

set period_ps        4000
set div_low_ps       1270
set div_high_min_ps  1270
set borrow_margin_ps 100

create_clock -name clk_ref -period $period_ps [get_ports clk_ref]
create_clock -name clk_fb  -period $period_ps \
  -waveform [list 0 [expr {$period_ps - $div_low_ps}]] [get_ports clk_fb]

# The waveform leaves the high state longer than it can be, 2730 ps against
# the shortest high time of 8 input periods. Paths from the rising edge to
# the falling-edge register are held to that high time.
set_max_delay $div_high_min_ps -rise_from [get_clocks clk_fb] \
  -to [all_registers -edge_triggered -fall_clock clk_fb]

# The TDC word is read through a latch that is open while clk_fb is high, so
# the decoder and the PI update start when the word arrives and end at the
# next rising edge. The latch is timed by its clock alone, because OpenSTA
# adds the waveform's whole high time as borrow on top of a maximum delay to
# a latch. Its borrow is capped at the shortest high time less 100 ps, kept
# for the rise and fall mismatch of DIV between the divider and clk_fb,
# which no constraint here models.
set_max_time_borrow [expr {$div_high_min_ps - $borrow_margin_ps}] \
  [all_registers -level_sensitive]

# Reset holds the latch open through a gate on clk_fb, which is checked
# against the waveform's falling edge. Its setup is widened by the excess of
# that high time, so the release of reset meets the real falling edge.
set_clock_gating_check -setup [expr {$period_ps - $div_low_ps - $div_high_min_ps}] \
  [get_clocks clk_fb]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# The register port writes on clk_ref and the loop reads on clk_fb, which
# drifts against it. Settings cross as a held word behind a request and
# acknowledge pair of toggles through two-flop synchronisers, status and
# the reference count (Gray) cross through synchronisers, and the read-back
# snapshot uses its own request and acknowledge. No path between the two
# clocks has a fixed phase to time.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_fb]

# rst_n asserts asynchronously and is released through a synchroniser in
# each domain.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# 20% of the period on every port. For tdc_q it is the arrival that the
# latch's time borrowing rests on: the TDC bench reads the word within one
# code of its final value 150 ps after STOP (settle_errors = 0, also at the
# slow-cold and fast-hot-low crossings), against 800 ps here.
set io_ps       [expr {0.2 * $period_ps}]
set fb_inputs   [get_ports {tdc_q[*]}]
set ref_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set fb_outputs  [get_ports {coarse[*] fine[*] div_p[*] tdc_cal tdc_late tdc_code[*]}]
set ref_outputs [get_ports {reg_rdata[*] lock lol cal_fail}]

set_input_delay  -max $io_ps -clock clk_fb  $fb_inputs
set_input_delay  -min 0      -clock clk_fb  $fb_inputs
set_input_delay  -max $io_ps -clock clk_ref $ref_inputs
set_input_delay  -min 0      -clock clk_ref $ref_inputs
set_output_delay -max $io_ps -clock clk_fb  $fb_outputs
set_output_delay -min 0      -clock clk_fb  $fb_outputs
set_output_delay -max $io_ps -clock clk_ref $ref_outputs
set_output_delay -min 0      -clock clk_ref $ref_outputs

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
