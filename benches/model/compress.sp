VGA output power against input power at 2 GHz, maximum gain
.param amplitude=20m
.include header.spice
.include cells.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 0.9
rctl ctl vctrl 10k

* 2 GHz tone from 50 ohm, amplitude set per run
vs src 0 dc 0 sin(0 {amplitude} 2e9)
rs src rfin 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
save v(rfout)
echo "# pin_dbm pout_dbm" > compress_transistor.txt

* each power settles 20 ns; the fundamental is taken over the next four cycles
foreach pin @POWERS@
  let emf = 2*sqrt(2*50*1e-3*10^($pin/10))
  alterparam amplitude = $&emf
  reset
  tran 5p 22n 20n 5p
  linearize v(rfout)
  let in_phase = mean(v(rfout)*sin(2*pi*2e9*time))
  let quadrature = mean(v(rfout)*cos(2*pi*2e9*time))
  let pout = 10*log10(2*(in_phase^2 + quadrature^2)/50/1e-3)
  echo "$pin $&pout" >> compress_transistor.txt
  destroy all
end
.endc
.end
