VGA OTA loop gains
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

xvga rfin rfout vctrl ibias vdd 0 inpn innn cmsn inpc innc cmsc otap otan otap otan vga_open

* Tian probes: series source from the network side to the core gate, and a
* current into the core side; differential at INP/INN, common mode at CMS
vdp inpc inpn dc 0 ac 0
vdn innc innn dc 0 ac 0 180
idp 0 inpc dc 0 ac 0
idn 0 innc dc 0 ac 0 180
vcp cmsc cmsn dc 0 ac 0
icp 0 cmsc dc 0 ac 0

.control
save v(inpc) v(innc) v(cmsc) i(vdp) i(vdn) i(vcp)

* differential loop: voltage run, then current run
alter @vdp[acmag]=1
alter @vdn[acmag]=1
ac dec 20 1e6 1e11
let vv = (v(inpc) - v(innc))/2
let iv = (i(vdp) - i(vdn))/2
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @idp[acmag]=1
alter @idn[acmag]=1
ac dec 20 1e6 1e11
let vc = (v(inpc) - v(innc))/2
let ic = (i(vdp) - i(vdn))/2
let loop = -1/(1 - 1/(2*(ac1.iv*vc - ac1.vv*ic) + ac1.vv + ic))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
let peak_db = vecmax(loop_db)
let pm_deg = 180
if peak_db > 0
  meas ac f_unity when loop_db=0 fall=last
  meas ac phase_unity find loop_deg at=f_unity
  let pm_deg = 180 + phase_unity
else
  echo "differential loop: no unity crossing, peak $&peak_db dB, margin printed as 180 deg"
end
print vctrl_now peak_db pm_deg

* common-mode loop at CMS
alter @idp[acmag]=0
alter @idn[acmag]=0
alter @vcp[acmag]=1
ac dec 20 1e6 1e11
let vv = v(cmsc)
let iv = i(vcp)
alter @vcp[acmag]=0
alter @icp[acmag]=1
ac dec 20 1e6 1e11
let vc = v(cmsc)
let ic = i(vcp)
let cm_loop = -1/(1 - 1/(2*(ac3.iv*vc - ac3.vv*ic) + ac3.vv + ic))
let cm_loop_db = db(cm_loop)
let cm_loop_deg = 180*cph(cm_loop)/pi
let cm_peak_db = vecmax(cm_loop_db)
let cm_pm_deg = 180
if cm_peak_db > 0
  meas ac cm_f_unity when cm_loop_db=0 fall=last
  meas ac cm_phase_unity find cm_loop_deg at=cm_f_unity
  let cm_pm_deg = 180 + cm_phase_unity
else
  echo "common-mode loop: no unity crossing, peak $&cm_peak_db dB, margin printed as 180 deg"
end
print cm_peak_db cm_pm_deg
.endc
.end
