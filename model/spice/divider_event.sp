* ============================================================================
* divider_event.sp  Event-driven divider and retiming flops
* ============================================================================
* CK, DIV and DIV_LATE are digital nodes. DIV is high for eight input
* cycles, as the transistor chain's short state is at ratio 20, and DIV_LATE
* follows it by one input period. The count output changes 1 ps after a CK
* edge, so the retiming flop takes it on the next edge, as the transistor
* retiming flop does. The count starts at n - 7, so the first DIV edge comes
* nine input cycles after the start and no edge reaches the TDC before the
* reference does. Every delay is set here, since XSPICE's default is 1 ns.

.subckt divider_event CK DIV DIV_LATE params: n=20

Acount CK count div_count
Aret   count CK NULL NULL DIV NULL div_flop
Alate  DIV CK NULL NULL DIV_LATE NULL div_flop

.model div_count d_fdiv (div_factor={n} high_cycles=8 i_count={n-7} rise_delay=1e-12 fall_delay=1e-12)
.model div_flop  d_dff (clk_delay=1e-11 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends divider_event
