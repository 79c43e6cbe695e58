Rotation sequencer on sky130_fd_sc_hd, clock to output and rotation table at 96.25 MHz

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/mixer_sequencer.spice

.param tslot = {1 / 96.25e6}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock and reset through 50 ohm
* clk8 rises at 1 ns + n tslot. rst_n is released 0.3 slot after the rising
* edge n = 2, so a0 is expected at edge n = 5.
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p {tslot / 2 - 100p} {tslot})
Rclk clk_source clk8 50
Vrst rst_source 0 PWL(0 0 {1n + 2.3 * tslot} 0 {1n + 2.3 * tslot + 100p} {vdd})
Rrst rst_source rst_n 50

Xsequencer clk8 rst_n int_a0 int_a1 int_a2 int_a3 int_b0 int_b1 int_b2 int_b3
+ dump_a dump_b rst_a rst_b vdd vss mixer_sequencer

* Output loads
* An integrate line carries its 10 fF route and the LO driver's capture input, a dump or reset line
* its route and four bank switch gates with their wiring.
Cia0 int_a0 vss 15f
Cia1 int_a1 vss 15f
Cia2 int_a2 vss 15f
Cia3 int_a3 vss 15f
Cib0 int_b0 vss 15f
Cib1 int_b1 vss 15f
Cib2 int_b2 vss 15f
Cib3 int_b3 vss 15f
Cda dump_a vss 40f
Cdb dump_b vss 40f
Cra rst_a vss 40f
Crb rst_b vss 40f

.control
save clk8 vdd int_a0 int_a1 int_a2 int_a3 int_b0 int_b1 int_b2 int_b3 dump_a dump_b rst_a rst_b vdd#branch
let tslot = 1 / 96.25e6
let first_a1 = 5
let rotations = 2
let stop = 1n + (first_a1 + 8 * rotations + 0.45) * tslot
tran 10p $&stop

meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2

* Table check
* Every output is sampled just before each clk8 edge, 0.45 slot after the
* previous one. Half slot h (two per slot) counts from the first rising edge.
* An output in the run is high for half slots first and first + 1 of each
* rotation. Before the run every integrate line must be low and every dump
* and reset closed, up to the falling edge that opens them.
compose firsts values 0 2 4 6 8 10 12 14 9 1 13 5
let halves = 2 * (first_a1 + 8 * rotations)
let wrong = 0
let index = 0
foreach line int_a0 int_a1 int_a2 int_a3 int_b0 int_b1 int_b2 int_b3 dump_a dump_b rst_a rst_b
  let first = firsts[index]
  let h = 0
  while h lt halves
    let t = 1n + tslot * (floor(h / 2) + 0.45 + 0.5 * (h % 2))
    meas tran level find v($line) at=$&t > /dev/null
    if h lt 2 * first_a1
      let want = (index ge 8) & (h lt 2 * first_a1 - 1)
    else
      let phase = (h - 2 * first_a1) % 16
      let want = (phase eq first) | (phase eq (first + 1) % 16)
    end
    if want
      let wrong = wrong + (level lt 0.9 * supply)
    else
      let wrong = wrong + (level gt 0.1 * supply)
    end
    let h = h + 1
  end
  let index = index + 1
end

* Clock to output and edges
* The integrate lines follow the rising clk8 edge, dump and reset the falling
* one. Every output moves at least twice each way in the run. The means of
* each group and direction, and the slowest 10 to 90% edge, set the timing of
* the analog-core fixture at this corner.
let worst = 0
compose delay_sum values 0 0 0 0
compose edge_worst values 0 0 0 0
let low = 0.1 * supply
let high = 0.9 * supply
let index = 0
foreach line int_a0 int_a1 int_a2 int_a3 int_b0 int_b1 int_b2 int_b3 dump_a dump_b rst_a rst_b
  let group = 2 * (index ge 8)
  let k = 1
  while k le rotations
    let rising = 1
    foreach direction rise fall
      meas tran moved when v($line)=$&half $direction=$&k > /dev/null
      let window = moved - tslot
      if index lt 8
        meas tran edge when v(clk8)=$&half rise=1 td=$&window > /dev/null
      else
        meas tran edge when v(clk8)=$&half fall=1 td=$&window > /dev/null
      end
      let start = moved - 1n
      if rising
        let slot = group
        meas tran transition trig v($line) val=$&low rise=1 td=$&start targ v($line) val=$&high rise=1 td=$&start > /dev/null
      else
        let slot = group + 1
        meas tran transition trig v($line) val=$&high fall=1 td=$&start targ v($line) val=$&low fall=1 td=$&start > /dev/null
      end
      let delay = moved - edge
      let delay_sum[slot] = delay_sum[slot] + delay
      let edge_worst[slot] = max(edge_worst[slot], transition)
      if delay gt worst
        let worst = delay
      end
      let rising = 0
    end
    let k = k + 1
  end
  let index = index + 1
end
let int_rise_ns = delay_sum[0] / (8 * rotations) * 1e9
let int_fall_ns = delay_sum[1] / (8 * rotations) * 1e9
let bank_rise_ns = delay_sum[2] / (4 * rotations) * 1e9
let bank_fall_ns = delay_sum[3] / (4 * rotations) * 1e9
let int_rise_edge_ps = edge_worst[0] * 1e12
let int_fall_edge_ps = edge_worst[1] * 1e12
let bank_rise_edge_ps = edge_worst[2] * 1e12
let bank_fall_edge_ps = edge_worst[3] * 1e12

* Supply power over the two rotations
let from = 1n + first_a1 * tslot
let to = 1n + (first_a1 + 8 * rotations) * tslot
meas tran current avg vdd#branch from=$&from to=$&to > /dev/null

let clk_to_out_ns = worst * 1e9
let power_uw = -current * supply * 1e6
echo "clk_to_out_ns = $&clk_to_out_ns"
echo "int_rise_ns = $&int_rise_ns"
echo "int_fall_ns = $&int_fall_ns"
echo "bank_rise_ns = $&bank_rise_ns"
echo "bank_fall_ns = $&bank_fall_ns"
echo "int_rise_edge_ps = $&int_rise_edge_ps"
echo "int_fall_edge_ps = $&int_fall_edge_ps"
echo "bank_rise_edge_ps = $&bank_rise_edge_ps"
echo "bank_fall_edge_ps = $&bank_fall_edge_ps"
echo "wrong_samples = $&wrong"
echo "power_uw = $&power_uw"
.endc

.end
