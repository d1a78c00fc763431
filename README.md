# kawmon

kawmon is a pulse-magnitude recorder for the pads of a SKY130 image-sensor chip, built as
transistor-level analog IP. It holds the peak of the last discharge on a pad, for each polarity,
in a 4 V and a 16 V full-scale range, to within 5% with no trim. The chip's housekeeping ADC
reads it through one buffer every 100 us.

A capacitive divider of MIM cells scales the event at the sense electrode to ±0.25 V about a
1.0 V rest level on a floating storage node: 16:1 in the 4 V range, 64:1 in the 16 V range, where
a range switch grounds the far plates of a second array. Two one-way peak detectors follow the
storage node, one charging its hold upward and one discharging its hold downward. Each arm ends
with both detectors acquiring the rest level, and every reading is taken against the buffer's
reading just after arm, so the detector and buffer offsets cancel.

```
            kawmon_divider                     kawmon_peak_pos
 pad --||-||-||-||-- store --+--------------> OTA -> pfet pass pair -> hold_pos --+
      4 MIM in series        +-- 4 V array to vss   kawmon_peak_neg               +--> kawmon_buffer --> out (2 pF, ADC)
                             +-- 16 V array -- range T-switch                     |          ^ select
                             +-- reset gate -- vrest  OTA -> CS (Miller) -> nfet pair -> hold_neg
 clk, arm, range_in --> kawmon_seq --> reset_store, reset_hold, range, ready
                        kawmon_bias --> nbias to every amplifier
```

## Results

Every figure below comes from one run of `signoff run signoff/kawmon.toml` on the schematic
(no block is drawn yet), at commit 5217f28, with the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). The droop rows run at 85 C
at every corner, and the mismatch rows take 10 fixed-seed samples at tt. "Worst" is the corner or
mismatch sample furthest from the limit.

| figure | limit | tt | worst | state |
|---|---|---|---|---|
| +-50% readings within 5%, both ranges | 4 of 4 | 4 (+122.4, -125.5, +125.1, -124.8 mV against +-125 mV) | 3 at ss_cold | met at tt, open at ss_cold |
| slope, 100 ns pulses, 333 ps rise, 4 V (pos, neg) | +-5% | +2.74%, +0.46% | +8.63% (pos) at ff_hot | neg met, pos open |
| slope, 100 ns pulses, 333 ps rise, 16 V (pos, neg) | +-5% | +1.17%, +0.14% | +8.70% (pos) at ff_hot | neg met, pos open |
| slope, decaying pulses, 4 V (pos, neg) | +-5% | +2.73%, -0.55% | +6.18% (pos) at ss_cold | neg met, pos open |
| slope, decaying pulses, 16 V (pos, neg) | +-5% | +1.61%, -1.22% | +5.90% (pos) at ff_hot | neg met, pos open |
| slope under mismatch, 333 ps (4 V pos, neg; 16 V pos, neg) | +-5% | | +4.86%, +1.82%, +3.24%, +1.53% | met |
| symmetry under mismatch, 333 ps, 4 V and 16 V | +-5% | | +2.69%, +3.04% | met |
| symmetry at 90%, 333 ps, 4 V and 16 V | +-5% | +0.93%, +1.14% | +7.12% (16 V) at ff_hot | open at ff_hot |
| symmetry at 90%, decaying pulses, 4 V and 16 V | +-5% | -0.17%, +0.72% | +5.41% (16 V) at ff_hot | 4 V met, 16 V open |
| reading within 98%, 100 ns pulses | 300 ns | 79 ns | 126 ns at ss_cold | met |
| reading within 98%, decaying pulses | 300 ns | 78 ns | 85 ns at ss_cold | met |
| shift after a supply burst | +-4 mV | 0.009 mV | 0.14 mV at ff_hot | met |
| droop over 100 us at 85 C | +-10 mV | -0.50 mV (neg) | -0.54 mV at ss_cold | met |
| droop over 1 ms at 85 C (stretch) | +-10 mV | -4.99 mV (neg) | -5.22 mV at ss_cold | met |
| supply current while armed | 130 uA | 108.3 uA | | met |
| buffer phase margin, gain margin | 45 deg, 10 dB | 75.0 deg, 39.8 dB | 69.5 deg at ff_hot, 38.1 dB at ss_cold | met |
| detector loop phase margin, 0.1 and 125 V/us, broken loop | 45 deg | pos 80.3 / 54.7, neg 50.5 / 72.0 deg | 49.7 deg (pos, fast, ff_hot) | met |
| detector loop, worst margin over the pass current | 45 deg | pos 51.5, neg 50.5 deg | 48.8 deg (pos) at ff_hot | met |
| detector loop where a full-scale step ends its slew | 70 deg | pos 58.2, neg 76.7 deg | 54.8 deg (pos) at ff_hot | pos open |
| held step over store step, detector alone, every point | +-1% | pos -18.3%, neg -1.91% | -18.3% (pos, decaying 10%) at tt | open |
| bias current after 1 us and 1 ms ramps | 0.95 to 1.05 | 1.00, 1.00 | 1.00 | met |
| sequencer checks, failures, unknowns after reset | >= 100, 0, 0 | 16468, 0, 0 | | met |
| baseline after arm against vrest | +-40 mV | 10.9 mV | -34.6 mV at ff_hot | met |
| model slope against the transistors | +-2% | | | the model is not built |

