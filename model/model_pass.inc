* the pass device alone at the 1 mA levels: over the gate levels, the currents of
* its gate, its source and its substrate pin with the gate, then vout, then the
* substrate pin driven; its gate resistance, and its inner body behind the body
* resistance
vd d 0 {vdd}
vg g 0 dc {g_op} ac 0
vs s 0 dc {vout_op} ac 0
vb b 0 dc 0 ac 0
xq d g s b pass

.control
set num_threads=1
option numdgt=10
op
let g0 = v(g)
set gop = $&g0
foreach dg -0.5 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3
  let level = $gop + $dg
  alter vg dc = $&level
  alter vg acmag = 1
  alter vs acmag = 0
  ac lin 1 1meg 1meg
  let gg_re = real(i(vg))
  let gg_im = imag(i(vg))
  let sg_re = real(i(vs))
  let sg_im = imag(i(vs))
  let bg_re = real(i(vb))
  let bg_im = imag(i(vb))
  echo "pass_gg $dg $&gg_re $&gg_im"
  echo "pass_sg $dg $&sg_re $&sg_im"
  echo "pass_bg $dg $&bg_re $&bg_im"
  alter vg acmag = 0
  alter vs acmag = 1
  ac lin 1 1meg 1meg
  let gs_re = real(i(vg))
  let gs_im = imag(i(vg))
  let ss_re = real(i(vs))
  let ss_im = imag(i(vs))
  let bs_re = real(i(vb))
  let bs_im = imag(i(vb))
  echo "pass_gs $dg $&gs_re $&gs_im"
  echo "pass_ss $dg $&ss_re $&ss_im"
  echo "pass_bs $dg $&bs_re $&bs_im"
  alter vs acmag = 0
  alter vb acmag = 1
  ac lin 1 1meg 1meg
  let cb_re = real(i(vb))
  let cb_im = imag(i(vb))
  echo "pass_cb $dg $&cb_re $&cb_im"
  alter vb acmag = 0
end
alter vg dc = $gop

* gate resistance above the body's pole, where the body no longer adds to it
alter vg acmag = 1
ac lin 1 1g 1g
let fr = real(frequency)
let gg_re = real(i(vg))
let gg_im = imag(i(vg))
echo "pass_rg $&fr $&gg_re $&gg_im"

alter vg acmag = 0

* the body driven: its resistance, read between its pole and the junction's own
* conductance
alter vb acmag = 1
ac lin 1 30meg 30meg
let fr = real(frequency)
let bb_re = real(i(vb))
let bb_im = imag(i(vb))
echo "pass_bb $&fr $&bb_re $&bb_im"
.endc
