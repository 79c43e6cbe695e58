Crossing corners
================

The three sign-off corners move the process, the supply, the temperature and the passives together.
ss_cold has slow devices at 1.62 V and -40 C with the kit's resistors and capacitors high, and ff_hot
has fast devices at 1.98 V and 85 C with both low. A block that sets a bias with a resistor against a
transistor, or a delay with a MIM plate against a junction, can pass at all three and still fail where
the two move apart. The crossing corners pull them apart. We run the shortest bench of each block at
four such corners, and ``tones`` at 667 MHz, where a late integrate line would come closest to the next
closing of the latches. They are run once by hand and never in CI, and they gate nothing.

These runs belong to the first release. The second release captures the integrate lines on an LO
edge (the ``capture`` rows replace the arrival rows below), gives the vcm reference a class-AB
pull-up and rewires the bank, and none of that has been run at these corners yet. ``tones`` now takes
its drops from the analog core, whose fixture holds the sequencer's timing for the three sign-off
corners only and stops at any other, so its crossing runs need a timing row for each crossing corner
first.

Every figure below was made on commit c2dcf87 by ``scripts/run_crossings.sh``, on the schematic of the
transconductor, the LO driver, the vcm reference and the sequencer's cells, with the drawn bank
extracted. The script runs each bench as
``signoff sim -j 1 crossings/mixer_crossings.toml BENCH --corner CASE --out build/crossings/BENCH_CASE``,
two runs at a time, and prints one line for each bench, case and figure. The configuration includes
the sign-off configuration unchanged and adds the four corners and the bank's own bench, so every row
is the sign-off's own. It lives outside ``signoff/`` so that CI does not pick it up.

Corners
-------

==================  =======  ======  ===========  ==========================
Case                Process  Supply  Temperature  Resistors and capacitors
==================  =======  ======  ===========  ==========================
slow_cold_typ       ss       1.62 V  -40 C        typical
fast_hot_lowvdd     ff       1.62 V  85 C         low
ff_passives_high    ff       1.98 V  85 C         high
ss_passives_low     ss       1.62 V  -40 C        low
==================  =======  ======  ===========  ==========================

To rerun one bench, for example after a change to the transconductor, give its name
(``scripts/run_crossings.sh gm_block``). ``scripts/run_crossings.sh --table`` prints the table of the
last runs again without running anything. A whole run takes about half an hour on two cores and 46
core-minutes in all. Each ``tones`` run takes about 17 minutes of one core, and each block case about 3
minutes, most of it in ``sequencer_cells``, ``lo_driver_block`` and ``bank_alias``.

Block benches
-------------

The limit is that of the sign-off row named in the first column, and the bank's rejection is held to
the limit of its own row in the bank's configuration. These rows hold at the sign-off corners only, so
a miss here would be a design finding rather than a sign-off failure.

======================================  =================  ===============  =================  ==================  =================
Row (bench)                             Limit              slow_cold_typ    fast_hot_lowvdd    ff_passives_high    ss_passives_low
======================================  =================  ===============  =================  ==================  =================
gm_spread (gm_block)                    4.8 to 11.2 mS     7.12             6.83               7.39                7.50
leakage_770 (gm_block)                  at most 160 fF     122.9            131.4              127.7               124.1
leakage_470 (gm_block)                  at most 160 fF     128.1            143.0              137.9               130.1
lo_gap (lo_driver_block)                at least 10 ps     60.8             36.6               18.7                60.8
lo_edges (lo_driver_block)              at most 80 ps      69.0             60.9               50.5                69.0
vcm_impedance (vcm_block)               at most 100 ohm    37.1             50.4               44.9                34.5
startup (startup)                       at most 5000 ns    1697             1252               2248                1241
stability (stability)                   at least 45 deg    55.5             81.9               84.0                56.4
sequencer_table (sequencer_cells)       0 wrong samples    0                0                  0                   0
noise_figure, stretch (noise)           at most 16.5 dB    12.65            14.91              14.44               12.39
bank alias rejection (bank_alias)       at least 25 dB     30.99            30.85              31.03               30.96
ro at 770 MHz, kohm (gm_block)          none               34.2             16.4               18.9                29.2
vcm level, V (vcm_block)                none               0.309            0.307              0.387               0.308
S_int break, ps (lo_driver_block)       none               -47.0            4.0                -12.0               1.9
clock to output, ns (sequencer_cells)   none               1.16             0.64               0.49                1.16
======================================  =================  ===============  =================  ==================  =================

Every row is met at every crossing corner. The LO driver and the sequencer contain no resistor of the
kit, so slow_cold_typ and ss_passives_low give nearly the same figures for them. A negative S_int break
is an overlap, in LO-low, of the S_int that ends its window with the next one. The bench spreads its
lines over 0.3 ns on purpose, and at the slow corners the lines reach the latches while they are open,
so that spread reaches the gates (Design notes, Observations not yet acted on).

The transconductor first failed here. Its pfet input was self-biased through Rf with a drain level
shift, the current of a pfet through the poly of Rf. At ff_passives_high the shift grew to 0.46 V and
left the nfet cascode near triode, and ro fell to 3.3 kohm and C_leak to 331 fF at 470 MHz (the same
script on commit 094e099). With the pfet input biased from a current reference and the level shift
gone, ro is 18.9 kohm there and C_leak 138 fF.

Integrate-line timing at 667 MHz
--------------------------------

At 667 MHz the LO period is 1.5 ns, and a slow integrate line would reach the latches as they close
on the next LO edge. ``tones`` at tt and ss_cold with ``--at flo=667e6`` prints the earliest and latest
arrival of the integrate lines at the latch inputs, from the falling edge of the latch enable that
follows their ``clk8`` edge.

============================================  ================  ================  ================
Figure                                        Limit             tt                ss_cold
============================================  ================  ================  ================
Gain, -45 dBm (row function)                  at least 6 dB     12.45 dB          10.45 dB
Drop at -22 dBm (row drop_large)              within 1 dB       0.082 dB          0.099 dB
Drop under the blocker (row drop_blocked)     within 1 dB       0.0030 dB         0.0081 dB
Earliest arrival (row int_arrival_early)      at least 0.1 ns   0.399 ns          0.841 ns
Latest arrival (row int_arrival_late)         at most 1.2 ns    0.490 ns          1.052 ns
S_int edges, fraction of the cycle after lo   none              0.60 to 0.63      0.71 to 0.78
============================================  ================  ================  ================

The arrival does not depend on the LO rate, since every delay in the path is fixed, and it matches the
770 MHz figures of the same corners. At ss_cold the latest line still leaves 0.45 ns to the next
closing edge at 667 MHz. Note that the log of such a ``tones`` run also lists the rows
``function_470``, ``drop_large_470`` and ``drop_blocked_470`` as met, because ``--at`` replaces their
own LO frequency. Those lines say nothing about 470 MHz.

Before the latches had their delay stages, the same run on commit 094e099 found the opposite case: the
lines reached the latches 0.07 ns after ``lo_in`` rose at tt, while the latches were still closing, so
the early side of the window was the tight one (Design notes, note 15).
