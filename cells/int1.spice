* int1: first integrator, delaying, parasitic-insensitive, bottom-plate sampled
* Uses the leaves core and tgate, which the deck supplies.
.subckt int1 VDD VSS VIN VCM VREFP VREFN OUT P1 P1B P1D P1DB P2 P2B RP RPB RN RNB
+ TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST

* input and DAC switches on the signal side, opened late (phi1d, phi2d)
XS1 VIN CSL P1D P1DB VDD VSS tgate
XS2 VREFP DACN RP RPB VDD VSS tgate
XS3 VREFN DACN RN RNB VDD VSS tgate
* Soft start of the DAC. For the first 0.3 us of phi2d the reference reaches Cs1 through
* XRD alone (tau 94 ns, slower than the op-amp's closed loop of about 70 ns), so the
* summing node no longer kicks x1 by 0.3 V through Ci1. XB1 and XB2 then bypass it, so the
* op-amp sees its planned phi2 load for the rest of the phase, and open with the reference
* switch at the end of phi2d.
XRD DACN CSL VSS rppd w=0.5u l=18u b=4 ; 47k
XB1 DACN CSL BYP BYPB VDD VSS tgate
XB2 DACN CSL BYP BYPB VDD VSS tgate

* bypass enable: BYP = NOR(A, A delayed), A = NOR(RP, RN), high only outside phi2d
XMA1P NA RP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack, four times the NMOS
XMA2P A RN NA VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack
XMA1N A RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, logic
XMA2N A RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, logic
XMD1N D A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Ron small against the 390k
XMD1P D A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron small against the 390k
XRB D S VSS rppd w=0.5u l=48u b=15 ; 390k
XCB S VSS cap_cmim w=25.8u l=25.8u ; 1 pF, tau 0.39 us
XMD2N AD S VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, little crowbar current on the slow edge
XMD2P AD S VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long, as XMD2N
XMB1P NB A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack
XMB2P BYP AD NB VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR stack
XMB1N BYP A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; opens the bypass within a ns of phi2d's end
XMB2N BYP AD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, logic
XMI1N BYPB BYP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two tgates
XMI1P BYPB BYP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS

* op-amp side switches, opened first (phi1, phi2)
XS4 CSR VCM P1 P1B VDD VSS tgate
XS5 CSR SUM P2 P2B VDD VSS tgate

* Cs1 = 2 pF, top plate on the op-amp side
XCS1 CSR CSL cap_cmim w=36.5u l=36.5u
* Ci1 = 8 pF for a1 = 0.25, top plate on the summing node
XCI1 SUM OUT cap_cmim w=73u l=73u

XCORE VDD VSS VCM SUM OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core

* bottom plates and wiring
XW1 CSL VSS cparasitic c=40f
XW5 DACN VSS cparasitic c=10f
XW2 CSR VSS cparasitic c=10f
XW3 SUM VSS cparasitic c=10f
XW4 OUT VSS cparasitic c=20f
.ends int1
