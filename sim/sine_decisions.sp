* decisions on a full-scale sine near 1 MHz against the MDAC's own sample, with the stage's MDAC network on each pin
.include benches/clocks.sp
* shoalfit.decisions gives amplitude, vcm, threshold, vcm1 and the sizes of SWI and SWG from the stage file
.param first_delay=22n cs_side=22.21 decisions=5

* clocks, with p1 and p1e high at the operating point
vp1 p1 0 pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 pulse(0 {vdd} {p2_rise+tpre} {edge} {edge} {p2_fall-p2_rise-tpre-edge} {period})

* The sine crosses zero first_delay before the fall of p1e in period 1, and 2 ns nearer to it in each later
* period, on a falling slope in odd periods and a rising one in even periods.
.param half_cycle={period+2n}
.param fin={1/(2*half_cycle)}
.param t_zero={p1e_fall+period-first_delay-half_cycle}
vsp sp 0 sin({vcm} {amplitude/2} {fin} 0 0 {-360*fin*t_zero})
vsn sn 0 sin({vcm} {-amplitude/2} {fin} 0 0 {-360*fin*t_zero})
rip sp vinp 1k
rin sn vinn 1k
vrh srh 0 {vcm+threshold/2}
vrl srl 0 {vcm-threshold/2}

* instance A decides against +125 mV and draws its mismatch first, instance B against -125 mV
vdda vdda 0 {vdd}
iiba vdda iba 1u
rrpa srh refpa 1k
rrna srl refna 1k
xa vinp vinn refpa refna p1 p1e p2 lat outpa outna iba vdda 0 comparator
cla outpa 0 30f
clb outna 0 30f
vddb vddb 0 {vdd}
iibb vddb ibb 1u
rrpb srl refpb 1k
rrnb srh refnb 1k
xb vinp vinn refpb refnb p1 p1e p2 lat outpb outnb ibb vddb 0 comparator
clc outpb 0 30f
cld outnb 0 30f

* MDAC sampling network on each pin: SWI with its gate at the pin plus vdd while p1 is high, Cs, SWG on p1e to Vcm1.
* Cs is a MIM capacitor of 1.000 pF at typical capacitors, so that it follows the capacitor corner. The kit's
* devices use mult only to scale their mismatch, so mult=1e12 leaves the MDAC without mismatch.
vcm1 mdac_cm 0 {vcm1}
bswip mdac_gp 0 v=(v(vinp)+{vdd})*v(p1)/{vdd}
xswip vinp mdac_gp mdac_bp 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l} mult=1e12
xcsp mdac_bp mdac_sp sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} mult=1e12
xswgp mdac_sp p1e mdac_cm 0 sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l} mult=1e12
bswin mdac_gn 0 v=(v(vinn)+{vdd})*v(p1)/{vdd}
xswin vinn mdac_gn mdac_bn 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l} mult=1e12
xcsn mdac_bn mdac_sn sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} mult=1e12
xswgn mdac_sn p1e mdac_cm 0 sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l} mult=1e12

.option trtol=1
.csparam period={period}
.csparam sample_at={p1e_fall+edge+0.5n}
.csparam decide_at={p2_fall-edge}
.csparam run_end={(decisions+1)*period}
.csparam decisions={decisions}

.control
tran 1n $&run_end 0 4n
let held = (v(mdac_bp)-v(mdac_sp))-(v(mdac_bn)-v(mdac_sn))
echo "periods = $&decisions"
let k = 1
repeat $&decisions
  let at = k*period + sample_at
  meas tran sampled find held at=$&at
  let at = k*period + decide_at
  meas tran a_up find v(outpa) at=$&at
  meas tran a_down find v(outna) at=$&at
  meas tran b_up find v(outpb) at=$&at
  meas tran b_down find v(outnb) at=$&at
  let sample_mv = sampled*1000
  echo "sample_mv_$&k = $&sample_mv"
  echo "a_outp_$&k = $&a_up"
  echo "a_outn_$&k = $&a_down"
  echo "b_outp_$&k = $&b_up"
  echo "b_outn_$&k = $&b_down"
  let k = k + 1
end
quit
.endc
.end
