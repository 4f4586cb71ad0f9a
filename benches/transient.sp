* decision time at 1 mV overdrive, supply current and kickback, two instances deciding in opposite orders
.include benches/clocks.sp
.param halfvdd={vdd/2}
.param trip=0.125 first_a=0.125 first_b=0.125

* clocks, with p1 and p1e high at the operating point
vp1 p1 0 pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 pulse(0 {vdd} {p2_rise+tpre} {edge} {edge} {p2_fall-p2_rise-tpre-edge} {period})

* The inputs move one edge after p2 falls, while the input switches are open, and settle through
* 1 kohm and 1 pF long before p1 rises, so that the kick of the rise of p1 is seen alone.
.param move1={p2_fall+2*edge} move2={period+p2_fall+2*edge}

* references at +125 mV through 1 kohm
vrp srp 0 0.9625
vrn srn 0 0.8375

* instance A: opposite threshold at the operating point, then first_a, the trip plus 1 mV, and the trip less 20 mV
vipa sipa 0 pwl(0 0.8375 {edge} {0.9+first_a/2} {move1} {0.9+first_a/2} {move1+edge} {0.9+(trip+0.001)/2} {move2} {0.9+(trip+0.001)/2} {move2+edge} {0.9+(trip-0.02)/2})
vina sina 0 pwl(0 0.9625 {edge} {0.9-first_a/2} {move1} {0.9-first_a/2} {move1+edge} {0.9-(trip+0.001)/2} {move2} {0.9-(trip+0.001)/2} {move2+edge} {0.9-(trip-0.02)/2})
ripa sipa vinpa 1k
rina sina vinna 1k
rrpa srp refpa 1k
rrna srn refna 1k
cipa vinpa 0 1p
cina vinna 0 1p
vdda vdda 0 {vdd}
iiba 0 iba 1u
xa vinpa vinna refpa refna p1 p1e p2 lat outpa outna iba vdda 0 comparator
cla outpa 0 30f
clb outna 0 30f

* instance B, the mirror of A: first_b, the trip less 1 mV, and the trip plus 20 mV
vipb sipb 0 pwl(0 0.8375 {edge} {0.9+first_b/2} {move1} {0.9+first_b/2} {move1+edge} {0.9+(trip-0.001)/2} {move2} {0.9+(trip-0.001)/2} {move2+edge} {0.9+(trip+0.02)/2})
vinb sinb 0 pwl(0 0.9625 {edge} {0.9-first_b/2} {move1} {0.9-first_b/2} {move1+edge} {0.9-(trip-0.001)/2} {move2} {0.9-(trip-0.001)/2} {move2+edge} {0.9-(trip+0.02)/2})
ripb sipb vinpb 1k
rinb sinb vinnb 1k
rrpb srp refpb 1k
rrnb srn refnb 1k
cipb vinpb 0 1p
cinb vinnb 0 1p
vddb vddb 0 {vdd}
iibb 0 ibb 1u
xb vinpb vinnb refpb refnb p1 p1e p2 lat outpb outnb ibb vddb 0 comparator
clc outpb 0 30f
cld outnb 0 30f

.option trtol=1
.csparam halfvdd={halfvdd}
.csparam lowvdd={vdd/10}
.csparam trial_end={p2_fall-edge}
.csparam win_from={period+p2_rise}
.csparam win_to={period+p2_fall}
.csparam lose_from={period+p2_rise+tpre+edge}
.csparam supply_from={2*period-2*edge}
.csparam run_end={3*period-2*edge}

.control
* trip point of instance A: the edges of a window around the threshold first, outward in doubling
* steps while both decide alike, then halving the bracket to 0.05 mV; each trial is one period
* from the opposite threshold
let center = 0.125
let half = 0.015625
let resolution = 0.05e-3
let range = 0.5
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
    alterparam first_a = $&level
    alterparam first_b = $&level
    reset
    tran 1n $&trial_end 0 2n
    let transients = transients + 1
    * a trial decides only when the winning output is above vdd/2 and the losing one below vdd/10
    let up = v(outpa)[length(v(outpa))-1]
    let down = v(outna)[length(v(outna))-1]
    let decision = 0
    if up > halfvdd and down < lowvdd
      let decision = 1
    end
    if down > halfvdd and up < lowvdd
      let decision = -1
    end
    destroy all
    if decision = 0
      echo "trip search: trial at $&level decides neither way"
      let phase = 6
    end
    * phases: 0 and 1 the window's edges, 2 and 3 outward below and above, 4 halving, 5 found, 6 none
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
        echo "trip search: the window's edges decide the wrong way round"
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
echo "trip search: $&transients transients, phase $&phase"

* three periods: the opposite decision, the decision at 1 mV, and the opposite again for the supply average
if phase = 5
  let trip = (low + high)/2
  let first = trip - 0.02
  alterparam first_a = $&first
  let first = trip + 0.02
  alterparam first_b = $&first
  alterparam trip = $&trip
  reset
  tran 0.1n $&run_end 0 0.5n
  meas tran p2_rise when v(p2)=$&halfvdd rise=2
  meas tran a_win when v(outpa)=$&halfvdd rise=last from=$&win_from to=$&win_to
  meas tran b_win when v(outnb)=$&halfvdd rise=last from=$&win_from to=$&win_to
  meas tran a_lose max v(outna) from=$&lose_from to=$&win_to
  meas tran b_lose max v(outpb) from=$&lose_from to=$&win_to
  meas tran a_supply avg i(vdda) from=$&supply_from to=$&run_end
  meas tran b_supply avg i(vddb) from=$&supply_from to=$&run_end
  let supply_ua = 1 - 1e6*(a_supply lt b_supply ? a_supply : b_supply)
  let a_decision = a_win - p2_rise
  let b_decision = b_win - p2_rise
  let trip_mv = trip*1000
  print trip_mv supply_ua
  * a losing output that leaves a valid low while lat is high voids the decision
  if a_lose lt lowvdd
    if b_lose lt lowvdd
      let decision_ns = 1e9*(a_decision gt b_decision ? a_decision : b_decision)
      print decision_ns
    end
  end
  set wr_singlescale
  set wr_vecnames
  wrdata kickback.txt v(p1e) v(p1) v(p2) v(vinpa) v(vinna) v(sipa) v(sina) v(vinpb) v(vinnb) v(sipb) v(sinb)
  wrdata outputs.txt v(lat) v(outpa) v(outna) v(outpb) v(outnb)
end
quit
.endc
.end
