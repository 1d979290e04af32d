slicer_noise: input-referred noise of the data slicer from decision statistics

.include $ROOT/benches/slicer_fixture.sp
.include $ROOT/benches/slicer_noise_parts.sp

.control
set per_level = 50
.include $ROOT/benches/slicer_noise_source.sp

* DECISIONS
* The noise points set the step inside each noise window, so a 200 ps ceiling only
* lengthens the step in the quiet time between windows. The 200 decisions came out
* the same as with a 10 ps ceiling. The run ends once the last decision is read.
save out_p out_n clk vdd split
tran 10p 639n 0 200p
.include $ROOT/benches/slicer_noise_fit.sp
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
