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
 rf_in --Cin--+--[cascoded inverter gm]--+--Cc-- tap --[S_lo]-- hist --+-- Ch
              +-----------Rf-------------+        |                    +--[S_int A1..A4, B1..B4]-- Cr x8 --[S_dump]-- out (Cb)
                                                  +--[S_lob]-- vcm                                    +--[S_rst]-- vcm
 lo_in --[LO driver: non-overlapping lo/lob, integrate-line latches]--> lo, lob, sa[3:0], sb[3:0]
 clk8, rst_n --[rotation sequencer, sky130_fd_sc_hd]--> int_a[3:0] int_b[3:0] dump_a dump_b rst_a rst_b
 [vcm reference] --> vcm
```

| Block | File | Contents |
|---|---|---|
| `mixer_gm` | spice/mixer_gm.spice | cascoded complementary inverter, low-Vt input pair, Rf self-bias of the nfet, pfet from a current reference, Cin, Cc |
| `mixer_lo_driver` | spice/mixer_lo_driver.spice | non-overlapping lo/lob chains, and eight integrate-line latches behind delay stages |
| `mixer_bank` | spice/mixer_bank.spice, layout/mixer_bank.py | S_lo, S_lob, S_int, S_dump, S_rst, Ch = 7 Cr, 8 Cr of 2 pF, Cb = 4 Cr; drawn as a common-centroid MIM array |
| `mixer_vcm` | spice/mixer_vcm.spice | poly divider, flipped voltage follower, decoupling |
| `mixer_sequencer` | rtl/mixer_sequencer.sv | rotation sequencer, synthesised onto sky130_fd_sc_hd by the build |
| `mixer` | spice/mixer.spice | top level, with the estimated wire loads between the blocks in spice/mixer_wires.spice |

The top-level ports are `rf_in lo_in clk8 rst_n out vdd vss`. `clk8` is LO/8 (at most 96.25 MHz) and
rises 0.2 ns ahead of a rising edge of `lo_in`.

The bank is drawn by `layout/mixer_bank.py`, a short klayout.db script that the build runs into
build/gds/. The 76 MIM units sit in a 10 by 8 core inside a ring of dummies, mirrored about both axes so
that every Cr has one unit in each quadrant, with a spine of switches across the middle. The bank is
about 258 by 251 um.

![Drawn bank](doc/mixer_bank_layout.png)

## Results

All figures come from one CI run of 2026-12-22 (`.ci/run`, which calls
`signoff run signoff/mixer.toml`), on the schematic of every block: nothing is drawn or extracted yet,
and the model does not exist yet. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives
high) and ff_hot (ff, 1.98 V, 85 C, passives low). The run ended in SIGNOFF OPEN, with every failure
on the pending list. It took 17.6 minutes on 8 cores and 90 CPU-minutes in all.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, -45 dBm, 770 MHz (`function`, `function_tt`) | at least 6 dB | 10.71 | 7.57 | 11.49 | tones |
| Conversion gain, -45 dBm, 470 MHz (`function_470`) | at least 6 dB | 14.94 | | | tones |
| Gain drop at -22 dBm, 770 MHz (`drop_large`) | within 1 dB | 0.07 | 0.05 | 0.11 | tones |
| Gain drop at -22 dBm, 470 MHz (`drop_large_470`) | within 1 dB | 0.11 | | | tones |
| Gain drop under a -30 dBm blocker, 770 MHz (`drop_blocked`) | within 1 dB | 0.003 | 0.006 | -0.046 | tones |
| Gain drop under a -30 dBm blocker, 470 MHz (`drop_blocked_470`) | within 1 dB | 0.012 | | | tones |
| Alias rejection, 770 MHz, 5 mismatch samples (`rejection`) | at least 25 dB | 30.09 to 30.22 | | | alias, schematic bank |
| Alias rejection, 470 MHz, 5 mismatch samples (`rejection_470`) | at least 25 dB | 29.74 to 29.82 | | | alias, schematic bank |
| Supply power, 770 MHz (`power`) | at most 15 mW | 3.81 | | | tones |
| Model against transistors (`model_agreement`) | within 1 dB | pending | | | model (not built) |
| Worst phase margin (`stability`) | at least 45 deg | 86.2 | 65.3 | 88.7 | stability |
| Start-up settling (`startup`) | at most 5000 ns | 1973 | 2273 | 1648 | startup |
| Sequencer testbench failures (`sequencer_bench`) | 0 | 0 | | | sequencer |
| Sequencer outputs unknown after reset (`sequencer_reset`) | 0 | 0 | | | sequencer |
| Flow slack and routing (`flow_setup`, `flow_hold`, `flow_route`) | at least 0 ns, 0 | pending | | | flow (not built) |
| IIP3, stretch (`iip3`) | at least -10 dBm | +1.39 | -0.80 | -1.23 | linearity |
| Noise figure estimate, stretch (`noise_figure`) | at most 16.5 dB | 13.42 | 13.86 | 14.09 | noise |

Rows of the project's own, on the blocks:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Rotation table on the sequencer's cells (`sequencer_table`) | 0 wrong samples | 0 | 0 | 0 | sequencer_cells |
| Transconductance, 770 MHz (`gm_spread`) | 4.8 to 11.2 mS | 7.74 | 5.86 | 8.23 | gm_block |
| Charge leakage, 770 MHz (`leakage_770`) | at most 160 fF | 171.7 (missed) | 165.1 (missed) | 212.6 (missed) | gm_block |
| Charge leakage, 470 MHz (`leakage_470`) | at most 160 fF | 182.0 (missed) | 167.7 (missed) | 250.0 (missed) | gm_block |
| lo/lob non-overlap (`lo_gap`) | at least 10 ps | 30.9 | 60.8 | 18.7 | lo_driver_block |
| Slowest LO edge, 10 to 90% (`lo_edges`) | at most 80 ps | 55.3 | 69.0 | 50.4 | lo_driver_block |
| vcm impedance, 1 to 10 MHz (`vcm_impedance`) | at most 100 ohm | 37.7 | 39.6 | 39.1 | vcm_block |

The two leakage rows miss at every corner. The transconductor's output capacitance through Cc takes
most of the 160 fF budget, and at ff_hot its output resistance falls to 5.5 kohm. Both rows stand on
the pending list, and the alias rejection is still 30.1 dB at tt. `alias` and `linearity` run on the analog core with the sequencer's
outputs from sources, and `tones` on the whole circuit with the sequencer as standard cells. The
design notes give the reasons and compare the two.

## Use

The project needs these tools, which come with the machine and not from a package registry: ngspice,
Yosys (with read_slang), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every row. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
(signoff/pending), which CI prints.

On a fresh machine, each of these two commands does all its own set-up:

```
make tones      # main job: synthesises the sequencer, then runs the tones bench at tt (770 and 470 MHz)
make test       # the tests that .ci/run calls: read-out, netlist writer, after building the sequencer
```

`.ci/run` installs what it uses, builds everything from source, runs `make test`, then
`signoff run signoff/mixer.toml`, and prints the pending list, its wall time and the core count.
While designing, run one bench at one corner, for example
`signoff sim signoff/mixer.toml gm_block --corner ss_cold`.

The design notes (doc/design_notes.rst) keep each design failure with its cause and fix, and the
design review (doc/design_review.rst) the faults found in the plan with the test that covers each.
