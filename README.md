# batchcharge_mixer

The I-path charge-domain sampling mixer of a one-segment ISDB-T tuner front end in SKY130, for LO
frequencies from 470 to 770 MHz. An inverter transconductor turns the RF voltage into a current, the
LO commutates that current onto a history capacitor Ch for half of every cycle, and eight rotating
capacitors Cr share charge with Ch in turn. Each Cr integrates 8 LO samples, and every 32 LO cycles a
group of four Cr is dumped onto the buffer capacitor Cb, whose voltage is the output at fs/32. The
filtering (a sinc with its first null at fs/8, two IIR stages with a = 7/8 and b = 1/2, and a four-tap
FIR) follows from capacitor ratios and the clock alone. The Q path is a copy and is not part of this
IP.

```
            bias_p --R--+
 rf_in --+--Cinp--------+--[pfet + cascode]--+
         |                                   +-- drain --Cc-- tap --[S_lo]-- hist --+-- Ch
         +--Cin---+--------[nfet + cascode]--+                 |                    +--[S_int a0..a3, b0..b3]-- Cr x8 --[S_dump]-- out (Cb)
                  +-------------Rf-----------+                 +--[S_lob]-- vcm                                      +--[S_rst]-- vcm
 lo_in --[LO driver: non-overlapping lo/lob, integrate-line capture]--> lo, lob, sa[3:0], sb[3:0]
 clk8, rst_n --[rotation sequencer, sky130_fd_sc_hd]--> int_a[3:0] int_b[3:0] dump_a dump_b rst_a rst_b
 [vcm reference] --> vcm
```

Only the nfet gate is self-biased through Rf, which sets the drain at the inverter's trip point. The
pfet gate takes its bias from a 32:1 mirror of a current reference through its own resistor, and both
gates are AC-coupled to `rf_in`, so both devices carry the signal.

| Block | File | Contents |
|---|---|---|
| `mixer_gm` | spice/mixer_gm.spice, layout/mixer_gm.py | cascoded complementary inverter, low-Vt input pair, Rf self-bias of the nfet, pfet from a current reference, Cin, Cc |
| `mixer_lo_driver` | spice/mixer_lo_driver.spice, layout/mixer_lo_driver.py | non-overlapping lo/lob chains, and eight master-slave stages that capture the integrate lines on the falling edge of lo |
| `mixer_bank` | spice/mixer_bank.spice, layout/mixer_bank.py | S_lo, S_lob, S_int, S_dump, S_rst, Ch = 7 Cr, 8 Cr of 2 pF, Cb = 4 Cr; drawn as a common-centroid MIM array |
| `mixer_vcm` | spice/mixer_vcm.spice, layout/mixer_vcm.py | poly divider, flipped voltage follower with a class-AB pull-up, decoupling |
| `mixer_sequencer` | rtl/mixer_sequencer.sv, flow/ | rotation sequencer, synthesised onto sky130_fd_sc_hd by the build, and placed and routed by the OpenROAD flow |
| `mixer` | spice/mixer.spice | top level, with the wire loads between the blocks in spice/mixer_wires.spice, measured by scripts/floorplan.py |
| `mixer_model` | model/mixer_model.sv | real-number model of the transconductor and the bank, for Icarus |

The top-level ports are `rf_in lo_in clk8 rst_n out vdd vss`. `clk8` is LO/8 (at most 96.25 MHz) and
rises 0.15 to 0.25 ns ahead of a rising edge of `lo_in`.

Every analog block is drawn by a short klayout.db script of its own in layout/, which the build runs
into build/gds/. The bank's 76 MIM units sit in a 10 by 8 core inside a ring of dummies, mirrored about
both axes so that every Cr has one unit in each quadrant, with a spine of switches across the middle
(about 302 by 269 um). The transconductor has its nfet and pfet rows facing each other across a channel
of met3 tracks, with Rf as one row of equal poly segments and Cin, Cinp and Cc as MIM (about 181 by
71 um). The LO driver stacks its eight capture slices, each integrate line straight through its own
slice, beside a front end whose lo and lob halves are mirror images, behind a six-inverter delay
at `lo_in` (about 34 by 59 um). The vcm reference has its decoupling along one edge and its divider
as twelve equal segments (about 192 by 193 um). `scripts/floorplan.py` places them beside the bank
and measures the routes between them, which stay wire loads until a top level is drawn.

