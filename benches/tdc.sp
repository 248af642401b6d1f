tdc testbench: tap delay, span, offset and sampled codes

* ============================================================================
* tdc.sp  TDC span, offset and code testbench
* ============================================================================

.param cwire=0.15f cscale=1 vdd=0.7

.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Five 4 ns reference cycles. START is high for half of each. STOP rises at
* a different delay after START in every cycle and is high for 1.6 ns, as
* DIV. The run ends before the last START falls. The STOP gaps are 2.96,
* 6.20, 3.05 and 4.08 ns, so a word is held for longer than 4 ns.

.param period=4n  first=1n  edge=20p  stop_high=1.6n
.param delay1=40p   delay2=-1000p  delay3=1200p
.param delay4=250p  delay5=330p
.param stop1={first+delay1}
.param stop2={first+period+delay2}
.param stop3={first+2*period+delay3}
.param stop4={first+3*period+delay4}
.param stop5={first+4*period+delay5}

* The charge tolerance is set for femtofarad nodes. At the default the step
* outgrows the sampler nodes and the run stops with a time step too small.
.option method=trap chgtol=1e-17

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Both supplies ramp up in 100 ps and the run starts from zero (uic), which
* avoids a DC solution with the sampler outputs floating.

Vdd_tdc   vdd_tdc 0 pwl(0 0 100p {vdd})
Vdd_bench vdd     0 pwl(0 0 100p {vdd})

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* Each clock is an ideal edge behind 100 ohm and a kit inverter, so the
* sources are inverted here.

Vstart_src start_src 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vstop_src  stop_src  0 pwl(0 {vdd}
+ {stop1} {vdd} {stop1+edge} 0 {stop1+stop_high} 0 {stop1+stop_high+edge} {vdd}
+ {stop2} {vdd} {stop2+edge} 0 {stop2+stop_high} 0 {stop2+stop_high+edge} {vdd}
+ {stop3} {vdd} {stop3+edge} 0 {stop3+stop_high} 0 {stop3+stop_high+edge} {vdd}
+ {stop4} {vdd} {stop4+edge} 0 {stop4+stop_high} 0 {stop4+stop_high+edge} {vdd}
+ {stop5} {vdd} {stop5+edge} 0 {stop5+stop_high} 0 {stop5+stop_high+edge} {vdd})
Rstart start_src start_in 100
Rstop  stop_src  stop_in  100
Xstart 0 vdd start_in start INVx1_ASAP7_75t_L
Xstop  0 vdd stop_in  stop  INVx1_ASAP7_75t_L

* calibration inputs held low, CAL low selects START and STOP
Vcal_src cal_src 0 pwl(0 0 100p {vdd})
Xcal       0 vdd cal_src cal       INVx1_ASAP7_75t_L
Xstart_cal 0 vdd cal_src start_cal INVx1_ASAP7_75t_L
Xstop_cal  0 vdd cal_src stop_cal  INVx1_ASAP7_75t_L

Cstart_in  start_in  0 {cwire}
Cstop_in   stop_in   0 {cwire}
Cstart     start     0 {cwire}
Cstop      stop      0 {cwire}
Ccal       cal       0 {cwire}
Cstart_cal start_cal 0 {cwire}
Cstop_cal  stop_cal  0 {cwire}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xtdc vdd_tdc 0 start stop start_cal stop_cal cal
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ tdc

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------
* The loop flip-flop (DFFHQNx1) has 0.59 fF on D in the kit's Liberty, and a
* kit INVx1 input (0.64 fF) stands in for it on every bit.

