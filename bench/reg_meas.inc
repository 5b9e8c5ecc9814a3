meas tran vout_1ma avg v(vout) from=18u to=19.9u
meas tran vout_10ma avg v(vout) from=26u to=28u
* no vector named vout: it would hide the node from later measures
echo "vout = $&vout_1ma"
echo "vout = $&vout_10ma"
meas tran va_min min v(vouta) from=10u to=28u
meas tran vb_min min v(voutb) from=10u to=28u
meas tran va_max max v(vouta) from=10u to=28u
meas tran vb_max max v(voutb) from=10u to=28u
let vout_nc_min = va_min
if vb_min lt va_min
  let vout_nc_min = vb_min
end
let vout_nc_max = va_max
if vb_max gt va_max
  let vout_nc_max = vb_max
end
echo "vout_nc_min = $&vout_nc_min"
echo "vout_nc_max = $&vout_nc_max"
