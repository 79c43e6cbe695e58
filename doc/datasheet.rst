I-path charge-domain sampling mixer
===================================

The mixer converts the UHF input of a one-segment ISDB-T tuner, 470 to 770 MHz, to a low IF in the
charge domain, in SKY130 on the kit's 1.8 V devices. A cascoded inverter transconductor turns the RF
voltage into a current. The LO steers that current onto a history capacitor Ch for half of every
cycle, and eight rotating capacitors Cr share its charge in turn, each for 8 LO cycles. Every 32 LO
cycles one group of four Cr is dumped onto the buffer capacitor Cb, whose voltage is the output at
fs/32. The filters follow from capacitor ratios and the clock alone. The Q path is a copy of this one
and is not part of the block.

Ports
-----

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
``rf_in``   input      RF input, AC coupled, to be driven from 50 ohm and terminated in 50 ohm
``lo_in``   input      LO, CMOS square wave, 470 to 770 MHz, 50% duty
``clk8``    input      LO/8, CMOS, at most 96.25 MHz, rising 0.15 to 0.25 ns ahead of a rising ``lo_in``
``rst_n``   input      active-low reset of the rotation, asynchronous
``out``     output     IF output, the voltage on Cb, valid at the start of slots 0 and 4
``vdd``     supply     1.62 to 1.98 V
``vss``     supply     ground, also the bottom plate of every capacitor
==========  =========  ==================================================================

``out`` is meant to drive the input of the IF stage that follows, about 100 fF. It sits near the bank
common mode of about 0.35 V, which the block makes itself.

Operation
---------

While ``rst_n`` is low, every dump and reset switch is closed and every integrate switch is open, so
Cb and all eight Cr sit at the bank common mode. After ``rst_n`` rises, the sequencer synchronises the
release over two rising edges of ``clk8`` and starts the rotation at a0 on the third. One ``clk8`` period is a slot of 8 LO cycles, and
the eight Cr integrate in the order a0 to a3, b0 to b3. While one bank of four integrates, the other
dumps onto Cb for one slot, from the middle of its first idle slot, and resets onto the common mode
for one slot, from the middle of its third.

=========  =====  =====  =====  =====  =====  =====  =====  =====
Slot       0      1      2      3      4      5      6      7
=========  =====  =====  =====  =====  =====  =====  =====  =====
Integrate  a0     a1     a2     a3     b0     b1     b2     b3
Bank A                                 dump   dump   reset  reset
Bank B     dump   dump   reset  reset
=========  =====  =====  =====  =====  =====  =====  =====  =====

The dump and reset columns mark the slots that each phase overlaps, from the middle of the first to
the middle of the second. Cb holds one output sample from the end of each dump to the start of the
next, so ``out`` is read at the start of slots 0 and 4, once every 32 LO cycles. The first samples
after reset carry the settling of the two IIR stages, about 35 windows (280 LO cycles) to 1%.

The integrate lines change on the rising edge of ``clk8``. The LO driver captures each line in a
master-slave stage on the falling edge of ``lo`` that follows the first rising edge of ``lo_in`` after
the ``clk8`` edge, and moves its integrate switch a fixed delay into LO-low, whatever the line's
arrival. A chain of six inverters at ``lo_in`` places that edge late enough in the LO cycle for the
slowest line. The ``capture`` bench runs the sequencer's cells extracted from their layouts into
the extracted LO driver. It holds at least 0.15 ns of setup and hold margin at that edge, and every
S_int edge at least 50 ps after S_lo opens and 0.15 ns before it closes, at every corner, at 470, 667
and 770 MHz, with ``clk8`` leading ``lo_in`` by 0.15 to 0.25 ns. It also holds the window that the
sequencer's layout is timed to (a line changes 0.12 to 1.08 ns after ``clk8``) inside the window that
the capture takes. The clock source must keep the lead inside 0.15 to 0.25 ns.

Transfer function
-----------------

Each Cr integrates 8 LO samples of the transconductor's charge while sharing it with Ch, which gives
a sinc with its first null at fs/8 and a first IIR set by a = Ch / (Ch + Cr) = 0.875. The dump of four
Cr onto Cb adds a four-tap FIR and a second IIR set by b = Cb / (4 Cr + Cb) = 0.5. With Cr = 2 pF
(Ch = 14 pF, Cb = 8 pF), the small-signal conversion gain, from the available voltage of the source
to the tone at ``out``, is

   G = 8 gm T / (pi Cr) x 0.37 x Lk

