* sar_dac one side of the converter's array

.subckt sar_dac vdd vss vref top
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31 ctl32 ctl33 ctl34 ctl35 ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42

* capacitor array
xcdac top
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15 bot16 bot17 bot18 bot19 bot20 bot21 bot22 bot23 bot24 bot25 bot26 bot27 bot28 bot29 bot30 bot31 bot32 bot33 bot34 bot35 bot36 bot37 bot38 bot39 bot40 bot41 bot42
+ vss sar_cdac

* control inverters
* Each inverts its control bit once more, so ctl high puts that part at vref.
xinv0 drvin0 ctl0 vdd vss sg13g2_inv_1
xinv1 drvin1 ctl1 vdd vss sg13g2_inv_1
xinv2 drvin2 ctl2 vdd vss sg13g2_inv_1
xinv3 drvin3 ctl3 vdd vss sg13g2_inv_1
xinv4 drvin4 ctl4 vdd vss sg13g2_inv_1
xinv5 drvin5 ctl5 vdd vss sg13g2_inv_1
xinv6 drvin6 ctl6 vdd vss sg13g2_inv_1
xinv7 drvin7 ctl7 vdd vss sg13g2_inv_1
xinv8 drvin8 ctl8 vdd vss sg13g2_inv_1
xinv9 drvin9 ctl9 vdd vss sg13g2_inv_1
xinv10 drvin10 ctl10 vdd vss sg13g2_inv_1
xinv11 drvin11 ctl11 vdd vss sg13g2_inv_1
xinv12 drvin12 ctl12 vdd vss sg13g2_inv_1
xinv13 drvin13 ctl13 vdd vss sg13g2_inv_1
xinv14 drvin14 ctl14 vdd vss sg13g2_inv_1
xinv15 drvin15 ctl15 vdd vss sg13g2_inv_1
xinv16 drvin16 ctl16 vdd vss sg13g2_inv_1
xinv17 drvin17 ctl17 vdd vss sg13g2_inv_1
xinv18 drvin18 ctl18 vdd vss sg13g2_inv_1
xinv19 drvin19 ctl19 vdd vss sg13g2_inv_1
xinv20 drvin20 ctl20 vdd vss sg13g2_inv_1
xinv21 drvin21 ctl21 vdd vss sg13g2_inv_1
xinv22 drvin22 ctl22 vdd vss sg13g2_inv_1
xinv23 drvin23 ctl23 vdd vss sg13g2_inv_1
xinv24 drvin24 ctl24 vdd vss sg13g2_inv_1
xinv25 drvin25 ctl25 vdd vss sg13g2_inv_1
xinv26 drvin26 ctl26 vdd vss sg13g2_inv_1
xinv27 drvin27 ctl27 vdd vss sg13g2_inv_1
xinv28 drvin28 ctl28 vdd vss sg13g2_inv_1
xinv29 drvin29 ctl29 vdd vss sg13g2_inv_1
xinv30 drvin30 ctl30 vdd vss sg13g2_inv_1
xinv31 drvin31 ctl31 vdd vss sg13g2_inv_1
xinv32 drvin32 ctl32 vdd vss sg13g2_inv_1
xinv33 drvin33 ctl33 vdd vss sg13g2_inv_1
xinv34 drvin34 ctl34 vdd vss sg13g2_inv_1
xinv35 drvin35 ctl35 vdd vss sg13g2_inv_1
xinv36 drvin36 ctl36 vdd vss sg13g2_inv_1
xinv37 drvin37 ctl37 vdd vss sg13g2_inv_1
xinv38 drvin38 ctl38 vdd vss sg13g2_inv_1
xinv39 drvin39 ctl39 vdd vss sg13g2_inv_1
xinv40 drvin40 ctl40 vdd vss sg13g2_inv_1
xinv41 drvin41 ctl41 vdd vss sg13g2_inv_1
xinv42 drvin42 ctl42 vdd vss sg13g2_inv_1

