Design review
=============

The plan was read before any circuit was designed, by reviewers who had no part in it and who worked
concrete cases through it by hand: headroom, range, stability and start-up at the worst corner, the
sequencer's states and the CPU time of the longest run. Each fault below came with its failing case and
was fixed in the plan before the first circuit. The last column names the bench or run that now shows the
case.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - blocker
     - A plain inverter at L = 0.15 um has gm x ro of 7 to 12, so at 8 mS ro is only 1.1 to 1.5 kohm.
       The LO-rate square wave at ``tap`` then leaks T/(4 ro) of charge through Cc every cycle, h falls
       to 0.94 to 0.97 and the alias rejection to 23 to 27 dB before mismatch.
     - Cascoded complementary inverter, Ch = 7 Cr (a = 0.875), and a leakage budget
       C_leak = C_tap + T/(4 ro) + overlap of at most 160 fF at every corner and both band edges.
     - ``gm_block`` prints ro, C_tap and C_leak at 470 and 770 MHz at every corner (rows
       ``leakage_770`` and ``leakage_470``), and again at the crossing corners (Crossing corners);
       ``alias`` with mismatch at 770 and 470 MHz; ``model`` prints h from its own block runs at every
       corner.
   * - 2
     - blocker
     - With standard-Vt devices the n and p thresholds at ss and -40 C add up to about 1.6 V against a
       1.62 V supply. The self-biased inverter has almost no overdrive, gm falls to 0.2 to 0.4 of tt
       and the gain to -2 to +5 dB, below the 6 dB function row.
     - Input pair on nfet_01v8_lvt and pfet_01v8_lvt, and a gm budget of at least 0.6 of tt at
       ss_cold and at most 1.4 of tt at ff_hot.
     - ``gm_block`` at every corner (row ``gm_spread``); ``tones`` for the row ``function`` at
       ss_cold.
   * - 3
     - major
     - With 800-cycle records and three transients a deck, ``tones`` at 470 MHz takes 20 minutes with a
       20 ps step limit and 43 minutes with 5 ps, past the 30-minute run limit, and CI with its faults
       takes 34 to 75 minutes on 8 cores.
     - A record of one IF period (8 output samples), about 560 LO cycles a transient, a 20 ps step
       limit at 770 MHz (scaled with the LO period) justified once against 5 ps, and faults aimed at
       short benches.
     - The 20 ps against 5 ps comparison of ``tones`` at tt in the design notes, and the wall time
       that ``.ci/run`` prints.
   * - 4
     - major
     - While S_lo and S_lob both conduct, ``hist`` is shorted to ``vcm`` through about 100 ohm. At
       ff_hot the natural gap between them is a few ps, and 10 ps of overlap costs 1.25% of the charge
       each cycle, which takes the rejection down to 25.1 to 26.8 dB.
     - Non-overlapping ``lo`` and ``lob`` from a cross-coupled NOR pair, with a gap of at least 10 ps
       at ff_hot measured at vcm + Vth, counted in C_leak.
     - ``tones`` prints ``lo_gap_ps`` at every corner, and ``lo_driver_block`` holds it with the row
       ``lo_gap``.
   * - 5
     - major
     - A dfrtp_1 into 40 fF switches 1.0 to 1.15 ns after the clock at ss_n40C_1v60 and 0.37 ns at
       ff_100C_1v95. The spread is wider than the 0.65 ns LO-low half, so no fixed clk8 phase keeps every
       Cr switching within LO-low. A Cr that switches in mid-sample splits that sample between two
       windows, and the rejection drops from 31.3 dB to 28.7 to 30.9 dB.
     - Latches in the LO driver, transparent while ``lo`` is low, retime the eight integrate lines,
       and ``clk8`` rises 0.2 ns ahead of an ``lo_in`` rising edge.
     - ``tones`` prints where the S_int edges fall in the LO cycle (``sint_edge_early``,
       ``sint_edge_late``) at every corner; ``alias``.
   * - 6
     - minor
     - With every switch open during reset, Cb and the Cr keep whatever charge they started with. A
       0.4 V start error still puts 1 mV into the wanted bin after 7 output periods, up to 1.2 dB on
       the -45 dBm gain.
     - While ``rst_n`` is low the dump and reset switches of both banks are closed and every S_int is
       open, so Cb and every Cr start at ``vcm``. The first integrate phase after the release keeps the
       half-slot guard.
     - The sequencer testbench checks the reset state and the first rotation after each release
       (rows ``sequencer_bench`` and ``sequencer_reset``); ``startup``.
   * - 7
     - minor
     - The parked IF current is gm x v / pi, 64 uA at 8 mS and -22 dBm, so a 200 ohm reference gives
       12.8 mV of ripple. It reaches ``out`` through the reset level, about 22 dB under the signal, and
       moves the gain by up to 0.65 dB that only the model's agreement would show. Each reset also
       returns up to 1.5 pC within one slot.
     - The ``vcm`` output impedance is at most 100 ohm from 1 to 10 MHz, with at least 30 pF of
       decoupling, and is back within 3 mV by the end of each reset slot. The model takes the
       impedance from a block simulation.
     - ``vcm_block`` (row ``vcm_impedance``); ``model`` takes the reference's impedance from its block
       run at every corner and holds the gain to the transistors' (row ``model_agreement``).
   * - 8
     - minor
     - ``hist`` swings 1.51 times ``out`` at LO/256. With 13 dB of gain or more it leaves vcm +/- 0.3 V at
       tt and 470 MHz and at ff_hot and 770 MHz, and at ss_cold a 0.15 V swing on a 0.4 V common mode
       leaves an nfet switch only 0.02 to 0.18 V of overdrive.
     - About 12 dB of gain at tt and 770 MHz, ``vcm`` near 0.35 V, and switches sized for their Ron at
       the ss_cold top of the swing.
     - ``tones`` for the rows ``drop_large`` at every corner and ``drop_large_470``.

