* StrongARM latch with a NAND SR latch, Q = 1 for INP > INN
.subckt comparator VDD VSS INP INN CLK Q QB

* matched input filters
* The latch kicks both gates by the same charge, but x2 and VCM have very different source
* impedances. Each gate gets its own 50k and 0.5 pF, so the kick stays common-mode during the
* decision. The 25 ns time constant is short against the 1.9 us that x2 is held.
XR1 INP GP VSS rppd w=0.5u l=96u ; 50k, holds the kick on XC1 for the decision
XR2 INN GN VSS rppd w=0.5u l=96u ; matches XR1
XC1 GP VSS cap_cmim w=18u l=18u ; 0.5 pF, about 5 mV of common-mode kick
XC2 GN VSS cap_cmim w=18u l=18u ; matches XC1

* tail and input pair
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong switch, a few ns decision at ss
XM1 DP GP TAIL VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; longer L for a lower threshold at VCM and less offset
XM2 DN GN TAIL VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XM1

* cross-coupled latch, OUTP falls when INP wins
XM3 OUTP OUTN DP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the input width, fast regeneration
XM4 OUTN OUTP DN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM3
XM5 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the losing side to VDD
XM6 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM5

* reset of outputs and inner nodes while CLK is low
XM7 OUTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, 1.9 us to reset
XM8 OUTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM7
XM9 DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the last decision from DP
XM10 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM9

* output buffers
* The SR latch loads its inputs differently in its two states. Without these buffers that
* difference sits on OUTP and OUTN and acts as hysteresis larger than 1 mV.
XM11 OUTPB OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, light load on OUTP
XM12 OUTPB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, light load on OUTP
XM13 SETB OUTPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the latch gates
XM14 SETB OUTPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the latch gates
XM15 OUTNB OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches XM11
XM16 OUTNB OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches XM12
XM17 RESETB OUTNB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM13
XM18 RESETB OUTNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM14

* NAND SR latch, holds while both outputs are reset high
XM19 Q SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives dacsel's four gates
XM20 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM19
XM21 Q SETB SQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked pair, as wide as the PMOS
XM22 SQ QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM21
XM23 QB RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM19
XM24 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM20
XM25 QB RESETB SQB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM21
XM26 SQB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM22

* output capacitors
* 100 fF on each output keeps the regeneration time constant near 1 ns, longer than the
* simulator's step at LAT's edge. A step of more than twice it reverses the growing imbalance
* and the latch decides at random (Design notes, Latch decided by the solver's step).
XC3 OUTP VSS cap_cmim w=8.2u l=8.2u ; about 100 fF, 2.7 to 10.3 ns for 1 mV
XC4 OUTN VSS cap_cmim w=8.2u l=8.2u ; matches XC3

* wiring
XCW1 OUTP VSS cparasitic c=2f
XCW2 OUTN VSS cparasitic c=2f
XCW3 DP VSS cparasitic c=1f
XCW4 DN VSS cparasitic c=1f
XCW5 TAIL VSS cparasitic c=1f
XCW6 GP VSS cparasitic c=2f
XCW7 GN VSS cparasitic c=2f
XCW8 SETB VSS cparasitic c=1f
XCW9 RESETB VSS cparasitic c=1f
XCW10 Q VSS cparasitic c=3f
XCW11 QB VSS cparasitic c=3f
.ends comparator
