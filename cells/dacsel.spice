* reference switch enables of both DACs, closed only during phi2d
.subckt dacsel VDD VSS Q QB P2D P2DB RP RPB RN RNB
* int1 and int2 take the same reference in a cycle, so one set of enables drives the
* switches of both DACs. A switch's NMOS enable (RP) is a NOR of P2DB and the opposite bit,
* and its PMOS enable (RPB) a NAND of P2D and the bit, so both enables are one gate from the
* inputs. The comparator's NAND latch never drives Q and QB low together, so RP and RN are
* never both high. Q and QB can both be high for a moment early in phi1, while P2D is
* already low.

* VREFP switches
XM1 RPB Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND pull-up, two tgate gates and both routes
XM2 RPB P2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XM1
XM3 RPB Q N1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND stack, as wide as the PMOS
XM4 N1 P2D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND stack, as wide as the PMOS
XM5 N2 QB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; NOR stack, four times the NMOS
XM6 RP P2DB N2 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; NOR stack, four times the NMOS
XM7 RP QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NOR pull-down, two tgate gates and both routes
XM8 RP P2DB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XM7

* VREFN switches
XM9 RNB QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XM1
XM10 RNB P2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XM1
XM11 RNB QB N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XM3
XM12 N3 P2D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XM3
XM13 N4 Q VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as XM5
XM14 RN P2DB N4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as XM5
XM15 RN Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XM7
XM16 RN P2DB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XM7

* routes to the switches of int1 and int2
XCW1 RP VSS cparasitic c=10f
XCW2 RPB VSS cparasitic c=10f
XCW3 RN VSS cparasitic c=10f
XCW4 RNB VSS cparasitic c=10f
.ends dacsel