Second reading of the plan
--------------------------

Two more cases came from a later reading of the plan and the specification, again by hand. Both held.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 9
     - major
     - The plan gave the sequencer a clock-to-output budget of 3 ns. At ss_cold, 2.2 ns less the 0.2 ns
       lead of ``clk8`` and 0.5 ns of LO driver delay brings the integrate lines to the latches 1.5 ns
       after ``lo`` rises. That is clean at 770 MHz but lands on a closing edge at 667 MHz, where some
       S_int gates would move a cycle late or stop part-way. On the first cut the case held the other
       way round: the lines reached the latches within 0.1 ns of the closing edge at every corner
       (note 15 of the design notes).
     - Every integrate-line edge must reach its latch 0.1 to 1.2 ns after the closing edge that
       follows its ``clk8`` edge, at every corner. A long-channel delay stage ahead of each latch puts
       the edges 0.20 to 1.04 ns after it from ff_hot to ss_cold (``tones`` in the CI run of commit
       3e6c8f2, schematic LO driver and sequencer, drawn bank extracted).
     - ``tones`` printed ``int_arrival_early_ns`` and ``int_arrival_late_ns`` at every corner, held by
       the rows ``int_arrival_early`` and ``int_arrival_late``, with ``tones`` at tt and ss_cold with
       ``flo`` = 667e6 in the crossing runs. The window proved wrong (finding 13), and the ``capture``
       rows have replaced these rows.
   * - 10
     - major
     - ``rejection`` ran at 770 MHz only, while the leakage term T/(4 ro) grows from 22 to 36 fF at
       470 MHz for ro = 15 kohm. A bank with 25.1 dB at 770 MHz could fall under 25 dB at 470 MHz with
       every row met.
     - The row ``rejection_470``, with the same limit and five mismatch samples at tt and 470 MHz.
     - ``alias`` at 470 MHz, five samples, in every sign-off run. The first cut already ran it.

