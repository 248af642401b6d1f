* dco tuning bench
* ============================================================================
* dco.sp  DCO tuning curve, band overlap and fine-bank DNL
* ============================================================================

.param cwire=0.15f cscale=1 vdd=0.7

.include ../spice/dco.sp

* ----------------------------------------------------------------------------
* Supply, code drivers and loads
* ----------------------------------------------------------------------------

Vsup  vsup 0 {vdd}

* Logic code bits. Each drives its kit code driver, whose output impedance
* is the source impedance the DCO sees in the analog top.
Vlc0  lc0 0 0
Vlc1  lc1 0 0
Vlc2  lc2 0 0
Vlc3  lc3 0 0
Vlc4  lc4 0 0
Vlf0  lf0 0 0
Vlf1  lf1 0 0
Vlf2  lf2 0 0
Vlf3  lf3 0 0
Vlf4  lf4 0 0
Vlf5  lf5 0 0
Vlf6  lf6 0 0

Xdc0  0 vsup lc0 c0 INVx1_ASAP7_75t_L
Xdc1  0 vsup lc1 c1 INVx1_ASAP7_75t_L
Xdc2  0 vsup lc2 c2 INVx1_ASAP7_75t_L
Xdc3  0 vsup lc3 c3 INVx1_ASAP7_75t_L
Xdc4  0 vsup lc4 c4 INVx1_ASAP7_75t_L
Xdf0  0 vsup lf0 f0 INVx1_ASAP7_75t_L
Xdf1  0 vsup lf1 f1 INVx1_ASAP7_75t_L
Xdf2  0 vsup lf2 f2 INVx1_ASAP7_75t_L
Xdf3  0 vsup lf3 f3 INVx1_ASAP7_75t_L
Xdf4  0 vsup lf4 f4 INVx2_ASAP7_75t_L
Xdf5  0 vsup lf5 f5 INVx4_ASAP7_75t_L
Xdf6  0 vsup lf6 f6 INVx8_ASAP7_75t_L

