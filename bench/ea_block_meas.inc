meas tran vo avg v(vout) from=9.5u to=10u
meas tran vi avg v(inp) from=9.5u to=10u
let offset_mv = abs(vo-vi)*1e3
* avg clamps a window past the end of the run: print only from a run that reached it
meas tran v_end find v(vout) at=9.99u
if v_end gt 0
  echo "offset_mv = $&offset_mv"
end
