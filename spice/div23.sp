* ============================================================================
* div23.sp  2/3 divider cell with merged-AND static latches
* ============================================================================

* size is the fin count of the switching devices. The original scaled its
* tail current down the chain, but a static cell draws no bias current, so
* the chain scales this parameter instead.
.subckt div23 VDD VSS CK MODIN P MODOUT OUT params: size=1

* Static CMOS latches replace the original's CML latches. A CML latch stacks
* a tail source, a clocked pair and a data pair under its load, which leaves
* no headroom at 0.7 V, while a static latch swings rail to rail and draws
* only switching current. Every latch is a clocked input stage, an inverter
* and a clocked keeper, so it holds its state at any input frequency.

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
* cell size, since it drives eight clocked gates
Nckp      ckb              CK               VDD          VDD  pmos_lvt nfin={size} l=20n
Nckn      ckb              CK               VSS          VSS  nmos_lvt nfin={size} l=20n

* ----------------------------------------------------------------------------
* Toggle flip-flop, OUT holds low one extra period on a swallow
* ----------------------------------------------------------------------------
* The AND of MODOUT and P is merged into the master's clocked gate, as the
* original merges it into its master latch. The gate computes
* not(OUT or (MODOUT and P)) in one stage, so no logic gate sits in front of
* the master and the toggle loop is one stage shorter. Its three-high stacks
* are at the cell's size, which meets 7 GHz at ss.
Ntmp1     tm_pu1           OUT              VDD          VDD  pmos_lvt nfin={size} l=20n
Ntmp2     tm_pu2           MODOUT           tm_pu1       VDD  pmos_lvt nfin={size} l=20n
Ntmp3     tm_pu2           P                tm_pu1       VDD  pmos_lvt nfin={size} l=20n
Ntmp4     toggle_master    CK               tm_pu2       VDD  pmos_lvt nfin={size} l=20n
Ntmn4     toggle_master    ckb              tm_pd1       VSS  nmos_lvt nfin={size} l=20n
Ntmn1     tm_pd1           OUT              VSS          VSS  nmos_lvt nfin={size} l=20n
Ntmn2     tm_pd1           MODOUT           tm_pd2       VSS  nmos_lvt nfin={size} l=20n
Ntmn3     tm_pd2           P                VSS          VSS  nmos_lvt nfin={size} l=20n

* master inverter, cell size to drive the slave gate
Ntmip     toggle_master_b  toggle_master    VDD          VDD  pmos_lvt nfin={size} l=20n
Ntmin     toggle_master_b  toggle_master    VSS          VSS  nmos_lvt nfin={size} l=20n

* master keeper, one fin since it only holds the node
Ntkp1     tk_pu            toggle_master_b  VDD          VDD  pmos_lvt nfin=1 l=20n
Ntkp2     toggle_master    ckb              tk_pu        VDD  pmos_lvt nfin=1 l=20n
Ntkn2     toggle_master    CK               tk_pd        VSS  nmos_lvt nfin=1 l=20n
Ntkn1     tk_pd            toggle_master_b  VSS          VSS  nmos_lvt nfin=1 l=20n

* slave transmission gate, cell size
Ntsn      toggle_slave     CK               toggle_master_b VSS nmos_lvt nfin={size} l=20n
Ntsp      toggle_slave     ckb              toggle_master_b VDD pmos_lvt nfin={size} l=20n

* OUT clocks the next cell and sets the ripple to the retiming flop, so it
* gets twice the cell's fins
Ntop      OUT              toggle_slave     VDD          VDD  pmos_lvt nfin={2*size} l=20n
Nton      OUT              toggle_slave     VSS          VSS  nmos_lvt nfin={2*size} l=20n

