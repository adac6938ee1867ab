Gurmic dnl: static linearity of the trim DAC, fed by the real bias
* ==================================================================================================
* dnl.sp  Steered current of the trim DAC at every code
* ==================================================================================================
.include ../cells/gurmic_bias.sp
.include ../cells/gurmic_dac.sp

* Stage-1 drain level vdd - d1, with d1 = 0.31 V as at tt. Over the corners d1 spans 0.24 to 0.42 V,
* which moves the step by 0.4% and leaves the DNL unchanged (tt, no mismatch).
.param vl1 = {vdd - 0.31}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vl1p l1p 0 {vl1}
vl1n l1n 0 {vl1}

xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xdac vdd 0 ib_dac d5 d4 d3 d2 d1 d0 l1p l1n gurmic_dac

* the other bias outputs into diodes, as their receiving blocks load them
xr1 ib_s1 ib_s1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xr2 ib_s2 ib_s2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xr3 ib_s3 ib_s3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xr4 ib_cm ib_cm 0 0 sg13_lv_nmos w=2u l=1u ng=1
xr6 ib_ref ib_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
* ---- steered current at each code ----------------------------------------------------------------
* Every operating point opens a plot of its own, so the steered current of each code is copied
* into one store plot before the next code is set.
op
let level = v(vdd)
set logic_high = $&level
setplot new
set store = $curplot
let level = $logic_high
let steer = vector(64)
let code = 0
while code < 64
  let bit5 = level * (floor(code/32) - 2*floor(code/64))
  let bit4 = level * (floor(code/16) - 2*floor(code/32))
  let bit3 = level * (floor(code/8) - 2*floor(code/16))
  let bit2 = level * (floor(code/4) - 2*floor(code/8))
  let bit1 = level * (floor(code/2) - 2*floor(code/4))
  let bit0 = level * (code - 2*floor(code/2))
  alter vd5 dc = $&bit5
  alter vd4 dc = $&bit4
  alter vd3 dc = $&bit3
  alter vd2 dc = $&bit2
  alter vd1 dc = $&bit1
  alter vd0 dc = $&bit0
  op
  let now = vl1n#branch - vl1p#branch
  set here = $curplot
  setplot $store
  let steer[code] = {$here}.now
  let code = code + 1
end

* ---- end-point step, DNL and INL -----------------------------------------------------------------
let span = steer[63] - steer[0]
let step = span / 63
let dnl = vector(64)
let inl = vector(64)
let dnl_worst = 0
let inl_worst = 0
let dnl_code = 0
let inl_code = 0
let code = 1
while code < 64
  let dnl[code] = (steer[code] - steer[code - 1]) / step - 1
  let inl[code] = (steer[code] - steer[0]) / step - code
  if abs(dnl[code]) gt abs(dnl_worst)
    let dnl_worst = dnl[code]
    let dnl_code = code
  end
  if abs(inl[code]) gt abs(inl_worst)
    let inl_worst = inl[code]
    let inl_code = code
  end
  let code = code + 1
end

* A dead bias or a DAC that steers nothing gives no step: print no figure, so that the row fails.
if span gt 1u
  let dnl_lsb = dnl_worst
  let inl_lsb = inl_worst
  let dnl_carry_lsb = dnl[32]
  let step_na = step * 1e9
  let fullscale_ua = span * 1e6
  print dnl_lsb
  print dnl_code
  print inl_lsb
  print inl_code
  print dnl_carry_lsb
  print step_na
  print fullscale_ua
else
  echo "the DAC steers no current: no step to measure"
end
.endc
.end
