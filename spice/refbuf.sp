* ============================================================================
* refbuf.sp  Reference clock squaring buffer
* ============================================================================

.subckt refbuf VDD VSS IN OUT

* ----------------------------------------------------------------------------
* Two-inverter squarer
* ----------------------------------------------------------------------------
Nn1  stage1  IN      VSS  VSS  nmos_lvt  nfin=4   l=20n  $ fanout of 3 into the output stage
Np1  stage1  IN      VDD  VDD  pmos_lvt  nfin=5   l=20n  $ pmos 1.25x nmos for equal edges at ss
Nn2  OUT     stage1  VSS  VSS  nmos_lvt  nfin=12  l=20n  $ 5 ps edge into TDC START and clock buffer
Np2  OUT     stage1  VDD  VDD  pmos_lvt  nfin=15  l=20n  $ pmos 1.25x nmos for equal edges at ss

* wire load
Cw1  stage1  VSS  {cwire}

.ends refbuf
