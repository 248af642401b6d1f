Cedrin divider bench, ratios 16 to 24 at 6.3 GHz (25 to 31 at 7.0 GHz with run_7g=1)
* ============================================================================
* divider.sp  Divider ratio, duty and retiming bench
* ============================================================================

.param cwire=0.15f cscale=1 vdd=0.7
.param fin=6.3e9 pbase=0 run_7g=0
.param periods=4 settle=1
.csparam periods={periods}
.csparam settle={settle}
.param tin={1/fin} td={tin/2} tedge=20p

.include ../spice/divider.sp

* ----------------------------------------------------------------------------
* Program schedule
* ----------------------------------------------------------------------------
* Step j runs N = 16 + pbase + j for `periods` DIV periods (four), the first
* `settle` (one) to settle and the rest, at most three, to measure. Each
* change lands about two input periods after a DIV rising edge, in the short
* high state and ahead of every swallow window. The times hold because the
* initial conditions below start the chain in a known state.
.func bitof(v, k)   {floor(v/pow(2,k)) - 2*floor(v/pow(2,k+1))}
.func pword(j)      {min(pbase + j, 15)}
.func level(j, k)   {vdd*(1 - bitof(pword(j), k))}
.func tchange(j)    {td + (3.5 + periods*(j*(16 + pbase) + j*(j - 1)/2))*tin}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd       vdd_bench 0  {vdd}
Vdiv      vdd_div   0  {vdd}

* ----------------------------------------------------------------------------
* Input clock
* ----------------------------------------------------------------------------
* The resistor and two kit inverters stand in for the DCO tap buffer.
Vclk      clk_src   0  pulse(0 {vdd} {td} {tedge} {tedge} {tin/2 - tedge} {tin})
Rclk      clk_src   clk_r     100
Xclk1     0 vdd_bench clk_r  clk_b  INVx1_ASAP7_75t_L
Xclk2     0 vdd_bench clk_b  ck     INVx2_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Program word
* ----------------------------------------------------------------------------
* Sources carry the inverse of each bit, because a kit inverter drives each P
* input as the logic's code drivers do.
Vp0       p0_src    0  pwl(0 {level(0,0)}
+ {tchange(1)} {level(0,0)} {tchange(1)+tedge} {level(1,0)} {tchange(2)} {level(1,0)} {tchange(2)+tedge} {level(2,0)}
+ {tchange(3)} {level(2,0)} {tchange(3)+tedge} {level(3,0)} {tchange(4)} {level(3,0)} {tchange(4)+tedge} {level(4,0)}
+ {tchange(5)} {level(4,0)} {tchange(5)+tedge} {level(5,0)} {tchange(6)} {level(5,0)} {tchange(6)+tedge} {level(6,0)}
+ {tchange(7)} {level(6,0)} {tchange(7)+tedge} {level(7,0)} {tchange(8)} {level(7,0)} {tchange(8)+tedge} {level(8,0)})
Vp1       p1_src    0  pwl(0 {level(0,1)}
+ {tchange(1)} {level(0,1)} {tchange(1)+tedge} {level(1,1)} {tchange(2)} {level(1,1)} {tchange(2)+tedge} {level(2,1)}
+ {tchange(3)} {level(2,1)} {tchange(3)+tedge} {level(3,1)} {tchange(4)} {level(3,1)} {tchange(4)+tedge} {level(4,1)}
+ {tchange(5)} {level(4,1)} {tchange(5)+tedge} {level(5,1)} {tchange(6)} {level(5,1)} {tchange(6)+tedge} {level(6,1)}
+ {tchange(7)} {level(6,1)} {tchange(7)+tedge} {level(7,1)} {tchange(8)} {level(7,1)} {tchange(8)+tedge} {level(8,1)})
Vp2       p2_src    0  pwl(0 {level(0,2)}
+ {tchange(1)} {level(0,2)} {tchange(1)+tedge} {level(1,2)} {tchange(2)} {level(1,2)} {tchange(2)+tedge} {level(2,2)}
+ {tchange(3)} {level(2,2)} {tchange(3)+tedge} {level(3,2)} {tchange(4)} {level(3,2)} {tchange(4)+tedge} {level(4,2)}
+ {tchange(5)} {level(4,2)} {tchange(5)+tedge} {level(5,2)} {tchange(6)} {level(5,2)} {tchange(6)+tedge} {level(6,2)}
+ {tchange(7)} {level(6,2)} {tchange(7)+tedge} {level(7,2)} {tchange(8)} {level(7,2)} {tchange(8)+tedge} {level(8,2)})
Vp3       p3_src    0  pwl(0 {level(0,3)}
+ {tchange(1)} {level(0,3)} {tchange(1)+tedge} {level(1,3)} {tchange(2)} {level(1,3)} {tchange(2)+tedge} {level(2,3)}
+ {tchange(3)} {level(2,3)} {tchange(3)+tedge} {level(3,3)} {tchange(4)} {level(3,3)} {tchange(4)+tedge} {level(4,3)}
+ {tchange(5)} {level(4,3)} {tchange(5)+tedge} {level(5,3)} {tchange(6)} {level(5,3)} {tchange(6)+tedge} {level(6,3)}
+ {tchange(7)} {level(6,3)} {tchange(7)+tedge} {level(7,3)} {tchange(8)} {level(7,3)} {tchange(8)+tedge} {level(8,3)})
Rp0       p0_src    p0_r      1k
Rp1       p1_src    p1_r      1k
Rp2       p2_src    p2_r      1k
Rp3       p3_src    p3_r      1k
Xp0       0 vdd_bench p0_r   p0     INVx1_ASAP7_75t_L
Xp1       0 vdd_bench p1_r   p1     INVx1_ASAP7_75t_L
Xp2       0 vdd_bench p2_r   p2     INVx1_ASAP7_75t_L
Xp3       0 vdd_bench p3_r   p3     INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* The analog top's input devices on DIV and DIV_LATE, copied here from its
* netlist: the TDC's input select and one leg of the calibration STOP select.

