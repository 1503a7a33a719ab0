clkgen non-overlap gaps, lags and power with its real loads
.include cells/clkgen.spice
.include cells/tgate.spice
.include cells/dacsel.spice
.include cells/comparator.spice

.param vcm=0.55
.param period=3.90625u

* the loads have their own supply, so vdd carries clkgen alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk clk_src clk 100

xdut vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat clkgen

* switches as the integrators use them, channels at VCM
xs1 vcm vcm p1 p1b vload 0 tgate
xs2 vcm vcm p1 p1b vload 0 tgate
xs3 vcm vcm p2 p2b vload 0 tgate
xs4 vcm vcm p2 p2b vload 0 tgate
xs5 vcm vcm p1d p1db vload 0 tgate
xs6 vcm vcm p1d p1db vload 0 tgate
xs7 vcm vcm p1d p1db vload 0 tgate
xs8 vcm vcm p2d p2db vload 0 tgate

* dacsel and the comparator, with a fixed bit
vbit bit_src 0 {vcm+10m}
rbit bit_src bit 100
xsel vload 0 vload 0 p2d p2db rp rpb rn rnb dacsel
xcmp vload 0 bit vcm lat q qb comparator

* clock lines across the macro
xw1 p1 0 cparasitic c=10f
xw2 p1b 0 cparasitic c=10f
xw3 p2 0 cparasitic c=10f
xw4 p2b 0 cparasitic c=10f
xw5 p1d 0 cparasitic c=10f
xw6 p1db 0 cparasitic c=10f
xw7 p2d 0 cparasitic c=10f
xw8 p2db 0 cparasitic c=10f
xw9 lat 0 cparasitic c=5f

.options method=gear reltol=1e-4
.save v(vdd) v(p1) v(p1d) v(p2) v(p2d) i(vdd)

.control
tran 0.1n 14u 0 0.5n
let supply = v(vdd)[0]
let half = supply / 2
let period = 3.90625u
let start1 = 1u + 2 * period
let start2 = start1 + period / 2
let gap12 = -1
let gap21 = -1
let lag1 = -1
let lag2 = -1
meas tran gap12 trig v(p1d) val=$&half fall=1 td=$&start1 targ v(p2) val=$&half rise=1 td=$&start1 > /dev/null
meas tran gap21 trig v(p2d) val=$&half fall=1 td=$&start2 targ v(p1) val=$&half rise=1 td=$&start2 > /dev/null
meas tran lag1 trig v(p1) val=$&half fall=1 td=$&start1 targ v(p1d) val=$&half fall=1 td=$&start1 > /dev/null
meas tran lag2 trig v(p2) val=$&half fall=1 td=$&start2 targ v(p2d) val=$&half fall=1 td=$&start2 > /dev/null

* a failed measure leaves -1, which fails the gap and lag rows
let gap_min = gap12
let gap_max = gap21
if gap21 lt gap12
  let gap_min = gap21
  let gap_max = gap12
end
if gap12 lt 0 or gap21 lt 0
  let gap_min = -1
  let gap_max = 1u
end
let lag_min = lag1
if lag2 lt lag1
  let lag_min = lag2
end

let energy = 1
let from = start1
let to = start1 + 2 * period
meas tran energy integ i(vdd) from=$&from to=$&to > /dev/null
let gap_min_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let lag_min_ns = lag_min * 1e9
let power_uw = -energy * supply / (to - from) * 1e6
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "lag_min_ns = $&lag_min_ns"
echo "power_uw = $&power_uw"
.endc
.end
