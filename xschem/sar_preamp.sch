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
T {Precharge. Long and narrow, so its channel noise
stays small where the noise bench biases it. Brings
the outputs back to within 1 mV of vdd in 10 ns at
ss_cold, inside the 15.6 ns reset.} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=0.84u
w=4.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l9 sel=true lab=outn}
C {lab_pin.sym} 80 0 0 0 {name=l10 sel=true lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l11 sel=true lab=tail}
C {lab_pin.sym} 120 0 0 1 {name=l12 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.84u
w=4.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sel=true lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l14 sel=true lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l15 sel=true lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l16 sel=true lab=vss}
T {Input pair. 4 um2 each for 2.8 mV offset sigma.
Four fingers of 1.2 um by 0.84 um keep the input
capacitance in reset at 8.5 fF. W/L 5.7 holds the
pair in moderate inversion at 0.5 to 0.6 V, so the
gain at the latch trip is 5.8 to 7.6 over corners.} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M3
l=0.5u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 170 0 1 {name=l17 sel=true lab=tail}
C {lab_pin.sym} 230 200 0 0 {name=l18 sel=true lab=clk}
C {lab_pin.sym} 270 230 0 1 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 270 200 0 1 {name=l20 sel=true lab=vss}
T {Tail. Sets about 38 uA at tt and 26 uA at ss_cold,
so integration to the latch trip takes 2.6 ns at 0.5 V
(3.4 ns at ss_cold) and the pair stays at a low
current density, where its gm/Id is high.} 300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -50 0 0 {name=C1
model=cap_cmim
w=6.2u
l=6.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l21 sel=true lab=vss}
C {lab_pin.sym} 700 -20 0 1 {name=l22 sel=true lab=outp}
C {sg13g2_pr/cap_cmim.sym} 850 -50 0 0 {name=C2
model=cap_cmim
w=6.2u
l=6.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 850 -80 0 1 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 850 -20 0 1 {name=l24 sel=true lab=outn}
T {Integration capacitors, about 59 fF each, 80 % of
the node. They set the preamp noise, 0.2 to 0.25 mV
rms, and 40 % of the comparator's energy. The top
plates are on vss, so they shield the outputs from
routes above.} 650 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 350 0 0 {name=C3
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 250 320 0 1 {name=l25 sel=true lab=vss}
C {lab_pin.sym} 250 380 0 1 {name=l26 sel=true lab=tail}
T {Tail capacitor, about 96 fF. It halves the clock
feedthrough of M3, which took the tail 67 mV below vss
at the end of evaluation and put 1.35 V across the pair
at ff, 85 C, 1.32 V.} 300 330 0 0 0.2 0.2 {}
