v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 60 40 60 {}
L 4 -40 -20 -40 60 {}
L 4 40 -20 40 60 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -60 40 -40 40 {}
L 4 40 20 60 20 {}
L 4 40 40 60 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=inout sim_pinnumber=1}
B 5 -62.5 17.5 -57.5 22.5 {name=G dir=inout sim_pinnumber=2}
B 5 57.5 -2.5 62.5 2.5 {name=S dir=inout sim_pinnumber=3}
B 5 -62.5 37.5 -57.5 42.5 {name=B dir=inout sim_pinnumber=4}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout sim_pinnumber=6}
T {D} -36 -6 0 0 0.2 0.2 {}
T {G} -36 14 0 0 0.2 0.2 {}
T {S} 36 -6 0 1 0.2 0.2 {}
T {B} -36 34 0 0 0.2 0.2 {}
T {VDD} 36 14 0 1 0.2 0.2 {}
T {VSS} 36 34 0 1 0.2 0.2 {}
T {@symname} -40 -36 0 0 0.25 0.25 {}
T {@name} -40 64 0 0 0.2 0.2 {}
T {written by northresh_cells.xschem from northresh_cells.primitives.dtmos} -40 80 0 0 0.15 0.15 {hide=instance}
