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

* Logic code bits, each through a resistor into the kit code driver
Vlc0  slc0 0 0
Vlc1  slc1 0 0
Vlc2  slc2 0 0
Vlc3  slc3 0 0
Vlc4  slc4 0 0
Vlf0  slf0 0 0
Vlf1  slf1 0 0
Vlf2  slf2 0 0
Vlf3  slf3 0 0
Vlf4  slf4 0 0
Vlf5  slf5 0 0
Vlf6  slf6 0 0
Rlc0  slc0 lc0 1k
Rlc1  slc1 lc1 1k
Rlc2  slc2 lc2 1k
Rlc3  slc3 lc3 1k
Rlc4  slc4 lc4 1k
Rlf0  slf0 lf0 1k
Rlf1  slf1 lf1 1k
Rlf2  slf2 lf2 1k
Rlf3  slf3 lf3 1k
Rlf4  slf4 lf4 1k
Rlf5  slf5 lf5 1k
Rlf6  slf6 lf6 1k

Xdc0  0 vsup lc0 c0 INVx1_ASAP7_75t_L
Xdc1  0 vsup lc1 c1 INVx1_ASAP7_75t_L
Xdc2  0 vsup lc2 c2 INVx1_ASAP7_75t_L
Xdc3  0 vsup lc3 c3 INVx1_ASAP7_75t_L
Xdc4  0 vsup lc4 c4 INVx1_ASAP7_75t_L
Xdf0  0 vsup lf0 f0 INVx1_ASAP7_75t_L
Xdf1  0 vsup lf1 f1 INVx1_ASAP7_75t_L
Xdf2  0 vsup lf2 f2 INVx1_ASAP7_75t_L
Xdf3  0 vsup lf3 f3 INVx1_ASAP7_75t_L
Xdf4  0 vsup lf4 f4 INVx1_ASAP7_75t_L
Xdf5  0 vsup lf5 f5 INVx1_ASAP7_75t_L
Xdf6  0 vsup lf6 f6 INVx1_ASAP7_75t_L

Xdco  vsup 0 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 outdiv outclk dco

* Divider clock load (first 2/3 cell and two retime flops, about 2.4 fF)
Xlddiv 0 vsup outdiv lddiv INVx4_ASAP7_75t_L
* Output driver input (about 1.2 fF)
Xldclk 0 vsup outclk ldclk INVx2_ASAP7_75t_L
Cwdiv  outdiv 0 {cwire}
Cwclk  outclk 0 {cwire}

* The ring leaves the operating point with one node held low
.ic v(xdco.n1)=0

.options method=trap reltol=1e-4

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* Every code is a separate transient from the operating point. The code
* sources are changed with alter, because alterparam and reset re-read the
* whole netlist and cost several seconds each. The period is the mean over
* the rising edges of OUT_DIV in a window of about 1 ns that starts after
* 0.4 ns of settling. Repeated runs of one code agree to about 2 fs in a
* 190 ps period (1e-5), under 0.02 fine step.

.control
set noaskquit
save outdiv
op
let vh = v(vsup)
set vhalf = "$&vh"
let vmid = vh/2
set vmid = "$&vmid"

setplot new
set results = $curplot
let flo    = vector(32)*0
let fhi    = vector(32)*0
let fsweep = vector(128)*0
let vh     = $vhalf

* settling time, window and maximum time step (s)
let tsettle = 0.4e-9
let twindow = 1.0e-9
let tmax    = 2e-12

* state: 0 f_min, 1 f_max, 2 search for the lowest band reaching 4 GHz,
* 3 band ends, 4 fine sweep of the 5 GHz band, 5 done
let state  = 0
let band   = 0
let fine   = 0
let fguess = 1.5
let fmin   = 0
let fmax   = 0
let slope  = 0
let b5     = -1
let bstop  = 31

while state < 5

  * apply the logic codes
  let code = band
  let k = 0
  while k < 5
    let bit = (code - 2*floor(code/2))*vh
    alter vlc$&k dc = $&bit
    let code = floor(code/2)
    let k = k + 1
  end
  let code = fine
  let k = 0
  while k < 7
    let bit = (code - 2*floor(code/2))*vh
    alter vlf$&k dc = $&bit
    let code = floor(code/2)
    let k = k + 1
  end

  * run, longer until the window holds enough edges
  let freq = -1
  let stretch = 1
  while freq < 0
    let edges = floor(twindow*fguess*1e9/stretch) + 1
    if edges < 4
      let edges = 4
    end
    let tstop = tsettle + (edges + 1.5)*stretch/(fguess*1e9)
    set tstops = "$&tstop"
    set tmaxs = "$&tmax"
    set tsets = "$&tsettle"
    set nedge = "$&edges"
    tran 1p $tstops 0 $tmaxs
    let ta = -1
    let tb = -1
    meas tran ta when v(outdiv)=$vmid rise=1 td=$tsets
    meas tran tb when v(outdiv)=$vmid rise=$nedge td=$tsets
    set tastr = "$&ta"
    set tbstr = "$&tb"
    set runplot = $curplot
    setplot $results
    destroy $runplot
    let ta = $tastr
    let tb = $tbstr
    if tb > ta
      let freq = (edges - 1)/(tb - ta)/1e9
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
    let fguess = fmin*3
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
      let fguess = 0.9/(1/fmax + (31 - band)*slope)
      let state = 2
    else
      if state = 2
        let fhi[band] = freq
        if freq >= 4.0
          if band > 0
            if fhi[band - 1] = 0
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
          end
        end
        let fguess = 0.9/(1/fmax + (31 - band + 1.6*(1 - fine/127))*slope)
      else
        if state = 3
          if fine = 127
            let fhi[band] = freq
            let fine = 0
          else
            let flo[band] = freq
            let flow = flo[band]
            let fhigh = fhi[band]
            echo "band $&band: $&flow $&fhigh GHz"
            if freq > 6.0
              let bstop = band
              let state = 4
            else
              if band = 31
                let bstop = 32
                let state = 4
              else
                let band = band + 1
                let fine = 127
                if fhi[band] > 0
                  let fine = 0
                end
              end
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
          let fguess = 0.9/(1/fmax + (31 - band + 1.6*(1 - fine/127))*slope)
        else
          if state = 4
            let fsweep[fine] = freq
            let fine = fine + 1
            let fguess = 0.97*freq
            if fine > 126
              let state = 5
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

* overlap and band step over adjacent bands that both reach 4 to 6 GHz
let omin = 1e9
let smin = 1e9
let smax = -1e9
let b = 0
while b < 31
  if flo[b] > 0
    if fhi[b] >= 4.0
      if flo[b] <= 6.0
        if flo[b + 1] > 0
          let step = 127*(flo[b + 1] - flo[b])/(fhi[b] - flo[b])
          if step < smin
            let smin = step
          end
          if step > smax
            let smax = step
          end
          if fhi[b + 1] >= 4.0
            if flo[b + 1] <= 6.0
              let ov = 100*(fhi[b] - flo[b + 1])/(fhi[b] - flo[b])
              if ov < omin
                let omin = ov
              end
            end
          end
        end
      end
    end
  end
  let b = b + 1
end
echo "overlap_min_pct = $&omin"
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
