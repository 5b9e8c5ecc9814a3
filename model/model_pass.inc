* the pass device alone at the 1 mA levels: its gate against vout and against
* the ac grounds, over the gate levels, and its gate resistance where a 1 ns edge lives
vd d 0 {vdd}
vg g 0 dc {g_op} ac 0
vs s 0 dc {vout_op} ac 0
xq d g s 0 pass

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
alter vg acmag = 1
foreach f 100meg 300meg
  ac lin 1 $f $f
  let fr = real(frequency)
  let gg_re = real(i(vg))
  let gg_im = imag(i(vg))
  echo "pass_rg $&fr $&gg_re $&gg_im"
end
.endc
