v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @model"
template="name=x1 model=vga"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -60 -30 -60 30 {}
L 4 -60 30 0 0 {}
L 4 0 0 -60 -30 {}
L 4 -45 25 -15 -25 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -40 140 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RFIN dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=RFOUT dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=VCTRL dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@name} -115 -75 0 0 0.25 0.25 {}
T {@model} -115 -55 0 0 0.2 0.2 {}
T {VGA 1-2.5 GHz} 15 -15 0 0 0.2 0.2 {}
T {RFIN} -115 -46 0 0 0.15 0.15 {}
T {RFOUT} 115 -46 0 1 0.15 0.15 {}
T {VCTRL} -115 34 0 0 0.15 0.15 {}
T {IBIAS} -115 54 0 0 0.15 0.15 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