Xload0  0 vdd q0  qn0  INVx1_ASAP7_75t_L
Xload1  0 vdd q1  qn1  INVx1_ASAP7_75t_L
Xload2  0 vdd q2  qn2  INVx1_ASAP7_75t_L
Xload3  0 vdd q3  qn3  INVx1_ASAP7_75t_L
Xload4  0 vdd q4  qn4  INVx1_ASAP7_75t_L
Xload5  0 vdd q5  qn5  INVx1_ASAP7_75t_L
Xload6  0 vdd q6  qn6  INVx1_ASAP7_75t_L
Xload7  0 vdd q7  qn7  INVx1_ASAP7_75t_L
Xload8  0 vdd q8  qn8  INVx1_ASAP7_75t_L
Xload9  0 vdd q9  qn9  INVx1_ASAP7_75t_L
Xload10 0 vdd q10 qn10 INVx1_ASAP7_75t_L
Xload11 0 vdd q11 qn11 INVx1_ASAP7_75t_L
Xload12 0 vdd q12 qn12 INVx1_ASAP7_75t_L
Xload13 0 vdd q13 qn13 INVx1_ASAP7_75t_L
Xload14 0 vdd q14 qn14 INVx1_ASAP7_75t_L
Xload15 0 vdd q15 qn15 INVx1_ASAP7_75t_L
Xload16 0 vdd q16 qn16 INVx1_ASAP7_75t_L
Xload17 0 vdd q17 qn17 INVx1_ASAP7_75t_L
Xload18 0 vdd q18 qn18 INVx1_ASAP7_75t_L
Xload19 0 vdd q19 qn19 INVx1_ASAP7_75t_L
Xload20 0 vdd q20 qn20 INVx1_ASAP7_75t_L
Xload21 0 vdd q21 qn21 INVx1_ASAP7_75t_L
Xload22 0 vdd q22 qn22 INVx1_ASAP7_75t_L
Xload23 0 vdd q23 qn23 INVx1_ASAP7_75t_L
Xload24 0 vdd q24 qn24 INVx1_ASAP7_75t_L
Xload25 0 vdd q25 qn25 INVx1_ASAP7_75t_L
Xload26 0 vdd q26 qn26 INVx1_ASAP7_75t_L
Xload27 0 vdd q27 qn27 INVx1_ASAP7_75t_L
Xload28 0 vdd q28 qn28 INVx1_ASAP7_75t_L
Xload29 0 vdd q29 qn29 INVx1_ASAP7_75t_L
Xload30 0 vdd q30 qn30 INVx1_ASAP7_75t_L
Xload31 0 vdd q31 qn31 INVx1_ASAP7_75t_L
Xload32 0 vdd q32 qn32 INVx1_ASAP7_75t_L
Xload33 0 vdd q33 qn33 INVx1_ASAP7_75t_L
Xload34 0 vdd q34 qn34 INVx1_ASAP7_75t_L
Xload35 0 vdd q35 qn35 INVx1_ASAP7_75t_L
Xload36 0 vdd q36 qn36 INVx1_ASAP7_75t_L
Xload37 0 vdd q37 qn37 INVx1_ASAP7_75t_L
Xload38 0 vdd q38 qn38 INVx1_ASAP7_75t_L
Xload39 0 vdd q39 qn39 INVx1_ASAP7_75t_L
Xload40 0 vdd q40 qn40 INVx1_ASAP7_75t_L
Xload41 0 vdd q41 qn41 INVx1_ASAP7_75t_L
Xload42 0 vdd q42 qn42 INVx1_ASAP7_75t_L
Xload43 0 vdd q43 qn43 INVx1_ASAP7_75t_L
Xload44 0 vdd q44 qn44 INVx1_ASAP7_75t_L
Xload45 0 vdd q45 qn45 INVx1_ASAP7_75t_L
Xload46 0 vdd q46 qn46 INVx1_ASAP7_75t_L
Xload47 0 vdd q47 qn47 INVx1_ASAP7_75t_L
Xload48 0 vdd q48 qn48 INVx1_ASAP7_75t_L
Xload49 0 vdd q49 qn49 INVx1_ASAP7_75t_L
Xload50 0 vdd q50 qn50 INVx1_ASAP7_75t_L
Xload51 0 vdd q51 qn51 INVx1_ASAP7_75t_L
Xload52 0 vdd q52 qn52 INVx1_ASAP7_75t_L
Xload53 0 vdd q53 qn53 INVx1_ASAP7_75t_L
Xload54 0 vdd q54 qn54 INVx1_ASAP7_75t_L
Xload55 0 vdd q55 qn55 INVx1_ASAP7_75t_L
Xload56 0 vdd q56 qn56 INVx1_ASAP7_75t_L
Xload57 0 vdd q57 qn57 INVx1_ASAP7_75t_L
Xload58 0 vdd q58 qn58 INVx1_ASAP7_75t_L
Xload59 0 vdd q59 qn59 INVx1_ASAP7_75t_L
Xload60 0 vdd q60 qn60 INVx1_ASAP7_75t_L
Xload61 0 vdd q61 qn61 INVx1_ASAP7_75t_L
Xload62 0 vdd q62 qn62 INVx1_ASAP7_75t_L
Xload63 0 vdd q63 qn63 INVx1_ASAP7_75t_L

