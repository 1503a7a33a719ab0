Crossing corners
================

The locked corners pair slow transistors with slow passives (ss with wcs) and fast with
fast (ff with bcs). Before the corners count as closed, the specification asks for each
block's shortest bench to run once at the crossings that its ranges allow, 1.08 to 1.32 V
and -20 to 85 C. We run them by hand, outside CI and outside signoff, with::

    python3 benches/crossings.py --leaves build/signoff/meissa/spec/ota/tt_1p20V_25C/cells.spice

``--leaves`` names the leaf cells as a signoff run of ``signoff/meissa.toml`` handed them to
a bench, with core extracted from its layout; without it the script takes the schematics.
Names of crossings can follow the command to run only those.

How the run works
-----------------

For each crossing the script writes a model header with the MOS corner from
``cornerMOSlv.lib``, the rppd and MIM corners from ``cornerRES.lib`` and ``cornerCAP.lib``
(both typ, bcs or wcs), the temperature and ``vdd``. It then runs eight benches, the same
ones that signoff runs. The decks (startup, clkgen, comparator, tgate, dacsel) get the
header, the leaf cells (those of ``--leaves``, or the schematics) and the deck without its
title and cell includes. The
command benches (trim, ota, ota2) get ``SIGNOFF_HEADER``, ``SIGNOFF_CORNER``,
``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP`` and ``SIGNOFF_DIR`` as signoff would
set them, and ``SIGNOFF_NETLIST`` when ``--leaves`` is given. The benches and the rows that judge them are read from ``signoff/meissa.toml``
and the locked limits file. Stretch rows, mismatch rows and rows held to the typical
corner are left out.

Every bench has its own folder, ``build/crossings/<crossing>/<bench>/``, holding its deck
or its command's run folders and ``run.log``. All printed figures go to
``build/crossings/figures.csv``. Two simulations run at a time unless ``--parallel`` says
otherwise, each on one ngspice thread; on the extracted core the whole set took 22 minutes
with one at a time, beside other work. A bench that exits
non-zero, prints an ngspice error or leaves out a figure counts as a failure of that
bench at that crossing, and the script exits with 1 when anything misses or fails.

The production trim reads ITEST at 25 C and 1.20 V. ``production.trim_at_25c()`` sets
both in its own ``.control`` block (``option temp=25`` and ``alter VDD``), so the
crossing's header only brings the process and the passives, as a real die would. This is
why both ff/wcs crossings read the same 0.92203 uA. The trimmed IB1 is then checked at
the crossing's supply. The trim bench runs with a 25 C header because the bias_trim row
asks for ``temp = 25``.

Crossings
---------

=================  =====  ========  ======  =====  ===========================================
Crossing           MOS    Passives  VDD     Temp   Reason
=================  =====  ========  ======  =====  ===========================================
ss_bcs_1p08V_m20C  ss     bcs       1.08 V  -20 C  The headroom corner with the lightest
                                                   capacitive loads.
ff_wcs_1p08V_85C   ff     wcs       1.08 V  85 C   Fast and hot at low supply, where leakage
                                                   is highest, with the heaviest loads.
ff_wcs_1p32V_m20C  ff     wcs       1.32 V  -20 C  The fast locked corner with high-ohm rppd,
                                                   where the untrimmed bias current is lowest.
ss_bcs_1p32V_85C   ss     bcs       1.32 V  85 C   Slow, hot transistors with the smallest
                                                   capacitors, for the op-amps' phase margin.
sf_typ_1p08V_m20C  sf     typ       1.08 V  -20 C  Slow NMOS and fast PMOS, for the switches
                                                   and the comparator.
fs_typ_1p08V_m20C  fs     typ       1.08 V  -20 C  Fast NMOS and slow PMOS, for the switches
                                                   and the comparator.
=================  =====  ========  ======  =====  ===========================================

The startup bench holds the trim bits at code 8.

Results
-------

Figures as printed by the benches with core extracted from its layout (the leaves of the
ota bench's run in ``signoff sim`` of ``signoff/meissa.toml`` at the revision that drew the
16 uA second stage, every other cell from its schematic), in one run of the command above
with two benches at a time (1144 s wall). The integrators carry Rs1, XCL, Rs2 and XCL2,
and the op-amp benches read the load at the load pole. Every judged figure meets its row.