.subckt tdc_select VDD VSS A SEL_A B SEL_B Y
Na_n      Y   A      na   VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsa_n     na  SEL_A  VSS  VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Nb_n      Y   B      nb   VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsb_n     nb  SEL_B  VSS  VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Na_p      p   A      VDD  VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsa_p     p   SEL_A  VDD  VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Nb_p      Y   B      p    VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsb_p     Y   SEL_B  p    VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Cna       na  VSS    {cwire}
Cnb       nb  VSS    {cwire}
Cp        p   VSS    {cwire}
.ends tdc_select

.subckt late_leg VDD VSS IN EN EN_N OUT
Nin_p     pu   IN    VDD  VDD  pmos_lvt  nfin=2  l=20n  $ as the analog top
Nen_p     OUT  EN_N  pu   VDD  pmos_lvt  nfin=2  l=20n  $ as the analog top
Nen_n     OUT  EN    pd   VSS  nmos_lvt  nfin=2  l=20n  $ as the analog top
Nin_n     pd   IN    VSS  VSS  nmos_lvt  nfin=2  l=20n  $ as the analog top
Cpu       pu   VSS   {cwire}
Cpd       pd   VSS   {cwire}
.ends late_leg

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
Xdut      vdd_div 0 ck p0 p1 p2 p3 div div_late  divider

* DIV drives the TDC's STOP and START_CAL inputs, the logic's clock buffer
* and one leg of the calibration STOP select. DIV_LATE drives the other leg
* and a copy of each of the rest, and the copy of the DIV_LATE flop's input
* switch. The selects sit as in tracking (CAL and LLATE low).
Xstop     vdd_bench 0 div      vdd_bench stop_cal  0 stop_n      tdc_select
Xstart    vdd_bench 0 0        vdd_bench div       0 start_n     tdc_select
Xclkfb    0 vdd_bench div      clk_fb    BUFx2_ASAP7_75t_L
Xlegdiv   vdd_bench 0 div      vdd_bench 0         sel_n         late_leg
Xleglate  vdd_bench 0 div_late 0         vdd_bench sel_n         late_leg
Nsel_p    stop_cal  sel_n  vdd_bench  vdd_bench  pmos_lvt nfin=2 l=20n  $ as the analog top
Nsel_n    stop_cal  sel_n  0          0          nmos_lvt nfin=2 l=20n  $ as the analog top

Xcopystop  vdd_bench 0 div_late vdd_bench 0         0 copy_stop   tdc_select
Xcopystart vdd_bench 0 0        vdd_bench div_late  0 copy_start  tdc_select
Xcopyfb    0 vdd_bench div_late copy_fb   BUFx2_ASAP7_75t_L
Ncopyd_n   copy_d    0          div_late  0          nmos_lvt nfin=1 l=20n  $ as the flop's input switch
Ncopyd_p   copy_d    vdd_bench  div_late  vdd_bench  pmos_lvt nfin=1 l=20n  $ as the flop's input switch

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw01      clk_b       0  {cwire}
Cw02      ck          0  {cwire}
Cw03      p0          0  {cwire}
Cw04      p1          0  {cwire}
Cw05      p2          0  {cwire}
Cw06      p3          0  {cwire}
Cw07      div         0  {cwire}
Cw08      div_late    0  {cwire}
Cw09      clk_fb      0  {cwire}
Cw10      stop_n      0  {cwire}
Cw11      start_n     0  {cwire}
Cw12      sel_n       0  {cwire}
Cw13      stop_cal    0  {cwire}
Cw14      copy_stop   0  {cwire}
Cw15      copy_start  0  {cwire}
Cw16      copy_fb     0  {cwire}
Cw17      copy_d      0  {cwire}

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Every cell output and MODOUT low, DIV and DIV_LATE low.
.ic v(xdut.xcell0.toggle_slave)={vdd} v(xdut.xcell1.toggle_slave)={vdd}
.ic v(xdut.xcell2.toggle_slave)={vdd} v(xdut.xcell3.toggle_slave)={vdd}
.ic v(xdut.mod0)=0 v(xdut.mod1)=0 v(xdut.mod2)=0 v(xdut.mod3)=0
.ic v(xdut.xretime.slave)={vdd} v(xdut.xlate.slave)={vdd}

