Crossing corners
================

The three sign-off corners move the process, the supply, the temperature and the passives together.
ss_cold has slow devices at 1.62 V and -40 C with the kit's resistors and capacitors high, and ff_hot
has fast devices at 1.98 V and 85 C with both low. A block that sets a bias with a resistor against a
transistor, or a capacitance with a MIM plate against a junction, can pass at all three and still fail
where the two move apart. The crossing corners pull them apart. We run the shortest bench of each
block at four such corners, and ``tones`` at 667 MHz, where a late integrate line comes closest to
the next closing of the latches. They are run once by hand and never in CI, and they gate nothing.

Every figure below is from the schematic of every block, made on commit 094e099 by
``scripts/run_crossings.sh``. The script runs each bench as
``signoff sim -j 1 crossings/mixer_crossings.toml BENCH --corner CASE --out build/crossings/BENCH_CASE``,
two runs at a time, and prints one line for each bench, case and figure. The configuration includes
the sign-off configuration unchanged and adds the four corners and the ``latch_close`` deck, so every
row is the sign-off's own. It lives outside ``signoff/`` so that CI does not pick it up.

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
last runs again without running anything. A whole run takes 21 minutes on two cores. Each block case
takes about 2.5 minutes of one core, most of it in ``sequencer_cells``, and each ``tones`` run 16 to 17
minutes.

Block benches
-------------

The limit is that of the sign-off row named in the first column. The rows hold the figure at the
corner given and nothing else, so a miss here is a design finding and not a sign-off failure.

==================================  ===============  =============  ===============  ================  ===============
Row (bench)                         Limit            slow_cold_typ  fast_hot_lowvdd  ff_passives_high  ss_passives_low
==================================  ===============  =============  ===============  ================  ===============
gm_spread (gm_block)                4.8 to 11.2 mS   5.81           6.11             8.24              5.75
leakage_770 (gm_block)              at most 160 fF   160.4 missed   187.8 missed     265.6 missed      155.9
leakage_470 (gm_block)              at most 160 fF   162.9 missed   209.1 missed     330.9 missed      158.5
lo_gap (lo_driver_block)            at least 10 ps   60.8           36.6             18.7              60.8
lo_edges (lo_driver_block)          at most 80 ps    69.0           60.9             50.4              69.0
vcm_impedance (vcm_block)           at most 100 ohm  37.1           50.4             44.9              34.5
startup (startup)                   at most 5000 ns  1813           1773             2903              1788
stability (stability)               at least 45 deg  60.5           89.8             89.1              55.4
sequencer_table (sequencer_cells)   0 wrong samples  0              0                0                 0
noise_figure, stretch (noise)       at most 16.5 dB  13.96          15.80            13.93             14.08
ro at 770 MHz (gm_block)            none             38.4 kohm      8.8 kohm         3.3 kohm          38.0 kohm
vcm level (vcm_block)               none             0.309 V        0.307 V          0.387 V           0.308 V
Clock to output (sequencer_cells)   none             1.16 ns        0.64 ns          0.49 ns           1.16 ns
==================================  ===============  =============  ===============  ================  ===============

Every row is met except the two leakage rows, which also miss at every sign-off corner and stand on
the pending list. The LO driver and the sequencer contain no resistor or capacitor of the kit, so
slow_cold_typ and ss_passives_low give the same figures for them, and ff_passives_high gives those of
ff_hot.

Transconductor with fast devices and high passives
   At ff_passives_high, ro falls to 3.3 kohm and C_leak reaches 265.6 fF at 770 MHz and 330.9 fF at
   470 MHz, against 5.5 kohm, 212.6 fF and 250.0 fF at ff_hot. The drain level shift is the current
   of ``XMPSH``, which the devices set, flowing through Rf, which the poly sets. With the resistors
   high the shift grows from 0.34 V at ff_hot to 0.46 V (``drain`` at 0.72 V), and the nfet cascode
   is left 0.31 V of drain-source voltage instead of 0.41 V, at the edge of triode. The output
   capacitance seen through Cc also rises, from 106 to 125 fF, which we read as the same cause, since
   a cascode near triode screens the input device less. gm holds at 8.24 mS, so the function rows
   would not show this, but the alias rejection would. A shift that tracks the headroom of the devices
   rather than the sheet resistance of the poly would remove the crossing. The ff_hot figures come from
   ``signoff sim -j 1 crossings/mixer_crossings.toml gm_block --corner ff_hot`` (schematic).

