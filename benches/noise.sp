VGA noise figure
.param vctrl=0.9
.csparam vctrl_now={vctrl}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* noiseless 50 ohm ports: F = 1 + inoise^2/(4 k 290 K 50 ohm)
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpin rfin 0 100f
rl rfout 0 50 noisy=0
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
noise v(rfout) vs lin 1 2e9 2e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print vctrl_now nf_db

* 0.5 to 4 GHz for the datasheet's plot; noise leaves its integrated plot current, and
* the spectrum is the plot before it
noise v(rfout) vs lin 71 0.5e9 4e9
setplot previous
let nf_wide = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))

* write the table without printing, so that no figure is added
shell rm -f nf_wide.txt
echo "# freq_hz nf_db" > nf_wide.txt
set appendwrite
set wr_singlescale
wrdata nf_wide.txt nf_wide
.endc
.end
