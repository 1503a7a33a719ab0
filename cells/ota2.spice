* ota2: second-integrator op-amp, the ota resized for its own load
.subckt ota2 VDD VSS INP INN OUT IB

* bias diode, fed from the bias block
* the same 4u/16u sink finger as ota, for the same reason
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA tail
XM5 TAIL IB VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* small gate, because int2's noise is shaped away and its Cgs loads a 2 pF integrator
XM1 D1 INN TAIL VSS sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 N1 INP TAIL VSS sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror
* small, so that its pole stays above the UGF; Vsg3 lands within 30 mV of Vsg6
XM3 D1 D1 VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 N1 D1 VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, 6 uA
* M6 at ota's density and length, six fingers of XM13
XM6 OUT N1 VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM7 OUT IB VSS VSS sg13_lv_nmos w=24u l=16u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* matched branch for the nulling resistor, 1 uA
XM13 G13 G13 VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* XM11 at a quarter of M6's density, in its own well tied to its source
XM11 G9 G9 G13 G13 sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM8 G9 IB VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nulling resistor and Miller capacitor
* XM9 in its own well tied to N1. At the load pole (about 6.8 MHz at tt) int2's load is about
* 1.85 pF, most of it XCL2 on x2, because the comparator's input filter and the sampling
* switches hold the rest behind their resistance, so Rc*gm6 is set near 8.2 at tt.
XM9 N1 G9 NC N1 sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* 0.35 pF, as in ota
XCC OUT NC cap_cmim w=15.2u l=15.2u

* wiring
XW1 N1 VSS cparasitic c=3f
XW2 OUT VSS cparasitic c=5f
XW3 D1 VSS cparasitic c=2f
XW4 TAIL VSS cparasitic c=2f
XW5 G9 VSS cparasitic c=2f
.ends ota2
