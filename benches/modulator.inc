* meissa_analog in its chip setting: supply, references, clock, trim and test pin
.param vcm=0.55 tper=3.90625u tramp=10u
.options method=gear

* supply ramp through its own impedance
VSUP VSUPI 0 pwl(0 0 {tramp} {vdd})
RSUP VSUPI VDD 1
* supply wiring and decoupling on the chip side
CSUP VDD 0 20p

* references and common mode through their source impedances
VVCM VCMI 0 {vcm}
RVCM VCMI VCM 100
VREFP VRPI 0 {vcm+0.3}
RREFP VRPI VREFP 100
VREFN VRNI 0 {vcm-0.3}
RREFN VRNI VREFN 100

* input through 1 kOhm from VINI, which the bench drives
RVIN VINI VIN 1k

* 256 kHz clock with 2 ns edges, first rise half a period in
VCLK CLKI 0 pulse(0 {vdd} {tper/2} 2n 2n {tper/2-2n} {tper})
RCLK CLKI CLK 100

* trim code 8, test pin held near the op-amp diode's voltage by a tester
RT3 VDD TRIM3 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
VTEST TESTI 0 0.4
RTEST ITEST TESTI 10k

XDUT VDD 0 VIN VCM VREFP VREFN CLK TRIM3 TRIM2 TRIM1 TRIM0 ITEST Q meissa_analog
* retiming flop input and route
XWQ Q 0 cparasitic c=10f
