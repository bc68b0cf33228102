v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cpair_ref"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -40 -70 -40 -50 {}
L 4 -40 50 -40 70 {}
L 4 40 -70 40 -50 {}
L 4 40 50 40 70 {}
L 4 60 0 80 0 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=TA dir=inout}
B 5 -42.5 67.5 -37.5 72.5 {name=BA dir=inout}
B 5 37.5 -72.5 42.5 -67.5 {name=TB dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=BB dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {@name} -55 -45 0 0 0.2 0.2 {}
T {cpair_ref} -55 -10 0 0 0.25 0.25 {}
T {TA} -45 -65 0 1 0.15 0.15 {}
T {BA} -45 55 0 1 0.15 0.15 {}
T {TB} 45 -65 0 0 0.15 0.15 {}
T {BB} 45 55 0 0 0.15 0.15 {}
T {B} 65 -15 0 0 0.15 0.15 {}