First landing
-------------

The first landing was read as a design review, and the bank and the vcm reference were simulated once
on their own at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 11
     - major
     - Junction areas and perimeters written in SI units (``ad=2.9p``) are scaled by the models' 1 um
       and become no junction at all. A 20 um S_lo shows 8.6 fF at its drain instead of 11.9 fF, so
       C_tap and the leakage budget were understated.
     - Every MOSFET size in the kit's um with no suffix. The bank and the vcm reference were
       corrected before the first sign-off run.
     - ``gm_block`` prints C_tap and C_leak at every corner (rows ``leakage_770`` and
       ``leakage_470``), with the switches in um and the routes that they swap.
   * - 12
     - note
     - The bank with ideal clocks and a 100 uA Norton source of 15 kohm gave 33.0 dB between the wanted
       and the alias bins at tt and 770 MHz, and the vcm reference sat at 0.349 V with 37 ohm. Both
       blocks work as planned.
     - none
     - ``bank_alias`` of the bank's own configuration holds the drawn bank to 25 dB at every corner
       (row ``bank_rejection``), and ``vcm_block`` holds the reference (row ``vcm_impedance``).

The first release (commit 77be093) was read again as a design review after it signed off, with
sweeps of the line arrival, the reset of the reference from both sides, runs of ``alias`` at the
outer corners, synthetic records read at the wrong rate and the bank's extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 13
     - blocker
     - At ss_cold and 770 MHz the integrate lines reached the LO driver's latches while they were
       open, so the latches did no retiming and S_int moved where the line arrived, at 0.86 of the LO
       cycle for the latest line (1.04 ns after the closing edge). A line at 1.08 ns was captured
       part-way and split a sample, and from 1.10 ns the S_int edge slipped a cycle and two windows got
       9 and 7 samples. 40 ps of margin, which no row saw. The 0.1 to 1.2 ns window had left out the
       latch's setup time at ss_cold.
     - Each line is captured in a master-slave stage on the falling edge of ``lo``, so every S_int
       edge falls a fixed delay into LO-low whatever the line's arrival. The flow's integrate window
       is derived from the capture window (0.12 to 1.08 ns after ``clk8``, finding 24), and
       ``clk8`` has its input transition in the flow.
     - ``capture`` (the sequencer's cells into the LO driver, one rotation a run) at every corner
       with the ``clk8`` lead at 0.15 and 0.25 ns at 770 MHz, and at 470 and 667 MHz where the margins
       are least: rows ``capture_setup``, ``capture_hold``, ``sint_after_open``,
       ``sint_before_close``, ``capture_setup_low_rate`` and ``capture_hold_low_rate``, all on the
       drawn LO driver extracted, with the lines loaded by the floorplan's routes and the drawn bank's
       wiring. ``lo_gap`` holds the extracted driver alone (signoff/lo_driver.toml). The planted
       fault ``capture_clocks_swapped`` (master and slave clocks from the wrong phases) fails
       ``sint_after_open``.
   * - 14
     - major
     - The flipped follower sourced only the current of its pull-up resistor. Four Cr reset from
       ``vcm`` - 0.2 V at ss_cold were left 12.7 mV off at the end of the 770 MHz slot, against 3 mV,
       and from ``vcm`` + 0.15 V only 0.03 mV, so the error was one-sided (even order). No row failed
       because ``out`` swings only 72 to 103 mV at -22 dBm.
     - A class-AB pull-up, driven from the follower's shunt node through 1.8 pF, sources up to
       0.64 mA, and the 32 pF of decoupling is placed at the bank's ``vcm`` entry. Residual 0.24 to
       0.40 mV over the corners.
     - ``vcm_reset`` resets four Cr from ``vcm`` - 0.25 V and from ``vcm`` + 0.25 V at every corner
       (row ``vcm_reset``, at most 3 mV), on the drawn reference extracted, both in the mixer's
       configuration and alone (signoff/vcm.toml); ``vcm_impedance``, ``stability`` and ``startup``
       still hold the reference. The decoupling is 174 um of route from the bank's entry in the
       floorplan (design notes, Floorplan).
   * - 15
     - major
     - Rejection was held at typical only, with mismatch, and the analog-core fixture drove its lines
       with tt timing at every corner. Nominal runs gave 32.0 dB at ss_cold and 30.7 dB at ff_hot, so
       nothing failed, but a regression there would have passed.
     - The core fixture takes the clock-to-output and edge times of the sequencer's cells at the
       corner being run (``sequencer_cells``), and stops on a corner that has no timing.
     - Rows ``rejection_ss_cold`` and ``rejection_ff_hot`` on ``alias`` (at least 25 dB, nominal).
   * - 16
     - major
     - The read-out took the LO rate from the spacing of its reads, so a synthetic record read every
       16 LO cycles gave +53.2 dB and passed ``function``, and nothing held the 470 MHz rows to 470 MHz.
     - Every record carries the deck's ``flo``, and the read-out fails when the read spacing gives a
       rate more than 0.1% away from it.
     - Read-out tests at half the rate, at 470 MHz against a 770 MHz deck and 0.15% off; rows
       ``flo_770`` and ``flo_470`` on ``tones.flo_mhz``.
   * - 17
     - major
     - The units were common-centroid but the routes were not: Cr-to-``hist`` coupling ran from 8.1 to
       30.9 fF, Cr-to-``out`` from 6.0 to 27.4 fF, and the eight Cr totals spread by 1.2%, forty times
       the random MIM mismatch. The extraction had no resistance.
     - ``hist`` is fed from the middle of the spine, every Cr track has the same length with a ``vss``
       shield on each side, and every Cr bus is crossed by the same risers. The spread is 0.07 to
       0.08%. One RC extraction gave 30.77 dB against 31.06 dB with capacitance only.
     - ``bank_caps`` on the extracted bank (row ``cr_spread``, at most 0.3%, in the bank's
       configuration); the RC run is recorded in the design notes (Bank layout).

   * - 18
     - minor
     - IIP3 from tones on bins 2 and 3 of the LO/256 grid put the second-order difference product
       (LO/256) on bin 1 with the third-order product. A probe read 336 uV of it against 680 uV of
       IM3, so the stretch figure was uncertain by -1.7 to +2.9 dB, and it came from one level with no
       check of the slope.
     - The tones sit 3 and 5 x LO/512 above the LO in a record of 16 reads, so the third-order
       products fall on bins 1 and 7 and every second-order product on a bin of its own (2, 6 and 8).
       A small run gives the gain of each of those bins, and the tones run at -20 and -26 dBm. The
       intercept is extrapolated from -20 dBm, and the product's rise between the levels is printed.
       The two-tone runs wait 560 LO cycles before their record and run at reltol = 1e-4, without
       which the product at -26 dBm read 4 dB low at ff_hot.
     - ``linearity`` at every corner: stretch row ``iip3`` and the row ``im3_slope`` (2.7 to 3.3);
       read-out tests in which the old placement reads IM3 plus IM2 and the new one the IM3 alone,
       with known slopes and missing, garbled and too short records.
   * - 19
     - minor
     - The noise figure estimate referred the sampled kT/C to the gain of the formula (13.2 dB)
       instead of the 11.2 dB that the circuit gives, with the nominal 2 pF and 8 pF, so it read about
       0.5 dB low (13.43 dB printed at tt).
     - The bench ``noise`` runs the block deck for Cr and Cb of the drawn bank, .noise of the
       transconductor into the bank, and one small-signal transient of the analog core for the gain,
       and refers the kT/C share to that gain. It is still an estimate from .noise and the sampled
       kT/C, and says so. At tt, ss_cold and ff_hot it gives 13.91, 13.60 and 14.30 dB
       in the CI run of commit e3ff6c7.
     - ``noise`` at every corner (stretch row ``noise_figure``); tests of the estimate with a known
       answer and a 2 dB change of gain.
   * - 20
     - minor
     - The model's vcm path took the magnitude of the reference's impedance at IF as a resistor, which
       dug notches that the transistors do not have (bin 41: model -63 dB, transistors and the ideal
       chain -36 dB), and bins at multiples of fs/32 were read before they settled. The datasheet
       plotted them with no caveat.
     - The model carries the reference as its follower's R and L across the decoupling, fitted to its
       impedance at eight points from the IF to the LO (within 4% at every corner). Every bin is read
       once a run one record longer moves it by no more than 0.1 dB. The filter record adds
       transistor points at bins 8 (in phase and in quadrature, each from a pair of opposite runs), 23
       and 41, and marks the 45 model points more than 45 dB down that no transistor point checks. Bin
       41 now reads -57.3 dB in the model and -54.5 dB on transistors, which lies at the transient's
       own floor of about -51 dB. The review's -36 dB did not recur on this circuit.
     - The filter record (``make records-filter``, commit c976184); the row ``model_agreement`` at
       every corner; tests of the fit, of the model's common-mode step against the network by hand,
       of the settled reads and of the marks.
   * - 21
     - minor
     - The datasheet gave no ``clk8`` lead window, no input impedance of ``rf_in``, no load of
       ``lo_in`` or ``clk8``, no DC level of ``out`` or its offset, power at tt only, no table of
       views, and figures of an older commit than the tip.
     - An Integration section in the datasheet, made by the datasheet generator from one CI run: the
       capture margins over the lead window that ``capture`` runs (0.15 to 0.25 ns), the input
       impedance and S11 of ``rf_in`` from 470 to 770 MHz, the switched capacitance of ``lo_in`` and
       ``clk8``, the DC level of ``out`` against ``vcm``, power and rejection at every corner, and the
       views of every block, taken from the configuration. The README says how long ``make tones``
       takes and offers ``make model`` as a first run.
     - ``input_ac`` at every corner (row ``input_match``); rows ``power_corners`` and
       ``out_offset`` on ``tones``; the clock loads and DC levels from the ``tones`` records; tests of
       each read-out and of the generator, with a missing or garbled input.
   * - 22
     - accepted
     - Only the nfet gate of the transconductor is self-biased through Rf. The pfet gate comes from a
       32:1 mirror of a Vgs/R reference, whose unmatched Vds (0.32 V against 0.77 V at ss_cold)
       spreads the input current 0.6 to 1.43 times tt, while the specification names a
       resistor-feedback self-biased inverter.
     - Kept. A fully self-biased inverter drew 0.36 to 2.2 mA over the corners and leaked 250 fF at
       ff_hot. The Rf loop still sets the output level and both devices carry the signal (class AB).
       The README draws the transconductor as it is built.
     - ``gm_spread``, ``leakage_770`` and ``leakage_470`` on ``gm_block`` at every corner.

Drawn analog core
-----------------

These cases were found once every analog block ran from its drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 23
     - major
     - The current reference's loop, broken at the follower's gate, crossed 0 dB with 32.5 to 38.5 deg
       of margin. The old split measured only the mirror's path.
     - A 0.45 pF gate capacitor on ``ref_g``: 71.9 to 75.1 deg.
     - Row ``reference_loop`` on ``stability``.
   * - 24
     - minor
     - From the sequencer's laid-out cells at ss_cold, ``int_a0`` came 0.85 ns after ``clk8`` and was
       captured a cycle late. The flow's window was 0.21 ns looser.
     - Six inverters delay ``lo_in``, and the window is re-derived.
     - ``capture`` rows on laid-out cells.