where T is the LO period and Lk the loss to charge leakage. Leakage takes a fraction 1 - h of the
charge on ``hist`` every LO cycle, with 1 - h = (C_tap + T / (4 ro)) / (Ch + Cr). C_tap is the
capacitance that the LO switches swap between ``hist`` and the common mode, and ro the
transconductor's output resistance. In this design h is 0.991 to 0.993 at 770 MHz over the corners.
At tt the model puts its cost at 1.4 dB of gain and 0.9 dB of alias rejection, against the same bank
with no leakage (``model/run_model.py`` by hand on the tt parameters of the first release's CI run of
commit 82d17a6, once as they are and once with C_tap and T / (4 ro) made negligible).

The wanted tone sits LO/256 above the LO. A tone at LO + fs/8 + LO/256 aliases onto it, and the
filter holds it about 31 dB below the wanted tone. A blocker at LO + fs/8 + LO/128 lands on the next
IF bin, about 35 dB below.

.. figure:: filter_response.png

   Response to a -45 dBm tone at LO + k x LO/256, read in the output bin that it lands on, against
   the wanted tone (k = 1), at tt and 770 MHz. The line is the real-number model with its parameters from the block runs at tt, and
   the points are transistor runs of the analog core with the drawn bank extracted (``make
   records-filter``, record in records/filter_response.txt, made on commit c976184 of the second
   release). Crosses mark model points more than 45 dB below the wanted tone that no transistor point
   checks. Transistor points below about -51 dB (dotted line) lie within the transient's own error,
   so bins 23 and 41 only bound the response there. Each bin is read once a run one record longer
   moves it by no more than 0.1 dB, and a tone on a multiple of fs/32 (bin 8) is run in phase and in
   quadrature with the read instants.

Electrical characteristics
--------------------------

The conditions are those of the specification. The input is driven from a 50 ohm source across a
50 ohm termination, levels are available power, the wanted tone sits at LO + LO/256, and ``out`` is
loaded with 100 fF of MIM. Gains are in dB from the available voltage of the source to the tone at
``out``. Drops are the small-signal gain less the gain under test. The corners are tt (1.8 V, 27 C),
ss_cold (slow devices, 1.62 V, -40 C, passives high) and ff_hot (fast devices, 1.98 V, 85 C, passives
low), with a 770 MHz LO unless a row says otherwise. No row uses trim. Every analog block (the
bank, the transconductor, the LO driver and the vcm reference) is simulated from its drawn layout,
extracted (capacitance only), wherever it takes part, with the routes between the blocks as wire
loads measured on the floorplan. The sequencer is simulated as the transistors of its standard cells.
The model row compares the real-number model with the transistors at each corner. The tables that
follow are those of the CI run of commit 1d7bbb4, in which every row was met but ``im3_slope``, which
read 2.61 at ss_cold against 2.7 to 3.3 and stands on the pending list.

.. include:: datasheet_results.rst

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices make
no noise in a transient. It adds the output noise of the transconductor into the bank from .noise to
the sampled kT/C noise of Cr and Cb, which it refers to the input through the gain that the same
bench measures in a transient of the analog core, with Cr and Cb of the drawn bank from its block
run.

The IIP3 comes from ``linearity`` on the analog core at 770 MHz. Two equal tones sit 3 and 5 x
LO/512 above the LO (4.51 and 7.52 MHz), so that in a record of 16 reads the third-order products
2 fa - fb and 2 fb - fa fall on bins 1 and 7 (1.50 and 10.53 MHz), and every second-order product
(fb - fa, and fa + fb, 2 fa and 2 fb against the second LO harmonic) on a bin of its own. A run with
-50 dBm tones on those four bins gives the gain of each, which refers the products and the tones to
the input. The tones then run at -20 and -26 dBm each, and the intercept is extrapolated from
-20 dBm, where the product stands furthest above the slow drift of the transconductor's bias. The
row ``im3_slope`` holds the rise of the product between the two levels to 3 +/- 0.3 dB per dB, which
shows that the intercept is a third-order one. The two-tone runs wait 560 LO cycles before their
record, and all three run at reltol = 1e-4.

