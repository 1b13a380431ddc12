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
C {opin.sym} -200 -250 0 0 {name=p6 lab=q}
C {opin.sym} -200 -220 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=l1 sel=true lab=clkb}
C {lab_pin.sym} -20 150 0 0 {name=l2 sel=true lab=clk}
C {lab_pin.sym} 20 180 0 1 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l4 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 1 {name=l5 sel=true lab=vdd}
C {lab_pin.sym} -20 50 0 0 {name=l6 sel=true lab=clk}
C {lab_pin.sym} 20 80 0 1 {name=l7 sel=true lab=clkb}
C {lab_pin.sym} 20 50 0 1 {name=l8 sel=true lab=vdd}
T {Local clock inverter for the tail.} -100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l9 sel=true lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sel=true lab=clkb}
C {lab_pin.sym} 320 -270 0 1 {name=l11 sel=true lab=tail}
C {lab_pin.sym} 320 -300 0 1 {name=l12 sel=true lab=vdd}
T {Second-stage tail. Narrow, so M13/M14 hold set and
rst until the preamp outputs fall to 0.52 to 0.57 V,
which gives the preamp its gain at the trip.
It also limits the current that M13/M14 sink while
the preamp integrates.} 350 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M9
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -180 0 1 {name=l13 sel=true lab=tail}
C {lab_pin.sym} 180 -150 0 0 {name=l14 sel=true lab=rst}
C {lab_pin.sym} 220 -120 0 1 {name=l15 sel=true lab=set}
C {lab_pin.sym} 220 -150 0 1 {name=l16 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=M11
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l17 sel=true lab=tail}
C {lab_pin.sym} 380 -150 0 0 {name=l18 sel=true lab=set}
C {lab_pin.sym} 420 -120 0 1 {name=l19 sel=true lab=rst}
C {lab_pin.sym} 420 -150 0 1 {name=l20 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M10
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l21 sel=true lab=set}
C {lab_pin.sym} 180 0 0 0 {name=l22 sel=true lab=rst}
C {lab_pin.sym} 220 30 0 1 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l24 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M12
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l25 sel=true lab=rst}
C {lab_pin.sym} 380 0 0 0 {name=l26 sel=true lab=set}
C {lab_pin.sym} 420 30 0 1 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l28 sel=true lab=vss}
T {Cross-coupled pair, regenerates once M13/M14
release set and rst. 0.5 um2 each, so their
mismatch referred to the latch input stays a few
mV. At 0.5 um length the length spread adds little.} 480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M13
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 120 0 1 {name=l29 sel=true lab=set}
C {lab_pin.sym} 180 150 0 0 {name=l30 sel=true lab=inn}
C {lab_pin.sym} 220 180 0 1 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l32 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M14
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 1 {name=l33 sel=true lab=rst}
C {lab_pin.sym} 380 150 0 0 {name=l34 sel=true lab=inp}
C {lab_pin.sym} 420 180 0 1 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l36 sel=true lab=vss}
T {Inputs. Hold set and rst low until the preamp outputs
have fallen by the trip swing. The lower preamp output
releases its side first, so inp above inn sets q.
0.5 um2 each: 5.5 mV sigma here is under 1 mV at the
comparator input.} 480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=l41 sel=true lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l42 sel=true lab=set}
C {lab_pin.sym} 120 430 0 1 {name=l43 sel=true lab=n1}
C {lab_pin.sym} 120 400 0 1 {name=l44 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 470 0 1 {name=l45 sel=true lab=n1}
C {lab_pin.sym} 80 500 0 0 {name=l46 sel=true lab=q}
C {lab_pin.sym} 120 530 0 1 {name=l47 sel=true lab=qb}
C {lab_pin.sym} 120 500 0 1 {name=l48 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 570 0 1 {name=l49 sel=true lab=qb}
C {lab_pin.sym} 230 600 0 0 {name=l50 sel=true lab=set}
C {lab_pin.sym} 270 630 0 1 {name=l51 sel=true lab=vss}
C {lab_pin.sym} 270 600 0 1 {name=l52 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 1 {name=l53 sel=true lab=qb}
C {lab_pin.sym} 380 600 0 0 {name=l54 sel=true lab=q}
C {lab_pin.sym} 420 630 0 1 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l56 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l57 sel=true lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l58 sel=true lab=rst}
C {lab_pin.sym} 620 430 0 1 {name=l59 sel=true lab=n2}
C {lab_pin.sym} 620 400 0 1 {name=l60 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 1 {name=l61 sel=true lab=n2}
C {lab_pin.sym} 580 500 0 0 {name=l62 sel=true lab=qb}
C {lab_pin.sym} 620 530 0 1 {name=l63 sel=true lab=q}
C {lab_pin.sym} 620 500 0 1 {name=l64 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 570 0 1 {name=l65 sel=true lab=q}
C {lab_pin.sym} 730 600 0 0 {name=l66 sel=true lab=rst}
C {lab_pin.sym} 770 630 0 1 {name=l67 sel=true lab=vss}
C {lab_pin.sym} 770 600 0 1 {name=l68 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 1 {name=l69 sel=true lab=q}
C {lab_pin.sym} 880 600 0 0 {name=l70 sel=true lab=qb}
C {lab_pin.sym} 920 630 0 1 {name=l71 sel=true lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l72 sel=true lab=vss}
T {NOR set-reset latch. Set and rst both return low in reset,
so q and qb hold the decision until the next evaluation.} 100 680 0 0 0.2 0.2 {}