* run_7g as a node voltage, so the control section can read it
Vflag     flag_7g   0  {run_7g}
Rflag     flag_7g   0  1meg

* The operating point fails at ss and -40 C without rshunt, because the inner
* nodes of off keeper stacks have no DC path when leakage is that low. The
* bench runs at that crossing outside CI, so the shunts stay at every corner.
* At 1 Gohm they leak under 1 nA a node, far below any switching current.
.options method=trap reltol=2e-3 noinit klu rshunt=1e9

.control
set noaskquit

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Run 0 is ratios 16 to 24 at 6.3 GHz. Run 1, ratios 25 to 31 at 7.0 GHz,
* follows only with run_7g=1, since it doubles the bench time. Edges are
* counted on the waveform before any measure, so that no measure can fail
* when the divider miscounts.
compose fin_list   values 6.3e9 7.0e9
compose pbase_list values 0 9
compose steps_list values 9 7

let wrong_ratios     = 0
let ratios_tested    = 0
let wrong_ratios_7g  = 0
let ratios_tested_7g = 0
let short_low_ratios = 0
let late_errors      = 0
let margin_min       = 1
let power_uw         = 0
let nruns            = 1

let nmeas = periods - settle
let run = 0
while run lt nruns
  let f      = fin_list[run]
  let pb     = pbase_list[run]
  let nsteps = steps_list[run]
  alterparam fin   = $&f
  alterparam pbase = $&pb
  reset

  let tin   = 1/f
  let td    = tin/2
  let ncyc  = periods*(nsteps*(16 + pb) + nsteps*(nsteps - 1)/2)
  let tstop = td + (ncyc + 5)*tin
  let tmax  = tin/30
  tran 0.5p $&tstop 0 $&tmax

  let vtop = v(vdd_div)[0]
  let thr  = vtop/2
  if run eq 0
    if v(flag_7g)[0] gt 0.5
      let nruns = 2
    end
  end

* ----------------------------------------------------------------------------
* Edge times
* ----------------------------------------------------------------------------
  let nmax  = periods*nsteps + 10
  let np    = length(time)
  let last  = np - 1
  let prev  = np - 2

  let above = v(div) gt thr
  let step  = above[1,$&last] - above[0,$&prev]
  let nrise = floor(mean(step gt 0.5)*length(step) + 0.5)
  let nfall = floor(mean(step lt -0.5)*length(step) + 0.5)
  let above = v(div_late) gt thr
  let step  = above[1,$&last] - above[0,$&prev]
  let nlate = floor(mean(step gt 0.5)*length(step) + 0.5)
  let above = v(xdut.out3) gt thr
  let step  = above[1,$&last] - above[0,$&prev]
  let nlast = floor(mean(step gt 0.5)*length(step) + 0.5)
  let above = v(ck) gt thr
  let step  = above[1,$&last] - above[0,$&prev]
  let nck   = floor(mean(step gt 0.5)*length(step) + 0.5)
  if nrise gt nmax
    let nrise = nmax
  end
  if nfall gt nmax
    let nfall = nmax
  end
  if nlate gt nmax
    let nlate = nmax
  end
  if nlast gt nmax
    let nlast = nmax
  end

  let rises = vector(nmax)*0 - 1
  let falls = vector(nmax)*0 - 1
  let lates = vector(nmax)*0 - 1
  let lasts = vector(nmax)*0 - 1
  let k = 0
  while k lt nrise
    let kk = k + 1
    meas tran tedge when v(div)=$&thr rise=$&kk
    let rises[k] = tedge
    let k = k + 1
  end
  let k = 0
  while k lt nfall
    let kk = k + 1
    meas tran tedge when v(div)=$&thr fall=$&kk
    let falls[k] = tedge
    let k = k + 1
  end
  let k = 0
  while k lt nlate
    let kk = k + 1
    meas tran tedge when v(div_late)=$&thr rise=$&kk
    let lates[k] = tedge
    let k = k + 1
  end
  let k = 0
  while k lt nlast
    let kk = k + 1
    meas tran tedge when v(xdut.out3)=$&thr rise=$&kk
    let lasts[k] = tedge
    let k = k + 1
  end
  let tck = -1
  if nck gt 0
    meas tran tck when v(ck)=$&thr rise=1
  end

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
  let j = 0
  while j lt nsteps
    let n       = 16 + pb + j
    let tchange = td + (3.5 + periods*(j*(16 + pb) + j*(j - 1)/2))*tin

