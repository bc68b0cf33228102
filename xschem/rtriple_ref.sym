v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist rtriple_ref"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -50 -70 -50 -50 {}
L 4 -50 50 -50 70 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 50 -70 50 -50 {}
L 4 50 50 50 70 {}
L 4 80 0 100 0 {}
B 5 -52.5 -72.5 -47.5 -67.5 {name=A1 dir=inout}
B 5 -52.5 67.5 -47.5 72.5 {name=A2 dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=B1 dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=B2 dir=inout}
B 5 47.5 -72.5 52.5 -67.5 {name=C1 dir=inout}
B 5 47.5 67.5 52.5 72.5 {name=C2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=B dir=inout}
T {@name} -75 -45 0 0 0.2 0.2 {}
T {rtriple_ref} -75 -10 0 0 0.25 0.25 {}
T {A1} -55 -65 0 1 0.15 0.15 {}
T {A2} -55 55 0 1 0.15 0.15 {}
T {B1} 5 -65 0 0 0.15 0.15 {}
T {B2} 5 55 0 0 0.15 0.15 {}
T {C1} 55 -65 0 0 0.15 0.15 {}
T {C2} 55 55 0 0 0.15 0.15 {}
T {B} 85 -15 0 0 0.15 0.15 {}
