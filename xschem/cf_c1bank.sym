v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ap dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=an dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=t1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=t2 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ap} 75 -47 0 1 0.2 0.2 {}
T {an} 75 33 0 1 0.2 0.2 {}
T {t0} -75 -47 0 0 0.2 0.2 {}
T {t1} -75 -7 0 0 0.2 0.2 {}
T {t2} -75 33 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -55 -20 0 0 0.25 0.25 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
