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
.endc
.end
