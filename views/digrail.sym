v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -28 -6 0 0 0.3 0.3 {}
T {@name} 65 -52 0 0 0.2 0.2 {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} -10 -36 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
L 4 -20 40 -20 60 {}
T {VSS} -30 24 0 0 0.2 0.2 {}
B 5 17.5 57.5 22.5 62.5 {name=VSSC dir=inout}
L 4 20 40 20 60 {}
T {VSSC} 8 24 0 0 0.2 0.2 {}
