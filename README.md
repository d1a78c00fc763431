# kawmon

kawmon is a pulse-magnitude recorder for the pads of a SKY130 image-sensor chip, built as
transistor-level analog IP. It holds the peak of the last discharge on a pad, for each polarity,
in a 4 V and a 16 V full-scale range. With no trim, the transfer slope fitted over 10 to 90% of
full scale is within 5% of nominal, and equal and opposite pulses at 90% of full scale read within
5% of each other. The chip's housekeeping ADC reads it through one buffer every 100 us.

A capacitive divider of MIM cells scales the event at the sense electrode to ±0.25 V about a
1.0 V rest level on a floating storage node: 16:1 in the 4 V range, 64:1 in the 16 V range, where
a range switch grounds the far plates of a second array. Two one-way peak detectors follow the
storage node, one charging its hold upward and one discharging its hold downward. Each arm ends
with both detectors acquiring the rest level, and every reading is taken against the buffer's
reading just after arm, so the detector and buffer offsets cancel to within the fit offsets that
the transfer benches print (`offset_pos_mv`, `offset_neg_mv`). The worst of them, on the extracted
front end in the spec check at a58d55d, is -9.1 mV (3.7% of full scale) for the positive detector
and +2.0 mV (0.8%) for the negative one, both with decaying pulses in the 16 V range at ff_hot.
Single readings near 10% of full scale are therefore not held to 5% of themselves, and small
positive readings read short, as the positive detector's 10% steps do (`pos_held_step` in
`signoff/pending`).

```
            kawmon_divider                     kawmon_peak_pos
 pad --||-||-||-||-- store --+--------------> OTA -> pfet pass pair -> hold_pos --+
      4 MIM in series        +-- 4 V array to vss   kawmon_peak_neg               +--> kawmon_buffer --> out (2 pF, ADC)
                             +-- 16 V array -- range T-switch                     |          ^ select
                             +-- reset gate -- vrest  OTA -> CS (Miller) -> nfet pair -> hold_neg
 clk, arm, range_in --> kawmon_seq --> reset_store, reset_hold, preset, range, ready
                        kawmon_bias --> nbias to every amplifier
```

## Results

Every figure below comes from the spec check of one `signoff run signoff/kawmon.toml` at commit
a58d55d, with the divider and both detectors simulated from their capacitance-only extraction and
the buffer and the bias from their schematics, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). The droop rows run at 85 C
at every corner, and the mismatch rows take 10 fixed-seed samples at tt. "Worst" is the corner or
mismatch sample closest to its limit, or furthest past it. `doc/back_annotation.rst` sets every
row's extracted figure beside its schematic one.

| figure | limit | tt | worst | state |
|---|---|---|---|---|
| +-50% readings within 5%, both ranges | 4 of 4 | 4 (+124.0, -125.2, +123.6, -124.6 mV against +-125 mV) | 4 at every corner | met |
| slope, 100 ns pulses, 333 ps rise, 4 V (pos, neg) | +-5% | +0.60%, +0.31% | +3.16% (pos) at ss_cold | met |
| slope, 100 ns pulses, 333 ps rise, 16 V (pos, neg) | +-5% | +0.17%, -0.02% | +2.83% (pos) at ff_hot | met |
| slope, 100 ns pulses, 66 ps rise, 4 V and 16 V | +-5% | within 0.02 points of 333 ps | +3.17% (4 V pos) at ss_cold | met |
| slope, decaying pulses, 4 V (pos, neg) | +-5% | +0.78%, -1.32% | -4.33% (neg) at ss_cold | met |
| slope, decaying pulses, 16 V (pos, neg) | +-5% | +0.57%, -1.56% | -5.16% (neg) at ss_cold | neg open |
| slope under mismatch, 333 ps (4 V pos, neg; 16 V pos, neg) | +-5% | | +3.07%, +1.78%, +2.60%, +1.39% | met |
| symmetry under mismatch, 333 ps, 4 V and 16 V | +-5% | | +1.96%, -1.96% | met |
| symmetry at 90%, 100 ns pulses, 4 V and 16 V | +-5% | -0.13%, -0.14% (333 ps) | +2.67% (4 V, 66 ps) at ss_cold | met |
| symmetry at 90%, decaying pulses, 4 V and 16 V | +-5% | -0.71%, -0.61% | +4.15% (16 V) at ss_cold | met |
| reading within 98%, 100 ns pulses | 300 ns | 114 ns | 125 ns at ss_cold | met |
| reading within 98%, decaying pulses | 300 ns | 84 ns | 140 ns at ff_hot | met |
| shift after a supply burst, hold after a +-90% event | +-4 mV | under 0.01 mV | 0.076 mV (16 V neg) at ff_hot | met |
| shift after a supply burst, holds idle at their baselines | +-4 mV | -3.26 mV (neg) | -3.77 mV (16 V neg) at ss_cold; pos 1.00 mV at ff_hot | met |
| droop over 100 us at 85 C | +-10 mV | -0.50 mV (neg) | -0.51 mV at ss_cold | met |
| droop over 1 ms at 85 C (stretch) | +-10 mV | -4.86 mV (neg) | -5.05 mV at ss_cold | met |
| supply current while armed | 130 uA | 104.6 uA | | met |
| buffer phase margin, gain margin | 45 deg, 10 dB | 75.0 deg, 39.8 dB | 69.5 deg at ff_hot, 38.1 dB at ss_cold | met |
| detector loop phase margin, 0.1 and 125 V/us, broken loop | 45 deg | pos 78.0 / 56.2, neg 48.9 / 70.2 deg | 48.9 deg (neg, slow, tt) | met |
| detector loop, worst margin over the pass current | 45 deg | pos 52.5, neg 48.9 deg | 48.9 deg (neg) at tt | met |
| detector loop where a full-scale step ends its slew | 70 deg | pos 54.6, neg 72.5 deg | 51.4 deg (pos) at ff_hot | pos open |
| held step over store step, detector alone, every point | +-1% | pos -23.0%, neg -1.77% | -28.0% (pos, decaying 10%) at ff_hot | open |
| a +100% reading kept through a +10% event with no re-arm, each hold and range | +-2.5 mV | under 0.002 mV | -0.004 mV at ff_hot | met |
| a 4 V reading after a 16 V arm against one before it | +-1% | 0.00%, 0.00% | -0.023% (neg) at ss_cold | met |
| baseline step between idle arms 300 us apart | +-3 mV | +0.018 mV (pos) | | met |
| bias current after 1 us and 1 ms ramps | 0.95 to 1.05 | 1.00, 1.00 | 1.00 | met |
| sequencer checks, failures, unknowns after reset | >= 100, 0, 0 | 20585, 0, 0 | | met |
| baseline after arm against vrest | +-40 mV | 6.6 mV | 29.2 mV at ss_cold | met |
| model slope against the transistors | +-2% | | | the model is not built |

