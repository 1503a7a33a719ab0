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
ota bench's tt run in a signoff run of ``signoff/meissa.toml`` at this revision's layout,
every other cell from its schematic), in one run of the command above with
``--parallel 1``. Every judged figure meets its row.

==========================  =======  =================  ================  =================  ================  =================  =================
figure                      limit    ss_bcs_1p08V_m20C  ff_wcs_1p08V_85C  ff_wcs_1p32V_m20C  ss_bcs_1p32V_85C  sf_typ_1p08V_m20C  fs_typ_1p08V_m20C
==========================  =======  =================  ================  =================  ================  =================  =================
startup.settle_us           <= 50    5.33106            8.16039           4.67248            4.55338           5.14195            4.86668
trim.cascode_margin_mv      >= 0     26.51              32.15             31.21              34.21             31.33              34.23
trim.code                            8                  10                10                 8                 10                 8
trim.drift_pct                       32.78              36.83             36.94              32.95             32.17              32.49
trim.error_pct              <= 5     0.0773             0.1553            0.728              1.145             0.812              1.7
trim.itest_ua                        1.0059             0.92203           0.92203            1.0059            0.93141            0.98877
ota.cc_over_cl              <= 0.22  0.1945             0.1944            0.1943             0.1945            0.1944             0.1944
ota.headroom_mv             >= 0     41.4110            236.8550          462.1790           282.4250          178.3940           88.0290
ota.noise_uvrms             <= 8     2.991              3.444             2.666              3.638             2.880              2.866
ota.pm_deg                  >= 55    66.9660            62.1268           64.7645            59.3892           65.9212            67.7270
ota.psrr_1k_db              >= 55    73.2594            69.4622           76.8801            71.2949           73.5715            73.5196
ota.pz_ratio_max            <= 1.4   1.0591             1.1974            1.2085             1.3271            1.1072             1.0342
ota.pz_ratio_min            >= 0.7   0.8320             1.0170            0.9720             1.1371            0.8740             0.8134
ota.rc_gm6_mid                       13.8991            11.0771           11.1623            11.0006           12.7264            13.4830
ota.ugf_mhz                 >= 2     3.2008             3.0945            2.9328             3.3836            3.0342             3.0538
ota2.headroom_mv            >= 0     41.4190            236.8120          462.1670           282.4210          178.3920           88.0150
ota2.pm_deg                 >= 55    75.2908            75.7203           75.1000            71.7285           75.5715            76.7070
ota2.pz_ratio_max           <= 1.4   1.0190             1.2017            1.2091             1.3120            1.0823             1.0088
ota2.pz_ratio_min           >= 0.7   0.7874             1.0056            0.9541             1.1089            0.8394             0.7800
ota2.rc_gm6_mid                      7.7366             6.1973            6.2729             6.1094            7.1329             7.5177
ota2.ugf_mhz                >= 2     3.5126             3.1733            3.0977             3.6016            3.2452             3.3021
clkgen.gap_max_ns           <= 30    10.175             10.8031           9.93084            7.90323           10.3124            10.4404
clkgen.gap_min_ns           >= 3     9.73205            10.5545           9.74912            7.67741           9.94705            10.0742
clkgen.lag_min_ns           >= 2     4.64363            5.04931           4.75867            3.71213           4.45751            5.11653
comparator.decision_ns      <= 50    1.7659             0.8874            0.6377             1.0022            1.3051             1.2009
comparator.hold_errors      <= 0     0                  0                 0                  0                 0                  0
comparator.wrong_decisions  <= 0     0                  0                 0                  0                 0                  0
tgate.ron_max_kohm          <= 10    6.09996            4.74081           2.59802            4.7597            4.40118            4.99712
dacsel.wrong_enables        <= 0     0                  0                 0                  0                 0                  0
==========================  =======  =================  ================  =================  ================  =================  =================

The op-amps print nearly the same headroom because their nulling-resistor branches are
alike and both run at 1 uA. The figures closest to their limits are the headroom at
ss_bcs_1p08V_m20C (41.4 mV), the first op-amp's phase margin at ss_bcs_1p32V_85C
(59.4 degrees) and the clock lag at ss_bcs_1p32V_85C (3.71 ns). The trim bench runs at
every crossing now: the singular matrix at fs_typ_1p08V_m20C of the first cut came from
cascodes in triode (Design notes, Cascodes out of saturation at ss, 85 C), and the
smallest cascode margin at the crossings is 26.5 mV.

The pole-zero and Cc/CL figures of ota and ota2 in this table were read with the load at
100 kHz, and ota2's XM9 was then 12u. Both benches now read the load at the load pole and
XM9 is 18u (Design review, R18). The crossings have not been run again since.

Misses
------

None at the six crossings.