Leakage with low capacitors
   At ss_passives_low both leakage rows are met (155.9 and 158.5 fF), the only corner so far where they
   are. With the capacitors low, the transconductor shows 97 fF at ``tap`` through Cc, against 102 fF
   at slow_cold_typ and 106 fF at ss_cold, while ro stays near 38 kohm. So at slow corners the rows
   follow that capacitance, and at fast corners they follow ro.

Smaller margins
   The Rf loop has 55.4 deg of phase margin at ss_passives_low, the least of any corner so far (65.3
   deg at ss_cold). The noise figure estimate is 15.8 dB at fast_hot_lowvdd, 0.7 dB under its stretch
   limit, since the noise bench sees only 5.45 mS there at 85 C. Start-up at ff_passives_high takes
   2.9 us, the longest so far, and the slowest nodes are ``gate`` and ``drain``, which settle through
   Rf. All three rows are still met.

Integrate-line timing at 667 MHz
--------------------------------

At 667 MHz the LO period is 1.5 ns. The concern is a slow sequencer whose integrate lines reach the
latches just as they close on the next LO edge. We ran ``tones`` at tt and ss_cold with
``--at flo=667e6``. ``crossings/arrival.py`` then reads, from the small-signal waveform of that run,
when ``ia0`` and ``ib0`` change at the latch inputs, taking the clk8 and lo_in edges from the tone
benches' sources. These two are the only integrate lines that ``tones`` keeps. ``latch_close`` runs
the LO driver alone and gives the time after the rising edge of ``lo_in`` at which the latches close,
first ``enb`` rising and then ``en`` falling. Every time is taken at half the supply.

==============================================  ==================  ==================
Figure                                          tt                  ss_cold
==============================================  ==================  ==================
Gain, -45 dBm (row function, at least 6 dB)     11.95 dB            8.84 dB
Drop at -22 dBm (row drop_large, within 1 dB)   0.085 dB            0.048 dB
Drop under the blocker (row drop_blocked)       0.001 dB            0.002 dB
S_int edges, fraction of the cycle after lo     0.585 to 0.595      0.630 to 0.659
Line delay after clk8                           0.27 to 0.33 ns     0.41 to 0.51 ns
Earliest line after the lo_in edge              0.071 ns            0.214 ns
Latches closed after the lo_in edge, enb/en     0.092/0.127 ns      0.124/0.177 ns
Least time left before the next lo_in edge      1.37 ns             1.19 ns
Line after the rising edge of lo                -0.22 to -0.17 ns   -0.19 to -0.10 ns
==============================================  ==================  ==================

The figures come from ``signoff sim -j 1 crossings/mixer_crossings.toml tones --corner tt --at
flo=667e6 --out build/crossings/tones_tt``, then ``python3 crossings/arrival.py build/crossings/tones_tt``,
and from ``signoff sim -j 1 crossings/mixer_crossings.toml latch_close --corner tt --at flo=667e6``,
and the same with ``--corner ss_cold``. Note that the log of such a ``tones`` run also lists the rows
``function_470``, ``drop_large_470`` and ``drop_blocked_470`` as met, because ``--at`` replaces their
own LO frequency. Those lines say nothing about 470 MHz.

The late case is far away. The lines leave the sequencer at most 0.51 ns after clk8 at ss_cold and are
still 1.19 ns clear of the next closing edge. That is well under the 1.16 ns of ``sequencer_cells``,
which gives the slowest of all twelve outputs, each into 40 fF. The gain and both drops at 667 MHz are
as expected from 770 MHz (the gain is 1.3 dB higher, as the longer period gives), and every S_int edge
falls in LO-low.

The early edge is the close one. clk8 leads lo_in by 0.2 ns, and the lines reach the latches 0.071 ns
after lo_in rises at tt, while the latches are still closing, and 0.214 ns after at ss_cold, 0.04 ns
after ``en``. This margin is set by fixed delays and does not change with the LO rate. No S_int edge
went through early at either corner, but at ff_hot ``tones`` already puts the latest S_int edge at
0.92 of the cycle (Design notes, Observations not yet acted on), which is where an edge lands that
slipped through the closing latch one cycle early. Measured against ``lo`` as the architecture's
budget for the integrate-line arrival states it (Charge-domain sampling mixer: architecture, Budgets),
the lines arrive 0.10 to 0.22 ns before ``lo`` rises instead of 0.1 to 1.2 ns after it, at both
corners. The lines need about 0.3 ns more delay to meet it, or the latches must close sooner after
lo_in. A ``tones`` run at ff_hot and fast_hot_lowvdd with this read-out would show how many lines slip there.
