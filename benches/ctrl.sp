VGA gain against control voltage
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 0.3
rctl ctl vctrl 10k

* 50 ohm ports with pad capacitance
vs src 0 dc 0 ac 1
rs src rfin 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
save v(src) v(rfout)
shell rm -f ctrl_table.txt
echo "# vctrl_v gain_db phase_deg" > ctrl_table.txt

* step the control over 25 points, 2 GHz each
foreach control 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900
  alter @vctl[dc] = $control
  ac lin 1 2e9 2e9
  let s21 = 2*v(rfout)/v(src)
  let gain = db(s21)
  let phase = 180/pi*ph(s21)
  echo "$control $&gain $&phase" >> ctrl_table.txt
end
.endc
.end
