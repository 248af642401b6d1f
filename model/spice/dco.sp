* ============================================================================
* dco.sp  Behavioural DCO on the transistor DCO's ports
* ============================================================================
* Stands in for spice/dco.sp while the loop is brought up and in the
* settling run. A port code held high adds capacitance, as in the real ring,
* so the logic's codes (after the inverting code drivers) rise with frequency.

.subckt dco VDD VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 OUT_DIV OUT_CLK
+ params: fbase=3.7e9 band=1.0e8 kdco=3.0e6

* logic codes from the port levels
Bcoarse coarse VSS V = 31 - (v(C0)+2*v(C1)+4*v(C2)+8*v(C3)+16*v(C4))/v(VDD,VSS)
Bfine   fine   VSS V = 127 - (v(F0)+2*v(F1)+4*v(F2)+8*v(F3)+16*v(F4)+32*v(F5)+64*v(F6))/v(VDD,VSS)

* phase in cycles, from an integrator that starts at zero
Bfreq  freq  VSS V = '1e-9*(fbase + band*v(coarse,VSS) + kdco*v(fine,VSS))'
Aphase freq phase dco_phase
.model dco_phase int (gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 out_ic=0)

* Soft edges keep Newton at about five iterations a step; the loads square them.
Bring ring VSS V = 'v(VDD,VSS)*0.5*(1 + tanh(4*sin(6.283185307*v(phase,VSS))))'
Cring ring VSS 0.2f
Rdiv  ring OUT_DIV 200
Rclk  ring OUT_CLK 200
.ends dco
