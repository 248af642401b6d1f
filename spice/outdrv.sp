* ============================================================================
* outdrv.sp  Inverting clock driver into the 100 fF output load
* ============================================================================

.subckt outdrv VDD VSS IN OUT

* ----------------------------------------------------------------------------
* Tapered inverter chain
* ----------------------------------------------------------------------------
Nn1  stage1  IN      VSS  VSS  nmos_lvt  nfin=6    l=20n  $ about 1 fF on the DCO tap buffer
Np1  stage1  IN      VDD  VDD  pmos_lvt  nfin=8    l=20n  $ pmos about 1.25x nmos for equal edges at ss
Nn2  stage2  stage1  VSS  VSS  nmos_lvt  nfin=28   l=20n  $ taper 4.5
Np2  stage2  stage1  VDD  VDD  pmos_lvt  nfin=35   l=20n  $ taper 4.5
Nn3  OUT     stage2  VSS  VSS  nmos_lvt  nfin=128  l=20n  $ 20 ps edge into 115 fF at ss
Np3  OUT     stage2  VDD  VDD  pmos_lvt  nfin=160  l=20n  $ pmos 1.25x nmos for equal edges at ss

* wire load
Cw1  stage1  VSS  {cwire}
Cw2  stage2  VSS  {cwire}

.ends outdrv