* bottom-plate drivers, each sized for its own part
* The pull-up takes about 3 kohm um at ss, -20 C with 1.0 V of drive, so wp grows with
* the part to keep tau near 0.35 ns (10 tau well inside the 15.6 ns half cycle). Parts
* of 8 units and less settle faster than that on the smallest devices.
xdrv0 vref vss drvin0 bot0 sar_driver wp=0.3u wn=0.15u
xdrv1 vref vss drvin1 bot1 sar_driver wp=0.3u wn=0.15u
xdrv2 vref vss drvin2 bot2 sar_driver wp=0.3u wn=0.15u
xdrv3 vref vss drvin3 bot3 sar_driver wp=0.3u wn=0.15u
xdrv4 vref vss drvin4 bot4 sar_driver wp=0.3u wn=0.15u
xdrv5 vref vss drvin5 bot5 sar_driver wp=0.3u wn=0.15u
xdrv6 vref vss drvin6 bot6 sar_driver wp=0.3u wn=0.15u
xdrv7 vref vss drvin7 bot7 sar_driver wp=0.3u wn=0.15u
xdrv8 vref vss drvin8 bot8 sar_driver wp=0.3u wn=0.15u
xdrv9 vref vss drvin9 bot9 sar_driver wp=0.6u wn=0.3u
xdrv10 vref vss drvin10 bot10 sar_driver wp=0.6u wn=0.3u
xdrv11 vref vss drvin11 bot11 sar_driver wp=1.2u wn=0.5u
xdrv12 vref vss drvin12 bot12 sar_driver wp=1.2u wn=0.5u
xdrv13 vref vss drvin13 bot13 sar_driver wp=0.3u wn=0.15u
xdrv14 vref vss drvin14 bot14 sar_driver wp=0.3u wn=0.15u
xdrv15 vref vss drvin15 bot15 sar_driver wp=0.3u wn=0.15u
xdrv16 vref vss drvin16 bot16 sar_driver wp=0.3u wn=0.15u
xdrv17 vref vss drvin17 bot17 sar_driver wp=0.3u wn=0.15u
xdrv18 vref vss drvin18 bot18 sar_driver wp=0.6u wn=0.3u
xdrv19 vref vss drvin19 bot19 sar_driver wp=1.2u wn=0.5u
xdrv20 vref vss drvin20 bot20 sar_driver wp=0.3u wn=0.15u
xdrv21 vref vss drvin21 bot21 sar_driver wp=0.3u wn=0.15u
xdrv22 vref vss drvin22 bot22 sar_driver wp=0.3u wn=0.15u
xdrv23 vref vss drvin23 bot23 sar_driver wp=0.3u wn=0.15u
xdrv24 vref vss drvin24 bot24 sar_driver wp=0.3u wn=0.15u
xdrv25 vref vss drvin25 bot25 sar_driver wp=0.6u wn=0.3u
xdrv26 vref vss drvin26 bot26 sar_driver wp=1.2u wn=0.5u
xdrv27 vref vss drvin27 bot27 sar_driver wp=0.3u wn=0.15u
xdrv28 vref vss drvin28 bot28 sar_driver wp=0.3u wn=0.15u
xdrv29 vref vss drvin29 bot29 sar_driver wp=0.3u wn=0.15u
xdrv30 vref vss drvin30 bot30 sar_driver wp=0.3u wn=0.15u
xdrv31 vref vss drvin31 bot31 sar_driver wp=0.3u wn=0.15u
xdrv32 vref vss drvin32 bot32 sar_driver wp=0.6u wn=0.3u
xdrv33 vref vss drvin33 bot33 sar_driver wp=1.2u wn=0.5u
xdrv34 vref vss drvin34 bot34 sar_driver wp=2.4u wn=1u
xdrv35 vref vss drvin35 bot35 sar_driver wp=0.3u wn=0.15u
xdrv36 vref vss drvin36 bot36 sar_driver wp=0.3u wn=0.15u
xdrv37 vref vss drvin37 bot37 sar_driver wp=0.3u wn=0.15u
xdrv38 vref vss drvin38 bot38 sar_driver wp=0.3u wn=0.15u
xdrv39 vref vss drvin39 bot39 sar_driver wp=0.3u wn=0.15u
xdrv40 vref vss drvin40 bot40 sar_driver wp=0.6u wn=0.3u
xdrv41 vref vss drvin41 bot41 sar_driver wp=1.2u wn=0.5u
xdrv42 vref vss drvin42 bot42 sar_driver wp=2.4u wn=1u

* estimated route from each driver to its part
* The drivers sit along the array edge, so each route is about 20 um of Metal2.
xwout0 bot0 vss cparasitic c=2f
xwout1 bot1 vss cparasitic c=2f
xwout2 bot2 vss cparasitic c=2f
xwout3 bot3 vss cparasitic c=2f
xwout4 bot4 vss cparasitic c=2f
xwout5 bot5 vss cparasitic c=2f
xwout6 bot6 vss cparasitic c=2f
xwout7 bot7 vss cparasitic c=2f
xwout8 bot8 vss cparasitic c=2f
xwout9 bot9 vss cparasitic c=2f
xwout10 bot10 vss cparasitic c=2f
xwout11 bot11 vss cparasitic c=2f
xwout12 bot12 vss cparasitic c=2f
xwout13 bot13 vss cparasitic c=2f
xwout14 bot14 vss cparasitic c=2f
xwout15 bot15 vss cparasitic c=2f
xwout16 bot16 vss cparasitic c=2f
xwout17 bot17 vss cparasitic c=2f
xwout18 bot18 vss cparasitic c=2f
xwout19 bot19 vss cparasitic c=2f
xwout20 bot20 vss cparasitic c=2f
xwout21 bot21 vss cparasitic c=2f
xwout22 bot22 vss cparasitic c=2f
xwout23 bot23 vss cparasitic c=2f
xwout24 bot24 vss cparasitic c=2f
xwout25 bot25 vss cparasitic c=2f
xwout26 bot26 vss cparasitic c=2f
xwout27 bot27 vss cparasitic c=2f
xwout28 bot28 vss cparasitic c=2f
xwout29 bot29 vss cparasitic c=2f
xwout30 bot30 vss cparasitic c=2f
xwout31 bot31 vss cparasitic c=2f
xwout32 bot32 vss cparasitic c=2f
xwout33 bot33 vss cparasitic c=2f
xwout34 bot34 vss cparasitic c=2f
xwout35 bot35 vss cparasitic c=2f
xwout36 bot36 vss cparasitic c=2f
xwout37 bot37 vss cparasitic c=2f
xwout38 bot38 vss cparasitic c=2f
xwout39 bot39 vss cparasitic c=2f
xwout40 bot40 vss cparasitic c=2f
xwout41 bot41 vss cparasitic c=2f
xwout42 bot42 vss cparasitic c=2f

.ends sar_dac
