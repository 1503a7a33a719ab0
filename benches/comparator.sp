comparator decisions as in the loop, clocked by clkgen and loaded by dacsel
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/dacsel.spice
.include cells/tgate.spice

.param vcm=0.55
.param period=3.90625u

* the comparator has its own supply, so its power is read alone
vdd vdd 0 {vdd}
vcmp vddc 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
vrefp refp_src 0 {vcm+0.3}
rrefp refp_src refp 100
vrefn refn_src 0 {vcm-0.3}
rrefn refn_src refn 100

vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db lat clkgen

* x2 as the second integrator drives it, about 10k and 0.5 pF, changing in the middle of phi2.
* One warm-up decision, four of +-1 mV that each flip the latch, then steps between +-300 mV
* and +-20 mV in every order (x2 from 0.25 to 0.85 V).
vinp inp_src 0 pwl(0 {vcm-200m}
+ {1u+0.75*period} {vcm-200m} {1u+0.75*period+10n} {vcm+1m}
+ {1u+1.75*period} {vcm+1m} {1u+1.75*period+10n} {vcm-1m}
+ {1u+2.75*period} {vcm-1m} {1u+2.75*period+10n} {vcm+1m}
+ {1u+3.75*period} {vcm+1m} {1u+3.75*period+10n} {vcm-1m}
+ {1u+4.75*period} {vcm-1m} {1u+4.75*period+10n} {vcm+300m}
+ {1u+5.75*period} {vcm+300m} {1u+5.75*period+10n} {vcm-300m}
+ {1u+6.75*period} {vcm-300m} {1u+6.75*period+10n} {vcm+300m}
+ {1u+7.75*period} {vcm+300m} {1u+7.75*period+10n} {vcm+20m}
+ {1u+8.75*period} {vcm+20m} {1u+8.75*period+10n} {vcm+300m}
+ {1u+9.75*period} {vcm+300m} {1u+9.75*period+10n} {vcm-20m}
+ {1u+10.75*period} {vcm-20m} {1u+10.75*period+10n} {vcm-300m}
+ {1u+11.75*period} {vcm-300m} {1u+11.75*period+10n} {vcm+20m}
+ {1u+12.75*period} {vcm+20m} {1u+12.75*period+10n} {vcm-300m}
+ {1u+13.75*period} {vcm-300m} {1u+13.75*period+10n} {vcm-20m}
+ {1u+14.75*period} {vcm-20m} {1u+14.75*period+10n} {vcm+20m}
+ {1u+15.75*period} {vcm+20m} {1u+15.75*period+10n} {vcm-20m}
+ {1u+16.75*period} {vcm-20m} {1u+16.75*period+10n} {vcm+300m})
rinp inp_src inp 10k
xcinp inp 0 cap_cmim w=18u l=18u

xdut vddc 0 inp vcm lat q qb comparator

* next stage: dacsel and its four reference switches onto Cs1 and Cd2
xsel vdd 0 q qb p2d p2db rp rpb rn rnb dacsel
xsp1 refp dac1 rp rpb vdd 0 tgate
xsn1 refn dac1 rn rnb vdd 0 tgate
xsp2 refp dac2 rp rpb vdd 0 tgate
xsn2 refn dac2 rn rnb vdd 0 tgate
xc1 dac1 0 cap_cmim w=36u l=36u
xc2 dac2 0 cap_cmim w=13u l=13u
xw1 q 0 cparasitic c=10f
xw2 qb 0 cparasitic c=10f
xw3 lat 0 cparasitic c=10f

* the modulator benches' settings (meissa/modulator.py)
.options method=trap reltol=5e-4 klu
.save v(vddc) v(lat) v(q) v(qb) v(inp) v(vcm) i(vcmp)

.control
tran 1n 71.5125u 0 50n
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(lat) v(q) v(qb) v(inp) v(vcm)
let supply = v(vddc)[0]
let from = 1u + 3.90625u - 10n
let to = from + 16 * 3.90625u
let energy = 1
meas tran energy integ i(vcmp) from=$&from to=$&to > /dev/null
let power_uw = -energy * supply / (to - from) * 1e6
echo "power_uw = $&power_uw"
.endc
.end
