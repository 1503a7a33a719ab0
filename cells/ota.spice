* ota: first-integrator op-amp, two-stage Miller with pole-zero cancelling compensation
.subckt ota VDD VSS INP INN OUT IB

* bias diode, fed from the bias block
* Every sink is built from this 4u/16u finger. The long channel keeps M7's copy within a few
* percent over the output swing, so gm6 follows the replica branch and Rc*gm6 holds.
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 uA tail
XM5 TAIL IB VSS VSS sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
* 400 um2 a device for flicker noise (about 2 uV each in band), near weak inversion for gm1
XM1 D1 INN TAIL VSS sg13_lv_nmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2 N1 INP TAIL VSS sg13_lv_nmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* mirror
* Long for flicker noise, wide so that Vsg3 sits near Vsg6. The pair's drains then see the same
* voltage, which PSRR needs because this kit's NMOS have a low and Vds-dependent gain.
* Its pole falls near 0.3 MHz, so gm1 is sized for the half that reaches the output above it.
XM3 D1 D1 VDD VDD sg13_lv_pmos w=60u l=16u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u
XM4 N1 D1 VDD VDD sg13_lv_pmos w=60u l=16u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u

* second stage, 16 uA
* M7 must sink int1's reference step, up to 11 uA through Rs1 and Ci1, with the bias untrimmed
* at the cold slow corner (0.65 of target); at 8 uA the output stage cut off and x1 overshot.
* 0.2 uA a square for a low Vsg6; L = 1u steadies Vsg6 against Vds and keeps Cgs6 small
XM6 OUT N1 VDD VDD sg13_lv_pmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=161.36u pd=161.36u
XM7 OUT IB VSS VSS sg13_lv_nmos w=64u l=16u ng=16 as=21.76p ad=21.76p ps=129.36u pd=129.36u

* matched branch for the nulling resistor, 1 uA
* XM13 is one finger of M6 at M6's current density, so G13 sits at M6's gate voltage
XM13 G13 G13 VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* XM11 at a quarter of that density to save headroom, in its own well tied to its source
XM11 G9 G9 G13 G13 sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM8 G9 IB VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nulling resistor and Miller capacitor
* XM9 carries no DC current and sits at M6's gate, in its own well tied to N1. Its width sets
* Rc*gm6 near 14.5 at tt, the cancelling value 1 + (CL + C1)/Cc + C1*CL/Cc^2 with C1 about
* 0.5 pF and the 2.3 pF load at the pole: XCL, and Ci1 in series with this op-amp's own input
* capacitance on the summing node.
XM9 N1 G9 NC N1 sg13_lv_pmos w=12.5u l=1u ng=4 as=4.25p ad=4.25p ps=26.36u pd=26.36u
* 0.42 pF, below 0.22 CL for the 2.1 to 2.5 pF integrating-phase load at the pole
XCC OUT NC cap_cmim w=16.6u l=16.6u

.ends ota
