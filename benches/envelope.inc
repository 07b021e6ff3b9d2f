* 2 GHz envelope of a gain step

* The including deck drives nodes rfout (tone) and cm (OTA output common
* mode), and sets t_up, t_down and t_stop as both .param and .csparam.

* Keep each pole at 0.5 ns. The 4 GHz mixing product is then 0.6% of the
* envelope, and a dip 40 ns wide still reads within 0.05 dB.
.subckt envelope in i q
bmixi 0 mi i=v(in)*cos(2*pi*2e9*time)
rmi mi 0 1
cmi mi 0 0.5n
bfilti 0 i i=v(mi)
rfi i 0 1
cfi i 0 0.5n
bmixq 0 mq i=v(in)*sin(2*pi*2e9*time)
rmq mq 0 1
cmq mq 0 0.5n
bfiltq 0 q i=v(mq)
rfq q 0 1
cfq q 0 0.5n
.ends

xenvelope rfout env_i env_q envelope

.control
save v(env_i) v(env_q) v(cm)
tran 5p $&t_stop 0 5p

* envelope amplitude
let env = 2*sqrt(v(env_i)*v(env_i) + v(env_q)*v(env_q))
let cmv = v(cm)

* settled levels over the last 10 ns before each edge and the stop
let before_up = t_up - 10n
let before_down = t_down - 10n
let before_stop = t_stop - 10n
meas tran amp_low avg env from=$&before_up to=$&t_up
meas tran amp_high avg env from=$&before_down to=$&t_down
meas tran amp_end avg env from=$&before_stop to=$&t_stop
meas tran cm_final_up avg cmv from=$&before_down to=$&t_down
meas tran cm_final_down avg cmv from=$&before_stop to=$&t_stop
let range_db = 20*log10(amp_high/amp_low)
let return_db = 20*log10(amp_end/amp_low)

* deepest envelope in each step against its low end
meas tran amp_min_up min env from=$&t_up to=$&t_down
meas tran amp_min_down min env from=$&t_down to=$&t_stop
let dip_up_db = 20*log10(amp_min_up/amp_low)
let dip_down_db = 20*log10(amp_min_down/amp_end)

* last entry into the 0.5 dB band around each final level
* Floor the envelope at 1 pV because it starts from exactly zero, where the
* logarithm fails. Preset each entry time to the next edge, so an envelope
* that never crosses the band counts as not settled.
let error_up_db = abs(20*log10((env + 1e-12)/amp_high))
let error_down_db = abs(20*log10((env + 1e-12)/amp_end))
let enter_up = t_down
let enter_down = t_stop
meas tran enter_up when error_up_db=0.5 cross=last from=$&t_up to=$&t_down
meas tran enter_down when error_down_db=0.5 cross=last from=$&t_down to=$&t_stop
meas tran error_up_end find error_up_db at=$&t_down
meas tran error_down_end find error_down_db at=$&t_stop

* Take off the 1 ns group delay of the two poles. A level still outside the
* band at the next edge counts as not settled, whole segment.
let settle_up_ns = 1e9*(enter_up - t_up) - 1
let settle_down_ns = 1e9*(enter_down - t_down) - 1
if error_up_end > 0.5
  let settle_up_ns = 1e9*(t_down - t_up)
end
if error_down_end > 0.5
  let settle_down_ns = 1e9*(t_stop - t_down)
end

* common-mode extremes and largest excursion from each final value
meas tran cm_min min cmv from=0 to=$&t_stop
meas tran cm_max max cmv from=0 to=$&t_stop
let cm_offset_up = abs(cmv - cm_final_up)
let cm_offset_down = abs(cmv - cm_final_down)
meas tran cm_dev_up max cm_offset_up from=$&t_up to=$&t_down
meas tran cm_dev_down max cm_offset_down from=$&t_down to=$&t_stop

print range_db return_db dip_up_db dip_down_db settle_up_ns settle_down_ns
print cm_min cm_max cm_dev_up cm_dev_down
.endc