| Bank | Transconductor | LO driver | vcm reference |
|---|---|---|---|
| ![Drawn bank](doc/mixer_bank_layout.png) | ![Drawn transconductor](doc/mixer_gm_layout.png) | ![Drawn LO driver](doc/mixer_lo_driver_layout.png) | ![Drawn vcm reference](doc/mixer_vcm_layout.png) |

![Floorplan of the analog core](doc/floorplan.png)

## Results

The datasheet (doc/datasheet.rst) gives every row at every corner, with its view, the figures that an
integrator needs (clock lead window, input loads, DC level of `out`, views), and the plots of the
filter response, the blocker sweep and the gain over the corners. Its tables and the table below come
from one CI run on 2026-12-24 of commit 1d7bbb4 (`.ci/run` on a clean clone with an empty HOME, which
calls `signoff run` on every configuration in signoff/). The bank, transconductor, LO driver and vcm
reference configurations ended in SIGNOFF PASS. The mixer's ended in SIGNOFF OPEN: 44 of 45 rows were
met, and `im3_slope`, which stands on the pending list, read 2.61 at ss_cold against 2.7 to 3.3. The
later commits change docs and comments only. Every analog block was simulated from its drawn layout,
extracted (capacitance only), and the sequencer's standard cells from the kit's layouts in `capture`
and `sequencer_cells` and from the kit's SPICE netlists in `tones`. The run took 51.9 minutes on 8
cores and 288 CPU-minutes, over the budget of 30 minutes and 150: `linearity` took 80 of them,
`alias` 74, `tones` 67 and `capture` 19 (design notes, Run time). Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain, -45 dBm, 770 MHz | at least 6 dB | 10.95 | 8.95 | 12.16 |
| Conversion gain, -45 dBm, 470 MHz | at least 6 dB | 15.15 | | |
| Worst gain drop (-22 dBm, or -30 dBm blocker), 770 and 470 MHz | within 1 dB | 0.028 | 0.030 | 0.030 |
| Alias rejection, 5 mismatch samples, 770 / 470 MHz | at least 25 dB | 31.47 / 30.40 | | |
| Alias rejection, nominal, 770 MHz | at least 25 dB | | 32.18 | 31.02 |
| Supply power, 770 MHz | at most 15 mW | 3.58 | 2.43 | 5.08 |
| Offset of `out` from `vcm`, 770 MHz | within 50 mV | -5.6 | -2.2 | -0.3 |
| S11 of `rf_in` with the 50 ohm termination, 470 to 770 MHz | at most -10 dB | -29.6 | -30.1 | -29.4 |
| Integrate-line capture, worst setup / hold margin, leads 0.15 and 0.25 ns, 470 to 770 MHz | at least 0.15 ns | 0.70 / 0.31 | 0.25 / 0.60 | 0.77 / 0.28 |
| S_int edge after S_lo opens / before it closes | at least 50 ps / 0.15 ns | 290 / 0.32 | 441 / 0.18 | 217 / 0.39 |
| Worst phase margin of the feedback loops / of the current reference's loop | at least 45 deg | 60.5 / 72.6 | 58.1 / 75.1 | 62.7 / 71.9 |
| Reset residual of vcm, four Cr from vcm +/- 0.25 V | at most 3 mV | 0.97 | 1.21 | 0.54 |
| Spread of the eight Cr totals, extracted bank | at most 0.3% | 0.078 | 0.070 | 0.083 |
| Model less transistors, gain | within 1 dB | +0.04 | +0.10 | +0.01 |
| Sequencer flow, setup / hold slack (slow and fast Liberty), route violations | at least 0 ns, 0 | 0.075 / 0.061 ns, 0 | | |
| Rise of the third-order product per dB of input, -26 to -20 dBm | 2.7 to 3.3 | 3.17 | 2.61 | 3.28 |
| IIP3, stretch | at least -10 dBm | +3.30 | +1.12 | +1.76 |
| Noise figure estimate, stretch | at most 16.5 dB | 14.06 | 13.80 | 14.43 |

The IIP3 comes from two tones placed so that no second-order product shares a bin with the
third-order one, at two levels, and the noise figure estimate refers the sampled kT/C to the gain that
its own bench measures. Both read differently from the first release for those reasons (the design
review, findings 18 and 19).