Both detectors drive their pass pairs in current mode: the drive node carries a diode that the pass
pair mirrors and a defined resistor, so a small step turns the pass device on within tens of
nanoseconds, and each acquisition ends at a defined pass current. At ff_hot the positive detector's
acquisitions end on a drive-gated shunt, whose gate follows drive through a 50 ns low-pass so that
a supply burst cannot switch it off. At the sign-off corners every function, slope, symmetry,
settling and burst row of the whole circuit is met, except the 16 V negative slope with decaying
pulses at ss_cold (-5.16%). The positive detector's 10% steps read short (its decaying 10% step by
-22 to -28%), which leaves the +10% reading after a -100% event open, and its margin where a
full-scale step ends its slew is 51 to 58 degrees against 70. The positive detector's rows also
miss at two crossings outside CI, as `signoff/pending` lists. With slow devices at -40 C and 1.98 V
its 4 V slopes with 100 ns pulses read +6.0% (extracted front end). With fast devices at 85 C and
1.62 V its acquisition after the kick overshoots, its full-scale hold leaks, and the droop and
decaying-pulse symmetry rows fail there (schematic, d255634). Each arm presets the far plates of
the 16 V array and releases them one clock before the holds, so store has settled when the
detectors acquire it, also in the first arm after a range change. `signoff/pending` lists every
open row with its figure and reason. The crossings outside CI (`make crossings`) are in
`doc/corner_crossings.rst`.

![Transfer at tt](doc/transfer_tt.png)

![Drawn divider](doc/layout_kawmon_divider.png)

The plot is made by `make plots` (`scripts/plot_transfer.py`) from the raw files of that run
(extracted front end, tt, 333 ps pulses). `make bench-cpu` re-runs each tt deck of the last run for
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
Magic, netgen and KLayout (which `signoff` runs for DRC, LVS and extraction), the sky130A PDK
under `$PDK_ROOT`, and Python 3.11 with the pinned packages of `requirements.txt` (installed into
`build/venv` by `make venv`). spicelib's `RawRead` reads ngspice's binary raw files, so the
measurement package uses it. gdstk draws the front end (`make layout`, run by `make all`, writes
`build/gds/`), and the pictures of the drawn cells come from the klayout Python module
(`make layout-png`, with `$PYTHON_EXE`, default `/opt/eda/bin/python3`).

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
divider and both detectors are drawn (`layout/kawmon_front.py`, `doc/layout.rst`), and every bench
simulates their capacitance-only extraction; the buffer and the bias stay schematic, with
estimated wire loads. The sequencer `rtl/kawmon_seq.sv` is synthesisable logic placed beside it,
and the benches run it in ngspice through d_cosim.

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
- Events beyond full scale (`far_plates` bench, extracted front end, spec check at a58d55d): a
  -16 V event in the 4 V range leaves hold_pos within 0.45 mV, a +32 V event in the 16 V range
  leaves hold_neg within 0.15 mV, and a -32 V event in the 16 V range leaves hold_pos within
  0.43 mV, at every corner. A positive event beyond full scale in the 4 V range is not benched.
  Far beyond full scale the storage node's junctions clamp, and the next arm restores the
  monitor.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| layout/ | the gdstk script that draws the divider and both detectors |
| rtl/ | the arm sequencer and its vector-port view for d_cosim |
| benches/ | ngspice decks, one a bench, with the shared whole-circuit, detector-step and loop-stability parts |
| kawmon/ | the measurement package (raw files, slope fit, droop, burst, detector steps, idle baselines) |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| signoff/ | the locked limits (a copy), the configurations (the whole circuit, and each drawn cell alone) and the pending list |
| scripts/ | the gm/ID and delay table sweep (`make tables`), the detector loop break and the stability bench runner, the crossings runner (`make crossings`), the transfer plot, the CPU table, the layout pictures and the back-annotation table |
| crossings/ | the configuration of the crossings outside CI, which adds four corners to signoff/kawmon.toml |
| doc/ | design review, design notes, layout, back-annotation, corner crossings, bench CPU times |
