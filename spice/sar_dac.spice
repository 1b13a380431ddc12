* sar_dac one side of the converter's array

.subckt sar_dac vdd vss vref top ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23

* capacitor array
XCDAC top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15 bot16 bot17 bot18 bot19 bot20 bot21 bot22 bot23 vss sar_cdac

* control inverters
* Each inverts its control bit once more, so ctl high raises that part to vref
* and ctl low (reset) leaves the plate at vss.
XINV0 drvin0 ctl0 vdd vss sg13g2_inv_1
XINV1 drvin1 ctl1 vdd vss sg13g2_inv_1
XINV2 drvin2 ctl2 vdd vss sg13g2_inv_1
XINV3 drvin3 ctl3 vdd vss sg13g2_inv_1
XINV4 drvin4 ctl4 vdd vss sg13g2_inv_1
XINV5 drvin5 ctl5 vdd vss sg13g2_inv_1
XINV6 drvin6 ctl6 vdd vss sg13g2_inv_1
XINV7 drvin7 ctl7 vdd vss sg13g2_inv_1
XINV8 drvin8 ctl8 vdd vss sg13g2_inv_1
XINV9 drvin9 ctl9 vdd vss sg13g2_inv_1
XINV10 drvin10 ctl10 vdd vss sg13g2_inv_1
XINV11 drvin11 ctl11 vdd vss sg13g2_inv_1
XINV12 drvin12 ctl12 vdd vss sg13g2_inv_1
XINV13 drvin13 ctl13 vdd vss sg13g2_inv_1
XINV14 drvin14 ctl14 vdd vss sg13g2_inv_1
XINV15 drvin15 ctl15 vdd vss sg13g2_inv_1
XINV16 drvin16 ctl16 vdd vss sg13g2_inv_1
XINV17 drvin17 ctl17 vdd vss sg13g2_inv_1
XINV18 drvin18 ctl18 vdd vss sg13g2_inv_1
XINV19 drvin19 ctl19 vdd vss sg13g2_inv_1
XINV20 drvin20 ctl20 vdd vss sg13g2_inv_1
XINV21 drvin21 ctl21 vdd vss sg13g2_inv_1
XINV22 drvin22 ctl22 vdd vss sg13g2_inv_1
XINV23 drvin23 ctl23 vdd vss sg13g2_inv_1

* bottom-plate drivers
XDRV0 vref vss drvin0 bot0 sar_driver
XDRV1 vref vss drvin1 bot1 sar_driver
XDRV2 vref vss drvin2 bot2 sar_driver
XDRV3 vref vss drvin3 bot3 sar_driver
XDRV4 vref vss drvin4 bot4 sar_driver
XDRV5 vref vss drvin5 bot5 sar_driver
XDRV6 vref vss drvin6 bot6 sar_driver
XDRV7 vref vss drvin7 bot7 sar_driver
XDRV8 vref vss drvin8 bot8 sar_driver
XDRV9 vref vss drvin9 bot9 sar_driver
XDRV10 vref vss drvin10 bot10 sar_driver
XDRV11 vref vss drvin11 bot11 sar_driver
XDRV12 vref vss drvin12 bot12 sar_driver
XDRV13 vref vss drvin13 bot13 sar_driver
XDRV14 vref vss drvin14 bot14 sar_driver
XDRV15 vref vss drvin15 bot15 sar_driver
XDRV16 vref vss drvin16 bot16 sar_driver
XDRV17 vref vss drvin17 bot17 sar_driver
XDRV18 vref vss drvin18 bot18 sar_driver
XDRV19 vref vss drvin19 bot19 sar_driver
XDRV20 vref vss drvin20 bot20 sar_driver
XDRV21 vref vss drvin21 bot21 sar_driver
XDRV22 vref vss drvin22 bot22 sar_driver
XDRV23 vref vss drvin23 bot23 sar_driver

* estimated wire loads
* About 10 um from each inverter to its driver's gates and 20 um from each driver
* to the array edge, at 0.1 fF/um. The straps inside the array are in sar_cdac.
XWIN0 drvin0 vss cparasitic c=1f
XWIN1 drvin1 vss cparasitic c=1f
XWIN2 drvin2 vss cparasitic c=1f
XWIN3 drvin3 vss cparasitic c=1f
XWIN4 drvin4 vss cparasitic c=1f
XWIN5 drvin5 vss cparasitic c=1f
XWIN6 drvin6 vss cparasitic c=1f
XWIN7 drvin7 vss cparasitic c=1f
XWIN8 drvin8 vss cparasitic c=1f
XWIN9 drvin9 vss cparasitic c=1f
XWIN10 drvin10 vss cparasitic c=1f
XWIN11 drvin11 vss cparasitic c=1f
XWIN12 drvin12 vss cparasitic c=1f
XWIN13 drvin13 vss cparasitic c=1f
XWIN14 drvin14 vss cparasitic c=1f
XWIN15 drvin15 vss cparasitic c=1f
XWIN16 drvin16 vss cparasitic c=1f
XWIN17 drvin17 vss cparasitic c=1f
XWIN18 drvin18 vss cparasitic c=1f
XWIN19 drvin19 vss cparasitic c=1f
XWIN20 drvin20 vss cparasitic c=1f
XWIN21 drvin21 vss cparasitic c=1f
XWIN22 drvin22 vss cparasitic c=1f
XWIN23 drvin23 vss cparasitic c=1f
XWOUT0 bot0 vss cparasitic c=2f
XWOUT1 bot1 vss cparasitic c=2f
XWOUT2 bot2 vss cparasitic c=2f
XWOUT3 bot3 vss cparasitic c=2f
XWOUT4 bot4 vss cparasitic c=2f
XWOUT5 bot5 vss cparasitic c=2f
XWOUT6 bot6 vss cparasitic c=2f
XWOUT7 bot7 vss cparasitic c=2f
XWOUT8 bot8 vss cparasitic c=2f
XWOUT9 bot9 vss cparasitic c=2f
XWOUT10 bot10 vss cparasitic c=2f
XWOUT11 bot11 vss cparasitic c=2f
XWOUT12 bot12 vss cparasitic c=2f
XWOUT13 bot13 vss cparasitic c=2f
XWOUT14 bot14 vss cparasitic c=2f
XWOUT15 bot15 vss cparasitic c=2f
XWOUT16 bot16 vss cparasitic c=2f
XWOUT17 bot17 vss cparasitic c=2f
XWOUT18 bot18 vss cparasitic c=2f
XWOUT19 bot19 vss cparasitic c=2f
XWOUT20 bot20 vss cparasitic c=2f
XWOUT21 bot21 vss cparasitic c=2f
XWOUT22 bot22 vss cparasitic c=2f
XWOUT23 bot23 vss cparasitic c=2f

.ends sar_dac
