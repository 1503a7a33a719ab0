* ota: first-integrator op-amp, two-stage Miller with pole-zero cancelling compensation
.subckt ota VDD VSS INP INN OUT IB

* bias diode, fed from the bias block
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA tail, 1:1 with XMB
XM5 TAIL IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* long L sets gm1 near 9 uS (UGF about 3.5 MHz with Cc) and gives 40 um2 of gate for flicker
XM1 D1 INN TAIL VSS sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 N1 INP TAIL VSS sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror
* kept to 12 um2 so that its pole stays near 10 MHz, above the UGF
XM3 D1 D1 VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 N1 D1 VDD VDD sg13_lv_pmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, 8 uA
* M6 at 0.1 uA per square (weak inversion) for a low Vsg6, fingers of 5 um
XM6 OUT N1 VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM7 OUT IB VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* matched branch for the nulling resistor, 1 uA
* XM13 runs at M6's current density, so G13 sits at M6's gate voltage
XM13 G13 G13 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* XM11 at half of that density (k < 1) to save headroom, in its own well tied to its source
XM11 G9 G9 G13 G13 sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM8 G9 IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nulling resistor and Miller capacitor
* XM9 carries no DC current and sits at M6's gate, in its own well tied to N1.
* Its W/L sets Rc*gm6 near 14 at tt, above 1 + CL/Cc = 6.7, because Cgs6 (about 0.4 Cc)
* moves the load pole down; the zero then sits just under it.
XM9 N1 G9 NC N1 sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* 0.35 pF, below 0.22 CL for the 1.8 to 2 pF integrating-phase load
XCC OUT NC cap_cmim w=15.2u l=15.2u

.ends ota
