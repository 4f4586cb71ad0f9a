* MDAC switches SWG and SWI at their operating points, and the triode points of the hand formula
vdd vdd 0 {vdd}

* switches at their own bias, 1 mV across each; the gate is boosted by its source voltage when *_boost is 1
vgswg gswg 0 {vdd+swg_boost*vcm1}
vdswg dswg 0 {vcm1+0.5m}
vsswg sswg 0 {vcm1-0.5m}
xswg dswg gswg sswg 0 sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l}
vgswi gswi 0 {vdd+swi_boost*vcm}
vdswi dswi 0 {vcm+0.5m}
vsswi sswi 0 {vcm-0.5m}
xswi dswi gswi sswi 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}
vgtop gtop 0 {vdd+swi_boost*vtop}
vdtop dtop 0 {vtop+0.5m}
vstop stop 0 {vtop-0.5m}
xswitop dtop gtop stop 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}

* hand-formula points of each geometry: full and lowered gate drive at zero source-body voltage, then full drive at vsb_fit
vdlow dlow 0 0.5m
vslow slow 0 -0.5m
vglow glow 0 {vdd-vgs_step}
vdfit dfit 0 {vsb_fit+0.5m}
vsfit sfit 0 {vsb_fit-0.5m}
vgfit gfit 0 {vsb_fit+vdd}
vsgfull sgfull 0 -0.5m
vsglow sglow 0 -0.5m
vsgfit sgfit 0 {vsb_fit-0.5m}
vsifull sifull 0 -0.5m
vsilow silow 0 -0.5m
vsifit sifit 0 {vsb_fit-0.5m}
xgfull dlow vdd sgfull 0 sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l}
xglow dlow glow sglow 0 sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l}
xgfit dfit gfit sgfit 0 sky130_fd_pr__nfet_01v8 w={swg_w} l={swg_l}
xifull dlow vdd sifull 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}
xilow dlow glow silow 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}
xifit dfit gfit sifit 0 sky130_fd_pr__nfet_01v8 w={swi_w} l={swi_l}
.control
op
let swg_r_op = 1m/i(vsswg)
let swi_r_op = 1m/i(vsswi)
let swi_top_r_op = 1m/i(vstop)
let swg_vth = @m.xswg.msky130_fd_pr__nfet_01v8[vth]
let swi_vth = @m.xswi.msky130_fd_pr__nfet_01v8[vth]
let swi_top_vth = @m.xswitop.msky130_fd_pr__nfet_01v8[vth]
let swg_g_full = i(vsgfull)/1m
let swg_g_low = i(vsglow)/1m
let swg_g_fit = i(vsgfit)/1m
let swi_g_full = i(vsifull)/1m
let swi_g_low = i(vsilow)/1m
let swi_g_fit = i(vsifit)/1m
print swg_r_op swi_r_op swi_top_r_op swg_vth swi_vth swi_top_vth
print swg_g_full swg_g_low swg_g_fit swi_g_full swi_g_low swi_g_fit
quit
.endc
.end