* slave keeper, one fin
Ntsk1     ts_pu            OUT              VDD          VDD  pmos_lvt nfin=1 l=20n
Ntsk2     toggle_slave     CK               ts_pu        VDD  pmos_lvt nfin=1 l=20n
Ntsk3     toggle_slave     ckb              ts_pd        VSS  nmos_lvt nfin=1 l=20n
Ntsk4     ts_pd            OUT              VSS          VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* End-of-cycle flip-flop, MODOUT = MODIN and OUT one period later
* ----------------------------------------------------------------------------
* master with the AND merged, a clocked NAND at the cell's size
Nemp1     em_pu            MODIN            VDD          VDD  pmos_lvt nfin={size} l=20n
Nemp2     em_pu            OUT              VDD          VDD  pmos_lvt nfin={size} l=20n
Nemp3     end_master       CK               em_pu        VDD  pmos_lvt nfin={size} l=20n
Nemn3     end_master       ckb              em_pd1       VSS  nmos_lvt nfin={size} l=20n
Nemn1     em_pd1           MODIN            em_pd2       VSS  nmos_lvt nfin={size} l=20n
Nemn2     em_pd2           OUT              VSS          VSS  nmos_lvt nfin={size} l=20n

* master inverter, cell size to drive the slave gate
Nemip     end_master_b     end_master       VDD          VDD  pmos_lvt nfin={size} l=20n
Nemin     end_master_b     end_master       VSS          VSS  nmos_lvt nfin={size} l=20n

* master keeper, one fin
Nekp1     ek_pu            end_master_b     VDD          VDD  pmos_lvt nfin=1 l=20n
Nekp2     end_master       ckb              ek_pu        VDD  pmos_lvt nfin=1 l=20n
Nekn2     end_master       CK               ek_pd        VSS  nmos_lvt nfin=1 l=20n
Nekn1     ek_pd            end_master_b     VSS          VSS  nmos_lvt nfin=1 l=20n

* slave transmission gate at the cell's size, MODOUT is its storage node
Nesn      MODOUT           CK               end_master_b VSS  nmos_lvt nfin={size} l=20n
Nesp      MODOUT           ckb              end_master_b VDD  pmos_lvt nfin={size} l=20n

* slave inverter and keeper, one fin since they only hold MODOUT
Neip      end_slave_b      MODOUT           VDD          VDD  pmos_lvt nfin=1 l=20n
Nein      end_slave_b      MODOUT           VSS          VSS  nmos_lvt nfin=1 l=20n
Nesk1     es_pu            end_slave_b      VDD          VDD  pmos_lvt nfin=1 l=20n
Nesk2     MODOUT           CK               es_pu        VDD  pmos_lvt nfin=1 l=20n
Nesk3     MODOUT           ckb              es_pd        VSS  nmos_lvt nfin=1 l=20n
Nesk4     es_pd            end_slave_b      VSS          VSS  nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw01      ckb              VSS  {cwire}
Cw02      tm_pu1           VSS  {cwire}
Cw03      tm_pu2           VSS  {cwire}
Cw04      tm_pd1           VSS  {cwire}
Cw05      tm_pd2           VSS  {cwire}
Cw06      toggle_master    VSS  {cwire}
Cw07      toggle_master_b  VSS  {cwire}
Cw08      tk_pu            VSS  {cwire}
Cw09      tk_pd            VSS  {cwire}
Cw10      toggle_slave     VSS  {cwire}
Cw11      ts_pu            VSS  {cwire}
Cw12      ts_pd            VSS  {cwire}
Cw13      em_pu            VSS  {cwire}
Cw14      em_pd1           VSS  {cwire}
Cw15      em_pd2           VSS  {cwire}
Cw16      end_master       VSS  {cwire}
Cw17      end_master_b     VSS  {cwire}
Cw18      ek_pu            VSS  {cwire}
Cw19      ek_pd            VSS  {cwire}
Cw20      end_slave_b      VSS  {cwire}
Cw21      es_pu            VSS  {cwire}
Cw22      es_pd            VSS  {cwire}

.ends div23
