* reference switch enables of both DACs, closed only during phi2d
.subckt dacsel VDD VSS Q QB P2D P2DB RP1 RP1B RN1 RN1B RP2 RP2B RN2 RN2B
* A switch's NMOS enable (RP1) is a NOR of P2DB and the opposite bit, and its PMOS enable
* (RP1B) a NAND of P2D and the bit, so both enables are one gate from the inputs. The
* comparator's NAND latch never drives Q and QB low together, so RP and RN are never both high.
* Q and QB can both be high for a moment early in phi1, while P2D is already low.

* int1 VREFP switch
XM1 RP1B Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM2 RP1B P2D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM3 RP1B Q N1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM4 N1 P2D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM5 N2 QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM6 RP1 P2DB N2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM7 RP1 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum
XM8 RP1 P2DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum

* int1 VREFN switch
XM9 RN1B QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM10 RN1B P2D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM11 RN1B QB N3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM12 N3 P2D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM13 N4 Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM14 RN1 P2DB N4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM15 RN1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum
XM16 RN1 P2DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum

* int2 VREFP switch
XM17 RP2B Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM18 RP2B P2D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM19 RP2B Q N5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM20 N5 P2D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM21 N6 QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM22 RP2 P2DB N6 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM23 RP2 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum
XM24 RP2 P2DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum

* int2 VREFN switch
XM25 RN2B QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM26 RN2B P2D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND pull-up, one of two in parallel
XM27 RN2B QB N7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM28 N7 P2D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; NAND stack, as wide as the PMOS
XM29 N8 Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM30 RN2 P2DB N8 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XM31 RN2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum
XM32 RN2 P2DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NOR pull-down, minimum

* wiring to the four switches
XCW1 RP1 VSS cparasitic c=5f
XCW2 RP1B VSS cparasitic c=5f
XCW3 RN1 VSS cparasitic c=5f
XCW4 RN1B VSS cparasitic c=5f
XCW5 RP2 VSS cparasitic c=5f
XCW6 RP2B VSS cparasitic c=5f
XCW7 RN2 VSS cparasitic c=5f
XCW8 RN2B VSS cparasitic c=5f
.ends dacsel
