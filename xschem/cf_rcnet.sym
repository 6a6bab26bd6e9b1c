v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 -120 100 -100 100 {}
L 4 100 -140 120 -140 {}
L 4 100 -120 120 -120 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=ap dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=an dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=mp dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=mn dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=sump dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=sumn dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=outp dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=outn dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=cmref dir=out}
B 5 -122.5 97.5 -117.5 102.5 {name=bw dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {inp} -95 -47 0 0 0.2 0.2 {}
T {inn} -95 33 0 0 0.2 0.2 {}
T {bw} -95 93 0 0 0.2 0.2 {}
T {ap} 95 -147 0 1 0.2 0.2 {}
T {an} 95 -127 0 1 0.2 0.2 {}
T {mp} 95 -87 0 1 0.2 0.2 {}
T {mn} 95 -67 0 1 0.2 0.2 {}
T {sump} 95 -27 0 1 0.2 0.2 {}
T {sumn} 95 -7 0 1 0.2 0.2 {}
T {outp} 95 33 0 1 0.2 0.2 {}
T {outn} 95 53 0 1 0.2 0.2 {}
T {cmref} 95 93 0 1 0.2 0.2 {}
T {vdd} 5 -155 0 0 0.2 0.2 {}
T {vss} 5 125 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -100 -180 0 0 0.2 0.2 {}
