VGA noise at 2 GHz, maximum gain
.include header.spice
.include cells.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 0.9
rctl ctl vctrl 10k

* noiseless 50 ohm ports
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpin rfin 0 100f
rl rfout 0 50 noisy=0
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
noise v(rfout) vs lin 1 2e9 2e9
setplot noise1
let inoise_v = inoise_spectrum
print inoise_v
.endc
.end