* Wire load on the code lines, as in the analog top. Each transient starts
* with every line at its driven level (set through its capacitor's ic),
* because a line that its driver charges from 0 V is still settling when
* the period is read.
Cwc0  c0 0 {cwire}
Cwc1  c1 0 {cwire}
Cwc2  c2 0 {cwire}
Cwc3  c3 0 {cwire}
Cwc4  c4 0 {cwire}
Cwf0  f0 0 {cwire}
Cwf1  f1 0 {cwire}
Cwf2  f2 0 {cwire}
Cwf3  f3 0 {cwire}
Cwf4  f4 0 {cwire}
Cwf5  f5 0 {cwire}
Cwf6  f6 0 {cwire}

Xdco  vsup 0 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 outdiv outclk dco

* Next stages. OUT_DIV clocks the divider's first cell and both retiming
* flops, with their data held low. OUT_CLK drives the output driver into
* its 100 fF load.
Xcell0   vsup 0 outdiv 0 0 mod0 out0 div23 size=2
Xretime  vsup 0 outdiv 0 div retime
Xlate    vsup 0 outdiv 0 div_late retime
Xoutdrv  vsup 0 outclk clk_out outdrv
Cload    clk_out  0 100f

Cwdiv    outdiv   0 {cwire}
Cwclk    outclk   0 {cwire}
Cwout0   out0     0 {cwire}
Cwmod0   mod0     0 {cwire}
Cwret    div      0 {cwire}
Cwlate   div_late 0 {cwire}

* Every transient starts from a state of the running ring (uic), with n2
* high, the other ring nodes low and the code lines at their levels. The
* inner nets of the coarse cells on n2 start at 0 V behind a closed switch
* and at n2's level behind an open one, where the hold device keeps them,
* through the initial voltages of their capacitors, which are set with each
* code. No operating point is solved, which also saves its gmin stepping on
* the floating keeper nodes of the divider cell.
.ic v(xdco.n1)=0 v(xdco.n2)={vdd} v(xdco.n3)=0

.options method=trap reltol=1e-3 chgtol=1e-16 klu

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* Every code is a separate transient. The code sources are changed with
* alter, because alterparam and reset re-read the whole netlist and cost
* several seconds each. The period is read at ring node n1 between its
* second and third rising edges, within 0.005% of the period tens of cycles
* later. The third rising edge comes 2.05 to 2.11 periods after the start,
* so each transient of the fine sweep stops at 2.26 periods of the code
* before it.
*
* chgtol=1e-16 keeps the time step control aware of the small charges in
* the kit cells' parasitic nodes. With the default, runs stop with
* "timestep too small".
*
* At the slow corners (capacitors high) the band ends are read again at
* -40 C, because the varactor step is smallest at slow and cold and the band
* step in fine codes largest. The overlap figure is the worst of both
* temperatures.

.csparam coldpass = {cscale > 1.05}

.control
set noaskquit
let vh = @vsup[dc]
set vhalf = "$&vh"
let vmid = vh/2
set vmid = "$&vmid"
save xdco.n1

setplot new
set results = $curplot
let flo    = vector(64)*0
let fhi    = vector(64)*0
let fsweep = vector(128)*0
let vh     = $vhalf

* maximum time step (s)
let tmax    = 2e-12

* state: 0 f_min, 1 f_max, 2 search for the lowest band reaching 4 GHz,
* 3 band ends, 4 fine sweep of the 5 GHz band, 5 done; states 2 and 3 run
* again at -40 C with their band ends stored from index 32
let state  = 0
let off    = 0
let band   = 0
let fine   = 0
let fguess = 1.5
let fgain  = 1
let fmin   = 0
let fmax   = 0
let slope  = 0
let b5     = -1
let bstop  = 31

while state < 5

  * apply the logic codes
  let code = band
  let k = 0
  let size = 1
  let cell = 0
  while k < 5
    let bit = (code - 2*floor(code/2))*vh
    let line = vh - bit
    alter vlc$&k dc = $&bit
    alter cwc$&k ic = $&line
    let j = 0
    while j < size
      alter c.xdco.ccb2_$&cell ic = $&line
      alter c.xdco.cwcb2_$&cell ic = $&bit
      let cell = cell + 1
      let j = j + 1
    end
    let size = 2*size
    let code = floor(code/2)
    let k = k + 1
  end
  let code = fine
  let k = 0
  while k < 7
    let bit = (code - 2*floor(code/2))*vh
    let line = vh - bit
    alter vlf$&k dc = $&bit
    alter cwf$&k ic = $&line
    let code = floor(code/2)
    let k = k + 1
  end

  * run to the third rising edge of n1, longer if it has not come
  let freq = -1
  let stretch = 1
  while freq < 0
    let tstop = 2.4*stretch/(fguess*1e9)
    set tstops = "$&tstop"
    set tmaxs = "$&tmax"
    tran 1p $tstops 0 $tmaxs uic

    * Rising edges are counted on the waveform first, so that each measure
    * finds its edge.
    let np    = length(time)
    let last  = np - 1
    let prev  = np - 2
    let above = v(xdco.n1) gt $vmid
    let step  = above[1,$&last] - above[0,$&prev]
    let nrise = floor(mean(step gt 0.5)*length(step) + 0.5)
    let ta = -1
    let tb = -1
    if nrise >= 3
      meas tran ta when v(xdco.n1)=$vmid rise=2
      meas tran tb when v(xdco.n1)=$vmid rise=3
    end
    set tastr = "$&ta"
    set tbstr = "$&tb"
    set runplot = $curplot
    setplot $results
    destroy $runplot
    let ta = $tastr
    let tb = $tbstr
    if tb > ta
      let freq = 1/(tb - ta)/1e9
    end
    if freq < 0
      let stretch = stretch*2
      if stretch > 8
        echo "no oscillation at band $&band fine $&fine"
        let freq = 0
      end
    end
  end

  if state = 0
    let fmin = freq
    let flo[0] = freq
    let band = 31
    let fine = 127
    let fguess = fmin*2.5
    let state = 1
  else
    if state = 1
      let fmax = freq
      let fhi[31] = freq
      * bands are nearly equal steps of 1/f
      let slope = (1/fmin - 1/fmax)/32.5
      let band = floor(31 - (1/4.0 - 1/fmax)/slope) - 1
      if band < 0
        let band = 0
      end
      let fine = 127
      let fguess = 0.8/(1/fmax + (31 - band)*slope)
      let state = 2
    else
      if state = 2
        let fhi[off + band] = freq
        if fgain = 0
          let fgain = freq/fhi[band]
        end
        if freq >= 4.0
          if band > 0
            if fhi[off + band - 1] = 0
              let band = band - 1
            else
              let fine = 0
              let state = 3
            end
          else
            let fine = 0
            let state = 3
          end
        else
          let band = band + 1
          if band > 31
            let state = 5
          else
            if fhi[off + band] > 0
              let fine = 0
              let state = 3
            end
          end
        end
        let fguess = fgain*0.8/(1/fmax + (31 - band + 1.6*(1 - fine/127))*slope)
      else
        if state = 3
          if fine = 127
            let fhi[off + band] = freq
          else
            let flo[off + band] = freq
          end
          let fine = 127
          if fhi[off + band] > 0
            let flow = flo[off + band]
            let fhigh = fhi[off + band]
            if off = 0
              echo "band $&band: $&flow $&fhigh GHz"
            else
              echo "band $&band at -40 C: $&flow $&fhigh GHz"
            end
            if flow > 6.0
              let bstop = band
              let state = 4
            else
              if band = 31
                let bstop = 32
                let state = 4
              else
                let band = band + 1
                let fine = 0
              end
            end
          else
            if flo[off + band] > 6.0
              let bstop = band
              let state = 4
            end
          end
          if state = 4
            if off > 0
              let state = 5
            end
          end
          if state = 4
            * band whose fine range holds 5.0 GHz nearest its middle
            let best = 1e9
            let b = 0
            while b < bstop
              if flo[b] > 0
                if fhi[b] > 0
                  if flo[b] <= 5.0
                    if fhi[b] >= 5.0
                      let dist = abs(5.0 - (flo[b] + fhi[b])/2)
                      if dist < best
                        let best = dist
                        let b5 = b
                      end
                    end
                  end
                end
              end
              let b = b + 1
            end
            if b5 < 0
              echo "no band holds 5.0 GHz"
              let state = 5
            else
              let band = b5
              let fine = 1
              let fsweep[0] = flo[b5]
              let fsweep[127] = fhi[b5]
            end
          end
          let fguess = fgain*0.8/(1/fmax + (31 - band + 1.6*(1 - fine/127))*slope)
          if state = 4
            let fguess = 1.06*flo[b5]
          end
        else
          if state = 4
            let fsweep[fine] = freq
            let fine = fine + 1
            let fguess = 1.06*freq
            if fine > 126
              let state = 5
              if coldpass > 0
                * search down from the band that reached 4 GHz when hot
                option temp=-40
                let off = 32
                let band = 0
                while fhi[band] < 4.0
                  let band = band + 1
                end
                let fine = 127
                let fguess = 0.9*fhi[band]
                let fgain = 0
                let state = 2
              end
            end
          end
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "f_min_ghz = $&fmin"
echo "f_max_ghz = $&fmax"

* band step of every band reaching 4 to 6 GHz, overlap of pairs that both
* do, at the corner's temperature and then at -40 C
let omin  = 1e9
let ocold = 1e9
let smin  = 1e9
let smax  = -1e9
let scold = -1e9
let off = 0
while off < 64
  let b = 0
  while b < 31
    let i = off + b
    if flo[i] > 0
      if fhi[i] >= 4.0
        if flo[i] <= 6.0
          if flo[i + 1] > 0
            let step = 127*(flo[i + 1] - flo[i])/(fhi[i] - flo[i])
            if off = 0
              if step < smin
                let smin = step
              end
              if step > smax
                let smax = step
              end
            else
              if step > scold
                let scold = step
              end
            end
            if fhi[i + 1] >= 4.0
              if flo[i + 1] <= 6.0
                let ov = 100*(fhi[i] - flo[i + 1])/(fhi[i] - flo[i])
                if ov < omin
                  let omin = ov
                end
                if off > 0
                  if ov < ocold
                    let ocold = ov
                  end
                end
              end
            end
          end
        end
      end
    end
    let b = b + 1
  end
  let off = off + 32
end

* A pass that read no pair prints no overlap, so the row fails unmeasured
let oread = 1
if omin > 1e8
  echo "no adjacent bands over 4.0 to 6.0 GHz were read"
  let oread = 0
end
if coldpass > 0
  if ocold > 1e8
    echo "no adjacent bands over 4.0 to 6.0 GHz were read at -40 C"
    let oread = 0
  else
    echo "overlap_cold_pct = $&ocold"
    echo "band_step_cold_max_codes = $&scold"
  end
end
if oread > 0
  echo "overlap_min_pct = $&omin"
end
let spread = smax - smin
echo "band_step_spread_codes = $&spread"

if b5 >= 0
  let lsb = (fsweep[127] - fsweep[0])/127
  let dnl = 0
  let c = 1
  while c < 128
    let err = abs((fsweep[c] - fsweep[c - 1])/lsb - 1)
    if err > dnl
      let dnl = err
    end
    let c = c + 1
  end
  let bstep = 127*(flo[b5 + 1] - flo[b5])/(fhi[b5] - flo[b5])
  let f5 = 0
  let best = 1e9
  let c = 0
  while c < 128
    if abs(fsweep[c] - 5.0) < best
      let best = abs(fsweep[c] - 5.0)
      let f5 = c
    end
    let c = c + 1
  end
  let kdco = lsb*1e3
  echo "fine_dnl_max_lsb = $&dnl"
  echo "kdco_mhz = $&kdco"
  echo "band_step_codes = $&bstep"
  echo "coarse_5g = $&b5"
  echo "fine_5g = $&f5"
  let c = 0
  while c < 128
    let fc = fsweep[c]
    echo "fine $&c: $&fc GHz"
    let c = c + 1
  end
end
rusage all
.endc

.end
