v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist fdamp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 0 -80 0 {}
L 4 40 80 40 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VOCM dir=in}
B 5 37.5 97.5 42.5 102.5 {name=VBP dir=in}
T {@name} -75 -75 0 0 0.2 0.2 {}
T {fdamp} -30 -10 0 0 0.3 0.3 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
T {INP} -75 -50 0 0 0.15 0.15 {}
T {INN} -75 30 0 0 0.15 0.15 {}
T {OUTP} 45 -50 0 0 0.15 0.15 {}
T {OUTN} 45 30 0 0 0.15 0.15 {}
T {VOCM} -75 -10 0 0 0.15 0.15 {}
T {VBP} 45 85 0 0 0.15 0.15 {}
