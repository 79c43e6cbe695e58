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
| `mixer_gm` | spice/mixer_gm.spice | cascoded complementary inverter, low-Vt input pair, Rf self-bias, Cin, Cc |
| `mixer_lo_driver` | spice/mixer_lo_driver.spice | non-overlapping lo/lob chains and eight integrate-line latches |
| `mixer_bank` | spice/mixer_bank.spice | S_lo, S_lob, S_int, S_dump, S_rst, Ch = 7 Cr, 8 Cr of 2 pF, Cb = 4 Cr |
| `mixer_vcm` | spice/mixer_vcm.spice | poly divider, flipped voltage follower, decoupling |
| `mixer_sequencer` | rtl/mixer_sequencer.sv | rotation sequencer, synthesised onto sky130_fd_sc_hd by the build |
| `mixer` | spice/mixer.spice | top level, with the estimated wire loads in spice/mixer_wires.spice |

The top-level ports are `rf_in lo_in clk8 rst_n out vdd vss`. `clk8` is LO/8 (at most 96.25 MHz) and
rises 0.2 ns ahead of a rising edge of `lo_in`.

## Results

RESULTS_TABLE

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
