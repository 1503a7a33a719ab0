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

xdut vdd 0 q qb p2d p2db rp1 rp1b rn1 rn1b rp2 rp2b rn2 rn2b dacsel

* the four reference switches onto Cs1 and Cd2
xsp1 refp dac1 rp1 rp1b vdd 0 tgate
xsn1 refn dac1 rn1 rn1b vdd 0 tgate
xsp2 refp dac2 rp2 rp2b vdd 0 tgate
xsn2 refn dac2 rn2 rn2b vdd 0 tgate
xc1 dac1 0 cap_cmim w=36u l=36u
xc2 dac2 0 cap_cmim w=13u l=13u
xw1 q 0 cparasitic c=10f
xw2 qb 0 cparasitic c=10f
xw3 p2d 0 cparasitic c=10f
xw4 p2db 0 cparasitic c=10f

.options method=gear reltol=1e-4
.save v(vdd) v(rp1) v(rp1b) v(rn1) v(rn1b) v(rp2) v(rp2b) v(rn2) v(rn2b)

.control
tran 0.1n 29u 0 1n
let supply = v(vdd)[0]
let half = supply / 2
let period = 3.90625u

* a switch is on with both enables asserted and off with both released, and anything else is wrong
let onp1 = (v(rp1) gt half) and (v(rp1b) lt half)
let offp1 = (v(rp1) lt half) and (v(rp1b) gt half)
let onn1 = (v(rn1) gt half) and (v(rn1b) lt half)
let offn1 = (v(rn1) lt half) and (v(rn1b) gt half)
let onp2 = (v(rp2) gt half) and (v(rp2b) lt half)
let offp2 = (v(rp2) lt half) and (v(rp2b) gt half)
let onn2 = (v(rn2) gt half) and (v(rn2b) lt half)
let offn2 = (v(rn2) lt half) and (v(rn2b) gt half)

* expected bit of cycles 1 to 6
compose bits values 1 0 0 1 1 0
let wrong = 0
let k = 0
while k lt 6
  let bit = bits[k]
  let phase1 = 1u + (k + 1) * period + period / 4
  let phase2 = phase1 + period / 2
  let sp1 = -1
  let fp1 = -1
  let sn1 = -1
  let fn1 = -1
  let sp2 = -1
  let fp2 = -1
  let sn2 = -1
  let fn2 = -1
  meas tran sp1 find onp1 at=$&phase2 > /dev/null
  meas tran fp1 find offp1 at=$&phase2 > /dev/null
  meas tran sn1 find onn1 at=$&phase2 > /dev/null
  meas tran fn1 find offn1 at=$&phase2 > /dev/null
  meas tran sp2 find onp2 at=$&phase2 > /dev/null
  meas tran fp2 find offp2 at=$&phase2 > /dev/null
  meas tran sn2 find onn2 at=$&phase2 > /dev/null
  meas tran fn2 find offn2 at=$&phase2 > /dev/null
  if bit gt 0.5
    let wrong = wrong + (sp1 ne 1) + (fn1 ne 1) + (sp2 ne 1) + (fn2 ne 1)
  else
    let wrong = wrong + (fp1 ne 1) + (sn1 ne 1) + (fp2 ne 1) + (sn2 ne 1)
  end
  let fp1 = -1
  let fn1 = -1
  let fp2 = -1
  let fn2 = -1
  meas tran fp1 find offp1 at=$&phase1 > /dev/null
  meas tran fn1 find offn1 at=$&phase1 > /dev/null
  meas tran fp2 find offp2 at=$&phase1 > /dev/null
  meas tran fn2 find offn2 at=$&phase1 > /dev/null
  let wrong = wrong + (fp1 ne 1) + (fn1 ne 1) + (fp2 ne 1) + (fn2 ne 1)
  let k = k + 1
end

* time with both references of a DAC partly on, from the first counted cycle
let partp1 = (v(rp1) gt half) or (v(rp1b) lt half)
let partn1 = (v(rn1) gt half) or (v(rn1b) lt half)
let partp2 = (v(rp2) gt half) or (v(rp2b) lt half)
let partn2 = (v(rn2) gt half) or (v(rn2b) lt half)
let both = (partp1 and partn1) or (partp2 and partn2)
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
