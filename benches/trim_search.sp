pilwatt trim_search: the trim code nearest the zero level, found in one run of one sample
.include cells/pilwatt.sp
.include cells/mult_core.sp
.include cells/replica.sp
.option method=gear reltol=1e-4 itl1=1000
.param t4=0 t3=0 t2=0 t1=0 t0=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vbg bandgap 0 1.2
rbg bandgap vref 1k

* INPUTS
vcm cm 0 1.2
rxp cm vxp 2k
rxn cm vxn 2k
ryp cm vyp 2k
ryn cm vyn 2k

* TRIM PINS
vtrim4 p4 0 {t4 * vdd}
rtrim4 p4 trim4 2k
vtrim3 p3 0 {t3 * vdd}
rtrim3 p3 trim3 2k
vtrim2 p2 0 {t2 * vdd}
rtrim2 p2 trim2 2k
vtrim1 p1 0 {t1 * vdd}
rtrim1 p1 trim1 2k
vtrim0 p0 0 {t0 * vdd}
rtrim0 p0 trim0 2k

* CHANNEL AND LOAD
xdut vdd 0 vxp vxn vyp vyn vref vout trim4 trim3 trim2 trim1 trim0 pilwatt
cload vout 0 10p
rload vout 0 1meg

.control
set wr_singlescale
set wr_vecnames

* UNTRIMMED
* Each operating point uses the method of the other channel benches
* (doc/notes/operating-points.md). alterparam and reset keep the sample's mismatch.
optran 1 1 1 0.5u 3m 0
op
let code = 0
let iref = v(xdut.x1.xref.vr) / 120k
wrdata trim_search_1.dat code v(vout) v(xdut.vg) iref
let zero = v(vout)
set zero = "$&zero"

* STEP FROM THE FULL POSITIVE CODE
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
optran 1 1 1 0.5u 3m 0
op
let code = 15
let iref = v(xdut.x1.xref.vr) / 120k
wrdata trim_search_2.dat code v(vout) v(xdut.vg) iref
let step = (v(vout) - $zero) / 15
set step = "$&step"

* NEAREST CODE, THEN ITS NEIGHBOUR ON THE FAR SIDE OF THE ZERO LEVEL
let nearest = floor((1.5 - $zero) / $step + 0.5)
set value = "$&nearest"
foreach record 3 4
  let value = $value
  if value > 15
    let value = 15
  end
  if value < -15
    let value = -15
  end
  let magnitude = abs(value)
  let sign = 0
  if value < 0
    let sign = 1
  end
  let b3 = floor(magnitude / 8)
  let b2 = floor((magnitude - 8 * b3) / 4)
  let b1 = floor((magnitude - 8 * b3 - 4 * b2) / 2)
  let b0 = magnitude - 8 * b3 - 4 * b2 - 2 * b1
  let code = 16 * sign + magnitude
  set code = "$&code"
  set value = "$&value"
  set sign = "$&sign"
  set b3 = "$&b3"
  set b2 = "$&b2"
  set b1 = "$&b1"
  set b0 = "$&b0"
  alterparam t4=$sign
  alterparam t3=$b3
  alterparam t2=$b2
  alterparam t1=$b1
  alterparam t0=$b0
  reset
  optran 1 1 1 0.5u 3m 0
  op
  let code = $code
  let iref = v(xdut.x1.xref.vr) / 120k
  wrdata trim_search_{$record}.dat code v(vout) v(xdut.vg) iref
  let next = $value + 1
  if v(vout) > 1.5
    let next = $value - 1
  end
  set value = "$&next"
end
.endc
.end
