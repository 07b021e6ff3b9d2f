VGA S-parameters
.param vctrl=0.9
.csparam vctrl_now={vctrl}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* 50 ohm ports with pad capacitance
vs src 0 dc 0 ac 1
rs src rfin 50
cpin rfin 0 100f
vo osrc 0 dc 0 ac 0
ro osrc rfout 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
save v(src) v(rfin) v(rfout) v(osrc)
ac lin 31 1e9 2.5e9

* forward gain and input match
let s21 = 2*v(rfout)/v(src)
let s21_db = db(s21)
let s11_db_f = db(2*v(rfin)/v(src) - 1)
meas ac gain_db find s21_db at=2e9
let flat_db = vecmax(abs(s21_db - gain_db))
let s11_db = vecmax(s11_db_f)
print vctrl_now gain_db flat_db s11_db

* output match, driven from the load side
alter @vs[acmag]=0
alter @vo[acmag]=1
ac lin 31 1e9 2.5e9
let s22_db = vecmax(db(2*v(rfout)/v(osrc) - 1))

print s22_db

* 0.5 to 4 GHz for the datasheet's plots, output drive first as it stands
ac lin 71 0.5e9 4e9
let s22_wide = db(2*v(rfout)/v(osrc) - 1)
set reverse_plot = $curplot
alter @vo[acmag]=0
alter @vs[acmag]=1
ac lin 71 0.5e9 4e9
let s21_wide = 2*v(rfout)/v(src)
let s21_db_wide = db(s21_wide)
let s21_deg_wide = 180/pi*ph(s21_wide)
let s11_db_wide = db(2*v(rfin)/v(src) - 1)
let s22_db_wide = {$reverse_plot}.s22_wide

* write the table without printing, so that no figure is added
shell rm -f sparam_wide.txt
echo "# freq_hz s21_db s21_deg s11_db s22_db" > sparam_wide.txt
set appendwrite
set wr_singlescale
wrdata sparam_wide.txt s21_db_wide s21_deg_wide s11_db_wide s22_db_wide
.endc
.end
