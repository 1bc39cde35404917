v {xschem version=3.4.7 file_version=1.2
* Written by SASHA, sasha/bin/sasha size, from spec/lna.spec. Do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
L 4 -140 -40 -100 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RFIN dir=in sim_pinnumber=1}
T {RFIN} -95 -44 0 0 0.2 0.2 {}
L 4 140 0 100 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=RFOUT dir=out sim_pinnumber=2}
T {RFOUT} 95 -4 0 1 0.2 0.2 {}
L 4 0 -120 0 -80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VCC dir=inout sim_pinnumber=3}
T {VCC} 4 -75 0 0 0.2 0.2 {}
L 4 -40 120 -40 80 {}
B 5 -42.5 117.5 -37.5 122.5 {name=GNDE dir=inout sim_pinnumber=4}
T {GNDE} -36 60 0 0 0.2 0.2 {}
L 4 40 120 40 80 {}
B 5 37.5 117.5 42.5 122.5 {name=GND dir=inout sim_pinnumber=5}
T {GND} 44 60 0 0 0.2 0.2 {}
L 4 -140 40 -100 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IREF dir=in sim_pinnumber=6}
T {IREF} -95 36 0 0 0.2 0.2 {}
