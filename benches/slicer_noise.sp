slicer_noise: input-referred noise of the data slicer from decision statistics

.include $ROOT/benches/slicer_fixture.sp
.include $ROOT/benches/slicer_noise_parts.sp

.control
set per_level = 50
.include $ROOT/benches/slicer_noise_source.sp

* DECISIONS
* The 10 ps step only coarsens the time between noise windows, where the noise
* points do not already set the step. At 5 ps the 200 decisions were the same.
save out_p out_n clk vdd split
tran 10p 0.6455u
.include $ROOT/benches/slicer_noise_fit.sp
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
