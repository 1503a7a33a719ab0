dacsel enables against the bit, with the real clock generator and comparator
.include cells/dacsel.spice
.include cells/clkgen.spice
.include cells/comparator.spice
.include cells/tgate.spice

.param vcm=0.55
.param period=3.90625u

vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
vrefp refp_src 0 {vcm+0.3}
rrefp refp_src refp 100
vrefn refn_src 0 {vcm-0.3}
rrefn refn_src refn 100

vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat clkgen

* bits 1 0 0 1 1 0 after one warm-up cycle, so Q both holds and flips
vinp inp_src 0 pwl(0 {vcm-50m}
+ {1u+0.75*period} {vcm-50m} {1u+0.75*period+10n} {vcm+50m}
+ {1u+1.75*period} {vcm+50m} {1u+1.75*period+10n} {vcm-50m}
+ {1u+3.75*period} {vcm-50m} {1u+3.75*period+10n} {vcm+50m}
+ {1u+5.75*period} {vcm+50m} {1u+5.75*period+10n} {vcm-50m})
rinp inp_src inp 10k
xcinp inp 0 cap_cmim w=18u l=18u
xcmp vdd 0 inp vcm lat q qb comparator

xdut vdd 0 q qb p2d p2db rp rpb rn rnb dacsel

* the four reference switches onto Cs1 and Cd2, one enable pair for each reference
xsp1 refp dac1 rp rpb vdd 0 tgate
xsn1 refn dac1 rn rnb vdd 0 tgate
xsp2 refp dac2 rp rpb vdd 0 tgate
xsn2 refn dac2 rn rnb vdd 0 tgate
xc1 dac1 0 cap_cmim w=36u l=36u
xc2 dac2 0 cap_cmim w=13u l=13u
xw1 q 0 cparasitic c=10f
xw2 qb 0 cparasitic c=10f
xw3 p2d 0 cparasitic c=10f
xw4 p2db 0 cparasitic c=10f

.options method=gear reltol=1e-4
.save v(vdd) v(rp) v(rpb) v(rn) v(rnb)

.control
tran 0.1n 29u 0 1n
let supply = v(vdd)[0]
let half = supply / 2
let period = 3.90625u

* a switch is on with both enables asserted and off with both released, and anything else is wrong
let onp = (v(rp) gt half) and (v(rpb) lt half)
let offp = (v(rp) lt half) and (v(rpb) gt half)
let onn = (v(rn) gt half) and (v(rnb) lt half)
let offn = (v(rn) lt half) and (v(rnb) gt half)

* expected bit of cycles 1 to 6
compose bits values 1 0 0 1 1 0
let wrong = 0
let k = 0
while k lt 6
  let bit = bits[k]
  let phase1 = 1u + (k + 1) * period + period / 4
  let phase2 = phase1 + period / 2
  let sp = -1
  let fp = -1
  let sn = -1
  let fn = -1
  meas tran sp find onp at=$&phase2 > /dev/null
  meas tran fp find offp at=$&phase2 > /dev/null
  meas tran sn find onn at=$&phase2 > /dev/null
  meas tran fn find offn at=$&phase2 > /dev/null
  if bit gt 0.5
    let wrong = wrong + (sp ne 1) + (fn ne 1)
  else
    let wrong = wrong + (fp ne 1) + (sn ne 1)
  end
  let fp = -1
  let fn = -1
  meas tran fp find offp at=$&phase1 > /dev/null
  meas tran fn find offn at=$&phase1 > /dev/null
  let wrong = wrong + (fp ne 1) + (fn ne 1)
  let k = k + 1
end

* time with both references partly on, from the first counted cycle
let partp = (v(rp) gt half) or (v(rpb) lt half)
let partn = (v(rn) gt half) or (v(rnb) lt half)
let both = partp and partn
let from = 1u + period
let to = from + 6 * period
let overlap = 1
meas tran overlap integ both from=$&from to=$&to > /dev/null
let wrong_enables = wrong
let overlap_ns = overlap * 1e9
echo "wrong_enables = $&wrong_enables"
echo "overlap_ns = $&overlap_ns"
.endc
.end
