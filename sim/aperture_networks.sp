* MDAC sampling network and comparator input network in track, driven by a differential step and a sine in series, flat netlist with ammeters
vss vss 0 0
vdd vdd 0 {vdd}
iib vdd ibias 1u
vp1 p1 0 {vdd}
vp1e p1e 0 {vdd}
vp2 p2 0 0
vlat lat 0 0
vsp vinp stepp sin(0 {amplitude/2} {fin} {t_start})
vsn vinn stepn sin(0 {-amplitude/2} {fin} {t_start})
vip stepp 0 pwl(0 {vcm} {t_step} {vcm} {t_step+t_edge} {vcm+step/2})
vin stepn 0 pwl(0 {vcm} {t_step} {vcm} {t_step+t_edge} {vcm-step/2})
vrp refp 0 {vcm+threshold/2}
vrn refn 0 {vcm-threshold/2}

* MDAC sampling network of each side: SWI, Cs, ammeter, SWG to Vcm1; a gate with *_boost = 1 follows its source
vcm1 mdac_cm 0 {vcm1}
vswg mdac_gg 0 {vdd+swg_boost*vcm1}
bswip mdac_gp 0 v=v(vinp)*{swi_boost}+{vdd}
xswip vinp mdac_gp mdac_bp vss sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}
csp mdac_bp mdac_sp {cs}
vswgp mdac_sp mdac_gsp 0
xswgp mdac_gsp mdac_gg mdac_cm vss sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l}
bswin mdac_gn 0 v=v(vinn)*{swi_boost}+{vdd}
xswin vinn mdac_gn mdac_bn vss sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}
csn mdac_bn mdac_sn {cs}
vswgn mdac_sn mdac_gsn 0
xswgn mdac_gsn mdac_gg mdac_cm vss sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l}
.csparam t_stop={t_stop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.02n $&t_stop 0 0.02n
wrdata waves.txt i(vswgp) i(vswgn) i(vazp) i(vazn)
quit
.endc
.end