Each drawn block has its own configuration (signoff/bank.toml, gm.toml, lo_driver.toml, vcm.toml),
which holds its layout to zero DRC errors in the kit's KLayout deck and in Magic and to an LVS match,
and one row on the block alone: the bank's rejection and Cr spread, the transconductor's C_leak at
770 MHz, the LO driver's lo/lob gap and the reference's reset residual. The bank's planted fault (a
spare unit wired to `hist`) and the LO driver's (`lo` and `lob` crossed at its pins) are caught by LVS.
The mixer's four planted faults are caught as well: the transconductor without its start-up device
(schematic and layout) by `startup`, a Ch unit left out of the bank (schematic and layout alike, so LVS
matches) by the filter ratio a of `model_blocks`, dump and reset registered on the rising edge of
`clk8` by `sequencer`, and the capture stages clocked from swapped LO phases (schematic and layout) by
`capture`. `make test` draws each block again and holds every diffusion and tap under an n or p
implant (nsdm or psdm), a rule of the kit that neither DRC deck here reports; its planted fault, the
transconductor's well-tie implant stopping 0.13 um short of the tap's end, is caught.

`alias`, `linearity` and the large-signal runs of `tones` use the analog core with the sequencer's
outputs from sources, which follow the clock-to-output and edges of the sequencer's cells at the
corner being run. `tones` runs the whole circuit, with the sequencer as standard cells, for its gain,
power and LO edges, and `capture` runs the sequencer's cells into the LO driver. The design notes give
the reasons and compare the two. The crossing corners, run once outside CI on the first release, are in their own document (Crossing
corners, in crossings/), and every row was met there too.

## Use

The project needs these tools, which come with the machine and not from a package registry: ngspice,
Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
KLayout, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
(signoff/pending), which CI prints.

On a fresh machine, each of these commands does all its own set-up. `make model` is the quickest way
to see the whole chain work (about 4 minutes). `make tones`, the main job, runs the whole circuit with
the sequencer's standard cells at 770 and 470 MHz side by side, and takes about 20 minutes and 40
CPU-minutes.

```
make model      # block runs at tt, the real-number model from them, and one transistor run of the analog core
make tones      # main job: synthesises the sequencer, draws the bank, then runs tones at tt (770 and 470 MHz)
make test       # the tests that .ci/run calls: read-out, noise estimate, model bench, loop break, capture window, netlist writer, flow figures, implant cover
make flow       # places and routes the sequencer into build/flow and prints its slack and route figures (about 1 minute)
make records    # long records into records/: the filter response and the blocker sweeps (4 cores)
make datasheet RUN="..."   # the datasheet's table and plots, from a finished sign-off run in build/signoff and records/
```

`.ci/run` installs what it uses, builds everything from source (the sequencer netlist, every block's
GDS and the wire loads of the floorplan), runs `make test`, then `signoff run` on every configuration in
signoff/ side by side (the mixer and the four drawn blocks, each on its own), and prints the
pending list, its wall time, the core count and the CPU-minutes of each bench and check (sampled each
second by scripts/cpu_by_bench.py, so a little low).
While designing, run one bench at one corner, for example
`signoff sim signoff/mixer.toml gm_block --corner ss_cold`.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the top level and its wire loads |
| rtl/, tb/ | the sequencer's SystemVerilog and its Icarus testbenches |
| layout/ | one klayout.db script a block, the kit's layers and vias that they share, and the PNG renderer |
| flow/ | the sequencer's OpenROAD flow, its constraints and the parser of its figures |
| benches/ | the ngspice decks, one a bench, and the fixtures that they share |
| measure/ | the read-out of the tone records and the command benches (tones, model, noise), with their way of running a deck under signoff |
| model/ | the real-number model, its testbench and the script that runs it in Icarus |
| records/ | the long records, the configuration and script that make them |
| crossings/ | the crossing corners: configuration, script and results |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| scripts/ | build and report scripts: synthesis, netlist writer, floorplan, datasheet, CPU accounting |
| tests/ | the tests, the planted faults (tests/faults) and the test inputs (tests/cases) |
| doc/ | datasheet, design notes, design review and plots |

The datasheet describes the mixer for its users with every row at every corner, the design notes keep
each design failure with its cause and fix, and the design review the faults found in the plan and in
the first release with the test that covers each.
