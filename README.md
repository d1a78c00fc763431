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

RESULTS_TABLE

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
| benches/ | ngspice decks, one a bench, and the shared whole-circuit harness |
| kawmon/ | the measurement package (raw files, slope fit, droop, burst) |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| signoff/ | the locked limits (a copy), the configuration and the pending list |
| scripts/ | the gm/ID and delay table sweep (`make tables`, into build/tables/) |
| doc/ | design review, design notes, bench CPU times |
