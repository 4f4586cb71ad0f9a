* trip point of the comparator by bisection, each trial a full period after one at the opposite threshold
.include benches/clocks.sp
.param dtrial=0.125
vdd vdd 0 {vdd}
iib vdd ib 1u
vp1 p1 0 pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 pulse(0 {vdd} {p2_rise+tpre} {edge} {edge} {p2_fall-p2_rise-tpre-edge} {period})
* the trial level follows one edge after p2 falls in the first period
.param move={p2_fall+2*edge}
vip sip 0 pwl(0 0.8375 {move} 0.8375 {move+edge} {0.9+dtrial/2})
vin sin 0 pwl(0 0.9625 {move} 0.9625 {move+edge} {0.9-dtrial/2})
vrp srp 0 0.9625
vrn srn 0 0.8375
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp 0 1p
cin vinn 0 1p
xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator
* a 2 ns step limit with trtol=1, as in the offset bench
.option trtol=1
.csparam run_end={period+p2_fall-edge}
.csparam logic_high={vdd/2}
.csparam logic_low={vdd/10}
.control
let low = -0.5
let high = 0.5
let decided_high = 0
let decided_low = 0
let undecided = 0
repeat 15
  if undecided = 0
    let middle = (low + high)/2
    alterparam dtrial = $&middle
    reset
    tran 1n $&run_end 0 2n
    * a trial decides only when the winning output is above vdd/2 and the losing one below vdd/10
    let up = v(outp)[length(v(outp))-1]
    let down = v(outn)[length(v(outn))-1]
    if up > logic_high and down < logic_low
      let high = middle
      let decided_high = decided_high + 1
    else
      if down > logic_high and up < logic_low
        let low = middle
        let decided_low = decided_low + 1
      else
        echo "trial at $&middle decides neither way"
        let undecided = 1
      end
    end
    destroy tran1
  end
end
* a search in which every trial decides the same way, or a trial decides neither way, prints no trip point
if decided_high > 0 and decided_low > 0 and undecided = 0
  let trip_mv = (low + high)/2*1000
  let offset_mv = trip_mv - 125
  print trip_mv offset_mv
end
print decided_high decided_low
quit
.endc
.end
