VGA output power against input power at 2 GHz
.param vctrl=0.9
.param amplitude=20m
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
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
shell rm -f compress_table.txt
echo "# pin_dbm pout_dbm" > compress_table.txt

* step the available input power; each run settles 30 ns, then 10 cycles
foreach pin -30 -25 -20 -17 -14 -11 -8 -5
  let emf = 2*sqrt(2*50*1e-3*10^($pin/10))
  alterparam amplitude = $&emf
  reset
  tran 5p 35n 30n 5p
  meas tran vout_rms rms v(rfout) from=30n to=35n
  let pout_dbm = 10*log10(vout_rms^2/50/1e-3)
  echo "$pin $&pout_dbm" >> compress_table.txt
  destroy all
end
.endc
.end
