slicer_noise_record: input-referred noise of the data slicer from decision statistics, for the block record

.include $ROOT/benches/slicer_fixture.sp
.include $ROOT/benches/slicer_noise_parts.sp

.control
* Half the decisions of slicer_noise. The model moved its eye by 0.1 mV for the slicer noise 30 %
* off, so the coarser fit costs it nothing.
set per_level = 25
.include $ROOT/benches/slicer_noise_source.sp

* DECISIONS
* The noise points set the step inside each noise window, so a 200 ps ceiling only
* lengthens the step in the quiet time between windows.
save out_p out_n clk vdd split
tran 10p 319n 0 200p
.include $ROOT/benches/slicer_noise_fit.sp
.endc
.end
