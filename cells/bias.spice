* bias: constant-gm beta multiplier with start-up and a 4-bit trimmed output mirror
.subckt bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 IB1 IB2 ITEST

* beta multiplier, 0.5 uA a branch
* NMOS fingers of w=0.5u l=4u at 23 nA each (weak inversion, so the current is close to PTAT)
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=11u l=4u ng=22 as=2.17p ad=2.17p ps=20.2u pd=20.2u
* K = 4, which puts about 42 mV across the resistor at tt
XMN2 ndrain nbias rsource VSS sg13_lv_nmos w=44u l=4u ng=88 as=8.44p ad=8.44p ps=78.2u pd=78.2u
* cascode keeps XMN2's drain off VDD, whose DIBL would otherwise give 3 % per 100 mV
XMN2C pbias ncas ndrain VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 85 kOhm (332 squares of rppd) sets 0.5 uA at tt, and its +170 ppm/K takes a little off the PTAT drift
XR rsource VSS VSS rppd w=0.5u l=18u b=8
* PMOS fingers of w=0.5u l=16u at 83 nA each. The low W/L puts Vsg about 0.35 V above Vdsat,
* which leaves room for the cascode at fast PMOS and 85 C.
XMP3 p3 pbias VDD VDD sg13_lv_pmos w=3u l=16u ng=6 as=0.645p ad=0.645p ps=6.08u pd=6.08u
* Wide cascodes stay in weak inversion, where Vdsat is smallest. Each sits in its own well
* tied to its source, so its Vsg carries no body effect and pcas can sit higher.
XMP3C pbias pcas p3 p3 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4 p4 pbias VDD VDD sg13_lv_pmos w=3u l=16u ng=6 as=0.645p ad=0.645p ps=6.08u pd=6.08u
XMP4C nbias pcas p4 p4 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS cascode gate
* XMCP has the mirrors' length and 0.77 of their W/L at the same current, so its Vsg is the
* cascodes' Vsg plus a Vds that follows the mirrors' Vdsat over process and temperature
* (0.21 to 0.38 V). A resistor drop here is PTAT and rises faster than the window between
* the mirrors' Vdsat and Vsg minus the cascodes' Vdsat, which closes at fast PMOS and 85 C.
* XMCNC holds XMCN's drain near XMN1's. Without it the copy's DIBL adds 10 to 25 % and
* moves pcas with VDD.
XMCP pcas pcas VDD VDD sg13_lv_pmos w=2.3u l=16u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMCNC pcas ncas pcasn VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN pcasn nbias VSS VSS sg13_lv_nmos w=11u l=4u ng=22 as=2.17p ad=2.17p ps=20.2u pd=20.2u

* NMOS cascode gate
* XMCU copies the cascodes' current density and body bias, so the NMOS copies' Vds is the
* drop across XRN, 4.6 times the one across XR. That makes it PTAT (0.15 to 0.27 V from
* -20 to 85 C, against 0.09 to 0.13 V of Vdsat) and free of the rppd corner.
XMCS ncas pbias VDD VDD sg13_lv_pmos w=3u l=16u ng=6 as=0.645p ad=0.645p ps=6.08u pd=6.08u
XMCU ncas ncas nres VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN nres VSS VSS rppd w=0.5u l=18u b=40

* start-up
* XMS1 is a weak, always-on pull-up that passes 30 nA at most,
* which XMS2 sinks while it holds kick low. XMS3 and XMS4 are at minimum length because
* this kit's long NMOS leak ten times more when off (3 nA at ff, 85 C).
XMS1 kick VSS VDD VDD sg13_lv_pmos w=0.15u l=120u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 kick nbias VSS VSS sg13_lv_nmos w=8u l=4u ng=16 as=1.59p ad=1.59p ps=14.9u pd=14.9u
XMS3 pbias kick VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the cascode gate has no current of its own until nbias rises, so it is pulled down too
XMS4 pcas kick VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim segments, (14 + code) fingers of 23 nA
XMT0 trimsum nbias VSS VSS sg13_lv_nmos w=7u l=4u ng=14 as=1.41p ad=1.41p ps=13.1u pd=13.1u
XMT8 seg8 nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u
XMT4 seg4 nbias VSS VSS sg13_lv_nmos w=2u l=4u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u
XMT2 seg2 nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u
XMT1 seg1 nbias VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The switches sit near VSS, so the bits drive them directly. Minimum size keeps the off
* leakage to 0.25 nA at ff, 85 C, about 1 % of a unit.
XMW8 trimsum TRIM3 seg8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMW4 trimsum TRIM2 seg4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMW2 trimsum TRIM1 seg2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMW1 trimsum TRIM0 seg1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTC mirror ncas trimsum VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output mirror, 0.5 uA in at code 8 and 1 uA out of each leg
XMQ pq mirror VDD VDD sg13_lv_pmos w=3u l=16u ng=6 as=0.645p ad=0.645p ps=6.08u pd=6.08u
XMQC mirror pcas pq pq sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Cascoded legs, so IB1 and ITEST agree whatever the pin voltage. Repeated devices are
* fingers (ng) rather than m= copies, because the kit draws one width error for all copies
* of an m= device, which would leave IB1 and ITEST 1.1 % apart (one sigma) from width alone.
XMO1 po1 mirror VDD VDD sg13_lv_pmos w=6u l=16u ng=12 as=1.215p ad=1.215p ps=11.36u pd=11.36u
XMO1C IB1 pcas po1 po1 sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
XMO2 po2 mirror VDD VDD sg13_lv_pmos w=6u l=16u ng=12 as=1.215p ad=1.215p ps=11.36u pd=11.36u
XMO2C IB2 pcas po2 po2 sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
XMO3 po3 mirror VDD VDD sg13_lv_pmos w=6u l=16u ng=12 as=1.215p ad=1.215p ps=11.36u pd=11.36u
XMO3C ITEST pcas po3 po3 sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u

.ends bias
