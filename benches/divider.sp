Cedrin divider bench, ratios 16 to 24 at 6.3 GHz and 25 to 31 at 7.0 GHz
* ============================================================================
* divider.sp  Divider ratio, duty and retiming bench
* ============================================================================

.param cwire=0.15f cscale=1 vdd=0.7
.param fin=6.3e9 pbase=0
.param tin={1/fin} td={tin/2} tedge=20p

.include ../spice/divider.sp

* ----------------------------------------------------------------------------
* Program schedule
* ----------------------------------------------------------------------------
* Step j runs N = 16 + pbase + j for four DIV periods, one to settle and three
* to measure. Each change lands 3.5 input periods after a DIV rising edge, in
* the short high state and ahead of every swallow window. The edge times hold
* because the initial conditions below start the chain in a known state.
.func bitof(v, k)   {floor(v/pow(2,k)) - 2*floor(v/pow(2,k+1))}
.func pword(j)      {min(pbase + j, 15)}
.func level(j, k)   {vdd*(1 - bitof(pword(j), k))}
.func tchange(j)    {td + (3.5 + 4*(j*(16 + pbase) + j*(j - 1)/2))*tin}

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
* Divider and its loads
* ----------------------------------------------------------------------------
Xdut      vdd_div 0 ck p0 p1 p2 p3 div div_late  divider

* DIV feeds the logic's clock buffer and the TDC STOP input, DIV_LATE the
* STOP_CAL input. Four INVx1 inputs stand in for each 2 fF TDC input.
Xclkfb    0 vdd_bench div    clk_fb  BUFx2_ASAP7_75t_L
Xstop1    0 vdd_bench div    stop1   INVx1_ASAP7_75t_L
Xstop2    0 vdd_bench div    stop2   INVx1_ASAP7_75t_L
Xstop3    0 vdd_bench div    stop3   INVx1_ASAP7_75t_L
Xstop4    0 vdd_bench div    stop4   INVx1_ASAP7_75t_L
Xcal1     0 vdd_bench div_late cal1  INVx1_ASAP7_75t_L
Xcal2     0 vdd_bench div_late cal2  INVx1_ASAP7_75t_L
Xcal3     0 vdd_bench div_late cal3  INVx1_ASAP7_75t_L
Xcal4     0 vdd_bench div_late cal4  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw01      clk_b     0  {cwire}
Cw02      ck        0  {cwire}
Cw03      p0        0  {cwire}
Cw04      p1        0  {cwire}
Cw05      p2        0  {cwire}
Cw06      p3        0  {cwire}
Cw07      div       0  {cwire}
Cw08      div_late  0  {cwire}
Cw09      clk_fb    0  {cwire}
Cw10      stop1     0  {cwire}
Cw11      stop2     0  {cwire}
Cw12      stop3     0  {cwire}
Cw13      stop4     0  {cwire}
Cw14      cal1      0  {cwire}
Cw15      cal2      0  {cwire}
Cw16      cal3      0  {cwire}
Cw17      cal4      0  {cwire}

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Every cell output and MODOUT low, DIV and DIV_LATE low.
.ic v(xdut.xcell0.toggle_slave)={vdd} v(xdut.xcell1.toggle_slave)={vdd}
.ic v(xdut.xcell2.toggle_slave)={vdd} v(xdut.xcell3.toggle_slave)={vdd}
.ic v(xdut.mod0)=0 v(xdut.mod1)=0 v(xdut.mod2)=0 v(xdut.mod3)=0
.ic v(xdut.xretime.slave)={vdd} v(xdut.xlate.slave)={vdd}

.options method=trap

.control
set noaskquit

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
compose fin_list   values 6.3e9 7.0e9
compose pbase_list values 0 9
compose steps_list values 9 7

let wrong_ratios     = 0
let ratios_tested    = 0
let wrong_ratios_7g  = 0
let ratios_tested_7g = 0
let short_low_ratios = 0
let late_errors      = 0
let setup_min        = 1
let power_6g3        = 0

let run = 0
while run < 2
  let f      = fin_list[run]
  let pb     = pbase_list[run]
  let nsteps = steps_list[run]
  alterparam fin   = $&f
  alterparam pbase = $&pb
  reset

  let tin   = 1/f
  let td    = tin/2
  let ncyc  = 4*(nsteps*(16 + pb) + nsteps*(nsteps - 1)/2)
  let tstop = td + (ncyc + 5)*tin
  let tmax  = tin/60
  tran 0.5p $&tstop 0 $&tmax

  meas tran vtop find v(vdd_div) at=10p
  let thr = vtop/2

