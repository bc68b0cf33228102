v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist pair_rows4"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 -40 -70 -40 -50 {}
L 4 40 -70 40 -50 {}
L 4 0 50 0 70 {}
L 4 60 0 80 0 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=DA dir=inout}
B 5 37.5 -72.5 42.5 -67.5 {name=DB dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=GA dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=GB dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=S dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {@name} -55 -45 0 0 0.2 0.2 {}
T {pair_rows4} -55 -10 0 0 0.25 0.25 {}
T {DA} -45 -65 0 1 0.15 0.15 {}
T {DB} 45 -65 0 0 0.15 0.15 {}
T {GA} -75 -45 0 0 0.15 0.15 {}
T {GB} -75 15 0 0 0.15 0.15 {}
T {S} 5 55 0 0 0.15 0.15 {}
T {B} 65 -15 0 0 0.15 0.15 {}
