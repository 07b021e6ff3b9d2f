* no_transistor: wiring capacitance and a resistor only
.subckt ota_core tg VSS
X93 tg VSS VSS rppd l=20u w=1u
Cw0 tg VSS 2.7664e-16
.ends
