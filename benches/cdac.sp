cdac: weight of each part of one sar_cdac side, coupling included

* include
.include ../spice/sar_cdac.spice

* options
* A one-unit part moves the top by 2 mV, so the tolerances are tight.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

* parameters
* part i rises to vref at i*slot + lead and falls back slot/2 later, so each step starts from the same state
.param slot=20n lead=5n edge=1n

* bottom plate steps, one part at a time
Vbot0 bot0 0 PULSE(0 {vref} {0*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot1 bot1 0 PULSE(0 {vref} {1*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot2 bot2 0 PULSE(0 {vref} {2*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot3 bot3 0 PULSE(0 {vref} {3*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot4 bot4 0 PULSE(0 {vref} {4*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot5 bot5 0 PULSE(0 {vref} {5*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot6 bot6 0 PULSE(0 {vref} {6*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot7 bot7 0 PULSE(0 {vref} {7*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot8 bot8 0 PULSE(0 {vref} {8*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot9 bot9 0 PULSE(0 {vref} {9*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot10 bot10 0 PULSE(0 {vref} {10*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot11 bot11 0 PULSE(0 {vref} {11*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot12 bot12 0 PULSE(0 {vref} {12*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot13 bot13 0 PULSE(0 {vref} {13*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot14 bot14 0 PULSE(0 {vref} {14*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot15 bot15 0 PULSE(0 {vref} {15*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot16 bot16 0 PULSE(0 {vref} {16*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot17 bot17 0 PULSE(0 {vref} {17*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot18 bot18 0 PULSE(0 {vref} {18*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot19 bot19 0 PULSE(0 {vref} {19*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot20 bot20 0 PULSE(0 {vref} {20*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot21 bot21 0 PULSE(0 {vref} {21*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot22 bot22 0 PULSE(0 {vref} {22*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot23 bot23 0 PULSE(0 {vref} {23*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot24 bot24 0 PULSE(0 {vref} {24*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot25 bot25 0 PULSE(0 {vref} {25*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot26 bot26 0 PULSE(0 {vref} {26*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot27 bot27 0 PULSE(0 {vref} {27*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot28 bot28 0 PULSE(0 {vref} {28*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot29 bot29 0 PULSE(0 {vref} {29*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot30 bot30 0 PULSE(0 {vref} {30*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot31 bot31 0 PULSE(0 {vref} {31*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot32 bot32 0 PULSE(0 {vref} {32*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot33 bot33 0 PULSE(0 {vref} {33*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot34 bot34 0 PULSE(0 {vref} {34*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot35 bot35 0 PULSE(0 {vref} {35*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot36 bot36 0 PULSE(0 {vref} {36*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot37 bot37 0 PULSE(0 {vref} {37*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot38 bot38 0 PULSE(0 {vref} {38*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot39 bot39 0 PULSE(0 {vref} {39*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot40 bot40 0 PULSE(0 {vref} {40*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot41 bot41 0 PULSE(0 {vref} {41*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vbot42 bot42 0 PULSE(0 {vref} {42*slot + lead} {edge} {edge} {slot/2 - edge} 1)
Vvss vss 0 0

* device under test
Xdut top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15 bot16 bot17 bot18 bot19 bot20 bot21 bot22 bot23 bot24 bot25 bot26 bot27 bot28 bot29 bot30 bot31 bot32 bot33 bot34 bot35 bot36 bot37 bot38 bot39 bot40 bot41 bot42 vss sar_cdac

* top plate held at the input common mode for the operating point
.ic v(top)=0.55

* analysis and figures
.control
save top
tran 50p 865n

* Step of the top plate as each part rises, 1 ns before and 9 ns after its edge (slot 20 ns, lead 5 ns). Each
* sample starts at 10 V, so a failed measure gives a weight that the post script refuses.
let part = 0
let total = 0
let steps = vector(43)
while part < 43
  let before = part * 20n + 4n
  let after = part * 20n + 14n
  let low = 10
  let high = 10
  meas tran low find v(top) at=$&before
  meas tran high find v(top) at=$&after
  let steps[part] = high - low
  let total = total + high - low
  let part = part + 1
end

* weights in units, scaled so that the 43 parts add up to 511
let part = 0
while part < 43
  let weight = 511 * steps[part] / total
  echo "weight$&part = $&weight"
  let part = part + 1
end
let top_step_mv = 1e3 * total
echo "top_step_mv = $&top_step_mv"
.endc

.end