==========================  =======  =================  ================  =================  ================  =================  =================
figure                      limit    ss_bcs_1p08V_m20C  ff_wcs_1p08V_85C  ff_wcs_1p32V_m20C  ss_bcs_1p32V_85C  sf_typ_1p08V_m20C  fs_typ_1p08V_m20C
==========================  =======  =================  ================  =================  ================  =================  =================
startup.settle_us           <= 50    5.2612             8.15497           4.66298            4.51175           5.13803            4.86276
trim.cascode_margin_mv      >= 0     26.51              32.15             31.21              34.21             31.33              34.23
trim.code                            8                  10                10                 8                 10                 8
trim.drift_pct                       32.78              36.8              36.9               32.94             32.17              32.47
trim.error_pct              <= 5     0.082              0.2013            0.681              1.14              0.804              1.725
trim.itest_ua                        1.0059             0.92203           0.92203            1.0059            0.93141            0.98877
ota.cc_over_cl              <= 0.22  0.1796             0.1805            0.1796             0.1798            0.1794             0.1799
ota.headroom_mv             >= 0     41.2410            236.9750          462.2140           282.4360          178.4010           88.0480
ota.noise_uvrms             <= 8     2.988              3.440             2.665              3.634             2.878              2.863
ota.pm_deg                  >= 55    65.6471            62.4158           66.2704            60.0481           66.0938            66.7876
ota.psrr_1k_db              >= 55    73.0135            69.4387           76.4295            71.1883           73.2793            73.2490
ota.pz_ratio_max            <= 1.4   1.0559             1.1852            1.1921             1.3046            1.1048             1.0260
ota.pz_ratio_min            >= 0.7   0.8563             1.0237            0.9829             1.1364            0.8982             0.8312
ota.rc_gm6_mid                       18.9753            15.0664           15.0893            15.1258           17.2748            18.4446
ota.ugf_mhz                 >= 2     2.9278             2.9499            2.6930             3.1834            2.7649             2.8092
ota2.headroom_mv            >= 0     41.4190            236.8110          462.1660           282.4200          178.3920           88.0210
ota2.pm_deg                 >= 55    67.6658            68.7246           67.2468            65.0205           67.9324            69.3542
ota2.pz_ratio_max           <= 1.4   1.0176             1.1434            1.2151             1.2317            1.0919             0.9858
ota2.pz_ratio_min           >= 0.7   0.7836             0.9755            0.9796             1.0564            0.8692             0.7833
ota2.rc_gm6_mid                      10.8697            8.4228            8.3457             8.6429            9.6355             10.4497
ota2.ugf_mhz                >= 2     3.5678             3.1351            3.0378             3.5693            3.2217             3.3261
clkgen.gap_max_ns           <= 30    9.98283            10.6913           9.85565            7.7823            10.1686            10.2897
clkgen.gap_min_ns           >= 3     9.54782            10.4464           9.6786             7.55179           9.80033            9.92992
clkgen.lag_min_ns           >= 2     4.64698            5.05114           4.75873            3.71707           4.45007            5.11593
comparator.decision_ns      <= 50    9.0921             3.8463            3.0750             4.7422            5.8847             5.3061
comparator.hold_errors      <= 0     0                  0                 0                  0                 0                  0
comparator.wrong_decisions  <= 0     0                  0                 0                  0                 0                  0
tgate.ron_max_kohm          <= 10    6.09996            4.74081           2.59802            4.7597            4.40118            4.99712
dacsel.wrong_enables        <= 0     0                  0                 0                  0                 0                  0
==========================  =======  =================  ================  =================  ================  =================  =================

The op-amps print nearly the same headroom because their nulling-resistor branches are
alike and both run at 1 uA. The figures closest to their limits are the headroom at
ss_bcs_1p08V_m20C (41.2 mV), the first op-amp's phase margin at ss_bcs_1p32V_85C
(60.0 degrees) and the clock lag at ss_bcs_1p32V_85C (3.72 ns). Both op-amps' pole-zero
ratios stay inside 0.78 to 1.31 at the crossings, which lie inside the spread of the
locked corners, where ota2's ratio falls to 0.681 at ss, 1.08 V, -20 C (signoff/pending).

Misses
------

The comparator bench at ff_wcs_1p08V_85C and ff_wcs_1p32V_m20C logged "singular matrix"
(at nodes q and xclk.t2) at its first operating point, with the KLU solver that the
modulator's settings now give it. ngspice went on by dynamic gmin stepping, the transient
ran to its end, and every figure meets its row (decision 3.85 and 3.08 ns, no wrong
decision, no hold error). The run printed "no misses", because the script then judged only the rows. It now counts a
logged failure as a miss even where the figures came out, so these two stand as listed
misses. The cause in the solver's path has
not been mended.
