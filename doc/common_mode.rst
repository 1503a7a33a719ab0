Choice of VCM
=============

VCM is 0.55 V. It is the virtual ground of both op-amps, the reference of both plates of
every sampling capacitor, and the inverting input of the comparator, so it must suit all
of them at the slow, cold, low-supply corner (ss, 1.08 V, -20 C). The figures below come
from an operating point of core as a unity-gain follower at VCM, trim code 8, on the
schematic (``.op`` at each corner through ``meissa/spice.py``).

Input pair
----------

The NMOS pair needs VCM >= Vgs1 + Vdsat5 so that the tail sink stays saturated. At
ss, 1.08 V, -20 C the tail node sits at 0.231 V with VCM = 0.55 V, so Vgs1 = 0.32 V,
and the tail device's Vdsat is 0.10 V. The lowest usable VCM is therefore about 0.42 V.
The upper limit comes from the mirror: the pair's drains sit at VDD - Vsg3 = 0.61 V, and
the pair leaves saturation once VCM - Vth1 exceeds that, near VCM = 0.88 V.

Output swing
------------

The integrator outputs swing by up to 0.26 V (x1) and 0.18 V (x2) about VCM at 0.8 of
full scale. The second stage keeps its devices saturated between Vdsat7 = 0.10 V and
VDD - Vdsat6 = 0.98 V at this corner. The centre of that range is 0.54 V, and with VCM at
0.55 V the first integrator's output spans 0.29 to 0.81 V, at least 0.17 V inside both
limits.

+-----------------------------+------------+-------------+-------------+
| Node (follower at VCM)      | tt, 1.20 V | ss, 1.08 V, | ff, 1.32 V, |
|                             | 25 C       | -20 C       | -20 C       |
+=============================+============+=============+=============+
| tail                        | 0.268 V    | 0.231 V     | 0.281 V     |
+-----------------------------+------------+-------------+-------------+
| Vdsat of tail and M7        | 0.119 V    | 0.100 V     | 0.102 V     |
+-----------------------------+------------+-------------+-------------+
| mirror drain (D1)           | 0.783 V    | 0.614 V     | 0.936 V     |
+-----------------------------+------------+-------------+-------------+
| M6 gate (N1)                | 0.823 V    | 0.641 V     | 0.968 V     |
+-----------------------------+------------+-------------+-------------+
| M9 gate (G9)                | 0.475 V    | 0.239 V     | 0.633 V     |
+-----------------------------+------------+-------------+-------------+

Switches and comparator
-----------------------

Every switch that touches VCM, VIN or a reference is a transmission gate, so its
resistance is flattest near mid-rail and VCM sits a little below it. The tgate bench
measures the worst on-resistance at VREFN, VCM and VREFP at every corner (the tgate_ron
row). The comparator's input pair sees VCM on one side and x2 on the other, within
0.37 to 0.73 V, and its decision time for a 1 mV input is held by the comparator_decision
row.