Both detectors drive their pass pairs in current mode: the drive node carries a diode that the
pass pair mirrors and a defined resistor, so a small step turns the pass device on within
tens of nanoseconds, and each acquisition ends at a defined pass current. The negative detector
meets every whole-circuit slope and symmetry row at every corner. The positive detector
overshoots large steps where the slew ends at ff_hot (54.8 degrees of margin there against the
70 it needs), so its slope is +8.6 to +8.7% at ff_hot. At ss_cold store is still settling when
the first arm of a bench releases the holds, and the positive hold cannot follow it down, so the
first positive event reads short and the 4 V slope is +6.8%.
`signoff/pending` lists every open row with its figure and reason.

![Transfer at tt](doc/transfer_tt.png)

The plot is made by `make plots` (`scripts/plot_transfer.py`) from the raw files of that run
(schematic, tt, 333 ps pulses). The +10% point of the 4 V range is the bench's first event. It
follows the first arm after the operating point, in which store is still settling when the holds
are released, so the positive hold starts about 3 mV high. `make bench-cpu` re-runs each tt deck of the last run for
`doc/bench_cpu.rst`.

## Running it

Two commands set everything up and run it, from a clone:

```
make function        # main job: the function bench at tt, printing the four readings
make check           # the tests: pytest, then signoff run on every configuration, then signoff/pending
```

`make check` is what `.ci/run` calls, after installing what the machine lacks. The sign-off
command `signoff` is a tool this project needs and does not contain; it is installed on the
design machines. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` passes CI with every unmet row listed in `signoff/pending`, with its reason.

The project also needs ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13,
the sky130A PDK under `$PDK_ROOT`, and Python 3.11 with the pinned packages of
`requirements.txt` (installed into `build/venv` by `make venv`). spicelib's `RawRead` reads
ngspice's binary raw files, so the measurement package uses it.

## Pins

| pin | direction | use |
|---|---|---|
| pad | in | sense electrode |
| vrest | in | 1.0 V rest level from the chip reference, about 1 kohm source |
| out | out | reading for the housekeeping ADC, 2 pF load |
| clk | in | 10 MHz sequencer clock; must run through every arm sequence and may stop while ready is high |
| rst_n | in | sequencer reset, active low |
| arm | in | each rising edge starts one arm sequence |
| range_in | in | 0 selects 4 V, 1 selects 16 V; sampled at the start of an arm |
| select | in | 0 reads hold_pos, 1 reads hold_neg |
| ready | out | armed; falls on the clock edge that starts a sequence and rises when the baselines may be read |
| vdd, vss | supply | 1.62 to 1.98 V |

The analog top level `cells/kawmon.sp` holds the five blocks and the wire loads between them. The
sequencer `rtl/kawmon_seq.sv` is synthesisable logic placed beside it, and the benches run it in
ngspice through d_cosim.

## Host procedure

- Arm: raise arm, hold it until ready falls, then drop it and wait for ready to rise. clk must
  run from the rising edge of arm until ready is high. A ready that was high before arm is stale
  and is never taken as the end of the new sequence.
- Baselines: after ready, read out with select low and then high. These are the baselines of
  hold_pos and hold_neg.
- The first baselines after power-up come from two arms that agree within 3 mV. After that, new
  baselines are accepted only within 3 mV of the last accepted ones. A larger difference is
  reported as a discharge (its reading is the new baseline minus the accepted one) before the
  host re-arms. This keeps an event that arrives before the first scan after ready, and rejects a
  baseline moved by a small pulse while store floats.
- Reading: the recorded peak is out minus the baseline of the same select, times 16 (4 V range)
  or 64 (16 V range), referred to the pad.
- Re-arm: the host saves the readings and re-arms after every recorded event, so a smaller later
  event is not masked by a larger earlier one. While idle it re-arms at least every 300 us,
  because leakage in the direction a detector cannot correct builds up on its hold (budget 8 pA
  on 0.25 pF at 85 C, which is 10 mV in 300 us).
- Events up to twice full scale of either polarity leave no false record. Beyond that the storage
  node's junctions clamp, and the next arm restores the monitor.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| rtl/ | the arm sequencer and its vector-port view for d_cosim |
| benches/ | ngspice decks, one a bench, with the shared whole-circuit, detector-step and loop-stability parts |
| kawmon/ | the measurement package (raw files, slope fit, droop, burst, detector steps) |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| signoff/ | the locked limits (a copy), the configuration and the pending list |
| scripts/ | the gm/ID and delay table sweep (`make tables`), the broken-loop detector copies (`make loopbreak`, into build/loopbreak/), the transfer plot and the CPU table |
| doc/ | design review, design notes, bench CPU times |
