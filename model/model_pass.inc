* the pass device alone at the 1 mA levels: its gate against vout and against
* the ac grounds, over the gate levels, its gate resistance, and its inner body
* behind the body resistance, read through the block's substrate pin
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
  echo "pass_gg $dg $&gg_re $&gg_im"
  alter vg acmag = 0
  alter vs acmag = 1
  ac lin 1 1meg 1meg
  let gs_re = real(i(vg))
  let gs_im = imag(i(vg))
  echo "pass_gs $dg $&gs_re $&gs_im"
end
alter vg dc = $gop
alter vs acmag = 0

* gate resistance above the body's pole, where the body no longer adds to it
alter vg acmag = 1
ac lin 1 1g 1g
let fr = real(frequency)
let gg_re = real(i(vg))
let gg_im = imag(i(vg))
echo "pass_rg $&fr $&gg_re $&gg_im"

* body current with the gate, then vout driven: their coupling into the inner body
ac lin 1 1meg 1meg
let b_re = real(i(vb))
let b_im = imag(i(vb))
echo "pass_bg $&b_re $&b_im"
alter vg acmag = 0
alter vs acmag = 1
ac lin 1 1meg 1meg
let b_re = real(i(vb))
let b_im = imag(i(vb))
echo "pass_bs $&b_re $&b_im"
alter vs acmag = 0

* the body driven: its resistance and whole capacitance, read between its
* pole and the junction's own conductance
alter vb acmag = 1
ac lin 1 30meg 30meg
let fr = real(frequency)
let bb_re = real(i(vb))
let bb_im = imag(i(vb))
echo "pass_bb $&fr $&bb_re $&bb_im"
.endc
