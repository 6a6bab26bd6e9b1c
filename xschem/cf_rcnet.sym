v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 0 120 0 140 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=ap dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=an dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=sump dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=sumn dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=outp dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=outn dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=cmref dir=out}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -95 -47 0 0 0.2 0.2 {}
T {inn} -95 33 0 0 0.2 0.2 {}
T {ap} 95 -107 0 1 0.2 0.2 {}
T {an} 95 -87 0 1 0.2 0.2 {}
T {sump} 95 -47 0 1 0.2 0.2 {}
T {sumn} 95 -27 0 1 0.2 0.2 {}
T {outp} 95 13 0 1 0.2 0.2 {}
T {outn} 95 33 0 1 0.2 0.2 {}
T {cmref} 95 73 0 1 0.2 0.2 {}
T {vss} 5 105 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -100 -140 0 0 0.2 0.2 {}
