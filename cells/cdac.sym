v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 250 60 250 {}
L 4 -60 -10 -60 250 {}
L 4 60 -10 60 250 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TOP dir=inout}
T {TOP} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B8 dir=inout}
T {B8} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=B7 dir=inout}
T {B7} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=B6 dir=inout}
T {B6} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=B5 dir=inout}
T {B5} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=B4 dir=inout}
T {B4} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=B3 dir=inout}
T {B3} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=B2 dir=inout}
T {B2} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=B1 dir=inout}
T {B1} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=B0 dir=inout}
T {B0} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=BD dir=inout}
T {BD} -55 204 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=VSS dir=inout}
T {VSS} -55 224 0 0 0.2 0.2 {}
T {@symname} -50 260 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
