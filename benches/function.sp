VGA gain step on a 2 GHz tone
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply and reference
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* control steps from minimum to maximum gain at 150 ns, 1 ns edge
vctl ctl 0 pwl(0 0.3 150n 0.3 151n 0.9)
rctl ctl vctrl 10k

* -30 dBm available from 50 ohm: 20 mV EMF amplitude
vs src 0 dc 0 sin(0 20m 2e9)
rs src rfin 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
save v(rfout)
tran 5p 400n 0 5p

* output amplitude at each control end, whole cycles after settling
meas tran out_low_rms rms v(rfout) from=100n to=150n
meas tran out_high_rms rms v(rfout) from=350n to=400n
let range_db = 20*log10(out_high_rms/out_low_rms)
let gain_low_db = 20*log10(2*out_low_rms/(20m/sqrt(2)))
let gain_high_db = 20*log10(2*out_high_rms/(20m/sqrt(2)))
print range_db gain_low_db gain_high_db
.endc
.end
