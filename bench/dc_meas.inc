* read from 9 to 10 us, once the output has held still over the 0.5 us before
meas tran v_hi max v(vout) from=8.5u to=9u
meas tran v_lo min v(vout) from=8.5u to=9u
let drift_mv = (v_hi - v_lo) * 1000
meas tran vavg avg v(vout) from=9u to=10u
meas tran iin avg i(vin) from=9u to=10u
meas tran iout avg i(vil) from=9u to=10u
let iq_ua = (-iin - iout) * 1e6
* avg clamps a window past the end of the run: print only from a run that reached it
meas tran v_end find v(vout) at=9.99u
echo "drift_mv = $&drift_mv"
if (drift_mv lt 0.5) and (v_end gt 0)
  echo "vout = $&vavg"
  echo "iq_ua = $&iq_ua"
end
