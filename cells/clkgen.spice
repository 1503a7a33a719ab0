* two-phase non-overlapping clock generator with delayed phases and LAT
.subckt clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LAT

* clock input
XMI1N CKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, logic
XMI1P CKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for balanced edges
XMI2N CK CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, logic
XMI2P CK CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS

* NAND latch, each phase released once the other's delayed complement has risen
* Each NAND drives its non-overlap delay itself, so it is sized as an inverter whose Ron is
* small against the 50k.
XMA1N A1 CK NA1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair, pulls down as one 0.5u NMOS
XMA2N NA1 P2DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMA1N
XMA1P A1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron small against the 50k
XMA2P A1 P2DB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMA1P
XMB1N A2 CKB NA2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMA1N
XMB2N NA2 P1DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMA1N
XMB1P A2 CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMA1P
XMB2P A2 P1DB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMA1P

* phi1 non-overlap delay, two RC stages
* Most of each delay is rppd and MIM rather than gate delay, which keeps the spread of the
* gap over the corners near 2:1. Two short stages keep the edge into each inverter steep.
* A single stage of twice the MIM made ngspice land the comparator's latch in the other
* state while LAT was high (Design notes, Fewer devices in the clock generator and dacsel).
XRC1 A1 S1 VSS rppd w=0.5u l=96u ; 50k
XCC1 S1 VSS cap_cmim w=8u l=8u ; about 0.1 pF, 3.5 ns with XRC1
XMC1N C2 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Ron small against the 50k
XMC1P C2 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron small against the 50k
XRC2 C2 S2 VSS rppd w=0.5u l=96u ; as XRC1
XCC2 S2 VSS cap_cmim w=8u l=8u ; as XCC1
XMC2N Y1 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, little crowbar current on the slow edge
XMC2P Y1 S2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, little crowbar current on the slow edge

* phi1 drivers, two tgates each
XMP1N P1 Y1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two tgates and wire, sub-ns edges
XMP1P P1 Y1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
XMP1BN P1B P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMP1N
XMP1BP P1B P1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XMP1P

* comparator clock, rises with phi1
XMLN LAT Y1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; comparator tail and resets
XMLP LAT Y1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS

* phi1d lag, one RC stage from P1B so the P1 switches are fully open first
XMD1N D1 P1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Ron small against the 50k
XMD1P D1 P1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron small against the 50k
XRD1 D1 T1 VSS rppd w=0.5u l=96u ; as XRC1
XCD1 T1 VSS cap_cmim w=8u l=8u ; about 0.1 pF, 3.5 ns with XRD1
XMD2N Z1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMC2N
XMD2P Z1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMC2P

* phi1d drivers, three tgates each
XMQ1N P1D Z1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three tgates and wire
XMQ1P P1D Z1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS
XMQ1BN P1DB P1D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMQ1N
XMQ1BP P1DB P1D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMQ1P

* phi2 non-overlap delay, as phi1's
XRE1 A2 S3 VSS rppd w=0.5u l=96u ; as XRC1
XCE1 S3 VSS cap_cmim w=8u l=8u ; as XCC1
XME1N E2 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMC1N
XME1P E2 S3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMC1P
XRE2 E2 S4 VSS rppd w=0.5u l=96u ; as XRC1
XCE2 S4 VSS cap_cmim w=8u l=8u ; as XCC1
XME2N Y2 S4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMC2N
XME2P Y2 S4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMC2P

* phi2 drivers, two tgates each
XMP2N P2 Y2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMP1N
XMP2P P2 Y2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XMP1P
XMP2BN P2B P2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMP1N
XMP2BP P2B P2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XMP1P

* phi2d lag, one RC stage from P2B
XMG1N G1 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMD1N
XMG1P G1 P2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMD1P
XRG1 G1 T2 VSS rppd w=0.5u l=96u ; as XRC1
XCG1 T2 VSS cap_cmim w=8u l=8u ; as XCD1
XMG2N Z2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMC2N
XMG2P Z2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMC2P

* phi2d drivers, one tgate and dacsel
XMQ2N P2D Z2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one tgate and dacsel
XMQ2P P2D Z2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
XMQ2BN P2DB P2D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as XMQ2N
XMQ2BP P2DB P2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as XMQ2P

* wiring
XCW1 CK VSS cparasitic c=2f
XCW2 CKB VSS cparasitic c=2f
XCW3 A1 VSS cparasitic c=1f
XCW4 A2 VSS cparasitic c=1f
XCW5 P1DB VSS cparasitic c=3f
XCW6 P2DB VSS cparasitic c=3f
XCW7 Y1 VSS cparasitic c=1f
XCW8 Y2 VSS cparasitic c=1f
XCW9 Z1 VSS cparasitic c=1f
XCW10 Z2 VSS cparasitic c=1f
.ends clkgen
