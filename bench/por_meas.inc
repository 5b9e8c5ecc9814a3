* from the output's first arrival within 6 mv of 1.2 v after both supplies are up,
* so a slow start-up is not read as an excursion; an output that never arrives is
* read from 1 us after the supplies
meas tran t_up when v(mark)=0.5 rise=1
let t_from = t_up + 1u
let near = (abs(v(vout) - 1.2) lt 0.006) * (time gt t_up)
if vecmax(near) gt 0.5
  meas tran t_near when near=0.5 rise=1
  let t_from = t_near
end
meas tran vout_lo min v(vout) from=$&t_from to=16u
meas tran vout_hi max v(vout)
let por_vout_min = vout_lo
let por_vout_max = vout_hi
meas tran nrm_low min v(xdut.nrm) from=$&t_from to=16u
meas tran tst_high max v(xdut.tst) from=$&t_from to=16u
meas tran vdd_end find v(vin) at=15.9u
let por_normal = (nrm_low gt 0.9 * vdd_end) * (tst_high lt 0.1 * vdd_end)

* reset held while the logic is powered: vcore and por_n each read at 0.6 V
meas tran t_powered when v(vcore)=0.6 rise=1
meas tran t_release when v(por_n)=0.6 rise=1
let por_hold_us = (t_release - t_powered) * 1e6

* figures only from a run that reached its end
meas tran v_end find v(vout) at=15.9u
if v_end gt 0
  echo "por_vout_min = $&por_vout_min"
  echo "por_vout_max = $&por_vout_max"
  echo "por_normal = $&por_normal"
  echo "por_hold_us = $&por_hold_us"
end
