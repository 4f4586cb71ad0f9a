* residual offset after auto-zero: trip point by bisection, with 30 fF on one output and then on the other
.param tpre=20n
.param dtrial=-0.25
.param load_outp=30f load_outn=0

vdd vdd 0 {vdd}
iib vdd ib 1u

* clocks, with p1 and p1e already high at the operating point
vp1 p1 0 pulse({vdd} 0 240n 1n 1n 258n 500n)
vp1e p1e 0 pulse({vdd} 0 237n 1n 1n 261n 500n)
vp2 p2 0 pulse(0 {vdd} 245n 1n 1n 244n 500n)
vlat lat 0 pulse(0 {vdd} {245n+tpre} 1n 1n {244n-tpre} 500n)

* The operating point is solved in track with the input at the opposite
* threshold (-125 mV), and the trial input follows within 1 ns.  A summing
* node that only the DC solution sets then holds the charge of the opposite
* threshold, not that of the trial.
vip sip 0 pwl(0 0.8375 1n {0.9+dtrial/2})
vin sin 0 pwl(0 0.9625 1n {0.9-dtrial/2})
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

.control
* vector(2) counts 0 and 1, so both start from zero explicitly
let shift = vector(2)*0
let valid = vector(2)*0
let side = 0
repeat 2
  if side = 0
    alterparam load_outp = 30f
    alterparam load_outn = 0
  else
    alterparam load_outp = 0
    alterparam load_outn = 30f
  end

  * bisection over the whole input range
  let low = -0.5
  let high = 0.5
  let decided_high = 0
  let decided_low = 0
  let undecided = 0
  repeat 15
    let middle = (low + high)/2
    alterparam dtrial = $&middle
    reset
    * one period, read just before p2 and lat fall
    tran 1n 489n 0 2n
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
        let undecided = undecided + 1
      end
    end
    destroy all
  end
  echo "search $&side: $&decided_high trials high, $&decided_low low, $&undecided undecided"

  * no trip point unless both decisions were seen, and every trial was clean
  if decided_high > 0 and decided_low > 0 and undecided = 0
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
