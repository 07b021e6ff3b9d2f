VGA OTA output node time constant at 2 GHz
.param vctrl=0.9
.csparam vctrl_now={vctrl}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* quiet 50 ohm ports with pad capacitance
rs rfin 0 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

* OTA inputs held at AC ground, so the node sees no transconductance
xvga rfin rfout vctrl ibias vdd 0 inp inn cms inp inn cms otap otan otap otan vga_open
cinp inp 0 1u
cinn inn 0 1u

* differential test current into the OTA outputs
iop 0 otap dc 0 ac 0.5m
ion 0 otan dc 0 ac 0.5m 180

* a separate feedback network, driven at OUTN with INP shorted, gives Zf
xzf 0 0 zin 0 0 zout 0 0 0 0 0 0 0 0 ota_net
vzo zout 0 dc 0 ac 1
vzi zin 0 0

* a second combiner on its own bias, driven differentially through sense
* sources, gives the combiner's input capacitance; its inputs are AC coupled
xbias2 ibias2 vctrl2 itail2 itf2 icas2 icm2 icg2 ics2 icmb2 vdd 0 bias
ibias2 vdd ibias2 50u
vctl2 vctrl2 0 {vctrl}
xcomb2 combp combn rfout2 icmb2 vdd 0 combiner
rl2 rfout2 0 50
cpout2 rfout2 0 100f
vcp drvp combp 0
vcn drvn combn 0
vdp drvp 0 dc 0 ac 0.5
vdn drvn 0 dc 0 ac 0.5 180

.control
save v(otap) v(otan) i(vzi) i(vcp) i(vcn)
ac lin 1 2e9 2e9
let omega = 2*pi*2e9
let yzf = i(vzi)
let zf_ohm = mag(1/yzf)
let yp = 0.5e-3/v(otap)
let yn = -0.5e-3/v(otan)
let cout_p_ff = 1e15*(imag(yp) - imag(yzf))/omega
let cout_n_ff = 1e15*(imag(yn) - imag(yzf))/omega
let tau_p_ps = 1e12*zf_ohm*cout_p_ff*1e-15
let tau_n_ps = 1e12*zf_ohm*cout_n_ff*1e-15
let comb_cin_p_ff = 1e15*imag(i(vcp)/0.5)/omega
let comb_cin_n_ff = 1e15*imag(-i(vcn)/0.5)/omega
let comb_cin_max_ff = (comb_cin_p_ff + comb_cin_n_ff + abs(comb_cin_p_ff - comb_cin_n_ff))/2
let comb_cin_min_ff = (comb_cin_p_ff + comb_cin_n_ff - abs(comb_cin_p_ff - comb_cin_n_ff))/2
let comb_cin_diff_pct = 100*(comb_cin_max_ff - comb_cin_min_ff)/comb_cin_min_ff
print vctrl_now zf_ohm cout_p_ff cout_n_ff tau_p_ps tau_n_ps
print comb_cin_p_ff comb_cin_n_ff comb_cin_max_ff comb_cin_diff_pct
.endc
.end
