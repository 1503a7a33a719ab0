Crossing corners
================

The locked corners pair slow transistors with slow passives (ss with wcs) and fast with
fast (ff with bcs). Before the corners count as closed, the specification asks for each
block's shortest bench to run once at the crossings that its ranges allow, 1.08 to 1.32 V
and -20 to 85 C. We run them by hand, outside CI and outside signoff, with::

    python3 benches/crossings.py

Names of crossings can follow the command to run only those.

How the run works
-----------------

For each crossing the script writes a model header with the MOS corner from
``cornerMOSlv.lib``, the rppd and MIM corners from ``cornerRES.lib`` and ``cornerCAP.lib``
(both typ, bcs or wcs), the temperature and ``vdd``. It then runs eight benches, the same
ones that signoff runs. The decks (startup, clkgen, comparator, tgate, dacsel) get the
header, the leaf cells' schematics and the deck without its title and cell includes. The
command benches (trim, ota, ota2) get ``SIGNOFF_HEADER``, ``SIGNOFF_CORNER``,
``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP`` and ``SIGNOFF_DIR`` as signoff would
set them. The benches and the rows that judge them are read from ``signoff/meissa.toml``
and the locked limits file. Stretch rows, mismatch rows and rows held to the typical
corner are left out.

Every bench has its own folder, ``build/crossings/<crossing>/<bench>/``, holding its deck
or its command's run folders and ``run.log``. All printed figures go to
``build/crossings/figures.csv``. Two simulations run at a time, each on one ngspice
thread, and the whole set takes about five and a half minutes. A bench that exits
non-zero, prints an ngspice error or leaves out a figure counts as a failure of that
bench at that crossing, and the script exits with 1 when anything misses or fails.

The production trim reads ITEST at 25 C and 1.20 V. ``production.trim_at_25c()`` sets
both in its own ``.control`` block (``option temp=25`` and ``alter VDD``), so the
crossing's header only brings the process and the passives, as a real die would. This is
why both ff/wcs crossings read the same 0.86067 uA. The trimmed IB1 is then checked at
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

The startup bench holds the trim bits at code 8, and its log gives the untrimmed IB2.
That current is lowest at ff_wcs_1p32V_m20C (0.726 uA) and highest at ss_bcs_1p32V_85C
(1.41 uA).

Results
-------

Figures as printed by the benches, on the schematics. A bench that failed shows
"failed" in every figure.

==========================  =====  =================  ================  =================  ================  =================  =================
figure                      limit  ss_bcs_1p08V_m20C  ff_wcs_1p08V_85C  ff_wcs_1p32V_m20C  ss_bcs_1p32V_85C  sf_typ_1p08V_m20C  fs_typ_1p08V_m20C
==========================  =====  =================  ================  =================  ================  =================  =================
startup.settle_us           <= 50  1.61017            3.68519           1.72138            1.21284           1.2935             1.01459
trim.code                          5                  12                12                 5                 8                  failed
trim.drift_pct                     22.46              25.9              26.9               22.54             22.5               failed
trim.error_pct              <= 5   1.446              1.005             1.758              0.4289            0.457              failed
trim.itest_ua                      1.1439             0.86067           0.86067            1.1439            1.0003             failed
ota.headroom_mv             >= 0   83.4               320.9             485.2              374.9             213.9              121.0
ota.pm_deg                  >= 55  84.252             78.623            75.427             74.808            80.552             84.012
ota.psrr_1k_db              >= 55  65.83              59.11             67.93              62.05             66.57              64.83
ota.rc_ratio                       3.7354             2.2205            1.9094             2.5436            2.7733             3.1521
ota.ugf_mhz                 >= 2   4.0890             3.4106            3.5487             3.6202            3.6660             4.0405
ota2.headroom_mv            >= 0   83.4               320.9             485.2              374.9             213.9              121.0
ota2.pm_deg                 >= 55  80.044             77.211            74.539             74.063            77.733             80.041
ota2.rc_ratio                      1.8796             1.1340            0.9743             1.2814            1.4045             1.5990
ota2.ugf_mhz                >= 2   3.5529             3.1613            3.2721             3.4027            3.2799             3.5403
clkgen.gap_max_ns           <= 30  10.175             10.8026           9.93775            7.90323           10.3126            10.4399
clkgen.gap_min_ns           >= 3   9.73205            10.5545           9.74912            7.67741           9.94705            10.0738
clkgen.lag_min_ns           >= 2   4.64363            5.04995           4.75871            3.71213           4.45753            5.11674
comparator.decision_ns      <= 50  1.812              0.82              0.642              0.95              1.32               1.16
comparator.wrong_decisions  <= 0   0                  0                 0                  0                 0                  0
tgate.ron_max_kohm          <= 10  6.09996            4.74081           2.59802            4.7597            4.40118            4.99712
dacsel.wrong_enables        <= 0   0                  0                 0                  0                 0                  0
==========================  =====  =================  ================  =================  ================  =================  =================

The op-amps print the same headroom because their nulling-resistor branches (XM13, XM11
and XM8) are identical and both run at 1 uA. The figures closest to their limits are the
headroom at ss_bcs_1p08V_m20C (83.4 mV), the first op-amp's PSRR at ff_wcs_1p08V_85C
(59.11 dB) and the clock lag at ss_bcs_1p32V_85C (3.71 ns). The lowest phase margin is
74.063 degrees (ota2 at ss_bcs_1p32V_85C).

Misses
------

- bias_trim at fs_typ_1p08V_m20C: the trim bench failed to run, so trim.error_pct is
  missing. Its IB1 check (``trim_check``) takes operating points at 25, -20 and 85 C in one
  ngspice run. The 85 C point, which starts from the -20 C solution, printed "Warning:
  singular matrix: check nodes xdut.xbias.mirror and vdd#branch" during dynamic gmin
  stepping, and ``meissa/spice.py`` voids a run on that line.

The 25 C point of that run converged without a warning at code 9, with IB1 at
1.01567 uA (1.6 % from target). When the 85 C point is started on its own, it converges
without a warning to the same 1.25334 uA. At that point the trim mirror's cascode XMQC
has 0.12 V across it, against a Vdsat of 0.18 V.
