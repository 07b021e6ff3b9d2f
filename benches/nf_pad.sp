Noise figure method, matched 3 dB pad
* A matched T pad of power loss 2 in a 50 ohm system has F = 1 + T/290 K,
* 3.09 dB at 27 C and 3.49 dB at 85 C. The port resistors are noiseless so
* that F follows its definition at every temperature.

vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 8.5786
r2 mid 0 141.421
r3 mid out 8.5786
rl out 0 50 noisy=0
btemp temp_node 0 v=temper

.control
op
let celsius = v(temp_node)

noise v(out) vs lin 1 2e9 2e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_expected_db = 10*log10(1 + (op1.celsius + 273.15)/290)
let nf_error_db = nf_db - nf_expected_db
print nf_db nf_expected_db nf_error_db
.endc
.end
