* 1.20 V range: read from 9 to 10 us, once the output has held still over the 0.5 us before
meas tran v_hi max v(vout) from=8.5u to=9u
meas tran v_lo min v(vout) from=8.5u to=9u
let drift_mv = (v_hi - v_lo) * 1000
meas tran vavg avg v(vout) from=9u to=10u
meas tran iin avg i(vin) from=9u to=10u
meas tran iout avg i(vil) from=9u to=10u
let iq_ua = (-iin - iout) * 1e6

* 0.90 V range from 10 us: read from 12.5 to 13.5 us, held still over the 0.5 us before
meas tran w_hi max v(vout) from=12u to=12.5u
meas tran w_lo min v(vout) from=12u to=12.5u
let drift_low_mv = (w_hi - w_lo) * 1000
meas tran wavg avg v(vout) from=12.5u to=13.5u
meas tran win avg i(vin) from=12.5u to=13.5u
meas tran wout avg i(vil) from=12.5u to=13.5u
let iq_low_ua = (-win - wout) * 1e6

* avg clamps a window past the end of the run: print only from a run that reached it
meas tran v_end find v(vout) at=13.49u
echo "drift_mv = $&drift_mv"
echo "drift_low_mv = $&drift_low_mv"
if (drift_mv lt 0.5) and (v_end gt 0)
  echo "vout = $&vavg"
  echo "iq_ua = $&iq_ua"
end
if (drift_low_mv lt 0.5) and (v_end gt 0)
  echo "vout_0v90 = $&wavg"
  echo "iq_ua_0v90 = $&iq_low_ua"
end
