v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PAD dir=inout sim_pinnumber=1}
T {PAD} -55 -36 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=SENSE dir=inout sim_pinnumber=2}
T {SENSE} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=RET dir=inout sim_pinnumber=3}
T {RET} 55 -36 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=SUB dir=inout sim_pinnumber=4}
T {SUB} 55 24 0 1 0.15 0.15 {}
T {@symname} -40 -12 0 0 0.3 0.3 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
T {3+3 p+/n-well, 8x20 um} -55 42 0 0 0.12 0.12 {}
