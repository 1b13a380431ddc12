v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -160 220 -130 {lab=vref}
N 220 -100 260 -100 {lab=vref}
N 220 -70 220 0 {lab=out}
N 220 0 220 70 {lab=out}
N 220 0 300 0 {lab=out}
N 180 -100 140 -100 {lab=in}
N 140 -100 140 0 {lab=in}
N 140 0 140 100 {lab=in}
N 140 100 180 100 {lab=in}
N 60 0 140 0 {lab=in}
N 220 100 260 100 {lab=vss}
N 220 130 220 160 {lab=vss}
C {ipin.sym} 60 -240 0 0 {name=p1 lab=vref}
C {ipin.sym} 60 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 0 0 0 {name=p3 lab=in}
C {opin.sym} 300 0 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1
l=0.13u
w=\{wp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2
l=0.13u
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -160 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 260 -100 0 1 {name=l2 lab=vref}
C {lab_pin.sym} 260 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l4 lab=vss}
T {Raises the bottom plate to vref. Width wp is set
for each part, so its pull-up time constant into
the part stays near 0.35 ns at ss, -20 C.} 290 -150 0 0 0.25 0.25 {}
T {Lowers the bottom plate to vss for reversals.
Width wn is set for each part, about half of wp,
because the NMOS sees the full vdd of drive.} 290 70 0 0 0.25 0.25 {}