* The bits' wire load is here, since the Q nets belong to the level above
* the TDC.
Cq0   q0   0 {cwire}
Cq1   q1   0 {cwire}
Cq2   q2   0 {cwire}
Cq3   q3   0 {cwire}
Cq4   q4   0 {cwire}
Cq5   q5   0 {cwire}
Cq6   q6   0 {cwire}
Cq7   q7   0 {cwire}
Cq8   q8   0 {cwire}
Cq9   q9   0 {cwire}
Cq10  q10  0 {cwire}
Cq11  q11  0 {cwire}
Cq12  q12  0 {cwire}
Cq13  q13  0 {cwire}
Cq14  q14  0 {cwire}
Cq15  q15  0 {cwire}
Cq16  q16  0 {cwire}
Cq17  q17  0 {cwire}
Cq18  q18  0 {cwire}
Cq19  q19  0 {cwire}
Cq20  q20  0 {cwire}
Cq21  q21  0 {cwire}
Cq22  q22  0 {cwire}
Cq23  q23  0 {cwire}
Cq24  q24  0 {cwire}
Cq25  q25  0 {cwire}
Cq26  q26  0 {cwire}
Cq27  q27  0 {cwire}
Cq28  q28  0 {cwire}
Cq29  q29  0 {cwire}
Cq30  q30  0 {cwire}
Cq31  q31  0 {cwire}
Cq32  q32  0 {cwire}
Cq33  q33  0 {cwire}
Cq34  q34  0 {cwire}
Cq35  q35  0 {cwire}
Cq36  q36  0 {cwire}
Cq37  q37  0 {cwire}
Cq38  q38  0 {cwire}
Cq39  q39  0 {cwire}
Cq40  q40  0 {cwire}
Cq41  q41  0 {cwire}
Cq42  q42  0 {cwire}
Cq43  q43  0 {cwire}
Cq44  q44  0 {cwire}
Cq45  q45  0 {cwire}
Cq46  q46  0 {cwire}
Cq47  q47  0 {cwire}
Cq48  q48  0 {cwire}
Cq49  q49  0 {cwire}
Cq50  q50  0 {cwire}
Cq51  q51  0 {cwire}
Cq52  q52  0 {cwire}
Cq53  q53  0 {cwire}
Cq54  q54  0 {cwire}
Cq55  q55  0 {cwire}
Cq56  q56  0 {cwire}
Cq57  q57  0 {cwire}
Cq58  q58  0 {cwire}
Cq59  q59  0 {cwire}
Cq60  q60  0 {cwire}
Cq61  q61  0 {cwire}
Cq62  q62  0 {cwire}
Cq63  q63  0 {cwire}