* i0 is the period holding the change, step 0's is the first period, and
* the first `settle` periods from it are skipped.
    let i0 = -1
    let k = 0
    while k lt nrise
      if rises[k] le tchange
        let i0 = k
      end
      let k = k + 1
    end
    if (j eq 0) and (nrise gt 0)
      let i0 = 0
    end
    let offset = -1
    if i0 ge 0
      let offset = floor((tchange - rises[i0])/tin*10 + 0.5)/10
    end

    let measured = 0
    let bad      = 0
    let shortlow = 0
    let counts   = vector(3)*0 - 1
    let highs    = vector(3)*0 - 1
    let lows     = vector(3)*0 - 1
    let m = 0
    while m lt nmeas
      let a = -1
      let b = -1
      if (i0 ge 0) and (i0 + settle + m + 1 lt nrise)
        let a = rises[i0 + settle + m]
        let b = rises[i0 + settle + m + 1]
      end
      if a gt 0
        let measured = measured + 1
        let count = (b - a)/tin
        let counts[m] = floor(count + 0.5)
        if (abs(count - counts[m]) gt 0.25) or (counts[m] ne n)
          let bad = 1
        end

* high and low times from the first fall inside the period
        let tf = -1
        let k = nfall - 1
        while k ge 0
          if (falls[k] gt a) and (falls[k] lt b)
            let tf = falls[k]
          end
          let k = k - 1
        end
        if tf gt 0
          let highs[m] = floor((tf - a)/tin*10 + 0.5)/10
          let lows[m]  = floor((b - tf)/tin*10 + 0.5)/10
          if lows[m] lt highs[m]
            let shortlow = 1
          end
        else
          let shortlow = 1
        end

* DIV_LATE must rise one input period after DIV
        let tl = -1
        let k = nlate - 1
        while k ge 0
          if lates[k] gt a
            let tl = lates[k]
          end
          let k = k - 1
        end
        if (tl lt 0) or (abs(tl - a - tin) gt tin/4)
          let late_errors = late_errors + 1
        end

* retiming margin, capture edge less the rise of the last cell
        let tc = tck + floor((a - tck)/tin)*tin
        let t3 = -1
        let k = 0
        while k lt nlast
          if lasts[k] lt tc
            let t3 = lasts[k]
          end
          let k = k + 1
        end
        if (tck gt 0) and (t3 gt 0) and (tc - t3 lt margin_min)
          let margin_min = tc - t3
        end
      else
        let bad = 1
        let late_errors = late_errors + 1
      end
      let m = m + 1
    end

    let c0   = counts[0]
    let c1   = counts[1]
    let c2   = counts[2]
    let h0   = highs[0]
    let l0   = lows[0]
    let fghz = f/1e9
    echo "ratio $&n at $&fghz GHz: $&c0 $&c1 $&c2, high $&h0 low $&l0, P changed $&offset input periods after DIV rose"
    if measured eq nmeas
      if run eq 0
        let ratios_tested = ratios_tested + 1
      else
        let ratios_tested_7g = ratios_tested_7g + 1
      end
    end
    if run eq 0
      let wrong_ratios = wrong_ratios + bad
      let short_low_ratios = short_low_ratios + shortlow
    else
      let wrong_ratios_7g = wrong_ratios_7g + bad
    end
    let j = j + 1
  end

* divider supply power at 6.3 GHz, over the measured steps
  if run eq 0
    let tfrom = td + 20*tin
    meas tran idiv avg i(vdiv) from=$&tfrom to=$&tstop
    let power_uw = -idiv*vtop*1e6
  end
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let retime_margin_ps = margin_min*1e12
echo "wrong_ratios = $&wrong_ratios"
echo "ratios_tested = $&ratios_tested"
echo "short_low_ratios = $&short_low_ratios"
echo "late_errors = $&late_errors"
echo "retime_margin_ps = $&retime_margin_ps"
echo "power_uw = $&power_uw"
if nruns eq 2
  echo "wrong_ratios_7g = $&wrong_ratios_7g"
  echo "ratios_tested_7g = $&ratios_tested_7g"
end
rusage all
.endc

.end
