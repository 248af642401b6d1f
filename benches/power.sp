Cedrin power at 6.0 GHz, analog top with fixed codes
* ============================================================================
* power.sp  Supply power of the analog top at 6.0 GHz
* ============================================================================
* The logic is not in this deck: its code outputs are DC levels on the
* logic-side nets, so the figure is the analog top (blocks, code drivers and
* clock buffers) into the 100 fF output load.

.param cwire=0.15f cscale=1
.include ../spice/divider.sp
.include ../spice/cedrin.sp

Vdd  VDD  0  {vdd}

* ----------------------------------------------------------------------------
* Reference through its 100 ohm source
* ----------------------------------------------------------------------------
Vref  REF_SRC  0  pulse(0 {vdd} 0.5n 60p 60p 1.94n 4n)
Rref  REF_SRC  REF_IN  100

* ----------------------------------------------------------------------------
* Logic-side codes, N = 24
* ----------------------------------------------------------------------------
Vlc0  LC0   0  0
Vlc1  LC1   0  0
Vlc2  LC2   0  0
Vlc3  LC3   0  0
Vlc4  LC4   0  0
Vlf0  LF0   0  0
Vlf1  LF1   0  0
Vlf2  LF2   0  0
Vlf3  LF3   0  0
Vlf4  LF4   0  0
Vlf5  LF5   0  0
Vlf6  LF6   0  0
Vlp0  LP0   0  0
Vlp1  LP1   0  0
Vlp2  LP2   0  0
Vlp3  LP3   0  {vdd}
Vlcal LCAL  0  0

Xtop VDD 0 REF_IN CLK_OUT CLK_REF CLK_FB
+ LC0 LC1 LC2 LC3 LC4 LF0 LF1 LF2 LF3 LF4 LF5 LF6 LP0 LP1 LP2 LP3 LCAL
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ cedrin
Cload CLK_OUT 0 100f

.options method=trap
.ic v(xtop.xdco.n1)=0

.control
let vs = @vdd[dc]
let vh = vs / 2

* ----------------------------------------------------------------------------
* Band search: lowest band whose top reaches 6.0 GHz
* ----------------------------------------------------------------------------
* Short runs, three periods each, are enough to pick a band and a fine code.
let fmax = 0
let low = 0
let high = 31
foreach bit 0 1 2 3 4 5 6
  alter vlf$bit dc = $&vs
end
while low < high
  let mid = floor((low + high) / 2)
  let code = mid
  foreach bit 0 1 2 3 4
    let level = $&vs * (floor(code / 2) * 2 ne code)
    alter vlc$bit dc = $&level
    let code = floor(code / 2)
  end
  tran 1p 1.2n 0 2p
  meas tran ta when v(xtop.outdiv)=$&vh rise=3
  meas tran tb when v(xtop.outdiv)=$&vh rise=6
  let fmid = 3 / (tb - ta)
  echo "search: coarse $&mid fine 127 gives $&fmid Hz"
  if fmid < 6e9
    let low = mid + 1
  else
    let high = mid
  end
  destroy all
end
let band = low
let code = band
foreach bit 0 1 2 3 4
  let level = $&vs * (floor(code / 2) * 2 ne code)
  alter vlc$bit dc = $&level
  let code = floor(code / 2)
end

* ----------------------------------------------------------------------------
* Fine code for 6.0 GHz, from the band's two ends
* ----------------------------------------------------------------------------
foreach bit 0 1 2 3 4 5 6
  alter vlf$bit dc = 0
end
tran 1p 1.2n 0 2p
meas tran ta when v(xtop.outdiv)=$&vh rise=3
meas tran tb when v(xtop.outdiv)=$&vh rise=6
let fzero = 3 / (tb - ta)
destroy all
foreach bit 0 1 2 3 4 5 6
  alter vlf$bit dc = $&vs
end
tran 1p 1.2n 0 2p
meas tran ta when v(xtop.outdiv)=$&vh rise=3
meas tran tb when v(xtop.outdiv)=$&vh rise=6
let ftop = 3 / (tb - ta)
destroy all
let fine = floor(127 * (6e9 - fzero) / (ftop - fzero) + 0.999)
if fine < 0
  let fine = 0
end
if fine > 127
  let fine = 127
end
let code = fine
foreach bit 0 1 2 3 4 5 6
  let level = $&vs * (floor(code / 2) * 2 ne code)
  alter vlf$bit dc = $&level
  let code = floor(code / 2)
end
echo "codes for 6.0 GHz: coarse $&band fine $&fine"

* ----------------------------------------------------------------------------
* Power over one reference period after two settling periods
* ----------------------------------------------------------------------------
tran 1p 12.5n 0 2p
meas tran fa when v(xtop.outdiv)=$&vh rise=20
meas tran fb when v(xtop.outdiv)=$&vh rise=68
meas tran supply avg i(vdd) from=8.5n to=12.5n
let f_ghz = 48 / (fb - fa) / 1e9
let total_mw = -supply * $&vs * 1e3
print f_ghz
print total_mw
print band
print fine
.endc
.end
