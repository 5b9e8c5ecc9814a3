* gate stress of the pass device and of tg_div, largest over the run (R8)
let vgs_pass = v(xdut.g) - v(vout)
let vgs_tgdiv = v(xdut.nrm) - v(xdut.bot)
meas tran vgs_pass_max max vgs_pass
meas tran vgs_tgdiv_max max vgs_tgdiv
