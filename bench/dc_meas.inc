meas tran vavg avg v(vout) from=9u to=10u
meas tran iin avg i(vin) from=9u to=10u
meas tran iout avg i(vil) from=9u to=10u
let iq_ua = (-iin - iout) * 1e6
echo "vout = $&vavg"
echo "iq_ua = $&iq_ua"
