* ============================================================================
* div23.sp  2/3 divider cell, static latches with merged AND
* ============================================================================
* The CML latches of the original cell are replaced by static CMOS latches,
* because ASAP7 at 0.7 V has no headroom for a CML stack and a static latch
* draws no current when it does not switch. The AND gates are merged into the
* master latch of each flip-flop as a clocked complex gate, which keeps the
* gate out of the timing loop. Cells are sized down the chain with the size
* parameter (fins of the switching devices) in place of the original's tail
* current scaling.

.subckt div23 VDD VSS CK MODIN P MODOUT OUT params: size=1

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
Nckp      ckb            CK             VDD            VDD  pmos_lvt nfin={size} l=20n
Nckn      ckb            CK             VSS            VSS  nmos_lvt nfin={size} l=20n

* ----------------------------------------------------------------------------
* Prescaler flip-flop
* ----------------------------------------------------------------------------
* master with merged AND, next = not(OUT or (MODOUT and P))
Ntmp1     tm_pu1         OUT            VDD            VDD  pmos_lvt nfin={size} l=20n
Ntmp2     tm_pu2         MODOUT         tm_pu1         VDD  pmos_lvt nfin={size} l=20n
Ntmp3     tm_pu2         P              tm_pu1         VDD  pmos_lvt nfin={size} l=20n
Ntmp4     toggle_master  CK             tm_pu2         VDD  pmos_lvt nfin={size} l=20n
Ntmn4     toggle_master  ckb            tm_pd1         VSS  nmos_lvt nfin={size} l=20n
Ntmn1     tm_pd1         OUT            VSS            VSS  nmos_lvt nfin={size} l=20n
Ntmn2     tm_pd1         MODOUT         tm_pd2         VSS  nmos_lvt nfin={size} l=20n
Ntmn3     tm_pd2         P              VSS            VSS  nmos_lvt nfin={size} l=20n

* master inverter and keeper
Ntmip     toggle_master_b toggle_master VDD            VDD  pmos_lvt nfin={size} l=20n
Ntmin     toggle_master_b toggle_master VSS            VSS  nmos_lvt nfin={size} l=20n
Ntkp1     tk_pu          toggle_master_b VDD           VDD  pmos_lvt nfin=1 l=20n
Ntkp2     toggle_master  ckb            tk_pu          VDD  pmos_lvt nfin=1 l=20n
Ntkn2     toggle_master  CK             tk_pd          VSS  nmos_lvt nfin=1 l=20n
Ntkn1     tk_pd          toggle_master_b VSS           VSS  nmos_lvt nfin=1 l=20n

* slave
Ntsn      toggle_slave   CK             toggle_master_b VSS nmos_lvt nfin={size} l=20n
Ntsp      toggle_slave   ckb            toggle_master_b VDD pmos_lvt nfin={size} l=20n
Ntop      OUT            toggle_slave   VDD            VDD  pmos_lvt nfin={size} l=20n
Nton      OUT            toggle_slave   VSS            VSS  nmos_lvt nfin={size} l=20n
Ntsk1     ts_pu          OUT            VDD            VDD  pmos_lvt nfin=1 l=20n
Ntsk2     toggle_slave   CK             ts_pu          VDD  pmos_lvt nfin=1 l=20n
Ntsk3     toggle_slave   ckb            ts_pd          VSS  nmos_lvt nfin=1 l=20n
Ntsk4     ts_pd          OUT            VSS            VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* End-of-cycle flip-flop
* ----------------------------------------------------------------------------
* master with merged AND, MODOUT next = MODIN and OUT
Nemp1     em_pu          MODIN          VDD            VDD  pmos_lvt nfin={size} l=20n
Nemp2     em_pu          OUT            VDD            VDD  pmos_lvt nfin={size} l=20n
Nemp3     end_master     CK             em_pu          VDD  pmos_lvt nfin={size} l=20n
Nemn3     end_master     ckb            em_pd1         VSS  nmos_lvt nfin={size} l=20n
Nemn1     em_pd1         MODIN          em_pd2         VSS  nmos_lvt nfin={size} l=20n
Nemn2     em_pd2         OUT            VSS            VSS  nmos_lvt nfin={size} l=20n

* master inverter and keeper
Nemip     end_master_b   end_master     VDD            VDD  pmos_lvt nfin={size} l=20n
Nemin     end_master_b   end_master     VSS            VSS  nmos_lvt nfin={size} l=20n
Nekp1     ek_pu          end_master_b   VDD            VDD  pmos_lvt nfin=1 l=20n
Nekp2     end_master     ckb            ek_pu          VDD  pmos_lvt nfin=1 l=20n
Nekn2     end_master     CK             ek_pd          VSS  nmos_lvt nfin=1 l=20n
Nekn1     ek_pd          end_master_b   VSS            VSS  nmos_lvt nfin=1 l=20n

* slave, MODOUT is its storage node
Nesn      MODOUT         CK             end_master_b   VSS  nmos_lvt nfin={size} l=20n
Nesp      MODOUT         ckb            end_master_b   VDD  pmos_lvt nfin={size} l=20n
Neip      end_slave_b    MODOUT         VDD            VDD  pmos_lvt nfin=1 l=20n
Nein      end_slave_b    MODOUT         VSS            VSS  nmos_lvt nfin=1 l=20n
Nesk1     es_pu          end_slave_b    VDD            VDD  pmos_lvt nfin=1 l=20n
Nesk2     MODOUT         CK             es_pu          VDD  pmos_lvt nfin=1 l=20n
Nesk3     MODOUT         ckb            es_pd          VSS  nmos_lvt nfin=1 l=20n
Nesk4     es_pd          end_slave_b    VSS            VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw01      ckb            VSS  {cwire}
Cw02      tm_pu1         VSS  {cwire}
Cw03      tm_pu2         VSS  {cwire}
Cw04      tm_pd1         VSS  {cwire}
Cw05      tm_pd2         VSS  {cwire}
Cw06      toggle_master  VSS  {cwire}
Cw07      toggle_master_b VSS {cwire}
Cw08      tk_pu          VSS  {cwire}
Cw09      tk_pd          VSS  {cwire}
Cw10      toggle_slave   VSS  {cwire}
Cw11      ts_pu          VSS  {cwire}
Cw12      ts_pd          VSS  {cwire}
Cw13      em_pu          VSS  {cwire}
Cw14      em_pd1         VSS  {cwire}
Cw15      em_pd2         VSS  {cwire}
Cw16      end_master     VSS  {cwire}
Cw17      end_master_b   VSS  {cwire}
Cw18      ek_pu          VSS  {cwire}
Cw19      ek_pd          VSS  {cwire}
Cw20      end_slave_b    VSS  {cwire}
Cw21      es_pu          VSS  {cwire}
Cw22      es_pd          VSS  {cwire}

.ends div23
