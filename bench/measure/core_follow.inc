let worst = 0
foreach step -0.3 0 0.3
  alterparam vd = $step
  reset
  op
  let ea = abs(v(ra) - v(ya))
  let eb = abs(v(rb) - v(yb))
  if ea > worst
    let worst = ea
  end
  if eb > worst
    let worst = eb
  end
  print v(ra)-v(ya) v(rb)-v(yb) i(vop) i(vom)
end
let follow_uv = worst*1e6
print follow_uv