* DIV rising edges, -1 where none was found
  let nrise = 4*nsteps + 2
  let rises = vector(nrise)
  let k = 0
  while k < nrise
    let kk = k + 1
    let tr = -1
    meas tran tr when v(div)=$&thr rise=$&kk
    let rises[k] = tr
    let k = k + 1
  end

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
  let j = 0
  while j < nsteps
    let n       = 16 + pb + j
    let tchange = td + (3.5 + 4*(j*(16 + pb) + j*(j - 1)/2))*tin

* last rise at or before the change; step 0 starts at the first rise
    let i0 = -1
    let k = 0
    while k < nrise
      if rises[k] > 0
        if rises[k] <= tchange
          let i0 = k
        end
      end
      let k = k + 1
    end
    if j = 0
      let i0 = 0
    end
    let offset = 0
    if i0 >= 0
      let offset = floor((tchange - rises[i0])/tin*10 + 0.5)/10
    end

    let bad      = 0
    let shortlow = 0
    let counts   = vector(3)
    let highs    = vector(3)
    let lows     = vector(3)
    let m = 0
    while m < 3
      let a = -1
      let b = -1
      if i0 >= 0
        if i0 + m + 2 < nrise
          let a = rises[i0 + m + 1]
          let b = rises[i0 + m + 2]
        end
      end
      if a > 0 & b > a
        let count = (b - a)/tin
        let counts[m] = floor(count + 0.5)
        if abs(count - counts[m]) > 0.25 | counts[m] <> n
          let bad = 1
        end

        let tf = -1
        meas tran tf when v(div)=$&thr fall=1 td=$&a
        if tf > a & tf < b
          let highs[m] = floor((tf - a)/tin*10 + 0.5)/10
          let lows[m]  = floor((b - tf)/tin*10 + 0.5)/10
          if lows[m] < highs[m]
            let shortlow = 1
          end
        else
          let bad = 1
          let shortlow = 1
        end

        let tl = -1
        meas tran tl when v(div_late)=$&thr rise=1 td=$&a
        if tl < 0 | abs(tl - a - tin) > tin/4
          let late_errors = late_errors + 1
        end

* setup margin of the retiming flop: capture edge less last-cell edge
        let tedge0 = a - tin
        let tc = -1
        let t3 = -1
        meas tran tc when v(ck)=$&thr rise=1 td=$&tedge0
        let tedge3 = tc - 2*tin
        meas tran t3 when v(xdut.out3)=$&thr rise=1 td=$&tedge3
        if tc > 0 & t3 > 0
          if tc - t3 < setup_min
            let setup_min = tc - t3
          end
        else
          let setup_min = 0
        end
      else
        let bad = 1
        let shortlow = 1
        let late_errors = late_errors + 1
      end
      let m = m + 1
    end

    echo "ratio $&n: $&counts[0] $&counts[1] $&counts[2], high $&highs[0] low $&lows[0], change $&offset input periods after DIV rose, run at $&f Hz"
    if run = 0
      let ratios_tested = ratios_tested + 1
      let wrong_ratios = wrong_ratios + bad
      let short_low_ratios = short_low_ratios + shortlow
    else
      let ratios_tested_7g = ratios_tested_7g + 1
      let wrong_ratios_7g = wrong_ratios_7g + bad
    end
    let j = j + 1
  end

* divider supply power over the measured steps at 6.3 GHz
  if run = 0
    let tfrom = td + 8*tin
    meas tran idiv avg i(vdiv) from=$&tfrom to=$&tstop
    let power_6g3 = -idiv*vtop*1e6
  end
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let retime_setup_ps = setup_min*1e12
echo "wrong_ratios = $&wrong_ratios"
echo "ratios_tested = $&ratios_tested"
echo "short_low_ratios = $&short_low_ratios"
echo "late_errors = $&late_errors"
echo "wrong_ratios_7g = $&wrong_ratios_7g"
echo "ratios_tested_7g = $&ratios_tested_7g"
echo "retime_setup_ps = $&retime_setup_ps"
echo "power_uw = $&power_6g3"
.endc

.end
