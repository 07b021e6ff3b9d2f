VGA gain and port admittances at 2 GHz
.include header.spice
.include cells.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 0.3
rctl ctl vctrl 10k

* 50 ohm ports with pad capacitance, driven from either side
vs src 0 dc 0 ac 1
rs src rfin 50
cpin rfin 0 100f
vo osrc 0 dc 0 ac 0
ro osrc rfout 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
save v(src) v(rfin) v(rfout) v(osrc) v(ibias) i(vdd) i(vctl)
echo "# vctrl_v gain_db phase_deg" > gain_table.txt
echo "# vctrl_v g_in_s c_in_f g_out_s c_out_f s11_db s22_db" > port_table.txt
echo "# vctrl_v i_vdd_a v_ibias_v i_vctrl_a" > pin_table.txt
foreach control @CONTROLS@
  alter @vctl[dc] = $control
  alter @vs[acmag] = 1
  alter @vo[acmag] = 0
  ac lin 1 2e9 2e9
  let s21 = 2*v(rfout)/v(src)
  let gain = db(s21)
  let phase = 180/pi*ph(s21)
  echo "$control $&gain $&phase" >> gain_table.txt

  * admittance into RFIN, pad capacitance taken out
  let y_in = (v(src) - v(rfin))/50/v(rfin)
  let g_in = real(y_in)
  let c_in = imag(y_in)/(2*pi*2e9) - 100f
  let s11 = db(2*v(rfin)/v(src) - 1)
  set g_in = "$&g_in"
  set c_in = "$&c_in"
  set s11 = "$&s11"

  * admittance into RFOUT, driven from the load side
  alter @vs[acmag] = 0
  alter @vo[acmag] = 1
  ac lin 1 2e9 2e9
  let y_out = (v(osrc) - v(rfout))/50/v(rfout)
  let g_out = real(y_out)
  let c_out = imag(y_out)/(2*pi*2e9) - 100f
  let s22 = db(2*v(rfout)/v(osrc) - 1)
  echo "$control $g_in $c_in $&g_out $&c_out $s11 $&s22" >> port_table.txt

  * supply current, reference pin voltage and control current
  op
  let i_vdd = -i(vdd)
  let i_vctrl = -i(vctl)
  let v_ibias = v(ibias)
  echo "$control $&i_vdd $&v_ibias $&i_vctrl" >> pin_table.txt
end
.endc
.end
