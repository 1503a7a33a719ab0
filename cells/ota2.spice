* ota2: second-integrator op-amp, the ota resized for its own load
.subckt ota2 VDD VSS INP INN OUT IB

* bias diode, fed from the bias block
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA tail, 1:1 with XMB
XM5 TAIL IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* small gate, because int2's noise is shaped away and its Cgs loads a 2 pF integrator
XM1 D1 INN TAIL VSS sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 N1 INP TAIL VSS sg13_lv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror
* kept to 12 um2 so that its pole stays near 10 MHz, above the UGF
XM3 D1 D1 VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 N1 D1 VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, 5 uA for a 0.7 pF load
* M6 at 0.1 uA per square (weak inversion) for a low Vsg6, fingers of 5 um
XM6 OUT N1 VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5 as=8.5p ad=8.5p ps=50.68u pd=50.68u
XM7 OUT IB VSS VSS sg13_lv_nmos w=20u l=2u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* matched branch for the nulling resistor, 1 uA
* XM13 runs at M6's current density, so G13 sits at M6's gate voltage
XM13 G13 G13 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* XM11 at half of that density (k < 1) to save headroom, in its own well tied to its source
XM11 G9 G9 G13 G13 sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM8 G9 IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nulling resistor and Miller capacitor
* XM9 carries no DC current and sits at M6's gate, in its own well tied to N1.
* int2's load is about 0.7 pF, so Rc*gm6 is set near 5 (1 + CL/Cc = 3)
XM9 N1 G9 NC N1 sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 0.35 pF, as in ota
XCC OUT NC cap_cmim w=15.2u l=15.2u

* wiring
XW1 N1 VSS cparasitic c=3f
XW2 OUT VSS cparasitic c=5f
XW3 D1 VSS cparasitic c=2f
XW4 TAIL VSS cparasitic c=2f
XW5 G9 VSS cparasitic c=2f
.ends ota2
