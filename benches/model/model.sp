VGA model in the testbench of the transistors
.param amplitude=20m
.include vga_params.spice
.temp @TEMP@

* supply, reference and control
vdd vdd 0 @VDD@
ibias vdd ibias 50u
vctl ctl 0 0.9
rctl ctl vctrl 10k

* 50 ohm ports with pad capacitance, driven from either side
vs src 0 dc 0 ac 1 sin(0 {amplitude} 2e9)
rs src rfin 50 noisy=0
cpin rfin 0 100f
vo osrc 0 dc 0 ac 0
ro osrc rfout 50 noisy=0
cpout rfout 0 100f

nvga rfin rfout vctrl ibias vdd 0 vga_fitted

.control
pre_osdi vga.osdi

* noise at maximum gain, before the save list, which noise can't run with
alter @vctl[dc] = 0.9
noise v(rfout) vs lin 1 2e9 2e9
setplot noise1
let inoise_v = inoise_spectrum
print inoise_v
save v(src) v(rfin) v(rfout) v(osrc)

* gain against control, 25 points at 2 GHz
echo "# vctrl_v gain_db phase_deg" > model_ctrl_table.txt
foreach control @CONTROLS@
  alter @vctl[dc] = $control
  ac lin 1 2e9 2e9
  let s21 = 2*v(rfout)/v(src)
  let gain = db(s21)
  let phase = 180/pi*ph(s21)
  echo "$control $&gain $&phase" >> model_ctrl_table.txt
end

* ports at maximum gain
alter @vctl[dc] = 0.9
ac lin 1 2e9 2e9
let s11_db = db(2*v(rfin)/v(src) - 1)
print s11_db
alter @vs[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 2e9 2e9
let s22_db = db(2*v(rfout)/v(osrc) - 1)
print s22_db

* output power against input power at maximum gain
echo "# pin_dbm pout_dbm" > compress_model.txt
foreach pin @POWERS@
  let emf = 2*sqrt(2*50*1e-3*10^($pin/10))
  alterparam amplitude = $&emf
  reset
  tran 2p 7n 5n 2p
  linearize v(rfout)
  let in_phase = mean(v(rfout)*sin(2*pi*2e9*time))
  let quadrature = mean(v(rfout)*cos(2*pi*2e9*time))
  let pout = 10*log10(2*(in_phase^2 + quadrature^2)/50/1e-3)
  echo "$pin $&pout" >> compress_model.txt
  destroy all
end
.endc
.end
