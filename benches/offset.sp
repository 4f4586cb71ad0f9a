* residual offset after auto-zero: trip point by bisection, with 30 fF on one output and then on the other
.include benches/clocks.sp
.param dtrial=-0.25
.param load_outp=30f load_outn=0

vdd vdd 0 {vdd}
iib vdd ib 1u

* clocks, with p1 and p1e high at the operating point
vp1 p1 0 pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 pulse(0 {vdd} {p2_rise+tpre} {edge} {edge} {p2_fall-p2_rise-tpre-edge} {period})

* The operating point is solved in track with the input at the opposite
* threshold (-125 mV), and the trial input follows within one edge.  A summing
* node that only the DC solution sets then holds the charge of the opposite
* threshold, not that of the trial.
vip sip 0 pwl(0 0.8375 {edge} {0.9+dtrial/2})
vin sin 0 pwl(0 0.9625 {edge} {0.9-dtrial/2})
vrp srp 0 0.9625
vrn srn 0 0.8375
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp 0 1p
cin vinn 0 1p

xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator
clp outp 0 {load_outp}
cln outn 0 {load_outn}

* A 2 ns step limit with trtol=1 runs four times faster than a 0.1 ns limit
* and moves the trip by well under 0.1 mV.
.option trtol=1
.csparam logic_high={vdd/2}
.csparam logic_low={vdd/10}
.csparam trial_end={p2_fall-edge}

.control
* vector(2) counts 0 and 1, so both start from zero explicitly
let shift = vector(2)*0
let valid = vector(2)*0
let resolution = 0.05e-3
let range = 0.5
let side = 0
repeat 2
  * The first load order searches a window of 31.25 mV around the threshold, the second one of 0.5 mV
  * around the first order's trip point, which the two orders shared in every sample of the first cut,
  * or the first order's window when that found none.  Both step outward, doubling, while the window's
  * edges decide alike.
  let center = 0.125
  let half = 0.015625
  if side = 0
    alterparam load_outp = 30f
    alterparam load_outn = 0
  else
    alterparam load_outp = 0
    alterparam load_outn = 30f
    if valid[0] = 1
      let center = shift[0]/1000 + 0.125
      let half = 0.25e-3
    end
  end
  let below = center - half
  let above = center + half
  let step = 2*half
  let low = 0
  let high = 0
  let level = 0
  let first = 0
  let decision = 0
  let phase = 0
  let transients = 0
  * phases: 0 and 1 the window's edges, 2 and 3 outward below and above, 4 halving, 5 found, 6 none
  repeat 40
    if phase < 5
      if phase = 0 or phase = 2
        let level = below
      end
      if phase = 1 or phase = 3
        let level = above
      end
      if phase = 4
        let level = (low + high)/2
      end
      alterparam dtrial = $&level
      reset
      * one period, read just before p2 and lat fall
      tran 1n $&trial_end 0 2n
      let transients = transients + 1
      let up = v(outp)[length(v(outp))-1]
      let down = v(outn)[length(v(outn))-1]
      let decision = 0
      if up > logic_high and down < logic_low
        let decision = 1
      end
      if down > logic_high and up < logic_low
        let decision = -1
      end
      destroy all
      if decision = 0
        echo "search $&side: trial at $&level decides neither way"
        let phase = 6
      end
      if phase = 4
        if decision = 1
          let high = level
        else
          let low = level
        end
        if high - low le resolution
          let phase = 5
        end
      end
      if phase = 2 or phase = 3
        if decision = phase*2 - 5
          if phase = 2
            let low = below
          else
            let high = above
          end
          let phase = 4
        else
          if phase = 2
            let high = below
            let below = below - step
            if below lt -range
              let below = -range
            end
            if high le -range
              let phase = 6
            end
          else
            let low = above
            let above = above + step
            if above gt range
              let above = range
            end
            if low ge range
              let phase = 6
            end
          end
          let step = 2*step
        end
      end
      if phase = 1
        if first = -1 and decision = 1
          let low = below
          let high = above
          let phase = 4
        end
        if first = 1 and decision = -1
          echo "search $&side: the window's edges decide the wrong way round"
          let phase = 6
        end
        if first = 1 and decision = 1
          let high = below
          let below = below - step
          if below lt -range
            let below = -range
          end
          let step = 2*step
          let phase = 2
        end
        if first = -1 and decision = -1
          let low = above
          let above = above + step
          if above gt range
            let above = range
          end
          let step = 2*step
          let phase = 3
        end
      end
      if phase = 0
        let first = decision
        let phase = 1
      end
    end
  end
  echo "search $&side: $&transients transients, phase $&phase"

  * a trip point only where a flip was bracketed and halved to the resolution
  if phase = 5
    let shift[side] = (low + high)/2*1000 - 125
    let valid[side] = 1
  end
  let side = side + 1
end

if valid[0] = 1
  let offset_outp_loaded_mv = shift[0]
  print offset_outp_loaded_mv
end
if valid[1] = 1
  let offset_outn_loaded_mv = shift[1]
  print offset_outn_loaded_mv
end
if valid[0] = 1 and valid[1] = 1
  let offset_mv = shift[0]
  if abs(shift[1]) > abs(shift[0])
    let offset_mv = shift[1]
  end
  print offset_mv
end
quit
.endc
.end