Cqn0  qn0  0 {cwire}
Cqn1  qn1  0 {cwire}
Cqn2  qn2  0 {cwire}
Cqn3  qn3  0 {cwire}
Cqn4  qn4  0 {cwire}
Cqn5  qn5  0 {cwire}
Cqn6  qn6  0 {cwire}
Cqn7  qn7  0 {cwire}
Cqn8  qn8  0 {cwire}
Cqn9  qn9  0 {cwire}
Cqn10 qn10 0 {cwire}
Cqn11 qn11 0 {cwire}
Cqn12 qn12 0 {cwire}
Cqn13 qn13 0 {cwire}
Cqn14 qn14 0 {cwire}
Cqn15 qn15 0 {cwire}
Cqn16 qn16 0 {cwire}
Cqn17 qn17 0 {cwire}
Cqn18 qn18 0 {cwire}
Cqn19 qn19 0 {cwire}
Cqn20 qn20 0 {cwire}
Cqn21 qn21 0 {cwire}
Cqn22 qn22 0 {cwire}
Cqn23 qn23 0 {cwire}
Cqn24 qn24 0 {cwire}
Cqn25 qn25 0 {cwire}
Cqn26 qn26 0 {cwire}
Cqn27 qn27 0 {cwire}
Cqn28 qn28 0 {cwire}
Cqn29 qn29 0 {cwire}
Cqn30 qn30 0 {cwire}
Cqn31 qn31 0 {cwire}
Cqn32 qn32 0 {cwire}
Cqn33 qn33 0 {cwire}
Cqn34 qn34 0 {cwire}
Cqn35 qn35 0 {cwire}
Cqn36 qn36 0 {cwire}
Cqn37 qn37 0 {cwire}
Cqn38 qn38 0 {cwire}
Cqn39 qn39 0 {cwire}
Cqn40 qn40 0 {cwire}
Cqn41 qn41 0 {cwire}
Cqn42 qn42 0 {cwire}
Cqn43 qn43 0 {cwire}
Cqn44 qn44 0 {cwire}
Cqn45 qn45 0 {cwire}
Cqn46 qn46 0 {cwire}
Cqn47 qn47 0 {cwire}
Cqn48 qn48 0 {cwire}
Cqn49 qn49 0 {cwire}
Cqn50 qn50 0 {cwire}
Cqn51 qn51 0 {cwire}
Cqn52 qn52 0 {cwire}
Cqn53 qn53 0 {cwire}
Cqn54 qn54 0 {cwire}
Cqn55 qn55 0 {cwire}
Cqn56 qn56 0 {cwire}
Cqn57 qn57 0 {cwire}
Cqn58 qn58 0 {cwire}
Cqn59 qn59 0 {cwire}
Cqn60 qn60 0 {cwire}
Cqn61 qn61 0 {cwire}
Cqn62 qn62 0 {cwire}
Cqn63 qn63 0 {cwire}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Steps between edges are held to 10 ps. At 50 ps the run stopped at ff_w2
* with the time step collapsed on the CAL driver's inner node, and at 20 ps
* it stopped at the slow and cold crossing (ss, -40 C) on the START input.
.tran 1p 18.9n 0 10p uic

.control
set num_threads=1
run
rusage all

* supply
meas tran vsupply find v(vdd_tdc) at=0.5n
let half = vsupply/2

* tap delay from START's first pass down the line
* The span is 64 times the mean tap delay from START's arrival at tap 0 and
* at tap 63.
meas tran t_tap0  when v(xtdc.tap0)=half  fall=1 from=1n
meas tran t_tap63 when v(xtdc.tap63)=half rise=1 from=1n
let tap = (t_tap63 - t_tap0)/63
let tap_ps = tap*1e12
let span_ps = 64*tap_ps

* STOP skew, the line's ends against the driver's entry in the middle
meas tran t_clk0  when v(xtdc.clk0)=half  rise=1 from=1n
meas tran t_clk31 when v(xtdc.clk31)=half rise=1 from=1n
meas tran t_clk63 when v(xtdc.clk63)=half rise=1 from=1n
let skew_start_ps = (t_clk0 - t_clk31)*1e12
let skew_end_ps = (t_clk63 - t_clk31)*1e12

* edge times
let ncycle = 5
let stops = vector(5)
let delays = vector(5)
let lost = 0
let cycle = 0
while cycle < ncycle
  let window = 1n + cycle*4n - 1.5n
  let t_start = 0
  let t_stop = 0
  meas tran t_start when v(start)=half rise=1 from=$&window
  meas tran t_stop  when v(stop)=half  rise=1 from=$&window
  if t_start = 0
    let lost = lost + 1
  end
  if t_stop = 0
    let lost = lost + 1
  end
  let stops[cycle] = t_stop
  let delays[cycle] = t_stop - t_start
  let cycle = cycle + 1
