.include slicer_dc_drive.sp

* DECISIONS
tran 7.5p 4.8n
let last = length(v(outd_p)) - 1
let swingd = v(outd_p)[last] - v(outd_n)[last]
let swinge = v(oute_p)[last] - v(oute_n)[last]
if abs(swingd) < 1 or abs(swinge) < 1
  let undecided = undecided + 1
end
