v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=PD dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=GS dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RFIN dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=TANK dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=RFOUT dir=out}
T {VDD} -45 -76 0 0 0.2 0.2 {}
T {TANK} 35 -76 0 0 0.2 0.2 {}
T {VSS} -8 64 0 0 0.2 0.2 {}
T {RFIN} -95 -46 0 0 0.2 0.2 {}
T {PD} -95 14 0 0 0.2 0.2 {}
T {GS} -95 34 0 0 0.2 0.2 {}
T {RFOUT} 65 -46 0 0 0.2 0.2 {}
T {@symname} -45 -16 0 0 0.3 0.3 {}
T {@name} 105 -96 0 0 0.2 0.2 {}
