* ============================================================================
* dco_event.sp  Event-driven DCO for the settling run
* ============================================================================
* The output is a digital node, so no 5 GHz edge reaches the analog solver.
* The frequency is linear in the logic's fine code between f0 and f127, the
* values fitted from the loop bench's DCO runs at the corner. The coarse code is not
* read: the settling run holds the preset band and fails if it moves.

.subckt dco_event VDD VSS LF0 LF1 LF2 LF3 LF4 LF5 LF6 OUT params: f0=4.75e9 f127=5.20e9

* fine code from the logic's levels
Bcode code VSS V = '(v(LF0,VSS) + 2*v(LF1,VSS) + 4*v(LF2,VSS) + 8*v(LF3,VSS)
+ + 16*v(LF4,VSS) + 32*v(LF5,VSS) + 64*v(LF6,VSS)) / v(VDD,VSS)'

* The output delays are set explicitly, since XSPICE's default is 1 ns.
Aosc code OUT dco_osc
.model dco_osc d_osc (cntl_array=[0 127] freq_array=[{f0} {f127}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
.ends dco_event
