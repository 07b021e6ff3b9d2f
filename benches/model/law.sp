VGA control law, k = Gm Zf of the OTA at 2 GHz
.include header.spice
.include cells.spice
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

xvga rfin rfout vctrl ibias vdd 0 inp inn cms inp inn cms otap otan otapc otanc vga_open

* core outputs held at AC ground through sense sources
vsp otapc otap 0
vsn otanc otan 0
cshp otap 0 1n
cshn otan 0 1n

* a separate feedback network, driven at OUTN with INP shorted, gives Zf
xzf 0 0 zin 0 0 zout 0 0 0 0 0 0 0 0 ota_net
vzo zout 0 dc 0 ac 1
vzi zin 0 0

.control
save v(inp) v(inn) i(vsp) i(vsn) i(vzi)
echo "# vctrl_v k_mag k_deg" > law_table.txt
foreach control @CONTROLS@
  alter @vctl[dc] = $control
  ac lin 1 2e9 2e9
  let k = (i(vsp) - i(vsn))/(v(inp) - v(inn))/i(vzi)
  let k_mag = mag(k)
  let k_deg = 180/pi*ph(k)
  echo "$control $&k_mag $&k_deg" >> law_table.txt
end
.endc
.end
