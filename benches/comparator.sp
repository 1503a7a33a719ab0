comparator decision time and sign at +-1 mV about VCM
.include cells/comparator.spice

.param vcm=0.55
.param period=3.90625u
.param high=1.9u

vdd vdd 0 {vdd}

* LAT as clkgen delivers it, high through phi1
vlat lat_src 0 pulse(0 {vdd} 1u 2n 2n {high} {period})
rlat lat_src lat 100

* x2 as the holding second integrator drives it, about 10k (1/gm of its output stage) and 0.5 pF.
* One warm-up decision, then alternating signs so that every decision flips the latch.
vinp inp_src 0 pwl(0 {vcm-0.2}
+ {1u+1*period-1u} {vcm-0.2} {1u+1*period-0.9u} {vcm+1m}
+ {1u+2*period-1u} {vcm+1m} {1u+2*period-0.9u} {vcm-1m}
+ {1u+3*period-1u} {vcm-1m} {1u+3*period-0.9u} {vcm+1m}
+ {1u+4*period-1u} {vcm+1m} {1u+4*period-0.9u} {vcm-1m}
+ {1u+5*period-1u} {vcm-1m} {1u+5*period-0.9u} {vcm+0.2}
+ {1u+6*period-1u} {vcm+0.2} {1u+6*period-0.9u} {vcm-0.2}
+ {1u+7*period-1u} {vcm-0.2} {1u+7*period-0.9u} {vcm+1m}
+ {1u+8*period-1u} {vcm+1m} {1u+8*period-0.9u} {vcm-1m})
rinp inp_src inp 10k
xcinp inp 0 cap_cmim w=18u l=18u

* VCM through its own source resistance
vinn inn_src 0 {vcm}
rinn inn_src inn 100
xcw1 inn 0 cparasitic c=20f

xdut vdd 0 inp inn lat q qb comparator

* next stage: dacsel's gate inputs and the wire to it
xcw2 q 0 cparasitic c=10f
xcw3 qb 0 cparasitic c=10f

.options method=gear reltol=1e-4
.save v(vdd) v(lat) v(q) v(qb) i(vdd)

.control
tran 0.1n 36u 0 1n
let supply = v(vdd)[0]
let half = supply / 2
let period = 3.90625u
let worst = 0
let wrong = 0
let k = 0
while k lt 8
  let expect = 1 - 2 * (k - 2 * floor(k / 2))
  let start = 1u + (k + 1) * period - 10n
  let sample = start + 3.5u
  let tlat = -1
  let tq = -1
  let tqb = -1
  let vq = -1
  let vqb = -1
  meas tran tlat when v(lat)=$&half rise=1 td=$&start > /dev/null
  if expect gt 0
    meas tran tq when v(q)=$&half rise=1 td=$&start > /dev/null
    meas tran tqb when v(qb)=$&half fall=1 td=$&start > /dev/null
  else
    meas tran tq when v(q)=$&half fall=1 td=$&start > /dev/null
    meas tran tqb when v(qb)=$&half rise=1 td=$&start > /dev/null
  end
  meas tran vq find v(q) at=$&sample > /dev/null
  meas tran vqb find v(qb) at=$&sample > /dev/null
  let settle = tq
  if tqb gt tq
    let settle = tqb
  end
  let delay = settle - tlat
  if tlat lt 0 or tq lt 0 or tqb lt 0 or delay gt 1u
    let delay = 1u
  end
  if delay gt worst
    let worst = delay
  end
  let right = (vq gt half) and (vqb lt half)
  if expect lt 0
    let right = (vq lt half) and (vqb gt half)
  end
  if right eq 0
    let wrong = wrong + 1
  end
  let k = k + 1
end
let energy = 1
let from = 1u + period - 10n
let to = from + 8 * period
meas tran energy integ i(vdd) from=$&from to=$&to > /dev/null
let decision_ns = worst * 1e9
let wrong_decisions = wrong
let power_uw = -energy * supply / (to - from) * 1e6
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "power_uw = $&power_uw"
.endc
.end
