v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* da4's netlist comes from build/cells/da4.spice (make cells)"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RFOUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 62 -35 0 0 0.2 0.2 {}
T {RFIN} -55 -5 0 0 0.15 0.15 {}
T {RFOUT} 25 -5 0 0 0.15 0.15 {}
T {VDD} -8 -37 0 0 0.15 0.15 {}
T {VSS} -8 27 0 0 0.15 0.15 {}
