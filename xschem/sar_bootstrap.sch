v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -840 0 0 {name=p3 lab=smp}
C {iopin.sym} -300 -810 0 0 {name=p4 lab=vin}
C {iopin.sym} -300 -780 0 0 {name=p5 lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=Minv_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l1 sel=true lab=smp_b}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sel=true lab=smp}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sel=true lab=vss}
T {Local inverted smp. Strong pull-down, so the stack lets go
of the gate promptly when tracking starts.} 210 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -750 0 0 {name=Minv_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -780 0 1 {name=l5 sel=true lab=vdd}
C {lab_pin.sym} 80 -750 0 0 {name=l6 sel=true lab=smp}
C {lab_pin.sym} 120 -720 0 1 {name=l7 sel=true lab=smp_b}
C {lab_pin.sym} 120 -750 0 1 {name=l8 sel=true lab=vdd}
T {Minimum width. smp_b rises 50 to 120 ps after smp falls,
so the stack starts after boot_bottom has begun to fall.} 210 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=Mclamp_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -280 0 1 {name=l9 sel=true lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l10 sel=true lab=smp}
C {lab_pin.sym} 120 -220 0 1 {name=l11 sel=true lab=clamp}
C {lab_pin.sym} 120 -250 0 1 {name=l12 sel=true lab=vdd}
T {Raises clamp about as fast as smp_b, so boot_bottom falls
in 70 to 190 ps. Wider makes it fall faster than the gate
can follow through Mlink.} 210 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mclamp_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l13 sel=true lab=clamp}
C {lab_pin.sym} 80 0 0 0 {name=l14 sel=true lab=smp}
C {lab_pin.sym} 120 30 0 1 {name=l15 sel=true lab=clamp_tail}
C {lab_pin.sym} 120 0 0 1 {name=l16 sel=true lab=vss}
T {Minimum size, so smp couples little into clamp.} 210 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=Mclamp_delay
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 220 0 1 {name=l17 sel=true lab=clamp_tail}
C {lab_pin.sym} 80 250 0 0 {name=l18 sel=true lab=vdd}
C {lab_pin.sym} 120 280 0 1 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 120 250 0 1 {name=l20 sel=true lab=vss}
T {Long resistor below Mclamp_n, so its channel stays formed
and takes no charge from clamp. clamp falls 1.0 to 1.4 ns
after smp rises, when the gate is near vdd and a top plate
that started at the far rail has mostly moved.} 210 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -750 0 0 {name=Mswitch
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -780 0 1 {name=l21 sel=true lab=vout}
C {lab_pin.sym} 880 -750 0 0 {name=l22 sel=true lab=gate}
C {lab_pin.sym} 920 -720 0 1 {name=l23 sel=true lab=vin}
C {lab_pin.sym} 920 -750 0 1 {name=l24 sel=true lab=vss}
T {Sampling switch, 90 to 120 ohm at typical from vin 0.05 to 1.05 V.
Its drain is the shared middle diffusion, on vout, so it adds
about 5 fF to the top plate while holding.} 1010 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=Cboot
model=cap_cmim
w=13u
l=13u
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l25 sel=true lab=boot_top}
C {lab_pin.sym} 900 -470 0 1 {name=l26 sel=true lab=boot_bottom}
T {Boot capacitor, 254 fF (229 fF at cap_bcs) against about
40 fF on the gate node, so the switch gets about 0.9 vdd.
Bottom plate on boot_bottom, which is driven.} 1010 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=Mbottom_in
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -280 0 1 {name=l27 sel=true lab=vin}
C {lab_pin.sym} 880 -250 0 0 {name=l28 sel=true lab=gate}
C {lab_pin.sym} 920 -220 0 1 {name=l29 sel=true lab=boot_bottom}
C {lab_pin.sym} 920 -250 0 1 {name=l30 sel=true lab=vss}
T {Puts vin on boot_bottom while tracking. About 50 kohm, so the
boost ramps over about a nanosecond behind the top plate,
and it draws little from vin when boot_bottom falls.} 1010 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mbottom_clamp
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l31 sel=true lab=boot_bottom}
C {lab_pin.sym} 880 0 0 0 {name=l32 sel=true lab=clamp}
C {lab_pin.sym} 920 30 0 1 {name=l33 sel=true lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l34 sel=true lab=vss}
T {Holds boot_bottom at vss while the gate charges to vdd, and pulls
it down first when tracking ends. Narrower lets boot_bottom
dip below vss as it sinks the gate charge.} 1010 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Mcharge
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 1 {name=l35 sel=true lab=boot_top}
C {lab_pin.sym} 880 250 0 0 {name=l36 sel=true lab=gate}
C {lab_pin.sym} 920 280 0 1 {name=l37 sel=true lab=vdd}
C {lab_pin.sym} 920 250 0 1 {name=l38 sel=true lab=boot_top}
T {Recharges boot_top from vdd while holding, for any length of
hold. Bulk on boot_top, which rises above vdd.} 1010 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -750 0 0 {name=Mlink
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -780 0 1 {name=l39 sel=true lab=boot_top}
C {lab_pin.sym} 1680 -750 0 0 {name=l40 sel=true lab=link}
C {lab_pin.sym} 1720 -720 0 1 {name=l41 sel=true lab=gate}
C {lab_pin.sym} 1720 -750 0 1 {name=l42 sel=true lab=boot_top}
T {Connects boot_top to the gate. Wide, so the gate follows
boot_top down within about 30 ps when boot_bottom falls,
which keeps gate to boot_bottom within vdd.} 1810 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=Mlink_off
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -530 0 1 {name=l43 sel=true lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l44 sel=true lab=stack}
C {lab_pin.sym} 1720 -470 0 1 {name=l45 sel=true lab=link}
C {lab_pin.sym} 1720 -500 0 1 {name=l46 sel=true lab=vdd}
T {Turns Mlink off while holding. Driven from the stack node,
so Mlink still carries the gate down with boot_top until
the stack starts.} 1810 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -250 0 0 {name=Mlink_hold
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -280 0 1 {name=l47 sel=true lab=link}
C {lab_pin.sym} 1680 -250 0 0 {name=l48 sel=true lab=gate}
C {lab_pin.sym} 1720 -220 0 1 {name=l49 sel=true lab=boot_bottom}
C {lab_pin.sym} 1720 -250 0 1 {name=l50 sel=true lab=vss}
T {Keeps link on boot_bottom while tracking, also for inputs
above vdd minus Vth. Weak, so Mlink_off wins when the
stack starts.} 1810 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=Mlink_on
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l51 sel=true lab=link}
C {lab_pin.sym} 1680 0 0 0 {name=l52 sel=true lab=smp}
C {lab_pin.sym} 1720 30 0 1 {name=l53 sel=true lab=boot_bottom}
C {lab_pin.sym} 1720 0 0 1 {name=l54 sel=true lab=vss}
T {Pulls link to boot_bottom, still at vss, when smp rises,
so the gate first charges to about vdd.} 1810 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -750 0 0 {name=Mstack_top
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -780 0 1 {name=l55 sel=true lab=gate}
C {lab_pin.sym} 2480 -750 0 0 {name=l56 sel=true lab=vdd}
C {lab_pin.sym} 2520 -720 0 1 {name=l57 sel=true lab=stack}
C {lab_pin.sym} 2520 -750 0 1 {name=l58 sel=true lab=vss}
T {Upper stack device. With its gate at vdd and the stack node
held at vdd, it sees at most vin from drain to source.} 2610 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -500 0 0 {name=Mstack_bottom
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -530 0 1 {name=l59 sel=true lab=stack}
C {lab_pin.sym} 2480 -500 0 0 {name=l60 sel=true lab=smp_b}
C {lab_pin.sym} 2520 -470 0 1 {name=l61 sel=true lab=vss}
C {lab_pin.sym} 2520 -500 0 1 {name=l62 sel=true lab=vss}
T {Pulls the gate from about vdd to vss after boot_bottom
has fallen. Narrow, so the stack node does not fall
ahead of the gate.} 2610 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -250 0 0 {name=Mstack_hold
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -280 0 1 {name=l63 sel=true lab=vdd}
C {lab_pin.sym} 2480 -250 0 0 {name=l64 sel=true lab=smp_b}
C {lab_pin.sym} 2520 -220 0 1 {name=l65 sel=true lab=stack}
C {lab_pin.sym} 2520 -250 0 1 {name=l66 sel=true lab=vdd}
T {Holds the stack node at vdd while tracking.} 2610 -290 0 0 0.2 0.2 {}