.. figure:: gain_corners.png

   Small-signal conversion gain at 770 MHz over the corners (bars, ``tones``) and the model's gain
   (points, the bars plus the ``gain_error_db`` of ``model``), from the run named above the table.
   The model bench compares the model with its own transistor run of the analog core, which gives
   the gain of ``tones`` within 0.03 dB at every corner.

.. figure:: blocker_sweep.png

   Gain drop of a -45 dBm wanted tone against the level of a blocker at LO + fs/8 + LO/128 (left),
   and against the offset of a -30 dBm blocker (right), at tt and 770 MHz. Transistor runs of the
   analog core with the drawn bank extracted (``make records-blocker``, record in
   records/blocker_sweep.txt, made on commit 8ae3fa1 of the second release). The model is linear, so
   it gives each blocker's filtering but no drop.

Integration
-----------

The tables below give what a designer needs to place the mixer in a receiver. Each names the run that
made it.

The clock source must keep ``clk8`` ahead of ``lo_in`` inside the window that ``capture`` ran, and
the first table gives the worst margins that the capture stages kept there, over every corner and
LO rate. Both clock inputs are plain CMOS gates with no termination. The second table gives the
capacitance that each one presents to its driver while the circuit switches, taken from the charge
that the bench's source sends into the pin on every rising edge (Miller charge included) over the
swing. A buffer that drives ``lo_in`` spends C x vdd^2 x f from its own supply on it, which the power
figures of the mixer leave out. In ``tones`` the sequencer's cells are simulated from the kit's SPICE
netlists, which carry no wiring inside the cells, so the ``clk8`` figure reads below the 21 fF that
the kit's tt Liberty gives for the eleven clock pins on ``clk8``.

``rf_in`` sees two 2 pF coupling capacitors, to the nfet and the pfet gates of the transconductor, so
it needs no DC level from outside and looks like a parallel R and C. The third table gives them with
the transconductor at its operating point and its output into S_lo, Ch and one Cr, as while S_lo
conducts, with the bottom plates of the coupling capacitors on ``rf_in`` as the extraction gives
them (34.7 fF for the two). The bare input
reflects almost everything, so in a 50 ohm system the input must be terminated as the benches do.
S11 with that 50 ohm termination across the input is held by the row ``input_match``. A stage that
drives ``rf_in`` directly as a voltage, such as the VGLNA planned ahead of the mixer, is loaded by the
parallel R and C instead.

``out`` is DC coupled. It sits at the bank common mode ``vcm``, which the block makes from a poly
divider and which therefore follows the supply, less a few mV of charge injection from the switches.
The fourth table gives its DC level and offset over the record of ``tones``, with the supply power
(``vdd`` alone, LO drivers and sequencer included), the gain and the alias rejection at each corner.
The tt rejection is the worst of the mismatch samples, and the other corners are nominal.

The last table gives the view of each analog block in the mixer's benches, read from the layout keys
of the configuration, and the rows that a drawn block's own configuration ran on its extracted
layout. The sequencer is simulated as the transistors of its standard cells, extracted from the kit's
layouts in ``capture`` and ``sequencer_cells`` and from the kit's SPICE netlists in ``tones``, and
only the flow rows see its routed layout and its wiring between the cells. The routes between the
blocks are wire loads measured on the floorplan below.

.. include:: datasheet_integration.rst

Layout
------

Each analog block is drawn by its own klayout.db script in ``layout/``, is clean in the kit's
KLayout DRC deck and in Magic, and matches its schematic in LVS (its own configuration in
``signoff/``); the project's tests hold every diffusion and tap under an n or p implant, which
neither deck reports. The bank is a common-centroid array of 76 MIM units of 0.5 pF in a 10 by 8
core, mirrored about both axes so that every Cr has one unit in each quadrant, inside a ring of
dummies, with the switches in a spine across the middle and S_lo and S_lob at its left end (about
302 by 269 um). The transconductor has its nfet and pfet rows facing each other across a channel of
met3 tracks, with interdigitated input and cascode fingers between dummies, Rf as one row of equal
poly segments and ``out`` at the bottom of its east edge (about 181 by 71 um). The LO driver stacks
its eight identical capture slices, each integrate line straight through its own slice, beside a
front end whose lo and lob halves are mirror images, behind a six-inverter delay at ``lo_in`` (about
34 by 59 um). The vcm reference has its decoupling along one edge and its divider as twelve equal
segments with dummies (about 192 by 193 um). The sequencer is placed and routed by the stock
OpenROAD flow in a 50 by 50 um block (``make flow``).

