v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** dac6: .include cells/dac6.spice of sickle-tap"
generator="sickle-tap build, from the ports of cells/dac6.spice"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VP dir=inout sim_pinnumber=1}
L 4 -20 -100 -20 -80 {}
T {VP} -30 -77 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VN dir=inout sim_pinnumber=2}
L 4 -20 100 -20 80 {}
T {VN} -30 65 0 0 0.2 0.2 {}
B 5 17.5 -102.5 22.5 -97.5 {name=VDD dir=inout sim_pinnumber=3}
L 4 20 -100 20 -80 {}
T {VDD} 10 -77 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout sim_pinnumber=4}
L 4 20 100 20 80 {}
T {VSS} 10 65 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D5 dir=in sim_pinnumber=5}
L 4 -120 -60 -100 -60 {}
T {D5} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D4 dir=in sim_pinnumber=6}
L 4 -120 -40 -100 -40 {}
T {D4} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D3 dir=in sim_pinnumber=7}
L 4 -120 -20 -100 -20 {}
T {D3} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=D2 dir=in sim_pinnumber=8}
L 4 -120 0 -100 0 {}
T {D2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=D1 dir=in sim_pinnumber=9}
L 4 -120 20 -100 20 {}
T {D1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=D0 dir=in sim_pinnumber=10}
L 4 -120 40 -100 40 {}
T {D0} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=HIZ_N dir=in sim_pinnumber=11}
L 4 -120 60 -100 60 {}
T {HIZ_N} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out sim_pinnumber=12}
L 4 120 0 100 0 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
