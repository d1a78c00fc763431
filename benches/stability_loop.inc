* Shared front end and loop analysis of the detector stability benches. The deck sets polarity,
* select_level and hold_cap, includes the cells, and places the broken-loop copy of its detector
* between store, hold and feedback, the buffer on hold and the tracking source itrack.

.csparam hold_cap={hold_cap}

* SUPPLIES AND REST LEVEL
Vdd vdd 0 {vdd}
Vrest_src rest_src 0 1.0
Rrest rest_src vrest 1k

* ARM SEQUENCE
* The transient starts in step 1 of the arm (both resets asserted), releases preset at 400 ns,
* reset_hold at 500 ns and reset_store at 2.5 us, as the sequencer does, with 200 ps edges through 1 kohm. The DC
* values give step 2 (reset_store asserted, reset_hold released), which every AC run uses.
Vreset_hold reset_hold_drv 0 dc 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
Vreset_store reset_store_drv 0 dc {vdd} pwl(0 {vdd} 2.5u {vdd} 2.5002u 0)
Vpreset preset_drv 0 dc 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
Rreset_hold reset_hold_drv reset_hold 1k
Rpreset preset_drv preset 1k
Rreset_store reset_store_drv reset_store 1k
Vrange range_drv 0 0
Rrange range_drv range 1k
Vselect select_drv 0 {select_level*vdd}
Rselect select_drv select 1k

* PAD
* Full-scale step of the 4 V range (0.25 V at store) at 2.9 us, 66 ps edge through 50 ohm
Vpad pad_src 0 dc 0 ac 0 pwl(0 0 2.9u 0 {2.9u+66p} {polarity*4})
Rpad pad_src pad 50

* TIME GRID
* ngspice stops at every corner of this pulse train, which forces 25 ps steps over the 30 ns
* in which the hold slews.
Vgrid grid 0 dc 0 pulse(0 1m 2.9u 1p 1p 24p 50p 600)
Rgrid grid 0 1k

* FRONT END AND LOADS
* In the AC runs store sits on vrest through the divider's own reset gate, because the divider
* gives store no other DC path. That is the level at which each arm ends with the detector
* acquiring, and the pass current is then set by itrack alone. Store moved 0.125 V into the
* detector's half of the range gave as much or more margin at every corner on the second cut.
Xdivider pad store vrest reset_store preset range vdd 0 kawmon_divider
Xbias nbias vdd 0 kawmon_bias
Cw_store store 0 20f  $ wiring to both detector inputs
Cw_hold hold 0 8f  $ detector to buffer input
Cw_vrest vrest 0 30f
Cw_nbias nbias 0 15f
Cadc out 0 2p

* LOOP BREAK
* Middlebrook's injection at the gate of xpair_hold, with Vinject in series and Iprobe into hold.
* Both are DC 0, so the operating point is that of the closed loop. The voltage run alone gives T
* only while the gate is a far higher impedance than the hold. Both are capacitive here, and a
* 19 fF gate against a 0.3 pF hold left the voltage run alone about 2 degrees optimistic, so the
* current run is combined with it.
Vinject feedback hold dc 0 ac 0
Iprobe 0 hold dc 0 ac 0

.control
set num_threads=1

* PASS CURRENTS
* 16 points in log steps from the 0.1 V/us to the 125 V/us tracking current, then the current at
* the end of the full-scale slew, then the closed-loop method at both rates for comparison.
let points = 16
let runs = points + 3
let current = vector(runs)
let margin = vector(runs)
let voltage_margin = vector(runs)
let unity = vector(runs)
let crossings = vector(runs)
let offset = vector(runs)
let valid = vector(runs)
let slew_current = vector(2)
let slow_current = hold_cap*0.1e6
let fast_current = hold_cap*125e6
let k = 0
while k < runs
  let current[k] = slow_current*exp(ln(fast_current/slow_current)*k/(points - 1))
  let margin[k] = 0
  let voltage_margin[k] = 0
  let unity[k] = 0
  let crossings[k] = 0
  let offset[k] = 0
  let valid[k] = 0
  let k = k + 1
end
let current[points + 1] = slow_current
let current[points + 2] = fast_current

