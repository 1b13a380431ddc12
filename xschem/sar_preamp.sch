v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -250 0 0 {name=p6 lab=outp}
C {opin.sym} -200 -220 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sel=true lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sel=true lab=clk}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sel=true lab=outp}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l5 sel=true lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sel=true lab=clk}
C {lab_pin.sym} 420 -170 0 1 {name=l7 sel=true lab=outn}
C {lab_pin.sym} 420 -200 0 1 {name=l8 sel=true lab=vdd}
T {Precharge. Long and narrow, so its flicker and
channel noise stay small where the noise bench
biases it. Restores 60 fF in about 2 ns.} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l9 sel=true lab=outn}
C {lab_pin.sym} 80 0 0 0 {name=l10 sel=true lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l11 sel=true lab=tail}
C {lab_pin.sym} 120 0 0 1 {name=l12 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sel=true lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l14 sel=true lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l15 sel=true lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l16 sel=true lab=vss}
T {Input pair. 4 um2 each for 2.8 mV offset sigma.
W/L 4 keeps the reset input capacitance near 7 fF
and the pair near weak inversion for gm/Id.} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M3
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 170 0 1 {name=l17 sel=true lab=tail}
C {lab_pin.sym} 230 200 0 0 {name=l18 sel=true lab=clk}
C {lab_pin.sym} 270 230 0 1 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 270 200 0 1 {name=l20 sel=true lab=vss}
T {Tail. Long, so it limits the current at high common
mode and integration takes 3 to 5 ns at 0.8 V.} 300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -50 0 0 {name=C1
model=cap_cmim
w=6.2u
l=6.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l21 sel=true lab=outp}
C {lab_pin.sym} 700 -20 0 1 {name=l22 sel=true lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -50 0 0 {name=C2
model=cap_cmim
w=6.2u
l=6.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 850 -80 0 1 {name=l23 sel=true lab=outn}
C {lab_pin.sym} 850 -20 0 1 {name=l24 sel=true lab=vss}
T {Integration capacitors, about 59 fF each.
They set the preamp noise, about 0.2 mV rms.} 650 20 0 0 0.2 0.2 {}
