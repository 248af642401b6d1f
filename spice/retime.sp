* ============================================================================
* retime.sp  DCO-clocked static retiming flip-flop
* ============================================================================

.subckt retime VDD VSS CK D Q

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
* one fin, since CK also loads the DCO tap buffer
Nckp      ckb       CK        VDD       VDD  pmos_lvt nfin=1 l=20n
Nckn      ckb       CK        VSS       VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* Master, transparent while CK is low
* ----------------------------------------------------------------------------
Nmsn      master    ckb       D         VSS  nmos_lvt nfin=1 l=20n
Nmsp      master    CK        D         VDD  pmos_lvt nfin=1 l=20n

* two fins to drive the slave gate
Nmip      master_b  master    VDD       VDD  pmos_lvt nfin=2 l=20n
Nmin      master_b  master    VSS       VSS  nmos_lvt nfin=2 l=20n

* keeper
Nmkp1     mk_pu     master_b  VDD       VDD  pmos_lvt nfin=1 l=20n
Nmkp2     master    ckb       mk_pu     VDD  pmos_lvt nfin=1 l=20n
Nmkn2     master    CK        mk_pd     VSS  nmos_lvt nfin=1 l=20n
Nmkn1     mk_pd     master_b  VSS       VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* Slave, transparent while CK is high
* ----------------------------------------------------------------------------
Nssn      slave     CK        master_b  VSS  nmos_lvt nfin=2 l=20n
Nssp      slave     ckb       master_b  VDD  pmos_lvt nfin=2 l=20n

* Q drives a kit clock buffer, a TDC input of about 2 fF and the next flop,
* and its rising edge is the timing edge, so it gets four fins
Nqp       Q         slave     VDD       VDD  pmos_lvt nfin=4 l=20n
Nqn       Q         slave     VSS       VSS  nmos_lvt nfin=4 l=20n

* keeper
Nskp1     sk_pu     Q         VDD       VDD  pmos_lvt nfin=1 l=20n
Nskp2     slave     CK        sk_pu     VDD  pmos_lvt nfin=1 l=20n
Nskn2     slave     ckb       sk_pd     VSS  nmos_lvt nfin=1 l=20n
Nskn1     sk_pd     Q         VSS       VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw01      ckb       VSS  {cwire}
Cw02      master    VSS  {cwire}
Cw03      master_b  VSS  {cwire}
Cw04      mk_pu     VSS  {cwire}
Cw05      mk_pd     VSS  {cwire}
Cw06      slave     VSS  {cwire}
Cw07      sk_pu     VSS  {cwire}
Cw08      sk_pd     VSS  {cwire}

.ends retime
