Design notes
============

These notes keep what the schematics cannot say on their own: where the first cut departs from the
plan, each design failure met on the way with its cause and fix, and the run-time figures that the
benches are built around. The figures come from the schematic unless they say that they come from the
drawn bank, extracted. A figure that names a bench comes from that bench at the corner given. The figures of the transconductor's
first sizings (the cascodes' gm/gds and notes 1 to 7 below) come from exploratory decks of the block
alone that were not kept in the project, and only the gm block bench figures of the final sizes can
be reproduced from it.

Departures from the plan
------------------------

Transconductor cascodes
   The plan biases both cascodes from the replica branch. The pfet cascode is instead a standard-Vt
   device (64/0.25) with its gate on ``vss``. Rf holds the drain near the input gates, which leaves the
   pfet side only ``|Vtp|`` plus one overdrive of headroom, and a biased low-Vt pfet cascode at L = 0.35 um
   reached a gm/gds of only about 7. The standard-Vt pfet at L = 0.25 um gives 16 to 31, and its own
   Vsg sets ``mid_p`` 0.53 V below ``vdd`` at tt (0.32 V at ss_cold, 0.73 V at ff_hot). The nfet
   cascode keeps a replica bias, a diode stacked on an input-replica nfet, so that ``bias_n`` tracks
   the input's Vdsat.

Reference-biased pfet input
   The plan self-biases the whole inverter through Rf, so its current is whatever the supply leaves
   over the two thresholds. The input pair of note 10 carried 0.36 mA at ss_cold, 1.24 mA at tt and
   2.24 mA at ff_hot. The pfet input now has its own 2 pF coupling capacitor (``XCINP``), and its gate
   is biased through 100 kohm from ``bias_p``, a 32:1 mirror of a current reference (the Vgs of an
   nfet over a poly resistor, about 20 uA at every corner). Rf sets only the nfet gate, and the nfet
   sinks whatever the pfet sources. The input pair now carries 0.36, 0.61 and 0.87 mA at ss_cold, tt
   and ff_hot. What spread is left comes from the mirror, because the input pfet sees 0.3 to 0.7 V of
   Vsd against the Vsg of its diode. The replica's pfet and ``XMPSRC`` are mirrors of ``bias_p`` as
   well. The drain now sits at the nfet gate, which gives the pfet cascode enough headroom, so the
   drain level shift of note 2 (``XMPSH``) is gone.

Integrate-line capture
   The plan times the arrival of the integrate lines at the LO driver's latches with the buffering of
   the lines in the sequencer. The first release put a long-channel delay stage ahead of each latch
   instead (note 15), and the second release replaced both with a master-slave stage that captures
   each line on the falling edge of ``lo`` (note 24), so the S_int edges no longer depend on the
   sequencer's clock-to-output inside the window of the ``capture`` rows. The sequencer keeps its
   dozen flops.

History reset
   The plan resets Cb and every Cr but not Ch. The bank now has a series pair of 4 um nfets from
   ``hist`` to ``vcm``, one on ``rst_a`` and one on ``rst_b``. Both lines are high together only while
   the sequencer is held in reset, so the pair is open through the whole rotation and the bank needs no
   new port. The failure that called for it is note 9 below.

Device units
   Every MOSFET size is written in the kit's um with no suffix (``w=20 l=0.15 ad=2.9 pd=1.16``). The
   bank and the vcm reference first carried SI areas (``ad=2.9p``), which the models' 1 um scale turns
   into no junction at all. The gm block bench always loaded ``tap`` with switches written in um. With
   the transconductor of note 10 and the 25 fF route of the wire loads, it gave C_tap = 151.1 fF and
   C_leak = 171.7 fF at 770 MHz and 182.0 fF at 470 MHz (``signoff sim signoff/mixer.toml gm_block
   --corner tt``, schematic). Notes 10 and 11 have the rest.

Benches without the sequencer
   The plan runs ``alias`` and ``linearity`` on the whole circuit. They run on ``mixer_core``, the
   top level without the sequencer, with the integrate, dump and reset lines driven from sources that
   follow the rotation table through 50 ohm. The sources take the clock-to-output and the 10 to 90%
   edges of the sequencer's cells at the corner being run, from ``sequencer_cells`` with 15 fF on each
   integrate line and 40 fF on each dump and reset line:

   ========  ====================  ====================  =====================  =====================
   Corner    Integrate, rise       Integrate, fall       Dump/reset, rise       Dump/reset, fall
   ========  ====================  ====================  =====================  =====================
   tt        0.471 ns, 374 ps      0.461 ns, 171 ps      0.851 ns, 637 ps       0.582 ns, 259 ps
   ss_cold   0.813 ns, 615 ps      0.797 ns, 210 ps      1.593 ns, 1074 ps      0.946 ns, 313 ps
   ff_hot    0.355 ns, 319 ps      0.327 ns, 148 ps      0.620 ns, 535 ps       0.433 ns, 221 ps
   ========  ====================  ====================  =====================  =====================

   These are from ``signoff sim signoff/mixer.toml sequencer_cells`` on the configuration of commit
   595eff6, with the cells extracted from the kit's layouts. The fixture picks its row by the run's
   temperature and supply and stops on any other
   corner, so a new corner needs its row first. ``tones`` keeps one whole-circuit transient for the
   small-signal gain, the power and the LO edges, and takes its drops from three transients of the
   core against the core's own small-signal gain, which agrees with the whole circuit's to 0.01 dB at
   tt (11.200 and 11.191 dB at 770 MHz, 15.454 and 15.457 dB at 470 MHz, the CI run of commit
   b6d1cdf, schematic with the bank extracted). The sequencer's cells cost three quarters of a
   whole-circuit transient (see Run time), so the whole circuit in every run would need about
   210 core-minutes against a CI budget of 150. The sequencer's own timing into the LO driver is
   judged by ``capture`` and ``sequencer_cells``.

Design failures
---------------

1. **gm of the first transconductor.** It gave 3.55 mS at 0.90 mA at tt, because both input devices sat
   in triode (the input pfet at about 0.24 V of Vds). A plain inverter at the same current gives
   7.5 mS. The input pair was resized (11/0.15 and 80/0.35) together with notes 2 to 5.
2. **pfet cascode in triode.** Scaled up with a low-Vt pfet cascode, the block gave 4.6 mS and an ro of
   only 2.5 kohm, because Rf forces the drain to the trip point and the pfet side has no room for a
   cascode overdrive. A drain level shift fixed it, a small current into ``gate`` that set the drain
   0.15 V below the trip point at tt. Note 11 made it unnecessary.
3. **Low gm/gds of the low-Vt pfet cascode.** At L = 0.35 um it limited the pfet side to about 9 kohm.
   The standard-Vt pfet at L = 0.25 um with its gate on ``vss`` replaced it.
4. **ro of 12 kohm at ss_cold with every device saturated.** The ``bias_n`` diode runs at only 35 uA,
   so the cascode's Cgs moved its gate at RF. A 2 pF MOS capacitor on ``bias_n`` (``XMNDEC``) took ro
   to 39 kohm.
5. **bias_n from a single diode** went to 1.51 V at ff_hot, starved the nfet cascode and gave 3.1 kohm.
   The stacked replica bias tracks: 1.22 V at tt, 1.35 V at ff_hot.
6. **Lead/lag network removed.** It saved 7 fF of output capacitance, but the phase margin of the Rf
   loop fell to 0 deg at ss_cold. The network stays, with a larger Cx, which gives 65 deg at ss_cold
   (``stability``).
7. **Sized for 8.25 mS** (inputs 12/88), C_leak at tt and 470 MHz became 166 fF, so the inputs went back
   to 11/80 for 7.7 mS.
8. **No start-up.** The ``startup`` bench found that the transconductor could rest with no current:
   ``trip`` at 1.75 V holds the bias pfet off, ``bias_n`` stays near 0.2 V, and the replica's nfet side
   never turns on, so ``settle_ns`` read 1e6 at tt and ss_cold. A 0.42/20 pfet with its gate on
   ``vss`` fed about 0.4 uA into ``bias_n``, and the block settled within 2.3 us at every corner.
   The same device now starts the current reference of note 11 (see note 14), and the planted fault
   ``gm_without_startup`` removes it again.
9. **Gain drop of 0.83 dB at -22 dBm** in ``tones`` at tt and 770 MHz, against 0.10 dB from the
   transconductor, bank and vcm reference driven with ideal clocks. The operating point leaves ``hist``
   floating, and it started at 0.09 V. With no reset of its own, ``hist`` returns to ``vcm`` only
   through the Cr sharing and the C_tap leakage, with a time constant near 40 LO cycles, and the first
   dump put -55 mV on ``out``. The tail of that transient fell into the small-signal record, where it
   was a sizeable part of the 6 mV tone. The small-signal gain read 11.55 dB and the drop 0.83 dB.
   With the history reset pair above, ``tones`` at tt and 770 MHz gives 10.71 dB and a drop of 0.07 dB
   (``signoff sim signoff/mixer.toml tones --corner tt``, schematic).
10. **C_leak over its budget.** The gm block bench first left out the 25 fF route between the
    transconductor and the bank, which S_lo and S_lob swap as well, and read 146.7 and 157.0 fF at tt
    (770 and 470 MHz). With the route it read 171.7 and 182.0 fF at tt, 165.1 and 167.7 fF at ss_cold
    and 212.6 and 250.0 fF at ff_hot, against 160 fF (``gm_block``, schematic). The largest part at
    tt and ss_cold was the transconductor's output capacitance seen through Cc, 102 to 106 fF, which
    came mostly from the drains of the wide cascodes (44 and 144 um). At ff_hot the block also drew
    2.57 mA (1.8 times tt) for hardly any more gm, and its four saturation voltages left each device
    only 0.1 to 0.17 V of margin, so ro fell to 5.5 kohm. The first attempt, sizing the input pair
    for 8.25 mS, made it worse (note 7), and the sizes above were the second. The whole-circuit
    benches always carried the route in the wire loads, and ``alias`` gave 30.1 dB at tt against the
    30.7 dB that h = 0.99 would give. Narrower cascodes, a smaller Cc, a current limit at the fast
    corner and a boosted cascode were the candidates. Note 11 is the third attempt.
11. **C_leak, third attempt.** Hand-run decks of the block (the gm block bench with the cell
    edited, schematic) found three causes. Cf sat on the drain and put 16 fF into the output
    capacitance through Cx (102.2 fF at tt, 86.5 fF with Cf taken out). The cascodes were sized
    for 1.24 mA, and their drains gave most of the rest (the 144 um pfet cascode alone carries 34 fF
    of junction). At ff_hot the self-biased inverter ran at 2.24 mA, where the input nfet had a
    gm/gds of 2.4 and no device more than 0.15 V of margin. So Cf now hangs on ``rf1``, behind the
    first 100 kohm of Rf, and the pfet input takes its current from a reference (see Departures from
    the plan). At the lower current the cascodes shrink to 32 and 64 um, and the input nfet widens
    to 18 um, with ``XMNBIASI`` and the replica scaled with it, to keep gm near 7.7 mS. Every device
    of the stack now keeps at least 0.13 V of margin. The gm block bench reads
    (``signoff sim signoff/mixer.toml gm_block --corner CORNER``, schematic):

    ==================  ======  =======  ======
    Figure              tt      ss_cold  ff_hot
    ==================  ======  =======  ======
    gm_ms               7.66    6.78     8.06
    cleak_770_ff        112.1   110.2    122.0
    cleak_470_ff        119.0   114.8    135.5
    ro_kohm             26.4    38.6     14.4
    cout_ff             51.0    51.6     52.4
    idd_ma              0.762   0.476    1.071
    ==================  ======  =======  ======

    The other short benches give a worst phase margin of 65.2, 55.4 and 85.9 deg (``stability``,
    the Rf loop in each case), a start-up of 1518, 2206 and 1263 ns (``startup``) and a noise figure
    estimate of 13.43, 12.91 and 13.92 dB (``noise``), at tt, ss_cold and ff_hot. The rows
    ``leakage_770`` and ``leakage_470`` are met.
12. **Series current limit.** A resistor from ``vdd`` to the pfet input's source, with the replica and
    the bias pfets on the same node and an ideal decoupling capacitor, held ff_hot to 1.3 to 1.5 mA
    but raised ro only to 9.5 to 11 kohm, and C_leak at 470 MHz stayed at 189 to 199 fF (hand-run
    deck, schematic). The drop across the limiter takes the headroom that the lower overdrive frees,
    and since the pfet cascode's gate is on ``vss``, ``mid_p`` did not follow the source down and the
    input pfet reached the edge of triode. In the nfet source instead, the limiter lifted the gate and
    the drain with it and put the pfet cascode in triode. Biasing the pfet gate on its own sets the
    current with no series drop (note 11).
13. **Reference ringing.** Without ``XMPREFC`` the positive path of the reference, through the
    ``XMPREF``/``XMPREFM`` mirror, outran the follower ``XMNREFF`` near 250 MHz. The split loop gain
    crossed 0 dB with 8 to 14 deg of margin, and ``startup`` read 1e6 ns at every corner because the
    reference oscillated (both decks hand-run with that device removed, schematic). About 1.8 pF of
    gate on ``ref_p`` kept that path 17.5 dB or more below unity at every corner. That split left the
    follower's own loop closed and never measured it, which note 43 takes up.
14. **Start-up hidden by the pfet gate.** With the pfet gate biased straight from the reference's own
    diode, charging ``XCINP`` at power-up drew current through that diode, the mirror copied it into
    ``ref_g``, and the reference started with or without ``XMPSTART`` (``startup``, hand-run, schematic).
    The planted fault ``gm_without_startup`` could not fail. The pfet gate now has a branch of its own
    (``XMNBIASP``, ``XMPBIAS``). Without ``XMPSTART``, ``startup`` reads 1e6 ns at ss_cold, while at tt
    (2841 ns) and ff_hot (1268 ns) leakage starts the reference on its own, so the fault is caught at
    ss_cold (``signoff sim signoff/mixer.toml startup`` on a patched copy, schematic).
15. **Integrate lines at the latch closing edge.** Once ``tones`` read the arrival of the integrate
    lines at their latches, the lines turned out to change -0.07 to 0.00 ns from the closing edge that
    follows their ``clk8`` edge at tt, and a short whole-circuit transient gave -0.11 to -0.04 ns at
    ff_hot and 0.02 to 0.13 ns at ss_cold (exploratory deck, not kept, schematic). The sequencer
    switches its outputs about 0.3 ns after ``clk8``, which is just when the latch enable falls, since
    ``clk8`` leads ``lo_in`` by 0.2 ns and the enable follows ``lo_in`` by about 0.1 ns. The plan had
    feared the opposite, a slow sequencer. The rotation still worked (the S_int edges sat at 0.60 of
    the LO cycle at tt), but a line a few ps earlier or later would have moved its S_int a cycle apart
    from the others. Each line now passes a delay stage ahead of its latch, a 0.42/0.5 nfet and a
    0.7/0.5 low-Vt pfet into 3.5 um of MIM and then a small inverter. A first cut with a 2.5/0.5
    standard pfet left the falling edges 0.19 ns ahead of the rising ones and spread from 0.15 to
    1.16 ns over the corners. A 0.6 um low-Vt pfet made the falling edge the late one at ss_cold
    (1.13 ns). With 0.7 um, ``tones`` reads 0.40 to 0.49 ns at tt, 0.85 to 1.04 ns at ss_cold and
    0.20 to 0.32 ns at ff_hot (schematic), and the S_int edges now fall at 0.58 of the LO cycle at
    ff_hot instead of 0.92.
16. **Wide metal too close in the bank.** The first drawn bank had two KLayout DRC errors (m3.3cd):
    the ``hist`` bus ended 0.2 um from the 16.7 um wide bottom-plate strip of a dummy column where it
    crosses the switch spine, and metal3 that wide needs 0.4 um. The spine part of both dummy strips is
    2 um narrower, and the substrate tap and its ``vss`` stacks moved inward.
17. **hist coupled to the Cr.** The first drawn bank put ``hist`` between Cr buses in the spine, and
    ran the top-plate tracks 0.8 um wide and 0.5 um apart. The extraction gave 55 fF from ``cra0`` to
    ``hist`` and 46 fF from ``hist`` to ``out``. ``hist`` now runs on the outer spine bus with only
    ``vcm`` beside it, and the tracks are 0.6 um wide at a 1.4 um pitch, which gives 31 and 35 fF.
18. **Common mode lumped in the first model.** The first real-number model added the charge that
    S_lob parks on ``vcm`` in one step at each LO edge and reset every Cr to ``vcm`` as it stood at the
    end of the reset. With the block figures of tt (``signoff sim signoff/mixer.toml model --corner
    tt``) it gave 11.11 dB of gain, 0.09 dB under the transistors, but only 29.90 dB of alias
    rejection by hand with ``model/run_model.py`` on the same figures, against 31.19 to 31.31 dB from
    ``alias`` and 30.94 dB from the same model with an ideal ``vcm``. A Cr ended its reset on the LO-rate ripple of
    ``vcm`` as if it sampled it, and that sample bypasses the sinc. A real Cr settles through its
    reset switch (Ron Cr about 0.7 ns), which averages the ripple over about one LO cycle. The model
    now feeds the parked charge into ``vcm`` evenly over each half cycle and lets every Cr follow
    ``vcm`` through a lag of Ron Cr. At tt this gives 11.15 dB and 31.02 dB (the CI run of commit
    82d17a6).
19. **vcm could not source the reset charge.** The flipped follower sourced only the current through
    RX, about 130 uA. Four Cr reset from ``vcm`` - 0.25 V left 10.9 mV at tt, 21.0 mV at ss_cold and
    2.6 mV at ff_hot at the end of a 770 MHz reset slot, and only 0.06 mV from ``vcm`` + 0.25 V
    (``vcm_reset`` on the old reference, ``signoff sim signoff/mixer.toml vcm_reset``, schematic). A
    pfet pull-up (``XMUP``) now takes the swing of ``shunt`` onto its gate through 1.8 pF (``XCC``), so
    a drop of ``vcm`` turns it hard on (0.64 mA peak at ss_cold) while it idles at 10 to 36 uA from a
    1:4 mirror. Without ``XCC`` the residual at ss_cold goes back to 18.3 mV (scratch run, schematic).
20. **Idle current of the pull-up.** At L = 0.15 the 0.8 V of drain voltage between the mirror's diode
    and ``XMUP`` turned the nominal 1:4 into 9 to 28 over the corners, 211 uA at ff_hot, and the block
    drew 0.49 mW at tt and 0.91 mW at ff_hot. At L = 0.3 the ratio is 4.4 to 4.8.
21. **Pull-up too small for two groups.** A 32 um pull-up met the row for one group but left 4.9 mV at
    ss_cold with two groups reset in the same slot, as the Q path will do. 64 um at L = 0.5 loaded
    ``shunt`` so much that the loop overshot and left 1.2 mV after one slot. 48 um at L = 0.3 leaves
    at most 0.81 mV for two groups over the three corners (scratch runs, schematic). With one group,
    ``vcm_reset`` reads 0.40 mV at tt, 0.24 mV at ss_cold and 0.34 mV at ff_hot, ``vcm_block`` 29 to
    35 ohm, and the reference draws 0.26 to 0.62 mW (``signoff sim`` of each bench, schematic).
22. **Shields lowered a.** With the ``vss`` shields and buses at the minimum met3 and met4 spacing, the
    eight Cr totals matched to 0.003%, but each Cr grew by about 60 fF and a fell to 0.8707, under its
    0.872 limit (each fF on a Cr lowers a by about 5e-5). The shields now stand about 1 um off, only the
    Cr risers run to the top of the stack, and each Cr sits on the two inner diffusions of its S_int,
    with ``hist`` on the three outer ones, which gives a = 0.8728 to 0.8733 over the corners
    (``signoff sim signoff/mixer.toml model_blocks``, drawn bank extracted). The margin to the limit is
    0.0008 at ff_hot, so any capacitance added to a Cr later must be paid back on Ch.
23. **Two-cut via3 on a narrow bus.** The 0.5 um Cr buses first took a two-cut via3, which failed DRC
    (via3.4 in KLayout, via3.5 in Magic). They take a single via3.
24. **Integrate lines captured while the latches were open.** The first release passed each line
    through a delay stage into a latch that was transparent while ``lo`` was low. At ss_cold and
    770 MHz the latest line reached its latch 1.04 ns after the closing edge, inside LO-low, so the
    latch did no retiming and the S_int edge fell where the line arrived, at 0.86 of the LO cycle. A
    line 40 ps later would have been captured part-way (a split sample), and from 1.10 ns its S_int
    slipped a whole cycle (windows of 9 and 7 samples). The window of 0.1 to 1.2 ns had left out the
    latch's own setup time at ss_cold. Each line now goes through a master-slave stage: the master gate
    is open through LO-high and closes as ``lo`` falls, and the slave opens behind ``lob``, so every
    S_int moves a fixed delay into LO-low whatever the line's arrival. The delay stages are gone.
    ``capture`` gives setup margins of 0.59 ns or more and hold margins of 0.37 ns or more over the
    corners, rates and leads of its rows (``signoff sim signoff/mixer.toml capture``, schematic).
25. **S_int handover.** The first capture clocks took one inverter from ``xb`` and ``yb`` to the nfet
    sides of the gates, with the pfet sides a stage behind. The rising S_int then led the falling one,
    and the two gates of a handover overlapped at 0.8 V by 44 ps at tt and ff_hot and 51 ps at
    ss_cold, because the nfet side opens first and a rising slave node waits for its pfet against the
    keeper. A chain of three inverters now puts the pfet side one inverter ahead, and the two gates
    cross 0.8 V within 20 ps of each other. Clocks taken from the NOR nodes fixed the order too but
    widened the lo/lob gap by 15 ps at tt and cost 1.3% of duty.
26. **S_int edge late with the bank's wiring.** With 15 fF on each S_int line, as in the LO driver's
    block bench, the last S_int edge ended 0.258 ns before ``lo`` rose at ss_cold. The drawn bank puts
    up to 30 fF of wiring on each line besides its 5 fF route, and with 35 fF the margin fell to
    0.184 ns against the row's 0.15 ns. The slave gates (1.5/3 um) and output stages (4.5/7.5 um) are
    now 1.5 times larger, which gives 0.213 ns (``signoff sim signoff/mixer.toml capture --corner
    ss_cold``, schematic).
27. **Capture bench run time.** The first ``capture`` deck took 4 minutes a run, with a 5 ps step
    limit and the characterisation copy of the driver evaluated at every step. A 20 ps limit stays
    within 1.3 ps of the 5 ps figures, and KLU with device bypass moves no figure by 0.1 ps, which
    brings a run to about a minute.
28. **S_int search of the block bench.** ``lo_driver_block`` read an S_int edge at -71% of the cycle at
    ff_hot, because a capture stage can come out of the operating point high and its first fall was
    taken for an edge. The search now starts half a cycle early.
29. **Resistor common mode in the model.** The first model took the reference as the magnitude of its
    impedance at IF across its capacitance at the LO. That got the phase wrong above about 30 MHz
    (22.4 - j13.1 ohm at 100 MHz against 32.1 - j12.6 ohm in an AC sweep of ``mixer_vcm`` at tt,
    schematic, on commit 6cc4936), and the common-mode path sets the response in the FIR's nulls,
    so bin 41 read -72.8 dB in the model against -54.5 dB on transistors (the filter record of
    commit c976184, bank extracted). The model now carries the reference as its follower's R and L across the
    decoupling, fitted to eight points from the IF to the LO within 4% at every corner.
30. **Tone-free run as the reference of bin 8.** A tone on bin 8 lands on bin 0 of the record, where
    ``out``'s own level sits. Subtracting a run without the tone did not remove that level, because
    the transient's error moves it by about 1.4 mV between runs that differ only in stop time, and
    by a different 45 uV with and without a tone, half of bin 8's 90 uV. Each phase is now half the
    difference of a run and the run at the opposite phase, whose levels agree within 0.4 uV.
31. **Clock input loads from energy.** The energy that the ``lo_in`` and ``clk8`` sources delivered
    per cycle, divided by vdd squared, read 1.6 and 2.8 fF at ss_cold, against 10.3 and 14.3 fF from
    the charge of each rising edge (``signoff sim`` of ``tones``, schematic, bank extracted). With 50 ps edges on well under a picosecond of RC the pin follows
    the source, so the charge returns on the falling edge at about the voltage it went in at and only
    the losses are left. The read-out counts the charge of each rising half-cycle.
32. **Bottom plates on rf_in.** The bottom plates of Cin and Cinp (18 fF each) sit on ``rf_in``, but
    no fixture carried them, while the fixtures did carry Cc's. Behind the 25 ohm of the matched
    source they cost nothing measurable, but they load a stage that drives ``rf_in`` as a voltage.
    Both fixtures and ``input_ac`` now put 36 fF on ``rf_in``.
33. **Start-up left in the two-tone record.** With the tones at 3 and 5 x LO/512 and the usual 8
    reads of settling, ``linearity`` at tt read a slope of 1.77 and +1.60 dBm (``signoff sim`` and
    hand-edited copies of its deck, schematic, bank extracted, as for notes 34 and 35). The filter's start-up
    falls only by about 0.55 a read, and after 8 reads its residue in bin 1 was as large as the
    product. The two-tone runs now wait 16 reads (560 LO cycles) before their record.
34. **Solver tolerance on the product.** With ngspice's default reltol of 1e-3, ff_hot read a slope
    of 4.06, with the product at -26 dBm 4.1 dB low and the second-order product 9 dB high against a
    run with a 5 ps step. reltol = 1e-4 comes within 0.3 dB of that run (3e-4 did not), and 1e-4
    with a 10 ps step and 3e-5 agree within 0.2 dB. It doubles the run time. At ff_hot the same
    change moved the small-signal gain by 0.17 dB, so the gain benches, which keep 1e-3, may carry
    errors of that order.
35. **Slow bias settling under the product.** After 16 reads the transconductor's gates and drain
    still drift by tens of uV for over a microsecond, and the product at -26 dBm moves by up to 12%
    peak to peak between later records, about 0.1 of the slope. The intercept is therefore taken at
    -20 dBm, whose product moved 0.3% over the same records.
36. **Default tolerance for the gains of the two-tone bench.** The small run of ``linearity`` reads
    only the gains of bins 1, 3, 5 and 7 at -50 dBm, with no product 50 dB under a tone, so it now runs
    at the default reltol of 1e-3 while the two large runs keep 1e-4. Its transient at tt went from
    239 to 126 s. On the schematic (``signoff sim signoff/mixer.toml linearity``) the IIP3 moved from
    +3.12 to +3.16 dBm at tt and from +1.05 to +1.11 dBm at ff_hot, and the slope stayed at 3.08 and
    3.25, since it uses no gain.
37. **Transconductor leakage on the drawn block.** With the benches' old 25 fF route to the bank, the
    extracted transconductor read 165.5 fF of C_leak at 470 MHz and ff_hot (``gm_block``, against
    160 fF) and 150.3 fF at 770 MHz, against 145.5 and 132.0 fF on the schematic. The drawing adds
    about 27 fF on the output: ``drain`` carries 17.2 fF to ``vss`` (about 10 fF of it Cc's bottom
    plate) and 13 fF to ``mid_p`` and ``mid_n`` from the cascodes' finger strips. Cutting that coupling
    (the drain fingers on li) lowered ro as much as it saved and moved the figure only to 165.0 fF.
    Swapping Cc's plates, cascodes at L = 0.35 um, Cc at 18 um and the input nfet at L = 0.2 um were
    tried on edited copies of the extracted netlist (165 to 151 fF), and the last, drawn with Rf landing
    straight on Cc's bottom plate, gave 150.6 fF but cost the Rf loop 5.5 degrees of phase margin at
    ss_cold. None of them was kept. The floorplan then measured the route itself: the transconductor
    sits with ``out`` level with the bank's ``tap`` entry, 12.9 um of met3 and 1.4 fF instead of the
    25 fF that the plan had estimated for 150 um, and the extracted block reads 141.9 fF at ff_hot
    (``signoff sim signoff/mixer.toml gm_block --corner ff_hot``, commit 03a1d1e).
38. **Resistor widths of the vcm reference.** RREP and RX were 1 um wide, none of the kit's fixed
    resistor widths (0.35, 0.69, 1.41, 2.85 and 5.73 um, which Magic extracts as those cells). They
    became 0.69 x 110.04 and 1.41 x 34.29 um at the same resistance, and the divider became ten and two series units of
    1.41 x 8.79 um, whose ratio is exactly 1/6, 0.4% above the old one (``vcm`` 0.3504 V at tt as
    before). The transconductor's RREF keeps its 1 um width, which passes both DRC decks and extracts
    as the generic res_high_po.
39. **Reset residual on the drawn reference.** The residual of ``vcm_reset`` rose from 0.25 to
    1.21 mV at ss_cold on the extracted block (0.41 to 0.97 mV at tt, 0.35 to 0.54 mV at ff_hot). Adding
    the extracted parasitics to the schematic one group at a time put most of it on ``pgate``: Cc's
    bottom plate over the substrate and Magic's top-plate count add 112 fF there, which trims the
    coupling that turns on the class-AB pull-up (0.56 mV alone). The coupling of ``vcm`` into ``gate``
    and ``shunt`` gives most of the rest. At under half of the 3 mV budget, the block was not resized.
40. **Capture clocks loaded by the drawn lines.** The drawn driver runs each of ``ckm``, ``ckmb``,
    ``cks`` and ``cksb`` through the eight stacked slices on about 58 um of met2 (19 to 25 fF each, and
    4 to 5 fF between complementary lines). With the schematic's clock drivers the extracted ``cks``
    rose 0.74 ns after ``lo_in`` fell at ss_cold, the master clocked a cycle late and ``capture`` gave a
    setup margin of -0.69 ns and ``sint_before_close`` of -0.009 ns (770 MHz, 0.15 ns lead). Larger
    second and third clock inverters (3/6, 2.5/5 and 3/6 um) gave 0.636 and 0.087 ns, still short of
    0.15 ns, and the floorplan's heavier S_int routes then took it to 0.067 ns. The rising S_int edge
    took 170 ps from 10 to 90%, because it waits for the slave's nfet, which opens last. Fourteen trials
    on a scratch copy of the extracted driver led to the sizes now drawn: 3/6 um first clock
    inverters on both sides, 8 um pfets in the slave's second and third stages, a 1.5/2.5 um master
    inverter (its pfet charges qn through the slave gate and sets the falling S_int edge) and a
    four-finger 4.6/10 um output stage in each slice. Over every corner and lead the extracted driver
    then gave ``sint_before_close`` 0.184 ns and setup 0.580 ns at ss_cold, hold 0.348 ns and
    ``sint_after_open`` 210 ps at ff_hot (``signoff sim signoff/mixer.toml capture``, with the bench's
    earlier 35 fF S_int loads).
41. **lo edges on the drawn driver.** ``lo_edges`` read 79.6 ps at ss_cold with the drawn 2/4 um
    pre-driver and 14 um output pfet, against 80 ps. 3/6 um and 16 um (two 8 um fingers, which fill
    the front end's p band) brought it to 71.9 ps with the bench's earlier 20 fF on ``lo``. Changing
    only the pre-driver's nfet shrank the ss_cold gap from about 99 to 70 ps, so both devices grew.
42. **Start-up without its device on the extracted transconductor.** The planted fault that leaves
    XMPSTART out of the schematic alone no longer reached ``startup`` once the benches simulated the
    layout. With the device also left out of the layout, the extracted block still started within
    1.5 us at tt and ff_hot, from the coupling of the 1 us supply ramp into the reference, but stayed
    off at ss_cold, which the fault's run of ``startup`` catches. XMPSTART stays, since a slower ramp
    gives no such kick.
43. **Reference loop near ringing.** Broken at the gate of ``XMNREFF``, which both of the
    reference's loops pass, the loop gain crossed 0 dB at 322 to 337 MHz with 33.0 deg of margin at
    tt, 38.5 at ss_cold and 32.5 at ff_hot on the extracted transconductor (23.8 deg at tt on the
    schematic). ``ref_g`` and ``ref_s`` made two poles close together, since ``ref_s`` carries the
    gates of ``XMNREFS`` and ``XMNBIASP`` and ``XMPREFC`` slows only the mirror's path. The
    ``stability`` bench had split the reference at ``ref_g`` and ``ref_p``, which left the negative
    loop closed in both copies, so it measured the mirror's path alone and scored it 180 deg by its
    gain margin. The bench now breaks that gate on a copy of the cell (``measure/stability_bench.py``)
    and injects voltage and current there, with the transconductor loaded as in the analog core.
    A gate capacitor of 10/5 um on ``ref_g`` (``XMNREFC``, about 0.45 pF) makes ``ref_g`` the
    dominant pole: 72.6, 75.1 and 71.9 deg at 85 MHz (``signoff sim signoff/mixer.toml stability``,
    extracted), 72.9 deg at tt on the schematic. 5/5 and 10/3 um gave 61 and 64 deg at ff_hot, and
    20/5 um 81 deg, on edited copies of the extracted netlist. A 0.5 uA step into ``ref_g`` at ff_hot
    overshot by 56% on ``ref_g`` and 22% on ``ref_s`` before and rises without overshoot now (scratch
    transient of the closed loop, extracted). The capacitor goes to ``vss`` so that it holds the
    reference off while ``vdd`` ramps, like ``XMPREFC``. ``startup`` reads 1553, 2333 and 1293 ns,
    against 1693, 2345 and 1383 ns before, and the planted fault without ``XMPSTART`` still reads
    1e6 ns at tt and ss_cold. The device sits at the west end of the nfet row. Added at the east end
    of the first nfet group, it moved every later device by 14 um onto the resistor row's risers and
    shorted them (met2 spacing in both DRC decks, and an LVS mismatch).
44. **Integrate line captured a cycle late at ss_cold.** With the sequencer's cells extracted from the
    kit's layouts, ``int_a0`` reached the LO driver 0.85 ns after ``clk8`` at ss_cold and 770 MHz,
    0.3 ns later than the kit's schematic cell netlists put it, with a 10 to 90% edge of 0.7 to
    0.9 ns, since the flop drives its route, the master gate and, through the open gate, the latch
    node. With a 0.15 ns lead it was captured on the following LO cycle (``sint_before_close``
    -1.096 ns). The ``capture`` bench had run the schematic cells and characterised the capture stage
    with 100 ps data edges, and so gave 0.57 ns of setup margin. Against the slowest edge of its own
    run the margin was 0.020 ns, and the flow's window, derived from a capture edge and setup time of
    the driver before notes 40 and 41 sped it up, closed 0.21 ns after the capture's. The bench now
    simulates the laid-out cells, characterises with the run's own line edge, finds the capture edge
    from the rise of ``lo``, and compares its window with the constraints'. Trials on the schematic
    driver with the laid-out cells, setup margin at ss_cold against -0.015 ns: a two-inverter buffer
    at each line's input -0.012 ns (its delay at the slow input edge ate what the lighter load
    gained), weaker master-clock inverters -1.08 ns on the extracted driver (a slow clock edge closes
    the master gate early), one and two inverter pairs in the master clock alone 0.017 and 0.113 ns
    (with the master still open when the slave opens), and two and four inverters at ``lo_in``, which
    move the whole driver, 0.067 and 0.180 ns. Six inverters at ``lo_in`` give 0.253 ns on the
    extracted driver, with 0.275 ns of hold margin left at ff_hot and ``sint_before_close`` unchanged
    at 0.177 ns, since the S_int edges move with ``lo`` (``signoff sim signoff/mixer.toml capture``
    on commit 9804a7e). The first drawn delay chain began at the edge of the front end's n well and
    failed DRC in Magic, and its vdd tap stopped 0.2 um short of the front end's.
45. **Two-tone slope against the tones' phase.** The CI run of commit 9804a7e read ``im3_slope`` at
    3.14, 2.58 and 3.38 at tt, ss_cold and ff_hot, against 2.7 to 3.3, where the run of commit 9a028bd
    had met it at ss_cold and read 3.60 at ff_hot. ``signoff sim signoff/mixer.toml linearity`` at
    ss_cold gave 2.82 before the reference's capacitor (note 43), 2.88 with it, and 2.62 with the
    input delay of note 44 as well, with the fixture's old sequencer timing (2.58 with the new). The
    circuit with the capacitor alone, with its LO and every line moved 0.33 ns later against the
    tones (``--at tlo=1.53e-9``), gave 2.52, so the slope at ss_cold follows the tones' phase against
    the LO by about 0.3 and not the delay chain. At ff_hot the capacitor alone gave 3.59 and both
    changes 3.38. The product at -26 dBm is the weak point of the figure (note 35), and some term
    that turns with the phase adds to it. The row stays pending (first attempt, analysis only).
46. **Sign-off runs past their time-out.** The CI run of commit 2cc99b5 failed after 3,716 s on 8
    cores and 363 CPU-minutes: two ``linearity`` runs and the ``tones`` run at 470 MHz had not ended
    after the bench's 30 minutes, so ``function_470``, both 470 MHz drops, ``flo_470`` and
    ``im3_slope`` had no value. The CI run of commit 9804a7e had taken 314 CPU-minutes and passed,
    with its longest runs a few minutes short of the limit. The transient decks now use KLU and a
    step limit that scales with the LO period, and the two benches allow 60 minutes a run (Run
    time). KLU alone moved ``im3_slope`` from 3.14 to 3.17 at tt and from 3.38 to 3.28 at ff_hot (CI
    runs of commits 9804a7e and 1d7bbb4), as its rounding changes the time steps of the reltol =
    1e-4 runs, so that figure carries about 0.1 of numerical spread.
47. **Well-tie tap outside its implant.** The transconductor's two well-tie columns beside XMPREFC
    had the last 0.13 um of their tap under no implant, as the nsdm was set back from the tap's far
    end instead of past it (the kit's rule that diffusion and tap lie under nsdm or psdm, which the
    KLayout and Magic decks of the sign-off do not report). The implant now runs 0.13 um past the
    end, and ``tests/test_layout_implants.py`` checks every block, with the short implant planted.

Bank layout
-----------

``layout/mixer_bank.py`` draws the bank with klayout.db. The 76 MIM units sit in a 10 by 8 core,
mirrored about both axes, inside a ring of dummies, with a horizontal spine of switches across the
middle. Every Cr has one unit in each quadrant, so the eight Cr, Ch and Cb share the centre of the
array as their centroid. The map, with H for Ch, O for Cb, A0 to B3 for the Cr and D for a dummy, is
the lower-left quadrant in the script. Each Cr's S_int, dump and reset switches sit in the spine
under a column that holds one of its units, and S_lo and S_lob sit under the left dummy column. S_lo
feeds ``hist`` through a line along the top of the bus stack that joins the ``hist`` bus only at the
middle of the spine. The two Cr of a column leave it at the same slot on opposite sides and start at
the same height, so every Cr track has the same length, with a ``vss`` shield about 1 um away on
each side. Each Cr bus spans the whole spine between two ``vss`` shields, and every Cr riser runs up
to the top Cr bus, so each bus is crossed by the same risers. The dummies tie their top plates to the
``vss`` bottom plate and drop out of LVS as shorted devices. The bank is about 302 by 269 um.

The extraction (capacitance only) gives 10.0 fF on ``tap`` with its coupling. Cr-to-``hist`` coupling
is 5.9 to 8.5 fF and Cr-to-``out`` 2.1 to 4.7 fF, and the eight Cr totals (units, wiring and
junctions, about 2210 fF each) spread by 0.07 to 0.08% over the corners (``bank_caps`` in
``signoff run signoff/bank.toml``, row ``cr_spread``). With one-sided wiring the first drawn bank had
8.1 to 30.9 fF to ``hist`` and a spread of 1.18%.

One extraction with resistance (``parasitics = "rc"`` on a scratch copy of the bank's configuration,
tt) gave 30.77 dB of rejection from ``bank_alias`` against 31.06 dB with capacitance only, and the same
0.078% spread. The extraction itself took about 5 s more, but one ``bank_alias`` transient took about
16 minutes against 45 s, so the bank's configuration stays at capacitance only. S_lo and S_lob swap all of it every LO cycle, so the gm block bench adds it
to the route from the transconductor (Floorplan). Magic also counts the met4 top plate of every MIM unit
against its met3 bottom plate, straight through the capacitor, at about 84 aF/um2, although the MIM
model already holds that capacitance. One unit on its own read 21.6 fF from top to bottom plate with a
full met4 plate and 0.87 fF with a 2 um pad. That adds about 4.4% to every unit (about 605 fF on
``hist``, 345 fF on ``out`` and 86 fF on each Cr). It keeps the ratios, and it accounts for about
0.4 dB of the 0.7 dB by which ``bank_alias`` reads the wanted tone lower on the extracted bank than on
the schematic at tt (51.7 against 55.9 mV, ``signoff run signoff/bank.toml`` and ``signoff sim
signoff/bank.toml bank_alias --schematic``). We draw the usual full top plate and leave the extraction
as it is.

Drawn analog core
-----------------

Each analog block has its own short klayout.db script in ``layout/``, beside the bank's, and its own
configuration of kind analog in ``signoff/`` with one row on the block alone. ``layout/sky130.py``
holds the kit's layer numbers and via stacks that the four scripts share. The mixer's configuration
gives every block its layout key, so every mixer bench simulates the whole analog core extracted
(capacitance only, as the bank's RC run above suggests).

``mixer_gm`` (about 181 by 71 um) has the nfet row below a channel of met3 tracks and the pfet row above
it. The nfets reach the tracks on met2 and the pfets on met4, so the risers never cross. The input pair
and the cascodes are multi-finger with a dummy at each end of the group, and each device that copies
another (the replica stack, the mirrors of the pfet input and of the reference) sits beside it with the
same finger, length and orientation. Rf is one row of thirteen equal 0.35 x 109.5 um segments, a dummy
at each end, XRBIASP, then the ten of Rf, entering and leaving on the east side so that ``drain`` stays
short. Cin and Cinp share one bottom plate on ``in``, and Cc has its top plate on ``out``, whose pin is
at the bottom of the east edge. The extraction carries 34.7 fF of bottom plate on ``in`` and about
10 fF on ``drain``, which replaced the stand-ins that the benches had.

``mixer_lo_driver`` (about 34 by 59 um) stacks one capture-slice cell eight times, each mirrored onto
the next so that they share rails. The four capture clocks run on met2 through all eight slices, and
each integrate line runs straight on met3 from its west pin through its slice to its east pin, so the
eight have the same length. The front end is two rows mirrored about a shared ``vss`` rail: the NOR
halves, the pre-drivers, the output stages and the first capture-clock inverters of the lo side are the
mirror image of the lob side, and ``lo`` and ``lob`` run on met4 to the east edge with equal lengths.
Only the NOR cross-coupling cannot be mirrored, since both wires cross the axis, and its two wires
differ by 1.2 um of met1. The six inverters that delay ``lo_in`` (note 44) sit west of the front end on
the rails of its lo side, ahead of the input buffer, so that both halves follow them alike.

``mixer_vcm`` (about 192 by 193 um) has its 18 decoupling units in three columns of six along the west
edge, their bottom plates one ``vss`` sheet and their top plates joined on met4, with the ``vcm`` pin on a
met4 strap in the middle of the array. The divider is one row of twelve equal units with a dummy at each
end, ordered so that both legs are centred on the row, and XMREP sits beside XMF in the nfet row.

Floorplan
---------

``scripts/floorplan.py`` places the four drawn GDS (and the sequencer as the flow's 50 by 50 um die, not
drawn) and measures the routes between them from their pin labels, as Manhattan paths costed with the
area, perimeter and sidewall capacitance of their metal in the kit's Magic technology file. It writes
``spice/mixer_wires.spice`` (each route as a capacitor to ``vss``, and again as a ``wire_NET``
parameter for the block benches) and ``doc/floorplan.png``; ``make`` regenerates both from the GDS.

.. figure:: floorplan.png
   :width: 90%

   The analog core as placed by ``scripts/floorplan.py``, with the routes between the blocks.

The transconductor sits west of the bank with ``out`` level with the ``tap`` entry (12.9 um of met3,
1.4 fF), since every fF on ``tap`` counts in C_leak. The LO driver sits below it, turned so that ``lo``
and ``lob`` leave its top next to the bank's control entries (19.9 and 17.6 um), and the S_int lines
take 13 to 69 um. The sequencer sits below the driver. The bank's ``vcm`` entry is on its west edge 9 um
above ``tap``, where the transconductor is, so the reference sits below the transconductor and west of
the driver, and ``vcm`` reaches the bank through 174 um of met3 (about 21 fF). The decoupling is
therefore not at the bank's entry, as the plan asks: the route adds about 2.7 ohm, which the
capacitance-only wire loads leave out, against the bank's own ``vcm`` bus of about 16 ohm from end to
end. Moving the bank's ``vcm`` entry, or giving the reference a pin at the corner of its decoupling,
would bring it there.

Sequencer layout
----------------

``make flow`` places and routes the sequencer with the stock OpenROAD flow (OpenROAD-flow-scripts
under ``$FLOW_HOME``, platform sky130hd) into build/flow, and the bench ``flow`` does the same in its
own folder. ``flow/run.sh`` calls the flow's Makefile with ``flow/config.mk``, then opens the routed
block once for each Liberty corner with only that corner's library, the committed SDC
(``flow/constraints.sdc``) and the extracted ``6_final.spef``, and ``flow/flow_figures.py`` prints the
worst setup and hold slack of the two sessions and the violations that the detailed router left. The
flow places the netlist of ``scripts/synth_sequencer.ys`` rather than synthesising the RTL again, so
the layout holds the cells that ``tones`` and ``sequencer_cells`` simulate. The die is 50 by 50 um
with a 40 um core at 27% utilisation. Its cells are the 14 registers, the or4, nor4 and conb_1 of the
netlist, and four copies of the clock inverter, one for each falling-edge register, which the flow
makes in place of the netlist's single clkinv_1.

The flow repairs timing at both corners, with a hold and setup margin of 0.05 ns:

=======  =====================================  ================================================
Corner   Liberty                                Reason
=======  =====================================  ================================================
slow     sky130_fd_sc_hd__ss_n40C_1v60          nearest the specification's slow corner
                                                (1.62 V, -40 C)
fast     sky130_fd_sc_hd__ff_n40C_1v95          faster than ff_100C_1v95 (dfrtp_1 clock-to-output
                                                0.238 against 0.248 ns), so it bounds hold
=======  =====================================  ================================================

Every delay is derated by 0.95 on the early and 1.05 on the late side. Each integrate line carries
23 fF (up to 11.5 fF of route, about 4 fF of wire inside the LO driver and the master gate with its
latch node behind it) and each dump and reset line 46 fF (route and the bank's wiring and gates).
``clk8`` has a period of 10.390 ns (LO/8 at 770 MHz), and ``rst_n`` is a false path, because it
reaches the registers only through the synchroniser. The outputs have these windows in ns, measured
from the edge of ``clk8`` at the sequencer's port:

======================================  =======  ============  ========================================
Outputs                                 Edge     Window        Output delays
======================================  =======  ============  ========================================
``int_a[3:0]``, ``int_b[3:0]``          rising   0.12 to 1.08  -max 10.390 - 1.08 = 9.31, -min -0.12
``dump_a``, ``dump_b``, ``rst_a``,      falling  0 to 3.0      -max 10.390 - 3.0 = 7.390, -min 0
``rst_b``
======================================  =======  ============  ========================================

The integrate window comes from the capture window that ``capture`` measures with the sequencer's
cells extracted from their layouts. The LO driver captures each line on the fall of its master clock
that follows the first rise of ``lo`` after the first rising edge of ``lo_in`` after the launching
``clk8`` edge, and ``clk8`` leads ``lo_in`` by 0.15 to 0.25 ns. For each run the bench prints the
latest change after ``clk8`` that the capture still takes, the lead plus the capture edge less the
setup time, and the earliest, the lead plus the capture edge less one LO period plus the hold time.
Both times come from the bench's copy of the driver, driven with ramps as slow as the slowest line of
the same run. At 770 MHz, the rate with the least room, the capture edge comes 1.508 ns after
``lo_in`` at ss_cold with a setup time of 0.544 ns for a rising line, so with a 0.15 ns lead a line
may change until 1.114 ns after ``clk8``. At tt with a 0.25 ns lead the edge comes 1.249 ns after
``lo_in``, and the previous edge with a hold time of -0.110 ns lets no line change before 0.09 ns
after ``clk8``. The constraints' window of 0.12 to 1.08 ns lies inside every such window, and the
rows ``capture_window_early`` and ``capture_window_late`` hold it there (0.010 and 0.014 ns of room
when the constraints had 0.1 and 1.1 ns, which is why they now keep about 0.03 ns on each side). The
capture rows hold a further 0.15 ns of margin on each side for the lines as the laid-out cells give
them, 0.86 ns after ``clk8`` at ss_cold, while the slow Liberty puts the latest line 1.006 ns after
it, which the window still takes.

``sh flow/run.sh build/flow`` on commit 9804a7e gave these slacks, which meet the rows
``flow_setup``, ``flow_hold`` and ``flow_route``:

=======  ===========  ==========
Corner   Setup slack  Hold slack
=======  ===========  ==========
slow     0.0745 ns    0.0610 ns
fast     0.7614 ns    0.1159 ns
=======  ===========  ==========

The detailed router left no violation, and the repair after the clock tree found no setup or hold
violation to mend (RSZ-0098, RSZ-0033). Under the first release's window (-0.2 to 1.2 ns) the hold
repair had found ``int_b[3]`` inside its 0.05 ns margin at the fast corner. The flow's
``check_setup`` warns that ``rst_n`` has no input delay, which is expected for a false path.

Two settings depart from the stock flow, and each came from a failed attempt:

1. **Stock clock tree.** The tree builder put two levels of clkbuf_8 on ``clk8`` even for 14 sinks.
   At the slow corner ``int_a[2]`` then arrived at 1.64 ns (0.46 ns of tree, 0.88 ns of dfrtp_1 and
   0.30 ns of port buffer), a setup slack of -0.436 ns. The repair after the tree resized 29 cells and
   added two buffers, and gained nothing. ``flow/pre_cts.tcl`` now keeps the tree builder off ``clk8``
   (``set_cts_config -skip_nets``), as in the benches, where a 50 ohm source drives the port. The
   clock then reaches the rising-edge registers within 1 ps.
2. **Port buffers.** Without the tree, the setup slack was 0.073 ns and the hold slack 0.061 ns, but
   the port buffers put the integrate lines at 1.04 to 1.13 ns at the slow corner, against 0.87 ns
   for the synthesised netlist without wires. ``tones`` reads the latest arrival at the latches as
   1.04 of 1.2 ns at ss_cold on that netlist, so the 0.26 ns that the buffers added would probably
   have cost the row ``int_arrival_late``. With ``DONT_BUFFER_PORTS`` = 1 the registers drive their ports as in the
   simulated netlist, the lines come at 0.84 to 0.95 ns, and the hold slack at the fast corner falls
   to the 0.029 ns above.

Three more settings work around known problems of the flow on this machine. The stock repair after
clock tree synthesis is off (``SKIP_CTS_REPAIR_TIMING``), and ``flow/post_cts.tcl`` sets
``::clock_tree_built``, reads the SDC again from ``SEQUENCER_SDC`` (the flow unsets ``SDC_FILE`` by
then), repairs and legalises. The SDC propagates the clock once ``::clock_tree_built`` is set. Every
legalisation keeps a site clear on each side of a conb_1 (``flow/padding.tcl``), which otherwise can
break npc.2. The flow's ``make lvs`` fails as installed, so it is not used.

Real-number model
-----------------

``model/mixer_model.sv`` steps with the LO. At each rising edge of ``lo`` the latched integrate
lines decide which Cr joins ``hist``, and the tap, which S_lob held at ``vcm`` through the low half,
shares its charge with ``hist``. At the falling edge the charge that the transconductor delivered
while ``lo`` was high lands on ``hist``, less the part that ro takes back, and the tap leaves with
its share. ro sees only half the step at the tap, (v_hist - v_vcm) / 2, because Cc holds the tap's
mean, which is where the T / (4 ro) of the leakage budget comes from. Every dump settles the common
mode of four Cr against Cb with Ron Cr Cb / (4 Cr + Cb), and their spread with Ron Cr. The model has
the ten parameters of the datasheet and no others, and it reads the source in 64 steps a cycle,
each held at its midpoint.

The bench ``model`` takes the parameters from one AC deck of the blocks at the corner
(``benches/model_blocks.sp``, a few seconds). gm is the output current per available input volt into
a node held at ``vcm``, and ro and the transconductor's share of C_tap come from its output
admittance at the LO. Ch and Cr are the steps in the admittance at ``tap`` of the drawn bank as S_lo
and then one S_int close, at 1 MHz. Cb is the admittance of ``out`` with every dump open, and Ron is
four times the real part of the series branch that four dump (or four reset) switches add at
200 MHz. ``r_vcm``, ``l_vcm`` and ``c_vcm`` are fitted to the reference's impedance at eight points
from LO/256 to the LO, and a fit that misses any point by more than 10% stops the bench. The bench ``model_blocks`` runs the same deck alone and holds the filter ratios a and b
with the rows ``filter_a`` and ``filter_b``, so that the planted fault of a Ch unit left out is
caught in seconds rather than by a transient.

The CI run of commit e3ff6c7 gave these figures from ``model`` (drawn bank extracted, other blocks
schematic):

=================  ========  ========  ========
Figure             tt        ss_cold   ff_hot
=================  ========  ========  ========
gain_error_db      -0.04     +0.03     -0.05
rejection_model    30.66     31.25     30.31
=================  ========  ========  ========

The model's common mode became a fitted R and L across C in this run (note 29), which reads the
rejection 0.15 to 0.28 dB lower than the resistor of the first model did on the same parameters.

One corner takes about 100 s of one core when run alone, almost all of it the transistor run.

Commutating switches in the model
   The architecture's design values quote a probe of the first bank with 1 ps clock edges and a
   100 uA Norton source of 15 kohm, which gave 32.8 dB of alias rejection with MOS S_lo and S_lob,
   30.9 dB with ideal 35 ohm switches and 31.3 dB from the equations. The model carries the switches
   through C_tap alone (their junctions and overlaps at ``tap``), so for it MOS switches can only
   lower h and the rejection. We repeated the probe on this bank with ``bank_alias`` at tt on the
   schematic, once as it is and once with S_lo and S_lob replaced by ngspice switches of 35 ohm
   (exploratory configuration, not kept):

   ================================  ===========  ==============  ==========================
   Clocks                            MOS          Ideal switches  Model (C_tap 40 fF or 0)
   ================================  ===========  ==============  ==========================
   10 ps edges, 30 ps gap (bench)    30.93 dB     30.94 dB        31.02 dB, 31.16 dB
   1 ps edges, no gap                30.82 dB     31.03 dB
   ================================  ===========  ==============  ==========================

   On this bank the MOS switches cost 0.01 to 0.21 dB against ideal ones, and the model puts the
   cost of their 40 fF at 0.14 dB, which is the sign and size that the transistors show. The gain
   of 1.9 dB that the probe reported did not recur, so the model does not explain it, and on this
   design it is bounded by the 0.2 dB above. The drawn and extracted bank gives 30.87 dB in the
   same bench, and the whole circuit 31.19 to 31.31 dB in ``alias`` against the model's 31.02 dB, so
   the model reads the rejection 0.15 dB high on the bank alone and up to 0.3 dB low in the whole
   circuit.

Noise figure estimate
---------------------

ngspice has no periodic noise analysis, so ``noise`` estimates the noise figure from two parts. The
transconductor's noise factor into the bank near the LO comes from .noise (``benches/noise.sp``), and
the kT/C noise that the dumps sample from Cr and Cb is added at ``out`` by formula
(``measure/noise_bench.py``). The first release referred that kT/C share to the gain of the formula,
13.2 dB with 2 pF and 8 pF, while the circuit gives 11.2 dB, so the estimate read about 0.5 dB low.
The bench now takes Cr and Cb of the drawn bank from the block deck of the model and refers the share
to the gain of one small-signal transient of the analog core, which costs about 1.5 minutes of one
core a corner. On commit 2cabb8e (``signoff sim`` of ``noise``, drawn bank extracted, other blocks
schematic) it gave:

=================  ========  ========  ========
Figure             tt        ss_cold   ff_hot
=================  ========  ========  ========
nf_db              13.91     13.60     14.30
f_gm_db            12.13     11.42     12.67
ktc_share_db       9.18      9.55      9.27
gain_db            11.19     9.24      12.38
c_r_pf             2.21      2.47      1.97
=================  ========  ========  ========

against 13.43, 12.91 and 13.92 dB from the formula's gain. The transconductor's share includes the
bench's own 50 ohm termination, which alone adds 3 dB.

Observations not yet acted on
-----------------------------

The S_int gates make before they break in LO-low, where ``hist`` is isolated from the
transconductor, so the overlap only lets the closing Cr share a little charge with the opening one.
With the master-slave capture every S_int moves a fixed delay after ``lo`` falls, and the two gates of
a handover cross 0.8 V within 10 to 14 ps of each other over the corners (``signoff sim
signoff/mixer.toml lo_driver_block`` on the LO driver of commit 1603bda, schematic). In the first
release, whose latches were open when the lines arrived at ss_cold, the overlap reached 69 ps there in
``tones``, and the alias tone still lost nothing for it.

The multi-finger switches give the drain perimeter without the gate edges (``pd=1.16`` for the 20 um
S_lo), while the kit's models take perimeters with the gate edge (permod = 1), and Magic reads 31.74 um
for the ``tap`` side of S_lo. The models then clamp the sidewall that is not under the gate to zero,
which leaves out about 0.1 fF of each such drain. LVS does not compare perimeters.

``capture`` and ``sequencer_cells`` take the sequencer's cells extracted from the kit's layouts, but the
whole-circuit transient of ``tones`` still takes the kit's SPICE netlists. A command bench receives
only the cells that it lists, and the fixture includes the kit's whole library itself. Those netlists
put the integrate lines about 0.3 ns early at ss_cold (note 44), which the capture stage absorbs, so
the gain, power and LO edges of ``tones`` should not move with the view, but that has not been run.

Run time
--------

One whole-circuit transient of 560 LO cycles with a 20 ps step limit takes about 4.5 minutes of one
core at 770 MHz and 6.5 minutes at 470 MHz, against the plan's estimate of 3 and 5 minutes. The
sequencer's 432 standard-cell transistors take most of it: the same deck with the sequencer replaced by
fixed sources ran 156 ns in 12.5 s instead of 55 s. The run averages 3.8 Newton iterations a time
point and spends 70% of its time loading devices. On that schematic circuit KLU instead of Sparse
1.3 saved 9% with the sequencer and nothing without it, while device bypass, a looser reltol (2e-3),
abstol (1e-10) or vntol (1e-5) saved nothing or made the run slower. So the budget is met by the
number of whole-circuit transients: ``tones`` keeps the whole circuit (12 transients in a sign-off run), and ``alias`` and
``linearity`` run on the core (26 transients at about a quarter of the cost).

With the drawn bank extracted, the same transients take longer. Under the full load of a sign-off run
on 8 cores, one ``tones`` run of three transients took 16 to 17 minutes at 770 MHz and 23.5 minutes
at 470 MHz, one ``alias`` sample 2.7 minutes at 770 MHz and 4.5 minutes at 470 MHz, and one
``linearity`` run 2.7 to 5.7 minutes (``signoff sim`` of each, one core a run). The CI run of commit
3e6c8f2 took 23.5 minutes on 8 cores and 125 CPU-minutes, against 17.6 minutes and 90 CPU-minutes
with the schematic bank, so on 2 cores it needs about an hour.

The CI run of commit e3ff6c7 took 30.0 minutes on 8 cores and 157.5 CPU-minutes as sampled (159.5
by the shell's own count), over the budget of about 150. ``linearity`` took 43.8 of them, against about
9 before: each corner runs 816 LO cycles for the gains and 1096 for each of the two levels, all at
reltol = 1e-4 (notes 33 to 34), and the three runs of a corner follow one another, so the bench also
sets the wall time. ``tones`` took 42.5, ``alias`` 40.4, ``capture`` 8.6, and ``noise`` 4.3 for its
transient of the analog core. That transient is the same small-signal run that ``model`` and ``tones``
each make at every corner, because signoff gives every bench runs of its own. A record of 10 reads
(tones 3 and 5 x LO/320) was weighed as a saving of about 19% of the bench and dropped without a run:
its second tone would sit on the record's Nyquist bin, where a real record reads only the cosine part
of a tone, and the upper product 2 fb - fa would fold onto the first tone.

With every analog block extracted, the core has 397 transistors in place of 229, since Magic gives
each finger a device of its own, and about 1,200 wire capacitances, and a core transient costs about
twice as much. On it KLU gives the same figures as Sparse 1.3 to the last printed digit (``model`` at
tt, 0.040835 dB both ways, and sample 1 of ``alias`` at tt) in 17 to 19% less time, so the fixtures
select it. Device bypass took another 36% off a 150 ns run, but moved the rejection of the same sample
from 31.55 to 32.22 dB: at reltol = 1e-3 it skips changes of up to a millivolt on the signal path, so it
stays off. Of the 45,800 time points of that 770 MHz transient, 33,100 sit at the 20 ps step limit.
Limits of 25, 30, 40 and 60 ps read its rejection as 31.59, 31.56, 30.27 and 27.77 dB, and its gain
within 0.16 dB of 10.83 dB, so the limit stays at 20 ps at 770 MHz. It now scales with the LO period,
to 32.8 ps at 470 MHz, which resolves a 470 MHz cycle as finely: sample 1 at 470 MHz read 15.121 dB of
gain and 30.741 dB of rejection, against 15.106 and 30.732 dB with 20 ps, in 22% less time (hand runs
of the decks that ``signoff sim signoff/mixer.toml alias`` wrote on commit 2cc99b5). Over all five
samples the CI run of commit 1d7bbb4 read 30.40 to 30.65 dB at 470 MHz, against 30.63 to 30.73 dB in
that of commit 9804a7e with 20 ps, and the 470 MHz gain 15.15 dB against 15.21 dB, so the longer step
moves a figure by up to 0.25 dB, against a margin of 5.4 dB.

The CI run of commit 2cc99b5 failed on time (note 46). With KLU, one ``linearity`` run took 27.6
minutes at tt and one ``tones`` run 18 minutes at 770 MHz and 20 at 470 MHz, each on one core beside
three other runs (``signoff sim``, same commit with these changes). Both benches now allow a run 60
minutes. signoff starts the runs in the order of the rows that need them, the locked file's first, so
the two-tone runs (row ``iip3``) start about 20 minutes into a sign-off run and end it. The CI run of
commit 1d7bbb4 took 51.9 minutes on 8 cores and 288 CPU-minutes (``linearity`` 80, ``alias`` 74,
``tones`` 67, ``capture`` 19), still about twice the budget of 150, and on 2 cores it would need about
2.5 hours. Beyond the solver and the step, a cut would have to come from fewer or shorter transients:
the records need their 304 cycles of settling (read 32 cycles earlier, the records of ``signoff sim
signoff/mixer.toml tones`` at tt gave gains 0.02 to 0.03 dB and large-tone drops 0.014 to 0.037 dB
away), and signoff gives each bench runs of its own.

The core benches agree with the whole circuit. At tt with the five mismatch samples, ``alias`` on the
whole circuit gave 30.37 to 30.65 dB at 770 MHz and 29.95 to 30.13 dB at 470 MHz, and on the core 30.09
to 30.22 dB and 29.74 to 29.82 dB. ``linearity`` at tt gave an IIP3 of +1.44 dBm on the whole circuit
and +1.39 dBm on the core (``signoff sim`` of each, schematic, with the first transconductor). On the
present circuits with the drawn bank, the ``alias`` deck on the whole circuit gave 31.16 dB at tt
(nominal, exploratory copy of the deck) against 31.19 to 31.31 dB on the core with the five samples.

Step limit
   ``tones`` at tt and 770 MHz was run once by hand with a 5 ps step limit on the deck that signoff
   wrote, against the 20 ps limit of the bench (schematic, same netlist):

   ===================  ==========  ==========
   Figure               20 ps       5 ps
   ===================  ==========  ==========
   gain_db              10.714      10.856
   drop_large_db        0.075       0.047
   drop_blocked_db      0.003       0.004
   lo_gap_ps            32.2        22.9
   sint_edge_early      0.5979      0.5965
   sint_edge_late       0.6093      0.6086
   ===================  ==========  ==========

   The 20 ps limit reads the gain 0.14 dB low and the drops within 0.03 dB, against 1 dB limits and a
   gain 4.7 dB above its row, so it stands. The lo/lob gap is read from waveform points 20 ps apart and
   is only a coarse figure in ``tones``. ``lo_driver_block`` takes it with a 2 ps step and holds it with
   the row ``lo_gap``.
