v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 117.5 -122.5 122.5 -117.5 {name=mp dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=mn dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=ap dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=an dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=sump dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=sumn dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=outp dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=outn dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=cmref dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=order dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=t0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=t1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=t2 dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {cmref} -95 -107 0 0 0.2 0.2 {}
T {order} -95 -67 0 0 0.2 0.2 {}
T {t0} -95 -7 0 0 0.2 0.2 {}
T {t1} -95 13 0 0 0.2 0.2 {}
T {t2} -95 33 0 0 0.2 0.2 {}
T {mp} 95 -127 0 1 0.2 0.2 {}
T {mn} 95 -107 0 1 0.2 0.2 {}
T {ap} 95 -67 0 1 0.2 0.2 {}
T {an} 95 -47 0 1 0.2 0.2 {}
T {sump} 95 -7 0 1 0.2 0.2 {}
T {sumn} 95 13 0 1 0.2 0.2 {}
T {outp} 95 53 0 1 0.2 0.2 {}
T {outn} 95 73 0 1 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 105 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -100 -160 0 0 0.2 0.2 {}
