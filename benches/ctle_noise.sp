ctle_noise: pad-referred noise of rx_term and ctle into the track-and-hold input

.include $ROOT/benches/ctle_load.sp

* KLU gives wrong .noise results in this ngspice, so the deck runs on Sparse.
.options sparse

Vdd vdd 0 {vdd}
Vss vss 0 0

* DATA SOURCE AND CHANNEL END
* The source resistors are noiseless so that only the receiver's own noise is counted.
Vd src_p src_n dc 0 ac 1
Vref src_n 0 0
Rsp src_p cpl_p 50 noisy=0
Rsn src_n cpl_n 50 noisy=0
Ccp cpl_p pad_p 100n $ off-chip coupling
Ccn cpl_n pad_n 100n
Cpad_p pad_p vss 200f $ pad and ESD
Cpad_n pad_n vss 200f

* BIAS
Iref vdd iref dc 20u
Rref vdd iref 100meg
Vrest ib_rest vss 0.8
Xbias iref ib_ctle ib_th ib_rest ib_rest ib_rest ib_rest vdd vss bias

* CAL LOW
Vcal cal_src vss 0
Rcal cal_src cal 1k

* DEVICE UNDER TEST
Xterm pad_p pad_n vcm vdd vss rx_term
Xctle pad_p pad_n cal out_p out_n ib_ctle vdd vss ctle
Xload out_p out_n ib_th vdd vss ctle_load

.control
op
write op_check.raw

ac dec 100 1e6 2e9
let pad_gain = mag((v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n)))
noise v(out_p, out_n) Vd dec 100 1e6 2e9
let output_noise_mv = onoise_total * 1e3
set output_noise = $&output_noise_mv

* PAD-REFERRED DENSITY, TRAPEZOID INTEGRAL
setplot noise1
let density = onoise_spectrum / ac1.pad_gain
let f = real(frequency)
let power = 0
let k = 0
while k < length(f) - 1
  let power = power + 0.5 * (density[k]^2 + density[k + 1]^2) * (f[k + 1] - f[k])
  let k = k + 1
end
let input_noise_uv = sqrt(power) * 1e6

echo "input_noise_uv = $&input_noise_uv"
echo "output_noise_mv = $output_noise"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
