* decision time at 1 mV overdrive, supply current and kickback, two instances deciding in opposite orders
.param tpre=20n
.param halfvdd={vdd/2}
.param dtrial=0.125 trip=0.125

* clocks, with p1 and p1e already high at the operating point
vp1 p1 0 pulse({vdd} 0 240n 1n 1n 258n 500n)
vp1e p1e 0 pulse({vdd} 0 237n 1n 1n 261n 500n)
vp2 p2 0 pulse(0 {vdd} 245n 1n 1n 244n 500n)
vlat lat 0 pulse(0 {vdd} {245n+tpre} 1n 1n {244n-tpre} 500n)

* references at +125 mV through 1 kohm
vrp srp 0 0.9625
vrn srn 0 0.8375

* instance A: opposite threshold at the operating point, then the trial; in the measurement run 20 mV below the trip, 1 mV above, 20 mV below
vipa sipa 0 pwl(0 0.8375 1n {0.9+dtrial/2} 500n {0.9+dtrial/2} 501n {0.9+(trip+0.001)/2} 1000n {0.9+(trip+0.001)/2} 1001n {0.9+(trip-0.02)/2})
vina sina 0 pwl(0 0.9625 1n {0.9-dtrial/2} 500n {0.9-dtrial/2} 501n {0.9-(trip+0.001)/2} 1000n {0.9-(trip+0.001)/2} 1001n {0.9-(trip-0.02)/2})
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

* instance B: the mirror of A, 20 mV above the trip, 1 mV below, 20 mV above
vipb sipb 0 pwl(0 0.8375 1n {0.9+dtrial/2} 500n {0.9+dtrial/2} 501n {0.9+(trip-0.001)/2} 1000n {0.9+(trip-0.001)/2} 1001n {0.9+(trip+0.02)/2})
vinb sinb 0 pwl(0 0.9625 1n {0.9-dtrial/2} 500n {0.9-dtrial/2} 501n {0.9-(trip-0.001)/2} 1000n {0.9-(trip-0.001)/2} 1001n {0.9-(trip+0.02)/2})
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
.csparam lose_from={746n+tpre}
.control
* trip point of instance A, each trial one period from the opposite threshold
let low = -0.5
let high = 0.5
let decided_high = 0
let decided_low = 0
repeat 15
  let middle = (low + high)/2
  alterparam dtrial = $&middle
  reset
  tran 1n 489n 0 2n
  let up = v(outpa)[length(v(outpa))-1]
  let down = v(outna)[length(v(outna))-1]
  if up gt down
    let high = middle
    let decided_high = decided_high + 1
  else
    let low = middle
    let decided_low = decided_low + 1
  end
  destroy all
end
let trip = (low + high)/2
print decided_high decided_low

* three periods: the opposite decision, the decision at 1 mV, and the opposite again for the supply average
if decided_high > 0
  if decided_low > 0
    alterparam dtrial = $&trip
    alterparam trip = $&trip
    reset
    tran 0.1n 1500n 0 0.5n
    meas tran p2_rise when v(p2)=$&halfvdd rise=2
    meas tran a_win when v(outpa)=$&halfvdd rise=last from=745n to=990n
    meas tran b_win when v(outnb)=$&halfvdd rise=last from=745n to=990n
    meas tran a_lose max v(outna) from=$&lose_from to=990n
    meas tran b_lose max v(outpb) from=$&lose_from to=990n
    meas tran a_supply avg i(vdda) from=1000n to=1500n
    meas tran b_supply avg i(vddb) from=1000n to=1500n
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
  end
end
quit
.endc
.end
