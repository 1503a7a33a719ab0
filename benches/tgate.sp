tgate on-resistance at VREFN, VCM and VREFP
.include cells/tgate.spice

.param vcm=0.55

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
venb enb_src 0 0
ren en_src en 100
renb enb_src enb 100

* one switch per level, each pulled by 1 uA
vlow low_src 0 {vcm-0.3}
vmid mid_src 0 {vcm}
vhigh high_src 0 {vcm+0.3}
rlow low_src a_low 100
rmid mid_src a_mid 100
rhigh high_src a_high 100
xlow a_low b_low en enb vdd 0 tgate
xmid a_mid b_mid en enb vdd 0 tgate
xhigh a_high b_high en enb vdd 0 tgate
ilow b_low 0 1u
imid b_mid 0 1u
ihigh b_high 0 1u

.control
op
let ron_low = (v(a_low) - v(b_low)) / 1u
let ron_mid = (v(a_mid) - v(b_mid)) / 1u
let ron_high = (v(a_high) - v(b_high)) / 1u
let ron_max = ron_mid
if ron_low gt ron_max
  let ron_max = ron_low
end
if ron_high gt ron_max
  let ron_max = ron_high
end
let ron_max_kohm = ron_max / 1000
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
