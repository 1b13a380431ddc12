v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=0.3u wn=0.15u"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=vref dir=in}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
T {@symname} -20 -50 0 0 0.2 0.2 {}
T {@name} 25 -20 0 0 0.2 0.2 {}
