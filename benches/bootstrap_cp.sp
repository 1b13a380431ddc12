bootstrap_cp: top-plate capacitance of sar_bootstrap while holding

* add supplies and hold the switch off
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vsmp smp 0 0
Vin vin 0 0.55

* drive the top plate with a small signal
Vout vout 0 dc 0.55 ac 1
xdut vdd vss smp vin vout sar_bootstrap

.control
* measure at three top-plate voltages over the input range
let worst = 0
let least = 1
foreach level 0.05 0.55 1.05
  alter vout dc = $level
  ac lin 1 1Meg 1Meg
  let farad = -imag(i(vout))/(2*pi*1e6)
  let ff = 1e15*farad
  echo "cp at $level V = $&ff fF"
  if ff > worst
    let worst = ff
  end
  if ff < least
    let least = ff
  end
end
let cp_ff = worst
let cp_swing_ff = worst - least
echo "cp_ff = $&cp_ff"
echo "cp_swing_ff = $&cp_swing_ff"
quit
.endc

.end
