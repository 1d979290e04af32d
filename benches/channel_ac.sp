channel_ac: SDD21, FEXT and delay of the channel ladder with 50 ohm ports
.include $ROOT/channel/channel.sp

* The ladder has no supply. This rail only gives the operating-point check its limits.
Vrail vdd 0 {vdd}

* VICTIM DRIVEN
Vvp evp 0 dc 0 ac 1
Vvn evn 0 dc 0 ac 1 180
Rvp evp tvp 50
Rvn evn tvn 50
Rap tap 0 50
Ran tan 0 50
Xthru tvp tvn rvp rvn tap tan rap ran channel
Rrvp rvp 0 50
Rrvn rvn 0 50
Rrap rap 0 50
Rran ran 0 50

* AGGRESSOR DRIVEN
Vap eap 0 dc 0 ac 1
Van ean 0 dc 0 ac 1 180
Rxap eap xap 50
Rxan ean xan 50
Rxvp xvp 0 50
Rxvn xvn 0 50
Xfext xvp xvn yvp yvn xap xan yap yan channel
Ryvp yvp 0 50
Ryvn yvn 0 50
Ryap yap 0 50
Ryan yan 0 50

.control
op
write op_check.raw

ac lin 600 5e6 3e9

* 1 V EMF per side sends 1 V of differential incident wave, so the far-end difference is SDD21
let thru = v(rvp) - v(rvn)
let cross = v(yvp) - v(yvn)
let phase = cph(thru)
meas ac sdd21_db find vdb(thru) at=625e6
meas ac fext_db find vdb(cross) at=625e6

* group delay over 600 to 650 MHz, points 119 and 129 of the 5 MHz grid
let low = 119
let high = 129
if abs(frequency[low] - 600e6) > 1 | abs(frequency[high] - 650e6) > 1
  echo Error: the ac grid does not hold 600 and 650 MHz
end
let delay = (phase[low] - phase[high]) / (2 * pi * (frequency[high] - frequency[low])) * 1e12
if delay <= 0
  echo Error: the channel delay is not positive
end
echo delay_ps = $&delay
shell sh $ROOT/benches/cpu_seconds.sh
.endc
