Known-answer check of the gain-step envelope
.param t_up=100n t_down=250n t_stop=400n
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_stop={t_stop}

* Setting tone=0 removes the signal, and the run must then fail.
.param tone=1

* levels and step shapes
.param a_start=10m a_high=60m a_end=12m
.param dip_up=5m width_up=40n tau_up=10n
.param dip_down=3m width_down=40n tau_down=8n
.param cm_start=0.66 cm_low=0.56 cm_up=0.65 cm_peak=0.71 cm_down=0.67
.csparam a_start={a_start}
.csparam a_high={a_high}
.csparam a_end={a_end}
.csparam dip_up={dip_up}
.csparam width_up={width_up}
.csparam tau_up={tau_up}
.csparam dip_down={dip_down}
.csparam width_down={width_down}
.csparam tau_down={tau_down}
.csparam cm_low={cm_low}
.csparam cm_up={cm_up}
.csparam cm_peak={cm_peak}
.csparam cm_down={cm_down}

* Give the up step a raised-cosine dip and the down step a raised-cosine
* fall to an undershoot, each followed by an exponential approach. The end
* level differs from the start level, so a swapped reference shows.
bamp amp 0 v=tone*(time < t_up ? a_start :
+ time < t_up + width_up ? a_start - dip_up*sin(pi*(time - t_up)/width_up)*sin(pi*(time - t_up)/width_up) :
+ time < t_down ? a_high - (a_high - a_start)*exp(-(time - t_up - width_up)/tau_up) :
+ time < t_down + width_down ? a_end - dip_down + (a_high - a_end + dip_down)*cos(pi*(time - t_down)/(2*width_down))*cos(pi*(time - t_down)/(2*width_down)) :
+ a_end - dip_down*exp(-(time - t_down - width_down)/tau_down))

* 2 GHz tone at an arbitrary phase into 50 ohm
brf rfout 0 v=v(amp)*cos(2*pi*2e9*time + 0.7)
rl rfout 0 50

* common mode with a dip after the up edge and a peak after the down edge
vcm cm 0 pwl(0 {cm_start} {t_up} {cm_start} {t_up + 10n} {cm_low} {t_up + 60n} {cm_up} {t_down} {cm_up}
+ {t_down + 5n} {cm_peak} {t_down + 45n} {cm_down} {t_stop} {cm_down})

.include $ROOT/benches/envelope.inc

.control
* known answers
let band = 1 - 10^(-0.5/20)
let range_known = 20*log10(a_high/a_start)
let dip_up_known = 20*log10((a_start - dip_up)/a_start)
let dip_down_known = 20*log10((a_end - dip_down)/a_end)
let settle_up_known = 1e9*(width_up + tau_up*ln((a_high - a_start)/(a_high*band)))
let settle_down_known = 1e9*(width_down + tau_down*ln(dip_down/(a_end*band)))
print range_known dip_up_known dip_down_known settle_up_known settle_down_known

* errors against them
let level_error_db = 20*log10(amp_high/a_high)
let range_error_db = range_db - range_known
let dip_up_error_db = dip_up_db - dip_up_known
let dip_down_error_db = dip_down_db - dip_down_known
let settle_up_error_ns = settle_up_ns - settle_up_known
let settle_down_error_ns = settle_down_ns - settle_down_known
let cm_min_error_mv = 1000*(cm_min - cm_low)
let cm_max_error_mv = 1000*(cm_max - cm_peak)
let cm_dev_up_error_mv = 1000*(cm_dev_up - (cm_up - cm_low))
let cm_dev_down_error_mv = 1000*(cm_dev_down - (cm_peak - cm_down))
print level_error_db range_error_db dip_up_error_db dip_down_error_db settle_up_error_ns settle_down_error_ns
print cm_min_error_mv cm_max_error_mv cm_dev_up_error_mv cm_dev_down_error_mv
.endc
.end
