* volt state, half-step unit out, offset from a 10 mV differential step
alter vcode dc = $final_code
alter vstate dc = 1
foreach degrees 27 -40 85
  option temp=$degrees
  dc vinp 1.345 1.355 10m
  let idiff = i(voutp) - i(voutm)
  let gm = (idiff[1] - idiff[0])/10m
  let offset = -1000*(idiff[0] + idiff[1])/(2*gm)
  let gm_uav = 1e6*gm
  echo temp $degrees
  print gm_uav
  if $degrees eq 27
    let trimmed_mv = offset
    print trimmed_mv
  else
    let drift_mv = offset
    print drift_mv
  end
end
