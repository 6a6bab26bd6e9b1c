v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -220 160 -220 {}
L 4 160 -220 160 220 {}
L 4 160 220 -160 220 {}
L 4 -160 220 -160 -220 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
B 5 -182.5 -182.5 -177.5 -177.5 {name=inp dir=in}
B 5 -182.5 -142.5 -177.5 -137.5 {name=inn dir=in}
B 5 177.5 -162.5 182.5 -157.5 {name=outp dir=out}
B 5 177.5 -122.5 182.5 -117.5 {name=outn dir=out}
B 5 -182.5 -82.5 -177.5 -77.5 {name=senp dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=senn dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=cmref dir=in}
B 5 177.5 37.5 182.5 42.5 {name=stage1cm dir=out}
B 5 -182.5 57.5 -177.5 62.5 {name=loadgate dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=iref dir=in}
B 5 -182.5 157.5 -177.5 162.5 {name=en dir=in}
B 5 -182.5 197.5 -177.5 202.5 {name=cmrst dir=in}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
L 4 -180 -180 -160 -180 {}
L 4 -180 -140 -160 -140 {}
L 4 160 -160 180 -160 {}
L 4 160 -120 180 -120 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 0 -160 0 {}
L 4 160 40 180 40 {}
L 4 -180 60 -160 60 {}
L 4 -180 120 -160 120 {}
L 4 -180 160 -160 160 {}
L 4 -180 200 -160 200 {}
T {vdd} 5 -215 0 0 0.2 0.2 {}
T {vss} 5 195 0 0 0.2 0.2 {}
T {inp} -150 -190 0 0 0.2 0.2 {}
T {inn} -150 -150 0 0 0.2 0.2 {}
T {outp} 150 -170 0 1 0.2 0.2 {}
T {outn} 150 -130 0 1 0.2 0.2 {}
T {senp} -150 -90 0 0 0.2 0.2 {}
T {senn} -150 -50 0 0 0.2 0.2 {}
T {cmref} -150 -10 0 0 0.2 0.2 {}
T {stage1cm} 150 30 0 1 0.2 0.2 {}
T {loadgate} -150 50 0 0 0.2 0.2 {}
T {iref} -150 110 0 0 0.2 0.2 {}
T {en} -150 150 0 0 0.2 0.2 {}
T {cmrst} -150 190 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 165 -240 0 0 0.2 0.2 {}
