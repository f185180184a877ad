v {xschem version=3.4.7 file_version=1.2 written by abbot-settle views from the design file; remake it with that command rather than editing it}
G {}
K {type=subcircuit
format="@name @pinlist readout_slice"
template="name=x1"
spice_sym_def="* readout_slice is the subcircuit in build/netlist/readout_slice.spice"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
T {readout_slice} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -162 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout sim_pinnumber=1 port_direction=supply}
L 4 0 -160 0 -140 {}
T {VDD} 0 -136 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout sim_pinnumber=2 port_direction=ground}
L 4 0 140 0 160 {}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
B 5 -152.5 -112.5 -147.5 -107.5 {name=VRST dir=in sim_pinnumber=3 port_direction=input}
L 4 -150 -110 -130 -110 {}
T {VRST} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=RST dir=in sim_pinnumber=4 port_direction=input}
L 4 -150 -90 -130 -90 {}
T {RST} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=SEL dir=in sim_pinnumber=5 port_direction=input}
L 4 -150 -70 -130 -70 {}
T {SEL} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=IBIAS dir=in sim_pinnumber=6 port_direction=input}
L 4 -150 -50 -130 -50 {}
T {IBIAS} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=COL[0] dir=inout sim_pinnumber=7 port_direction=inout}
L 4 130 -80 150 -80 {}
T {COL[0]} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=COL[1] dir=inout sim_pinnumber=8 port_direction=inout}
L 4 130 -60 150 -60 {}
T {COL[1]} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=COL[2] dir=inout sim_pinnumber=9 port_direction=inout}
L 4 130 -40 150 -40 {}
T {COL[2]} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=COL[3] dir=inout sim_pinnumber=10 port_direction=inout}
L 4 130 -20 150 -20 {}
T {COL[3]} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=COL[4] dir=inout sim_pinnumber=11 port_direction=inout}
L 4 130 0 150 0 {}
T {COL[4]} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=COL[5] dir=inout sim_pinnumber=12 port_direction=inout}
L 4 130 20 150 20 {}
T {COL[5]} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=COL[6] dir=inout sim_pinnumber=13 port_direction=inout}
L 4 130 40 150 40 {}
T {COL[6]} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=COL[7] dir=inout sim_pinnumber=14 port_direction=inout}
L 4 130 60 150 60 {}
T {COL[7]} 125 56 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=EN[0] dir=in sim_pinnumber=15 port_direction=input}
L 4 -150 -30 -130 -30 {}
T {EN[0]} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=EN[1] dir=in sim_pinnumber=16 port_direction=input}
L 4 -150 -10 -130 -10 {}
T {EN[1]} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=EN[2] dir=in sim_pinnumber=17 port_direction=input}
L 4 -150 10 -130 10 {}
T {EN[2]} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=EN[3] dir=in sim_pinnumber=18 port_direction=input}
L 4 -150 30 -130 30 {}
T {EN[3]} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=EN[4] dir=in sim_pinnumber=19 port_direction=input}
L 4 -150 50 -130 50 {}
T {EN[4]} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=EN[5] dir=in sim_pinnumber=20 port_direction=input}
L 4 -150 70 -130 70 {}
T {EN[5]} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=EN[6] dir=in sim_pinnumber=21 port_direction=input}
L 4 -150 90 -130 90 {}
T {EN[6]} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=EN[7] dir=in sim_pinnumber=22 port_direction=input}
L 4 -150 110 -130 110 {}
T {EN[7]} -125 106 0 0 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=OUT dir=out sim_pinnumber=23 port_direction=output}
L 4 130 80 150 80 {}
T {OUT} 125 76 0 1 0.2 0.2 {}