* SLEW CURRENT
* The largest hold slope after a full-scale step, times the hold capacitance. The window opens
* 0.5 ns after the pad edge, because the edge itself couples a short, steeper step of a few mV
* onto the hold.
save v(hold) v(store) v(feedback) i(Vinject)
tran 10p 2.95u 0 1n
let slope = abs(deriv(v(hold)))
let slope_max = -1
meas tran slope_max max slope from=2.9005u to=2.95u > meas.log
let slew_current[0] = slope_max*hold_cap
let current[points] = slope_max*hold_cap
destroy all

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(hold)/v(feedback) from the voltage run and
* Ti = i(hold side)/i(gate side) from the current run.
let run = 0
while run < runs
  let value = current[run]
  if value > 0
    alter itrack dc = $&value
    destroy all

    * A loop that cannot carry the current leaves hold more than a full scale from store.
    op
    let offset[run] = v(hold) - v(store)
    destroy all
    if abs(offset[run]) < 0.25
      if run > points
        alter @Vpad[acmag] = 1
        ac dec 40 1k 10g
        alter @Vpad[acmag] = 0
        let h = v(hold)/v(store)
        let t = h/(1 - h)
        let tv = t
      else
        alter @Vinject[acmag] = 1
        ac dec 40 1k 10g
        alter @Vinject[acmag] = 0
        let tv = -v(hold)/v(feedback)
        alter @Iprobe[acmag] = 1
        ac dec 40 1k 10g
        alter @Iprobe[acmag] = 0
        let gate_side = -i(Vinject)
        let ti = (1 - gate_side)/gate_side
        let tv = ac1.tv
        let t = (tv*ti - 1)/(tv + ti + 2)
      end
      let logf = ln(real(frequency))
      let n = length(logf)

      * Every crossing of unity gain counts, the smallest margin is kept. The voltage run alone is
      * kept for the log.
      let method = 0
      while method < 2
        if method = 0
          let tmag = mag(t)
          let tphase = 180/pi*cph(t)
        else
          let tmag = mag(tv)
          let tphase = 180/pi*cph(tv)
        end
        let worst = 1e3
        let fu = -1
        let count = 0
        let i = 1
        while i < n
          if (tmag[i - 1] - 1)*(tmag[i] - 1) < 0
            let fraction = ln(tmag[i - 1])/(ln(tmag[i - 1]) - ln(tmag[i]))
            let phase = tphase[i - 1] + fraction*(tphase[i] - tphase[i - 1])
            let pm = 180 + phase
            let pm = pm - 360*floor((pm + 180)/360)
            let count = count + 1
            if pm < worst
              let worst = pm
              let fu = exp(logf[i - 1] + fraction*(logf[i] - logf[i - 1]))
            end
          end
          let i = i + 1
        end
        if fu > 0
          if method = 0
            let margin[run] = worst
            let unity[run] = fu
            let valid[run] = 1
            let crossings[run] = count
          else
            let voltage_margin[run] = worst
          end
        end
        let method = method + 1
      end
      destroy all
    end
  end
  let run = run + 1
end

* RESULTS
let k = 0
let all_valid = 1
let worst_margin = 1e3
while k < points
  let c_ua = 1e6*current[k]
  let m_deg = margin[k]
  let f_mhz = unity[k]/1e6
  let count = crossings[k]
  let v_deg = voltage_margin[k]
  let o_mv = 1e3*offset[k]
  if valid[k] = 1
    echo "sweep: $&c_ua uA, margin $&m_deg deg at $&f_mhz MHz, $&count crossings of unity gain, voltage run alone $&v_deg deg"
    if m_deg < worst_margin
      let worst_margin = m_deg
      let worst_current = c_ua
    end
  else
    echo "sweep: $&c_ua uA, no margin, hold $&o_mv mV from store: loop out of regulation or no unity-gain crossing"
    let all_valid = 0
  end
  let k = k + 1
end

if valid[0] = 1
  let figure = margin[0]
  echo "phase_margin_slow_deg = $&figure"
  let figure = unity[0]/1e6
  echo "unity_mhz_slow = $&figure"
end
if valid[points - 1] = 1
  let figure = margin[points - 1]
  echo "phase_margin_fast_deg = $&figure"
  let figure = unity[points - 1]/1e6
  echo "unity_mhz_fast = $&figure"
end
if all_valid = 1
  echo "worst_margin_deg = $&worst_margin"
  echo "worst_margin_current_ua = $&worst_current"
end
if slew_current[0] > 0
  let figure = 1e6*slew_current[0]
  echo "slew_current_ua = $&figure"
  if valid[points] = 1
    let figure = margin[points]
    echo "slew_margin_deg = $&figure"
  end
end
if valid[points + 1] = 1
  let figure = margin[points + 1]
  echo "closed_loop_margin_slow_deg = $&figure"
end
if valid[points + 2] = 1
  let figure = margin[points + 2]
  echo "closed_loop_margin_fast_deg = $&figure"
end
.endc
