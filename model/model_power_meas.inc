* highest output after the ramp, from a run that reaches 10 us with the output
* within 0.1 V of the range's target vnom
meas tran power_peak max v(vout)
meas tran power_end find v(vout) at=9.9u
if power_end gt vnom - 0.1
  echo "power_peak_v = $&power_peak"
end
