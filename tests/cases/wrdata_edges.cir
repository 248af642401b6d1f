Edge timing case for the wrdata reader and the edge measurements
* Written with ngspice's default (time, value) pairs and a header line.
* Rising 0.35 V crossings: ref at 10 ps + k*4 ns, div at 225 ps + k*4 ns,
* clk at 10 ps + k*500 ps, so every div period holds 8 clk cycles.
* Regenerate from this folder with: ngspice -b wrdata_edges.cir

Vref ref 0 pulse(0 0.7 0    20p 20p 1.98n 4n)
Vdiv div 0 pulse(0 0.7 215p 20p 20p 1.98n 4n)
Vclk clk 0 pulse(0 0.7 0    20p 20p 230p  500p)
Rref ref 0 1k
Rdiv div 0 1k
Rclk clk 0 1k

.tran 100p 8.6n

.control
run
set wr_vecnames
wrdata wrdata_edges.txt v(ref) v(div) v(clk)
.endc
.end