.. figure:: mixer_bank_layout.png
   :width: 45%

   The drawn bank (``layout/render_png.py``), with the kit's layer colours.

.. figure:: mixer_gm_layout.png
   :width: 60%

   The drawn transconductor.

.. figure:: mixer_lo_driver_layout.png
   :width: 25%

   The drawn LO driver.

.. figure:: mixer_vcm_layout.png
   :width: 45%

   The drawn vcm reference.

``scripts/floorplan.py`` places the drawn blocks beside the bank and measures the routes between
them, which stay wire loads (``spice/mixer_wires.spice``) until a top level is drawn. The
transconductor's ``out`` is level with the bank's ``tap`` entry (12.9 um, 1.4 fF), and the LO driver's
outputs take 13 to 69 um. The vcm reference sits below the transconductor, so its decoupling is
174 um of met3 from the bank's ``vcm`` entry (about 2.7 ohm, which the wire loads leave out).

.. figure:: floorplan.png
   :width: 90%

   The analog core as placed by ``scripts/floorplan.py``, with the routes between the blocks.

Real-number model
-----------------

``model/mixer_model.sv`` is a real-number SystemVerilog model of the transconductor and the bank,
which runs in Icarus with the sequencer's RTL for the rotation (``model/tb_mixer_model.sv``,
driven by ``model/run_model.py``). It steps with the LO. While ``lo`` is high the transconductor's
charge lands on ``hist`` (Ch and the integrating Cr), less what ro takes back through Cc, and the tap
capacitance returns a little of it to the common mode every cycle. While ``lo`` is low the charge is
parked on the common mode, whose own impedance the model carries. Each dump settles the four Cr onto
Cb through the dump switches' Ron, and each reset settles them onto the common mode.

The common mode is the reference's follower, ``r_vcm`` in series with ``l_vcm``, across the
decoupling ``c_vcm``:

   Z_vcm(s) = (r_vcm + s l_vcm) / (1 + s r_vcm c_vcm + s^2 l_vcm c_vcm)

The charge parked during LO-low is fed evenly into it over each half cycle, and the voltage on
``c_vcm`` and the current in ``l_vcm`` are stepped exactly between events. The bench fits the three
values to the reference's impedance at k x LO/256 for k = 1 to 256 (3 to 770 MHz), and fails if any
point is missed by more than 10% of its magnitude. A resistor of the impedance's magnitude at IF, as
the first release had it, puts the FIR's nulls too deep: on the parameters of the filter record
(commit c976184, tt), bin 41 reads -73 dB in that model against -54 dB on transistors.

The table gives the parameters that ``model`` took at tt in the run named above the results table.

==========  ==================================================  ==================
Parameter   Meaning                                             tt, 770 MHz
==========  ==================================================  ==================
``gm``      output current per available input volt, at the LO  7.53 mS
``ro``      output resistance seen at ``tap``, with Rf           26.4 kohm
``ron``     one dump or reset switch at the common mode          341 ohm
``c_tap``   capacitance that S_lo and S_lob swap every cycle     114 fF
``c_h``     everything on ``hist`` but the Cr                    15.22 pF
``c_r``     one Cr with its node                                 2.213 pF
``c_b``     everything on ``out``, IF stage included              8.84 pF
``r_vcm``   common-mode follower, series resistance              31.1 ohm
``l_vcm``   common-mode follower, series inductance              19.5 nH
``c_vcm``   common-mode decoupling with its route                33.5 pF
==========  ==================================================  ==================

The bench ``model`` takes every parameter from short AC runs of the blocks at the corner
(``benches/model_blocks.sp``), on the drawn bank extracted, and compares the model's small-signal gain
with one transistor run of the analog core. The two agree within 0.05 dB at every corner. With ideal
parameters the model gives the design values of the filter (31.3 dB of alias rejection, 34.7 dB on
the blocker's bin, and the wanted tone 8.6 dB under DC), and its tests in ``tests/test_mixer_model.py``
hold it to them. Its alias rejection reads 30.3 to 31.2 dB over the corners in the same run, and the
design notes compare it with the transistors and with the commutating switches of the bank.
