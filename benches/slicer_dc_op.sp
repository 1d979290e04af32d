* OPERATING POINT
let outside = 0
foreach net ind_p ind_n ine_p ine_n clk outd_p outd_n oute_p oute_n xdata.dp xdata.dn xdata.cs xdata.xp xdata.xn xerror.dp xerror.dn xerror.cs xerror.xp xerror.xn xerror.vcm_in
  if v($net)[0] > rail + 0.3 or v($net)[0] < -0.3
    let outside = outside + 1
  end
end
let vcm_error = v(xerror.vcm_in)[0] - (v(ine_p)[0] + v(ine_n)[0]) / 2
if outside > 0
  echo "error: a node of the operating point lies outside the rails by more than 0.3 V"
  quit 1
end
if abs(vcm_error) > 0.01
  echo "error: the error slicer's vcm_in is $&vcm_error V from its divider value"
  quit 1
end