end

* sampled codes
* The word is read 150 ps after STOP, 1.5 ns after it (the logic reads it
* 1.3 to 2 ns after) and 50 ps before the next STOP. The last word is not
* read a third time.
let codes = vector(5)
let settled = vector(5)
let held = vector(5)
let undecided = 0
let cycle = 0
while cycle < ncycle
  let read = 0
  while read < 3
    if read = 0
      let t_read = stops[cycle] + 150p
    end
    if read = 1
      let t_read = stops[cycle] + 1.5n
    end
    if read = 2
      if cycle lt ncycle - 1
        let t_read = stops[cycle + 1] - 50p
      else
        let t_read = stops[cycle] + 1.5n
      end
    end
    let after = time ge t_read
    let index = floor(length(time) - mean(after)*length(after) + 0.5)
    let code = 0
    set word = "["
    let bit = 0
    while bit < 64
      set name = "$&bit"
      let level = v(q{$name})[index]
      if bit % 2 = 0
        let one = level gt half
      else
        let one = level lt half
      end
      if read = 1
        if abs(level - half) lt 0.3*vsupply
          let undecided = undecided + 1
        end
        if one
          set word = {$word}1
        else
          set word = {$word}0
        end
      end
      let code = code + one
      let bit = bit + 1
    end
    if read = 0
      let settled[cycle] = code
    end
    if read = 1
      let codes[cycle] = code
      set thermometer = {$word}]
    end
    if read = 2
      let held[cycle] = code
    end
    let read = read + 1
  end
  let delay_ps = delays[cycle]*1e12
  let c_settled = settled[cycle]
  let c_read = codes[cycle]
  let c_held = held[cycle]
  echo "cycle $&cycle: delay $&delay_ps ps, code $&c_settled / $&c_read / $&c_held (150 ps / 1.5 ns / held), thermometer $thermometer"
  let cycle = cycle + 1
end

* offset from the cycles inside the span
let offset = 0
let inside = 0
let cycle = 0
while cycle < ncycle
  if codes[cycle] gt 0
    if codes[cycle] lt 64
      let offset = offset + delays[cycle] - (codes[cycle] - 0.5)*tap
      let inside = inside + 1
    end
  end
  let cycle = cycle + 1
end
let offset = offset/inside
let offset_ps = offset*1e12

* errors against the line fitted by tap and offset
* If an edge could not be measured, every cycle counts as an error.
let code_errors = 0
let settle_errors = 0
let hold_errors = 0
let cycle = 0
while cycle < ncycle
  let expected = floor((delays[cycle] - offset)/tap) + 1
  if expected lt 0
    let expected = 0
  end
  if expected gt 64
    let expected = 64
  end
  if abs(codes[cycle] - expected) gt 1
    let code_errors = code_errors + 1
  end
  if abs(settled[cycle] - codes[cycle]) gt 1
    let settle_errors = settle_errors + 1
  end
  if abs(held[cycle] - codes[cycle]) gt 1
    let hold_errors = hold_errors + 1
  end
  let cycle = cycle + 1
end
if lost gt 0
  let code_errors = ncycle
end

* margin to 64 at 250 ps
let margin_250 = 64 - codes[3]

* power of the TDC over three whole cycles
meas tran i_tdc avg i(vdd_tdc) from=5n to=17n
let power_mw = -i_tdc*vsupply*1e3

echo "tap_ps = $&tap_ps"
echo "span_ps = $&span_ps"
echo "stop_skew_start_ps = $&skew_start_ps"
echo "stop_skew_end_ps = $&skew_end_ps"
echo "offset_ps = $&offset_ps"
echo "code_errors = $&code_errors"
echo "settle_errors = $&settle_errors"
echo "hold_errors = $&hold_errors"
echo "undecided_bits = $&undecided"
echo "margin_250 = $&margin_250"
echo "power_mw = $&power_mw"
.endc

.end
