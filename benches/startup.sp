* startup: vdd ramped from 0 with ibias on, ota as a unity-gain buffer at vcm, distance of each bias line and the output from the operating point

* The operating point takes the dc value of vdd, the transient starts from the ramp's 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
evcm vcm 0 vdd 0 0.36
iin 0 ibias 1u
xbias ibias vbp vbpc vbn vbnf vcm vdd 0 bias
xdut vcm out out vbp vbpc vbn vbnf vdd 0 ota

.control
foreach ib 1u 2.67u
  alter iin dc = $ib
  op
  let ibias_op = v(ibias)
  set ibias_op = $&ibias_op
  let vbp_op = v(vbp)
  set vbp_op = $&vbp_op
  let vbpc_op = v(vbpc)
  set vbpc_op = $&vbpc_op
  let vbn_op = v(vbn)
  set vbn_op = $&vbn_op
  let vbnf_op = v(vbnf)
  set vbnf_op = $&vbnf_op
  let out_op = v(out)
  set out_op = $&out_op

  tran 0.1u 300u
  let last = length(time) - 1
  let ibias_mv = abs(v(ibias)[last] - $ibias_op) * 1000
  let vbp_mv = abs(v(vbp)[last] - $vbp_op) * 1000
  let vbpc_mv = abs(v(vbpc)[last] - $vbpc_op) * 1000
  let vbn_mv = abs(v(vbn)[last] - $vbn_op) * 1000
  let vbnf_mv = abs(v(vbnf)[last] - $vbnf_op) * 1000
  let out_mv = abs(v(out)[last] - $out_op) * 1000
  compose moved values $&ibias_mv $&vbp_mv $&vbpc_mv $&vbn_mv $&vbnf_mv $&out_mv
  let error_mv = vecmax(moved)
  print ibias_mv vbp_mv vbpc_mv vbn_mv vbnf_mv out_mv error_mv
end
.endc

.end
