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
C {sg13g2_pr/rhigh.sym} 100 -750 0 0 {name=R1
w=0.5e-6
l=11e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -780 0 1 {name=l1 sel=true lab=vdd}
C {lab_pin.sym} 100 -720 0 1 {name=l2 sel=true lab=vdd_int}
T {About 30 kohm. With the bleed it holds vdd_int 70 to 110 mV below
vdd, so no logic node and no boot capacitor voltage reaches vdd.
Low enough to recharge an empty boot capacitor in the 31 ns hold
cycle after reset.} 210 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -450 0 0 {name=Mbleed
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -480 0 1 {name=l3 sel=true lab=vdd_int}
C {lab_pin.sym} 80 -450 0 0 {name=l4 sel=true lab=vdd_int}
C {lab_pin.sym} 120 -420 0 1 {name=l5 sel=true lab=vlow}
C {lab_pin.sym} 120 -450 0 1 {name=l6 sel=true lab=vss}
T {Bleed, about 2.5 uA. Sets the drop of R1 and the level of vlow.} 210 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -150 0 0 {name=R3
w=0.5e-6
l=22e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -180 0 1 {name=l7 sel=true lab=vlow}
C {lab_pin.sym} 100 -120 0 1 {name=l8 sel=true lab=vss}
T {Holds vlow 130 to 210 mV above vss, the low level of x.} 210 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 150 0 0 {name=Cdecap
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 120 0 1 {name=l9 sel=true lab=vdd_int}
C {lab_pin.sym} 100 180 0 1 {name=l10 sel=true lab=vss}
T {Supplies the boot capacitor recharge at the start of hold.} 210 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 450 0 0 {name=Clow
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 420 0 1 {name=l11 sel=true lab=vlow}
C {lab_pin.sym} 100 480 0 1 {name=l12 sel=true lab=vss}
T {Keeps vlow above vss when vdd_int sags.} 210 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 750 0 0 {name=Min
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 720 0 1 {name=l13 sel=true lab=vdd_int}
C {lab_pin.sym} 80 750 0 0 {name=l14 sel=true lab=smp}
C {lab_pin.sym} 120 780 0 1 {name=l15 sel=true lab=x}
C {lab_pin.sym} 120 750 0 1 {name=l16 sel=true lab=vdd_int}
T {The only device on smp. A PMOS whose drain never goes below vlow,
so an overshoot of smp beyond either rail stresses nothing.
It raises x within about 0.1 ns of smp falling, which sets the sample.} 210 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1050 0 0 {name=Mpd
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1020 0 1 {name=l17 sel=true lab=x}
C {lab_pin.sym} 80 1050 0 0 {name=l18 sel=true lab=vdd_int}
C {lab_pin.sym} 120 1080 0 1 {name=l19 sel=true lab=vlow}
C {lab_pin.sym} 120 1050 0 1 {name=l20 sel=true lab=vss}
T {Ratioed pull-down of x. Weak, so x falls in 5 to 7 ns when
smp rises and Min wins easily when smp falls.} 210 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1350 0 0 {name=Cx
model=cap_cmim
w=1.2u
l=1.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 1320 0 1 {name=l21 sel=true lab=x}
C {lab_pin.sym} 100 1380 0 1 {name=l22 sel=true lab=vss}
T {Keeps the kick of smp through Min small, so x stays below vdd.} 210 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -750 0 0 {name=Ma_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -780 0 1 {name=l23 sel=true lab=vdd_int}
C {lab_pin.sym} 980 -750 0 0 {name=l24 sel=true lab=x}
C {lab_pin.sym} 1020 -720 0 1 {name=l25 sel=true lab=a}
C {lab_pin.sym} 1020 -750 0 1 {name=l26 sel=true lab=vdd_int}
T {a follows smp. Weak, so a rises only once x is low and Mstack_hold
already lifts the stack. a falls promptly through Ma_n.} 1110 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=Ma_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -480 0 1 {name=l27 sel=true lab=a}
C {lab_pin.sym} 980 -450 0 0 {name=l28 sel=true lab=x}
C {lab_pin.sym} 1020 -420 0 1 {name=l29 sel=true lab=vss}
C {lab_pin.sym} 1020 -450 0 1 {name=l30 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=Mb_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -180 0 1 {name=l31 sel=true lab=vdd_int}
C {lab_pin.sym} 980 -150 0 0 {name=l32 sel=true lab=a}
C {lab_pin.sym} 1020 -120 0 1 {name=l33 sel=true lab=b}
C {lab_pin.sym} 1020 -150 0 1 {name=l34 sel=true lab=vdd_int}
T {Minimum width, so b rises after clamp and the stack
starts after boot_bottom has begun to fall.} 1110 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=Mb_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 120 0 1 {name=l35 sel=true lab=b}
C {lab_pin.sym} 980 150 0 0 {name=l36 sel=true lab=a}
C {lab_pin.sym} 1020 180 0 1 {name=l37 sel=true lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l38 sel=true lab=vss}
T {Minimum width. A wider device coupled the fall of a into b
and took b below vss at the start of hold.} 1110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=Cb
model=cap_cmim
w=1.2u
l=1.2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l39 sel=true lab=b}
C {lab_pin.sym} 1000 480 0 1 {name=l40 sel=true lab=vss}
T {Slows the rise of b, so the stack starts only after
the gate has followed boot_top down.} 1110 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=Mclamp_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 720 0 1 {name=l41 sel=true lab=vdd_int}
C {lab_pin.sym} 980 750 0 0 {name=l42 sel=true lab=a}
C {lab_pin.sym} 1020 780 0 1 {name=l43 sel=true lab=clamp}
C {lab_pin.sym} 1020 750 0 1 {name=l44 sel=true lab=vdd_int}
T {Raises clamp promptly when a falls, so boot_bottom
falls first at the end of tracking.} 1110 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=Mclamp_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1020 0 1 {name=l45 sel=true lab=clamp}
C {lab_pin.sym} 980 1050 0 0 {name=l46 sel=true lab=a}
C {lab_pin.sym} 1020 1080 0 1 {name=l47 sel=true lab=clamp_tail}
C {lab_pin.sym} 1020 1050 0 1 {name=l48 sel=true lab=vss}
T {Minimum size, so a couples little into clamp.} 1110 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=Mclamp_delay
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1320 0 1 {name=l49 sel=true lab=clamp_tail}
C {lab_pin.sym} 980 1350 0 0 {name=l50 sel=true lab=vdd_int}
C {lab_pin.sym} 1020 1380 0 1 {name=l51 sel=true lab=vss}
C {lab_pin.sym} 1020 1350 0 1 {name=l52 sel=true lab=vss}
T {Long resistor below Mclamp_n. clamp falls about a nanosecond
after a rises, when the gate has reached about vdd_int.} 1110 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -750 0 0 {name=Mswitch
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -780 0 1 {name=l53 sel=true lab=vout}
C {lab_pin.sym} 1880 -750 0 0 {name=l54 sel=true lab=gate}
C {lab_pin.sym} 1920 -720 0 1 {name=l55 sel=true lab=vin}
C {lab_pin.sym} 1920 -750 0 1 {name=l56 sel=true lab=vss}
T {Sampling switch, sized for the 4 fF share of the top node (switch
and route). Shared middle diffusion on vout, about 1 fF while holding.
Tracking time constant with 200 ohm and 2.1 pF 2.2 to 6.2 ns.} 2010 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -450 0 0 {name=Cboot
model=cap_cmim
w=13u
l=13u
m=1
spiceprefix=X}
C {lab_pin.sym} 1900 -480 0 1 {name=l57 sel=true lab=boot_top}
C {lab_pin.sym} 1900 -420 0 1 {name=l58 sel=true lab=boot_bottom}
T {Boot capacitor, 254 fF (229 fF at cap_bcs), charged to vdd_int.
Smaller made the boost depend more on vin, and HD3 at ff, 85 C
rose to -67 dBFS with 136 fF.} 2010 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -150 0 0 {name=Mbottom_in
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -180 0 1 {name=l59 sel=true lab=vin}
C {lab_pin.sym} 1880 -150 0 0 {name=l60 sel=true lab=gate}
C {lab_pin.sym} 1920 -120 0 1 {name=l61 sel=true lab=boot_bottom}
C {lab_pin.sym} 1920 -150 0 1 {name=l62 sel=true lab=boot_bottom}
T {Puts vin on boot_bottom while tracking. Long, so the boost
ramps over about 20 ns and the top plate follows it, which keeps
gate to vout within vdd. Bulk in the isolated well of boot_bottom.} 2010 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=Mbottom_clamp
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 120 0 1 {name=l63 sel=true lab=boot_bottom}
C {lab_pin.sym} 1880 150 0 0 {name=l64 sel=true lab=clamp}
C {lab_pin.sym} 1920 180 0 1 {name=l65 sel=true lab=vss}
C {lab_pin.sym} 1920 150 0 1 {name=l66 sel=true lab=vss}
T {Holds boot_bottom at vss while the gate charges to about
vdd_int, and pulls it down first when tracking ends.} 2010 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 450 0 0 {name=Mcharge
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 420 0 1 {name=l67 sel=true lab=boot_top}
C {lab_pin.sym} 1880 450 0 0 {name=l68 sel=true lab=gate}
C {lab_pin.sym} 1920 480 0 1 {name=l69 sel=true lab=vdd_int}
C {lab_pin.sym} 1920 450 0 1 {name=l70 sel=true lab=boot_top}
T {Recharges boot_top from vdd_int while holding.} 2010 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 750 0 0 {name=Mlink
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 720 0 1 {name=l71 sel=true lab=boot_top}
C {lab_pin.sym} 1880 750 0 0 {name=l72 sel=true lab=link}
C {lab_pin.sym} 1920 780 0 1 {name=l73 sel=true lab=gate}
C {lab_pin.sym} 1920 750 0 1 {name=l74 sel=true lab=boot_top}
T {Connects boot_top to the gate. Wide, so the gate follows boot_top
down when boot_bottom falls. With 4 um the gate lagged at ss and -20 C,
and Mstack_top saw 1.15 V from drain to source.} 2010 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1050 0 0 {name=Mlink_off
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1020 0 1 {name=l75 sel=true lab=vdd_int}
C {lab_pin.sym} 1880 1050 0 0 {name=l76 sel=true lab=stack}
C {lab_pin.sym} 1920 1080 0 1 {name=l77 sel=true lab=link}
C {lab_pin.sym} 1920 1050 0 1 {name=l78 sel=true lab=vdd_int}
T {Turns Mlink off while holding. Driven from the stack node,
so Mlink carries the gate down with boot_top first.} 2010 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1350 0 0 {name=Mlink_hold
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1320 0 1 {name=l79 sel=true lab=link}
C {lab_pin.sym} 1880 1350 0 0 {name=l80 sel=true lab=gate}
C {lab_pin.sym} 1920 1380 0 1 {name=l81 sel=true lab=boot_bottom}
C {lab_pin.sym} 1920 1350 0 1 {name=l82 sel=true lab=boot_bottom}
T {Keeps link on boot_bottom while tracking, also for inputs
above vdd_int minus Vth. Bulk in the isolated well of boot_bottom.} 2010 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -750 0 0 {name=Mlink_on
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -780 0 1 {name=l83 sel=true lab=link}
C {lab_pin.sym} 2780 -750 0 0 {name=l84 sel=true lab=a}
C {lab_pin.sym} 2820 -720 0 1 {name=l85 sel=true lab=boot_bottom}
C {lab_pin.sym} 2820 -750 0 1 {name=l86 sel=true lab=vss}
T {Pulls link to boot_bottom, still at vss, when a rises,
so the gate first charges to about vdd_int.} 2910 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -450 0 0 {name=Mstack_top
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -480 0 1 {name=l87 sel=true lab=gate}
C {lab_pin.sym} 2780 -450 0 0 {name=l88 sel=true lab=vdd_int}
C {lab_pin.sym} 2820 -420 0 1 {name=l89 sel=true lab=stack}
C {lab_pin.sym} 2820 -450 0 1 {name=l90 sel=true lab=stack}
T {Upper stack device, bulk in its own isolated well on the stack node,
so no terminal sees the boosted gate against vss.} 2910 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -150 0 0 {name=Mstack_bottom
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -180 0 1 {name=l91 sel=true lab=stack}
C {lab_pin.sym} 2780 -150 0 0 {name=l92 sel=true lab=b}
C {lab_pin.sym} 2820 -120 0 1 {name=l93 sel=true lab=vss}
C {lab_pin.sym} 2820 -150 0 1 {name=l94 sel=true lab=vss}
T {Pulls the gate to vss after boot_bottom has fallen.} 2910 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 150 0 0 {name=Mstack_hold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 120 0 1 {name=l95 sel=true lab=vdd_int}
C {lab_pin.sym} 2780 150 0 0 {name=l96 sel=true lab=x}
C {lab_pin.sym} 2820 180 0 1 {name=l97 sel=true lab=stack}
C {lab_pin.sym} 2820 150 0 1 {name=l98 sel=true lab=vdd_int}
T {Holds the stack node at vdd_int while tracking. Driven from x,
so it starts to lift the stack (and the gate) before b releases
Mstack_bottom. The gate never dips below vss, where a top plate
held at vdd would put more than vdd from gate to drain.} 2910 110 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2800 450 0 0 {name=Dwell_bottom
model=isolbox
l=3u
w=3u
spiceprefix=X
}
C {lab_pin.sym} 2800 390 0 1 {name=l99 sel=true lab=boot_bottom}
C {lab_pin.sym} 2800 450 0 1 {name=l100 sel=true lab=vdd_int}
C {lab_pin.sym} 2800 510 0 1 {name=l101 sel=true lab=vss}
T {Isolated p-well of Mbottom_in and Mlink_hold.} 2910 410 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2800 750 0 0 {name=Dwell_stack
model=isolbox
l=3u
w=3u
spiceprefix=X
}
C {lab_pin.sym} 2800 690 0 1 {name=l102 sel=true lab=stack}
C {lab_pin.sym} 2800 750 0 1 {name=l103 sel=true lab=vdd_int}
C {lab_pin.sym} 2800 810 0 1 {name=l104 sel=true lab=vss}
T {Isolated p-well of Mstack_top.} 2910 710 0 0 0.2 0.2 {}
